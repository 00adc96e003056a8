foyer-trip power after calibration, logic as kit cells

* dut
.include ../spice/foyer_trip.spice
xdut VDD VSS RAIL VREF CLK RST_N FLAG DONE foyer_trip

* supplies
vdd VDD 0 pwl(0 0 5n {vdd})
vss VSS 0 0

* reference
vref vref_src 0 0.85
rref vref_src VREF 1k

* rail at its nominal 1.8 V
vrail rail_src 0 1.8
rrail rail_src RAIL 10

* clock and reset
* an early reset release is enough here, since the power after DONE hardly depends on the trim accuracy
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 20.55n 0 20.65n {vdd})
rrst rst_src RST_N 50

* load
cflag FLAG 0 20f

* KLU took 57 to 70 % of the CPU time of Sparse in the runs timed; every figure of the tt runs came out the same
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(DONE) v(xdut.xana.CLKC) v(rail_src) v(vref_src) i(vdd) i(vrail) i(vref)

* run reset and calibration, then 20 cycles after DONE with margin
tran 20p 200n
wrdata power.txt v(VDD) v(DONE) v(xdut.xana.CLKC) v(rail_src) v(vref_src) i(vdd) i(vrail) i(vref)
.endc
.end
