Trim gate driver settling and trim reference power-up

* dut
* The switched core takes its code on a falling clock edge. The held core has had the final code
* from the start, so its lines are the settled waveforms that the switched ones must reach.
xswitched INPS INNS CLKS VREFS SIGNS MAG4S VSS VSS VSS VSS HALFS OUTPS OUTNS VDD VSS core
xheld INPH INNH CLKH VREFH SIGNH MAG4H VSS VSS VSS VSS HALFH OUTPH OUTNH VDD VSS core

* supplies
vdd VDD 0 pulse({vdd} {vdd} 0 1n 1n 1 2)
vss VSS 0 0

* reference, 0.85 V behind 1 kOhm for each core
vref vref_src 0 0.85
rrefs vref_src VREFS 1k
rrefh vref_src VREFH 1k

* input mux of each core in calibration, with TAP on a divider-like source
vtap tap_src 0 0.85
rtaps tap_src TAPS 1k
ctaps TAPS 0 2p
rtaph tap_src TAPH 1k
ctaph TAPH 0 2p
xmuxs TAPS VREFS CAL INPS INNS VDD VSS VSS VDD input_mux
xmuxh TAPH VREFH CAL INPH INNH VDD VSS VSS VDD input_mux
xbcal VDD VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2

* clock through a kit clock buffer for each core
vclk clk_src 0 pulse(0 {vdd} 0.2n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
xcks CLK VSS VSS VDD VDD CLKS sky130_fd_sc_hd__clkbuf_2
xckh CLK VSS VSS VDD VDD CLKH sky130_fd_sc_hd__clkbuf_2

* code through kit buffers; the switched inputs step with the third falling clock edge
vmag4s mag4s_src 0 pulse(0 0 6.45n 100p 100p 1 2)
vsigns signs_src 0 pulse(0 0 6.45n 100p 100p 1 2)
vhalfs halfs_src 0 pulse(0 0 6.45n 100p 100p 1 2)
vmag4h mag4h_src 0 0
vsignh signh_src 0 0
vhalfh halfh_src 0 0
xbmag4s mag4s_src VSS VSS VDD VDD MAG4S sky130_fd_sc_hd__buf_2
xbsigns signs_src VSS VSS VDD VDD SIGNS sky130_fd_sc_hd__buf_2
xbhalfs halfs_src VSS VSS VDD VDD HALFS sky130_fd_sc_hd__buf_2
xbmag4h mag4h_src VSS VSS VDD VDD MAG4H sky130_fd_sc_hd__buf_2
xbsignh signh_src VSS VSS VDD VDD SIGNH sky130_fd_sc_hd__buf_2
xbhalfh halfh_src VSS VSS VDD VDD HALFH sky130_fd_sc_hd__buf_2

* load, the output latch's NOR2 inputs
xlsq OUTPS QBS VSS VSS VDD VDD QS sky130_fd_sc_hd__nor2_1
xlsqb OUTNS QS VSS VSS VDD VDD QBS sky130_fd_sc_hd__nor2_1
xlhq OUTPH QBH VSS VSS VDD VDD QH sky130_fd_sc_hd__nor2_1
xlhqb OUTNH QH VSS VSS VDD VDD QBH sky130_fd_sc_hd__nor2_1

.control
set num_threads=1

* derive levels from the supply
op
let supply = v(VDD)
let half_supply = v(VDD)/2
set supply = $&supply
set half_supply = $&half_supply
set worst = 0
set worst_error = 0
set worst_shift = 0

* step the switched core through 0 to 16, 16 to 0, a sign flip at 16 and HALF at 16
foreach case 1 2 3 4
  let from_mag = $supply*($case ne 1)
  let to_mag = $supply*($case ne 2)
  let to_sign = $supply*($case eq 3)
  let to_half = $supply*($case eq 4)
  alter @vmag4s[pulse] = [ $&from_mag $&to_mag 6.45n 100p 100p 1 2 ]
  alter @vsigns[pulse] = [ 0 $&to_sign 6.45n 100p 100p 1 2 ]
  alter @vhalfs[pulse] = [ 0 $&to_half 6.45n 100p 100p 1 2 ]
  alter vmag4h dc = $&to_mag
  alter vsignh dc = $&to_sign
  alter vhalfh dc = $&to_half

  save v(CLKS) v(INNS) v(INNH) v(xswitched.xtrim_gp4) v(xheld.xtrim_gp4) v(xswitched.xtrim_gn4) v(xheld.xtrim_gn4) v(xswitched.xtrim_ghp) v(xheld.xtrim_ghp) v(xswitched.xtrim_ghn) v(xheld.xtrim_ghn)
  tran 2p 19n

  * take the change from the clock, since a code source may not move in this case
  meas tran change when v(CLKS)=$half_supply fall=3
  meas tran counted when v(CLKS)=$half_supply rise=5
  let horizon = change + 10n

  * compare every line that can move with its held copy
  let input_shift = v(INNS) - v(INNH)
  let gp4_error = abs(v(xswitched.xtrim_gp4) - v(xheld.xtrim_gp4))
  let gn4_error = abs(v(xswitched.xtrim_gn4) - v(xheld.xtrim_gn4))
  let ghp_error = abs(v(xswitched.xtrim_ghp) - v(xheld.xtrim_ghp))
  let ghn_error = abs(v(xswitched.xtrim_ghn) - v(xheld.xtrim_ghn))
  let line_error = (gp4_error + gn4_error + abs(gp4_error - gn4_error))/2
  let line_error = (line_error + ghp_error + abs(line_error - ghp_error))/2
  let line_error = (line_error + ghn_error + abs(line_error - ghn_error))/2

  * find the last time the lines leave the 1 mV band
  let settle = 0
  meas tran peak_error max line_error from=$&change to=$&horizon
  meas tran late_error max line_error from=$&horizon to=19n
  if peak_error > 1m
    meas tran entered when line_error=1m fall=LAST from=$&change to=$&horizon
    let settle = (entered - change)*1e9
  end
  if late_error > 1m
    let settle = 10
    echo "trim_driver: case $case is still outside 1 mV four clocks after the change"
  end
  meas tran error_counted max line_error from=$&counted to=$&horizon
  meas tran shift_counted find input_shift at=$&counted
  let error_counted = error_counted*1000
  let shift_counted = abs(shift_counted)*1000
  echo "trim_driver: case $case settles in $&settle ns, $&error_counted mV at most from the counted decision on, VREF and the inputs $&shift_counted mV off there"

  * keep the worst case
  let worst = ($worst + settle + abs($worst - settle))/2
  let worst_error = ($worst_error + error_counted + abs($worst_error - error_counted))/2
  let worst_shift = ($worst_shift + shift_counted + abs($worst_shift - shift_counted))/2
  set worst = $&worst
  set worst_error = $&worst_error
  set worst_shift = $&worst_shift
  destroy all
end

* ramp VDD from 0 in 5 ns with the reference already there, code zero
* The pin and the trim reference ripple with the clock, so each is averaged over every clock
* period. With no lasting current through the 1 kOhm source the averages return to 0.85 V.
alter @vmag4s[pulse] = [ 0 0 6.45n 100p 100p 1 2 ]
alter @vsigns[pulse] = [ 0 0 6.45n 100p 100p 1 2 ]
alter @vhalfs[pulse] = [ 0 0 6.45n 100p 100p 1 2 ]
alter @vdd[pulse] = [ 0 $supply 1n 5n 5n 1 2 ]
save v(xswitched.xtrim_vreff) v(VREFS)
tran 10p 100.2n
let reference_settle = 0
let pin_settle = 0
let reference_peak = 0
let pin_peak = 0
let period = 0
while period < 40
  let start = 0.2n + period*2.5n
  let stop = start + 2.5n
  meas tran reference_average avg v(xswitched.xtrim_vreff) from=$&start to=$&stop
  meas tran pin_average avg v(VREFS) from=$&start to=$&stop
  if abs(reference_average - 0.85) > 0.1m
    let reference_settle = (stop - 1n)*1e9
  end
  if abs(pin_average - 0.85) > 0.1m
    let pin_settle = (stop - 1n)*1e9
  end
  let reference_error = abs(reference_average - 0.85)
  let pin_error = abs(pin_average - 0.85)
  let reference_peak = (reference_peak + reference_error + abs(reference_peak - reference_error))/2
  let pin_peak = (pin_peak + pin_error + abs(pin_peak - pin_error))/2
  let period = period + 1
end
if reference_settle > 95
  echo "trim_driver: the trim reference is still outside 0.1 mV at 100 ns"
end
if pin_settle > 95
  echo "trim_driver: the VREF pin is still outside 0.1 mV at 100 ns"
end
let reference_peak = reference_peak*1000
let pin_peak = pin_peak*1000

* print the figures
echo "gate_settle_ns = $worst"
echo "gate_error_counted_mv = $worst_error"
echo "input_shift_counted_mv = $worst_shift"
echo "powerup_reference_ns = $&reference_settle"
echo "powerup_pin_ns = $&pin_settle"
echo "powerup_reference_peak_mv = $&reference_peak"
echo "powerup_pin_peak_mv = $&pin_peak"
.endc
.end
