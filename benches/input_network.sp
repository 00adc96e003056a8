Rail step through the divider and input mux into the clocked core

* dut
* Two copies of the input network, each with its own core, take one rail step each. Four more hold
* the rail at the level before and after each step, so that the drift of TAP and INP from the clock
* start, which lasts the divider's time constant, can be split off.
xdiv_high RAIL_HIGH TAP_HIGH VSS divider
xmux_high TAP_HIGH VREF_HIGH CAL INP_HIGH INN_HIGH VDD VSS DONE RAIL_HIGH input_mux
xcore_high INP_HIGH INN_HIGH CLKC VREF_HIGH VSS VSS VSS VSS VSS VSS VSS OUTP_HIGH OUTN_HIGH VDD VSS core
xdiv_low RAIL_LOW TAP_LOW VSS divider
xmux_low TAP_LOW VREF_LOW CAL INP_LOW INN_LOW VDD VSS DONE RAIL_LOW input_mux
xcore_low INP_LOW INN_LOW CLKC VREF_LOW VSS VSS VSS VSS VSS VSS VSS OUTP_LOW OUTN_LOW VDD VSS core
xdiv_high_start RAIL_HIGH_START TAP_HIGH_START VSS divider
xmux_high_start TAP_HIGH_START VREF_HIGH_START CAL INP_HIGH_START INN_HIGH_START VDD VSS DONE RAIL_HIGH_START input_mux
xcore_high_start INP_HIGH_START INN_HIGH_START CLKC VREF_HIGH_START VSS VSS VSS VSS VSS VSS VSS OUTP_HIGH_START OUTN_HIGH_START VDD VSS core
xdiv_low_start RAIL_LOW_START TAP_LOW_START VSS divider
xmux_low_start TAP_LOW_START VREF_LOW_START CAL INP_LOW_START INN_LOW_START VDD VSS DONE RAIL_LOW_START input_mux
xcore_low_start INP_LOW_START INN_LOW_START CLKC VREF_LOW_START VSS VSS VSS VSS VSS VSS VSS OUTP_LOW_START OUTN_LOW_START VDD VSS core
xdiv_high_end RAIL_HIGH_END TAP_HIGH_END VSS divider
xmux_high_end TAP_HIGH_END VREF_HIGH_END CAL INP_HIGH_END INN_HIGH_END VDD VSS DONE RAIL_HIGH_END input_mux
xcore_high_end INP_HIGH_END INN_HIGH_END CLKC VREF_HIGH_END VSS VSS VSS VSS VSS VSS VSS OUTP_HIGH_END OUTN_HIGH_END VDD VSS core
xdiv_low_end RAIL_LOW_END TAP_LOW_END VSS divider
xmux_low_end TAP_LOW_END VREF_LOW_END CAL INP_LOW_END INN_LOW_END VDD VSS DONE RAIL_LOW_END input_mux
xcore_low_end INP_LOW_END INN_LOW_END CLKC VREF_LOW_END VSS VSS VSS VSS VSS VSS VSS OUTP_LOW_END OUTN_LOW_END VDD VSS core

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference, one 1 kOhm source for each copy
vref vref_src 0 0.85
rref_high vref_src VREF_HIGH 1k
rref_low vref_src VREF_LOW 1k
rref_high_start vref_src VREF_HIGH_START 1k
rref_low_start vref_src VREF_LOW_START 1k
rref_high_end vref_src VREF_HIGH_END 1k
rref_low_end vref_src VREF_LOW_END 1k

* rail steps of 1 ns, from 1.98 V to 1.69 V and from 1.80 V to 1.68 V, and the held rails
* Each step starts 2.5 ns before the sixth rising clock edge.
vrail_high rail_high_src 0 pwl(0 1.98 10.25n 1.98 11.25n 1.69)
rrail_high rail_high_src RAIL_HIGH 10
vrail_low rail_low_src 0 pwl(0 1.80 10.25n 1.80 11.25n 1.68)
rrail_low rail_low_src RAIL_LOW 10
vrail_high_start rail_high_start_src 0 1.98
rrail_high_start rail_high_start_src RAIL_HIGH_START 10
vrail_low_start rail_low_start_src 0 1.80
rrail_low_start rail_low_start_src RAIL_LOW_START 10
vrail_high_end rail_high_end_src 0 1.69
rrail_high_end rail_high_end_src RAIL_HIGH_END 10
vrail_low_end rail_low_end_src 0 1.68
rrail_low_end rail_low_end_src RAIL_LOW_END 10

* normal operation, code zero
vcal CAL 0 0
vdone DONE 0 {vdd}

* clock through the core's kit clock buffer
vclk clk_src 0 pulse(0 {vdd} 0.2n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2

* output latch load
xset_high OUTP_HIGH QB_HIGH VSS VSS VDD VDD Q_HIGH sky130_fd_sc_hd__nor2_1
xreset_high OUTN_HIGH Q_HIGH VSS VSS VDD VDD QB_HIGH sky130_fd_sc_hd__nor2_1
xset_low OUTP_LOW QB_LOW VSS VSS VDD VDD Q_LOW sky130_fd_sc_hd__nor2_1
xreset_low OUTN_LOW Q_LOW VSS VSS VDD VDD QB_LOW sky130_fd_sc_hd__nor2_1
xset_high_start OUTP_HIGH_START QB_HIGH_START VSS VSS VDD VDD Q_HIGH_START sky130_fd_sc_hd__nor2_1
xreset_high_start OUTN_HIGH_START Q_HIGH_START VSS VSS VDD VDD QB_HIGH_START sky130_fd_sc_hd__nor2_1
xset_low_start OUTP_LOW_START QB_LOW_START VSS VSS VDD VDD Q_LOW_START sky130_fd_sc_hd__nor2_1
xreset_low_start OUTN_LOW_START Q_LOW_START VSS VSS VDD VDD QB_LOW_START sky130_fd_sc_hd__nor2_1
xset_high_end OUTP_HIGH_END QB_HIGH_END VSS VSS VDD VDD Q_HIGH_END sky130_fd_sc_hd__nor2_1
xreset_high_end OUTN_HIGH_END Q_HIGH_END VSS VSS VDD VDD QB_HIGH_END sky130_fd_sc_hd__nor2_1
xset_low_end OUTP_LOW_END QB_LOW_END VSS VSS VDD VDD Q_LOW_END sky130_fd_sc_hd__nor2_1
xreset_low_end OUTN_LOW_END Q_LOW_END VSS VSS VDD VDD QB_LOW_END sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(VDD) v(CLK) v(RAIL_HIGH) v(TAP_HIGH) v(INP_HIGH) v(INN_HIGH) v(RAIL_LOW) v(TAP_LOW) v(INP_LOW) v(INN_LOW)
save v(TAP_HIGH_START) v(INP_HIGH_START) v(INN_HIGH_START) v(TAP_LOW_START) v(INP_LOW_START) v(INN_LOW_START) v(TAP_HIGH_END) v(INP_HIGH_END) v(INN_HIGH_END) v(TAP_LOW_END) v(INP_LOW_END) v(INN_LOW_END)
tran 5p 18n

* sample at the rising clock edges 4 and 6, before the steps and 2.5 ns after they start
let half_supply = v(VDD)[0]/2
set half_supply = $&half_supply
meas tran rail_high_4 find v(rail_high) when v(CLK)=$half_supply rise=4
meas tran tap_high_4 find v(tap_high) when v(CLK)=$half_supply rise=4
meas tran inp_high_4 find v(inp_high) when v(CLK)=$half_supply rise=4
meas tran inn_high_4 find v(inn_high) when v(CLK)=$half_supply rise=4
meas tran rail_low_4 find v(rail_low) when v(CLK)=$half_supply rise=4
meas tran tap_low_4 find v(tap_low) when v(CLK)=$half_supply rise=4
meas tran inp_low_4 find v(inp_low) when v(CLK)=$half_supply rise=4
meas tran inn_low_4 find v(inn_low) when v(CLK)=$half_supply rise=4
meas tran tap_high_start_4 find v(tap_high_start) when v(CLK)=$half_supply rise=4
meas tran tap_low_start_4 find v(tap_low_start) when v(CLK)=$half_supply rise=4
meas tran tap_high_end_4 find v(tap_high_end) when v(CLK)=$half_supply rise=4
meas tran inp_high_end_4 find v(inp_high_end) when v(CLK)=$half_supply rise=4
meas tran inn_high_end_4 find v(inn_high_end) when v(CLK)=$half_supply rise=4
meas tran tap_low_end_4 find v(tap_low_end) when v(CLK)=$half_supply rise=4
meas tran inp_low_end_4 find v(inp_low_end) when v(CLK)=$half_supply rise=4
meas tran inn_low_end_4 find v(inn_low_end) when v(CLK)=$half_supply rise=4
meas tran rail_high_6 find v(rail_high) when v(CLK)=$half_supply rise=6
meas tran tap_high_6 find v(tap_high) when v(CLK)=$half_supply rise=6
meas tran inp_high_6 find v(inp_high) when v(CLK)=$half_supply rise=6
meas tran inn_high_6 find v(inn_high) when v(CLK)=$half_supply rise=6
meas tran rail_low_6 find v(rail_low) when v(CLK)=$half_supply rise=6
meas tran tap_low_6 find v(tap_low) when v(CLK)=$half_supply rise=6
meas tran inp_low_6 find v(inp_low) when v(CLK)=$half_supply rise=6
meas tran inn_low_6 find v(inn_low) when v(CLK)=$half_supply rise=6
meas tran tap_high_start_6 find v(tap_high_start) when v(CLK)=$half_supply rise=6
meas tran tap_low_start_6 find v(tap_low_start) when v(CLK)=$half_supply rise=6
meas tran tap_high_end_6 find v(tap_high_end) when v(CLK)=$half_supply rise=6
meas tran inp_high_end_6 find v(inp_high_end) when v(CLK)=$half_supply rise=6
meas tran inn_high_end_6 find v(inn_high_end) when v(CLK)=$half_supply rise=6
meas tran tap_low_end_6 find v(tap_low_end) when v(CLK)=$half_supply rise=6
meas tran inp_low_end_6 find v(inp_low_end) when v(CLK)=$half_supply rise=6
meas tran inn_low_end_6 find v(inn_low_end) when v(CLK)=$half_supply rise=6

* ratio of the step on TAP to the step on RAIL, less the drift of the copy held at the start level
let tap_ratio_high = (tap_high_6 - tap_high_4 - tap_high_start_6 + tap_high_start_4)/(rail_high_6 - rail_high_4)
let tap_ratio_low = (tap_low_6 - tap_low_4 - tap_low_start_6 + tap_low_start_4)/(rail_low_6 - rail_low_4)
let tap_ratio_err_high_pct = (tap_ratio_high - 0.5)/0.5*100
let tap_ratio_err_low_pct = (tap_ratio_low - 0.5)/0.5*100
print tap_ratio_err_high_pct tap_ratio_err_low_pct

* INP at edge 6 against its settled offset from TAP, taken from the copy held at the end level
let inp_settle_error_high_mv = (inp_high_6 - tap_high_6 - inp_high_end_6 + tap_high_end_6)*1000
let inp_settle_error_low_mv = (inp_low_6 - tap_low_6 - inp_low_end_6 + tap_low_end_6)*1000
print inp_settle_error_high_mv inp_settle_error_low_mv

* INP against RAIL/2 2.5 ns after each step starts: the ratio error on TAP plus the settling on INP
let inp_step_error_high_mv = inp_settle_error_high_mv + (tap_ratio_high - 0.5)*(rail_high_6 - rail_high_4)*1000
let inp_step_error_low_mv = inp_settle_error_low_mv + (tap_ratio_low - 0.5)*(rail_low_6 - rail_low_4)*1000
print inp_step_error_high_mv inp_step_error_low_mv

* INP against RAIL/2 as sampled, which also holds the kickback residual that INN shares and
* the drift from the clock start
let inp_error_high_mv = (inp_high_6 - rail_high_6/2)*1000
let inp_error_low_mv = (inp_low_6 - rail_low_6/2)*1000
let input_high_mv = (inp_high_6 - inn_high_6)*1000
let input_low_mv = (inp_low_6 - inn_low_6)*1000
print inp_error_high_mv inp_error_low_mv input_high_mv input_low_mv
.endc
.end
