foyer-trip delay, core and output latch

* dut
xcore INP INN CLKC VREF VSS VSS VSS VSS VSS VSS VSS OUTP OUTN VDD VSS core
xout OUTP OUTN FLAG VDD VSS output_latch

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference
vref vref_src 0 0.85
rref vref_src VREF 1k

* clock through the slice's core clock buffer
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2

* input
* the sign alternates every cycle and changes in the middle of the reset phase
vinp inp_src 0 pulse(0.8525 0.8475 2.275n 50p 50p 2.45n 5n)
vinn inn_src 0 pulse(0.8475 0.8525 2.275n 50p 50p 2.45n 5n)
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
save v(VDD) v(CLKC) v(INP) v(INN) v(OUTP) v(OUTN) v(FLAG)

* run 5 mV
tran 2p 26n
wrdata delay_5mv.txt v(VDD) v(CLKC) v(INP) v(INN) v(OUTP) v(OUTN) v(FLAG)

* run 1 mV
alter @vinp[pulse] = [ 0.8505 0.8495 2.275n 50p 50p 2.45n 5n ]
alter @vinn[pulse] = [ 0.8495 0.8505 2.275n 50p 50p 2.45n 5n ]
tran 2p 26n
wrdata delay_1mv.txt v(VDD) v(CLKC) v(INP) v(INN) v(OUTP) v(OUTN) v(FLAG)
.endc
.end
