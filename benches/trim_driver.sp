Trim gate driver settling, MSB line after MAG 0 to 16

* dut
* The switched core takes MAG4 on a falling clock edge. The held core has had it from the start,
* so its MSB line is the settled waveform that the switched one must reach.
xswitched INPS INNS CLKS VREFS VSS MAG4S VSS VSS VSS VSS VSS OUTPS OUTNS VDD VSS core
xheld INPH INNH CLKH VREFH VSS VDD VSS VSS VSS VSS VSS OUTPH OUTNH VDD VSS core

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference, with the mux's capacitor on each node
vref vref_src 0 0.85
rrefs vref_src VREFS 1k
crefs VREFS 0 2p
rrefh vref_src VREFH 1k
crefh VREFH 0 2p

* clock through a kit clock buffer for each core
vclk clk_src 0 pulse(0 {vdd} 0.2n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
xcks CLK VSS VSS VDD VDD CLKS sky130_fd_sc_hd__clkbuf_4
xckh CLK VSS VSS VDD VDD CLKH sky130_fd_sc_hd__clkbuf_4

* code: MAG4 rises with the third falling clock edge, through a kit buffer
vmag4 mag4_src 0 pwl(0 0 6.45n 0 6.55n {vdd})
xbmag4 mag4_src VSS VSS VDD VDD MAG4S sky130_fd_sc_hd__buf_2

* inputs as in calibration, both on the reference node through mux-sized transmission gates
xspn VREFS VDD INPS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xspp VREFS VSS INPS VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xsnn VREFS VDD INNS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xsnp VREFS VSS INNS VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xhpn VREFH VDD INPH VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xhpp VREFH VSS INPH VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xhnn VREFH VDD INNH VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xhnp VREFH VSS INNH VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

* load, the output latch's NOR2 inputs
xlsq OUTPS QBS VSS VSS VDD VDD QS sky130_fd_sc_hd__nor2_1
xlsqb OUTNS QS VSS VSS VDD VDD QBS sky130_fd_sc_hd__nor2_1
xlhq OUTPH QBH VSS VSS VDD VDD QH sky130_fd_sc_hd__nor2_1
xlhqb OUTNH QH VSS VSS VDD VDD QBH sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(VDD) v(MAG4S) v(CLKS) v(xswitched.xtrim.gp4) v(xheld.xtrim.gp4) v(xswitched.xtrim.vreff) v(xheld.xtrim.vreff)
tran 2p 17n

* find the change and the next evaluation
let half_supply = v(VDD)[0]/2
set half_supply = $&half_supply
meas tran change when v(MAG4S)=$half_supply rise=1
meas tran evaluation when v(CLKS)=$half_supply rise=4
let window = (evaluation - change)*1e9
echo "window_ns = $&window"

* compare the MSB line with the held one
let line_error = v(xswitched.xtrim.gp4) - v(xheld.xtrim.gp4)
let line_error_size = abs(line_error)
let reference_error = v(xswitched.xtrim.vreff) - v(xheld.xtrim.vreff)
* Look four clocks on, so that a line that misses the first evaluation still gets its time.
let horizon = change + 10n
meas tran entered when line_error_size=1m fall=LAST from=$&change to=$&horizon
meas tran error_at_horizon find line_error_size at=$&horizon
let settle = (entered - change)*1e9
if error_at_horizon > 1m
  let settle = 10
  echo "trim_driver: the MSB line is still outside 1 mV four clocks after the change"
end
meas tran error_at_evaluation find line_error at=$&evaluation
let error_at_evaluation = error_at_evaluation*1000
echo "gate_error_evaluation_mv = $&error_at_evaluation"
let at_1ns = change + 1n
meas tran error_1ns find line_error at=$&at_1ns
meas tran reference_1ns find reference_error at=$&at_1ns
let error_1ns = error_1ns*1000
let reference_1ns = reference_1ns*1000
echo "gate_settle_ns = $&settle"
echo "gate_error_1ns_mv = $&error_1ns"
echo "vreff_error_1ns_mv = $&reference_1ns"
.endc
.end
