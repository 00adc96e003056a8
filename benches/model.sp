foyer-trip model bench, delay against overdrive, core and output latch

.include {header}
.include {netlist}

* the bench fills in the braces before it runs the deck

* dut, trim code zero
xcore INP INN CLKC VREF VSS VSS VSS VSS VSS VSS VSS OUTP OUTN VDD VSS core
xout OUTP OUTN FLAG VDD VSS output_latch

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference
vref vref_src 0 {common}
rref vref_src VREF 1k

* clock through the slice's core clock buffer
vclk clk_src 0 pulse(0 {vdd} {delay}n 100p 100p 1.15n {period}n)
rclk clk_src CLK 50
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2

* input, one overdrive a cycle with alternating sign, changed in the middle of the reset phase
vinp inp_src 0 pwl({inp})
vinn inn_src 0 pwl({inn})
rinp inp_src INP 100
rinn inn_src INN 100

* load
cflag FLAG 0 20f

* KLU took 57 to 70 % of the CPU time of Sparse in the runs timed; every figure of the tt runs came out the same
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(CLKC) v(OUTP) v(OUTN) v(xcore.dip) v(xcore.din)

* A 2 ps limit on the step fails on the clock's edges with a timestep too small; 10 ps
* gives the same delays within 1 ps.
tran 10p {stop}n
wrdata model_delay.txt v(CLKC) v(OUTP) v(OUTN) v(xcore.dip) v(xcore.din)
.endc
.end
