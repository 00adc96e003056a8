Output latch testbench
vsup vdd 0 {vdd}

* Alternate decisions at 400 MHz: OUTN pulses on even cycles, OUTP on odd ones
vn drive_n 0 pulse(0 {vdd} 1n 50p 50p 1.2n 5n)
vp drive_p 0 pulse(0 {vdd} 3.5n 50p 50p 1.2n 5n)
rn drive_n outn 100
rp drive_p outp 100
xdut outp outn flag vdd 0 output_latch
cflag flag 0 20f

.control
set num_threads=1
echo "output_latch: alternating decisions"
tran 1p 60n
let half = v(vdd)[0]/2
let supply = v(vdd)[0]

* Check FLAG at the end of every cycle after the first decision
linearize v(flag) v(vdd)
let level = v(vdd)[0]/2
let flag_errors = 0
let sample_index = 3400
repeat 11
  if v(flag)[$&sample_index] < level
    let flag_errors = flag_errors + 1
  end
  let sample_index = sample_index + 2500
  if v(flag)[$&sample_index] > level
    let flag_errors = flag_errors + 1
  end
  let sample_index = sample_index + 2500
end
print flag_errors
setplot tran1

* Time both FLAG edges from the input pin, one decision pair after 20 ns
meas tran set_at when v(outn)=$&half rise=1 td=20n
meas tran rise_at when v(flag)=$&half rise=1 td=20n
meas tran reset_at when v(outp)=$&half rise=1 td=20n
meas tran fall_at when v(flag)=$&half fall=1 td=20n
let delay_rise_ns = (rise_at - set_at)*1e9
let delay_fall_ns = (fall_at - reset_at)*1e9
print delay_rise_ns delay_fall_ns

* Average the supply power over four whole decision pairs
meas tran supply_charge integ i(vsup) from=11n to=31n
let power_uw = -supply_charge*supply/20e-9*1e6
print power_uw

* Take input capacitance as charge over swing on a rising input
meas tran set_charge integ i(vn) from=20.9n to=21.6n
meas tran reset_charge integ i(vp) from=23.4n to=24.1n
let cin_outn_ff = -set_charge/supply*1e15
let cin_outp_ff = -reset_charge/supply*1e15
print cin_outn_ff cin_outp_ff
.endc
.end
