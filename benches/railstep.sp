foyer-trip rail steps, FLAG within one clock

* dut
* CAL low, DONE high and code zero, the state after DONE on a nominal die
.include ../spice/foyer_trip.spice
xana VDD VSS RAIL VREF CLK VDD FLAG DONE
+ CLKL RSTL VSS VSS VSS VSS VSS VSS VSS VSS VDD foyer_trip_analog

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference
vref vref_src 0 0.85
rref vref_src VREF 1k

* rail
* settled at 1.98 V, then 1 ns steps to 1.69, 1.80 and 1.68 V, each ending 0.25 ns before a clock edge
vrail rail_src 0 pwl(0 1.98 22.25n 1.98 23.25n 1.69 82.25n 1.69 83.25n 1.80 142.25n 1.80 143.25n 1.68)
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
save v(VDD) v(RAIL) v(FLAG) v(xana.CLKC) v(xana.INP) v(xana.INN) v(xana.TAP)

* run three steps of 24 cycles each
tran 10p 204n
wrdata railstep.txt v(VDD) v(RAIL) v(FLAG) v(xana.CLKC) v(xana.INP) v(xana.INN) v(xana.TAP)
.endc
.end
