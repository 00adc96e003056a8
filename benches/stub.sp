foyer-trip pre-trim read-out with TAP held 10 mV above VREF

* dut
* the bench-only stub holds CAL low, DONE high and the code at zero, as in the offset bench
.include ../spice/foyer_trip.spice
xana VDD VSS RAIL VREF CLK VDD FLAG DONE
+ CLKL RSTL VSS VSS VSS VSS VSS VSS VSS VSS VDD foyer_trip_analog

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference
vref vref_src 0 0.85
rref vref_src VREF 1k

* rail, 10 mV above twice VREF at TAP
vrail rail_src 0 1.72
rrail rail_src RAIL 10

* clock
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50

* load
cflag FLAG 0 20f

* KLU took 57 to 70 % of the CPU time of Sparse in the runs timed; every figure of the tt runs came out the same
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(FLAG) v(xana.CLKC) v(xana.INP) v(xana.INN)

* run 40 cycles
tran 10p 101n
wrdata stub.txt v(VDD) v(FLAG) v(xana.CLKC) v(xana.INP) v(xana.INN)
.endc
.end
