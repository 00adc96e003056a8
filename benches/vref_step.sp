Threshold after a 5 % step of VREF, input network and clocked core

* dut
* One copy of the input network and core takes the step of VREF, the other sits at the final VREF
* throughout, so that the drift from the clock start cancels in their difference.
xdiv_step RAIL TAP_STEP VSS divider
xmux_step TAP_STEP VREF_STEP CAL INP_STEP INN_STEP VDD VSS DONE RAIL input_mux
xcore_step INP_STEP INN_STEP CLKC VREF_STEP VSS VSS VSS VSS VSS VSS VSS OUTP_STEP OUTN_STEP VDD VSS core
xout_step OUTP_STEP OUTN_STEP FLAG_STEP VDD VSS output_latch
xdiv_final RAIL TAP_FINAL VSS divider
xmux_final TAP_FINAL VREF_FINAL CAL INP_FINAL INN_FINAL VDD VSS DONE RAIL input_mux
xcore_final INP_FINAL INN_FINAL CLKC VREF_FINAL VSS VSS VSS VSS VSS VSS VSS OUTP_FINAL OUTN_FINAL VDD VSS core
xout_final OUTP_FINAL OUTN_FINAL FLAG_FINAL VDD VSS output_latch

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference from 0.85 V to 0.8925 V in 1 ns, 20 ns in, through the user's 1 kOhm
vref_step vref_step_src 0 pwl(0 0.85 20n 0.85 21n 0.8925)
rref_step vref_step_src VREF_STEP 1k
vref_final vref_final_src 0 0.8925
rref_final vref_final_src VREF_FINAL 1k

* rail 20 mV above twice the final VREF, so that both copies decide the same way
vrail rail_src 0 1.805
rrail rail_src RAIL 10

* normal operation, code zero
vcal cal_src 0 0
vdone done_src 0 {vdd}
xbcal cal_src VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xbdone done_src VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

* clock through the core's kit clock buffer
vclk clk_src 0 pulse(0 {vdd} 0.2n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2

* loads
cflag_step FLAG_STEP 0 20f
cflag_final FLAG_FINAL 0 20f

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLKC) v(VREF_STEP) v(VREF_FINAL) v(INN_STEP) v(INN_FINAL)
tran 20p 1520n
wrdata vref_step.txt v(CLKC) v(VREF_STEP) v(VREF_FINAL) v(INN_STEP) v(INN_FINAL)
.endc
.end
