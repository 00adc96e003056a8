Rail divider testbench
vsup vdd 0 {vdd}
vreference reference 0 0.85
vnormal normal 0 0

* Step the rail from 1.98 V to 1.69 V behind 10 Ohm, at the corner supply in DC
vrail source 0 dc {vdd} pwl(0 1.98 10n 1.98 10.1n 1.69)
rrail source rail 10
xdut rail tap 0 divider

* Load TAP with the mux and a 150 fF pair estimate on each input
rref reference vref 1k
xmux tap vref normal inp inn vdd 0 input_mux
cpair_p inp 0 150f
cpair_n inn 0 150f

* Copy the load alone, for its capacitance
vbias bias 0 0.85
rbias bias tap_load 1g
xmux_load tap_load reference normal inp_load inn_load vdd 0 input_mux
cpair_pl inp_load 0 150f
cpair_nl inn_load 0 150f
iload 0 tap_load dc 0 ac 1

* Copy the loaded divider, for TAP's impedance
vquiet quiet 0 1.7
rquiet quiet rail_ac 10
xdiv_ac rail_ac tap_ac 0 divider
xmux_ac tap_ac reference normal inp_ac inn_ac vdd 0 input_mux
cpair_pa inp_ac 0 150f
cpair_na inn_ac 0 150f
itap 0 tap_ac dc 0 ac 1

.control
set num_threads=1
echo "divider: operating point at the corner supply"
op
let power_uw = -v(source)*i(vrail)*1e6
let ratio = v(tap)/v(rail)
let ratio_err_pct = (ratio - 0.5)/0.5*100
print power_uw ratio_err_pct
set dc_ratio = "$&ratio"

echo "divider: TAP impedance and load"
ac dec 10 1 100meg
let omega = 2*pi*frequency
let load_ff = imag(1/v(tap_load))/omega*1e15
let total_pf = imag(1/v(tap_ac))/omega*1e12
meas ac tap_load_ff find load_ff at=10e6
meas ac tap_cap_pf find total_pf at=10e6
let rth_kohm = real(v(tap_ac))[0]/1000
print rth_kohm

echo "divider: rail step from 1.98 V to 1.69 V"
tran 2p 30n
let tap_error = (v(tap) - v(rail)/2)*1000
let inp_error = (v(inp) - v(rail)/2)*1000

* Split off the DC ratio error, which mismatch adds to the step error
let step_error = (v(tap) - $dc_ratio*v(rail))*1000
meas tran tap_err_mv find tap_error at=12.1n
meas tran tap_step_mv find step_error at=12.1n
meas tran tap_err_5ns_mv find tap_error at=15.1n
meas tran inp_err_mv find inp_error at=12.1n
.endc
.end
