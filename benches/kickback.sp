foyer-trip trip point in normal operation against the core's own

* the bench fills in the braces before it loads the deck
.include {header}
.include {netlist}
.include {top}

* slice in normal operation, CAL low and DONE high
xana VDD VSS RAIL VREF CLK RST_N FLAG DONE
+ CLKL RSTL VSS SIGN_SRC MAG4_SRC MAG3_SRC MAG2_SRC MAG1_SRC MAG0_SRC VSS VDD foyer_trip_analog
vrst RST_N 0 {vdd}

* the same core and latch driven by a low impedance
xcore INP INN CLKC VREF2 SIGN MAG4 MAG3 MAG2 MAG1 MAG0 VSS OUTP OUTN VDD VSS core
xout OUTP OUTN FLAG2 VDD VSS output_latch
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2
xbsign SIGN_SRC VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_2
xbmag4 MAG4_SRC VSS VSS VDD VDD MAG4 sky130_fd_sc_hd__buf_2
xbmag3 MAG3_SRC VSS VSS VDD VDD MAG3 sky130_fd_sc_hd__buf_2
xbmag2 MAG2_SRC VSS VSS VDD VDD MAG2 sky130_fd_sc_hd__buf_2
xbmag1 MAG1_SRC VSS VSS VDD VDD MAG1 sky130_fd_sc_hd__buf_2
xbmag0 MAG0_SRC VSS VSS VDD VDD MAG0 sky130_fd_sc_hd__buf_2
vinp inp_src 0 {common}
vinn inn_src 0 {common}
rinp inp_src INP 100
rinn inn_src INN 100

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* references
vref vref_src 0 {common}
rref vref_src VREF 1k
vref2 vref2_src 0 {common}
rref2 vref2_src VREF2 1k

* rail
vrail rail_src 0 {rail}
rrail rail_src RAIL 10

* code
vsign SIGN_SRC 0 0
vmag4 MAG4_SRC 0 0
vmag3 MAG3_SRC 0 0
vmag2 MAG2_SRC 0 0
vmag1 MAG1_SRC 0 0
vmag0 MAG0_SRC 0 0

* clock
vclk clk_src 0 pulse(0 {vdd} {delay}n 100p 100p 1.15n {period}n)
rclk clk_src CLK 50

* loads
cflag FLAG 0 20f
cflag2 FLAG2 0 20f

* KLU took 57 to 70 % of the CPU time of Sparse in the runs timed; every figure of the tt runs came out the same
.options klu
.control
save v(OUTP) v(OUTN) v(xana.OUTP) v(xana.OUTN) v(xana.INP) v(xana.INN)
.endc
.end
