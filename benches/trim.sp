foyer-trip trim, trip point of every code through the calibration path

.include {header}
.include {netlist}

* the bench fills in the braces before it loads the deck

* divider and mux in calibration, CAL high and DONE low, as the search leaves them
xdiv RAIL TAP VSS divider
xmux TAP VREF CAL INP INN VDD VSS DONE RAIL input_mux
xbcal cal_src VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
xbdone done_src VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2
vcal cal_src 0 {vdd}
vdone done_src 0 0

* comparator core and latch behind the differential input
* Half of the input sits in series with each pin, between the mux and the core, so both inputs keep
* their calibration switches and hold capacitors and their common mode stays on VREF.
vinp INPC INP 0
vinn INNC INN 0
xcore INPC INNC CLKC VREF SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF OUTP OUTN VDD VSS core
xout OUTP OUTN FLAG VDD VSS output_latch

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference from a 1 kOhm source, as in use
vref vref_src 0 {common}
rref vref_src VREF 1k

* rail, nominal
vrail rail_src 0 {rail}
rrail rail_src RAIL 10

* code through kit buffers, as the logic drives it
vsign sign_src 0 0
vmag4 mag4_src 0 0
vmag3 mag3_src 0 0
vmag2 mag2_src 0 0
vmag1 mag1_src 0 0
vmag0 mag0_src 0 0
vhalf half_src 0 0
xbsign sign_src VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_2
xbmag4 mag4_src VSS VSS VDD VDD MAG4 sky130_fd_sc_hd__buf_2
xbmag3 mag3_src VSS VSS VDD VDD MAG3 sky130_fd_sc_hd__buf_2
xbmag2 mag2_src VSS VSS VDD VDD MAG2 sky130_fd_sc_hd__buf_2
xbmag1 mag1_src VSS VSS VDD VDD MAG1 sky130_fd_sc_hd__buf_2
xbmag0 mag0_src VSS VSS VDD VDD MAG0 sky130_fd_sc_hd__buf_2
xbhalf half_src VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2

* clock through the slice's core clock buffer
vclk clk_src 0 pulse(0 {vdd} {delay}n 100p 100p 1.15n {period}n)
rclk clk_src CLK 50
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2

* load
cflag FLAG 0 20f

* KLU took 57 to 70 % of the CPU time of Sparse in the runs timed; every figure of the tt runs came out the same
.options klu
.control
save v(FLAG) v(OUTP) v(OUTN)
.endc
.end
