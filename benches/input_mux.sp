Input mux testbench
vsup vdd 0 {vdd}
vrail rail 0 1.7
vreference reference 0 0.85
vnormal normal 0 0
vcalibrate calibrate 0 {vdd}

* Sweep the TAP switch across the rail range with 10 mV across it
vtap tap 0 0.85
vdrop tap low 0.01
vmeter low inp 0
xsweep tap reference normal inp inn_sweep vdd 0 input_mux

* Build normal-mode copies, each with AC current into one input
rrail_np rail rail_np 10
rref_np reference vref_np 1k
xdiv_np rail_np tap_np 0 divider
xmux_np tap_np vref_np normal inp_np inn_np vdd 0 input_mux
iinj_np 0 inp_np dc 0 ac 1
rrail_nn rail rail_nn 10
rref_nn reference vref_nn 1k
xdiv_nn rail_nn tap_nn 0 divider
xmux_nn tap_nn vref_nn normal inp_nn inn_nn vdd 0 input_mux
iinj_nn 0 inn_nn dc 0 ac 1

* Build calibration-mode copies
rrail_cp rail rail_cp 10
rref_cp reference vref_cp 1k
xdiv_cp rail_cp tap_cp 0 divider
xmux_cp tap_cp vref_cp calibrate inp_cp inn_cp vdd 0 input_mux
iinj_cp 0 inp_cp dc 0 ac 1
rrail_cn rail rail_cn 10
rref_cn reference vref_cn 1k
xdiv_cn rail_cn tap_cn 0 divider
xmux_cn tap_cn vref_cn calibrate inp_cn inn_cn vdd 0 input_mux
iinj_cn 0 inn_cn dc 0 ac 1

* Repeat normal mode with ideal rail and reference sources
xdiv_ip rail tap_ip 0 divider
xmux_ip tap_ip reference normal inp_ip inn_ip vdd 0 input_mux
iinj_ip 0 inp_ip dc 0 ac 1
xdiv_in rail tap_in 0 divider
xmux_in tap_in reference normal inp_in inn_in vdd 0 input_mux
iinj_in 0 inn_in dc 0 ac 1

.control
set num_threads=1
echo "input_mux: TAP switch from 0.80 V to 1.00 V"
dc vtap 0.8 1.0 0.01
let ron_sweep = abs(0.01/i(vmeter))
let ron_tap_range_ohm = vecmax(ron_sweep)
print ron_tap_range_ohm

* The 1 A sources turn every node voltage into an impedance in Ohm
echo "input_mux: source networks from 1 Hz to 4 GHz"
ac dec 20 1 4g

* Read each switch at 1 MHz, biased at 0.85 V with no DC current
let tap_switch = real(v(inp_np) - v(tap_np))
let inn_switch = real(v(inn_nn) - v(xmux_nn.refn))
let cal_switch = real(v(inp_cp) - v(xmux_cp.refp))
meas ac ron_tap_ohm find tap_switch at=1e6
meas ac ron_inn_ohm find inn_switch at=1e6
meas ac ron_cal_ohm find cal_switch at=1e6
let ron_max = ron_tap_ohm
if ron_inn_ohm > ron_max
  let ron_max = ron_inn_ohm
end
if ron_cal_ohm > ron_max
  let ron_max = ron_cal_ohm
end

* Charge a 150 fF pair input through the slowest switch
let mux_tau_ns = ron_max*150e-15*1e9
print mux_tau_ns

* Compare the impedances that INP and INN look into
let source_inp_kohm = abs(v(inp_np))[0]/1000
let source_inn_kohm = abs(v(inn_nn))[0]/1000
print source_inp_kohm source_inn_kohm
let normal_pct = abs(v(inp_np) - v(inn_nn))/abs(v(inn_nn))*100
let cal_pct = abs(v(inp_cp) - v(inn_cn))/abs(v(inn_cn))*100
let ideal_pct = abs(v(inp_ip) - v(inn_in))/abs(v(inn_in))*100
let mismatch_dc_pct = normal_pct[0]
let mismatch_max_pct = vecmax(normal_pct)
let mismatch_cal_dc_pct = cal_pct[0]
let mismatch_cal_max_pct = vecmax(cal_pct)
let mismatch_ideal_dc_pct = ideal_pct[0]
let mismatch_ideal_max_pct = vecmax(ideal_pct)
meas ac mismatch_clk_pct find normal_pct at=400e6
meas ac mismatch_cal_clk_pct find cal_pct at=400e6
meas ac mismatch_ideal_clk_pct find ideal_pct at=400e6
print mismatch_dc_pct mismatch_max_pct mismatch_cal_dc_pct mismatch_cal_max_pct
print mismatch_ideal_dc_pct mismatch_ideal_max_pct
.endc
.end
