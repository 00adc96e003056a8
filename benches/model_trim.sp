foyer-trip model, trip points behind 100 Ohm

.include {header}
.include {netlist}

* the bench fills in the braces before it loads the deck

* dut
xcore INP INN CLKC VREF SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF OUTP OUTN VDD VSS core
xout OUTP OUTN FLAG VDD VSS output_latch

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference
vref vref_src 0 {common}
rref vref_src VREF 1k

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

* input
* a low source impedance lets the input settle within one reset phase
vcm cm_src 0 {common}
vinp inp_src cm_src 0
vinn inn_src cm_src 0
rinp inp_src INP 100
rinn inn_src INN 100

* load
cflag FLAG 0 20f

* KLU took 57 to 70 % of the CPU time of Sparse in the runs timed; every figure of the tt runs came out the same
.options klu
.control
save v(FLAG) v(OUTP) v(OUTN)
.endc
.end
