foyer-trip slice, reset through 100 cycles and four rail steps

* dut
.include ../spice/foyer_trip.spice
.include cal_search_cosim.spice
xana VDD VSS RAIL VREF CLK RST_N FLAG DONE
+ CLKL RSTL CALL SIGNL MAG4L MAG3L MAG2L MAG1L MAG0L HALFL DONEL foyer_trip_analog
xlogic CLKL RSTL FLAG CALL SIGNL MAG4L MAG3L MAG2L MAG1L MAG0L HALFL DONEL VDD VSS cal_search_cosim

* supplies
* VDD ramps up with RST_N low, so every latch powers up on its own
vdd VDD 0 pwl(0 0 5n {vdd})
vss VSS 0 0

* reference
* after DONE it carries seeded noise of the core's input-referred size (0.29 mV rms at ff, the largest,
* from the noise bench); its steps fall 0.6 ns before a clock edge, because steps that meet the clock
* source's breakpoints stopped the transient
vref vref_dc 0 0.85
vnoise vref_src vref_dc 0 trrandom(2 2.5n 241.9n 0.29m 0)
rref vref_src VREF 1k

* rail
* RAIL/2 sits 20 mV above VREF, ramps to 20 mV below from cycle 40 after reset release and back,
* then steps in 1 ns to 1.98, 1.69, 1.80 and 1.68 V, each step ending 0.25 ns before a clock edge
vrail rail_src 0 pwl(0 1.74 250.6n 1.74 325.6n 1.66 400.6n 1.74 408.75n 1.74 409.75n 1.98
+ 428.75n 1.98 429.75n 1.69 458.75n 1.69 459.75n 1.80 478.75n 1.80 479.75n 1.68)
rrail rail_src RAIL 10

* clock and reset
* RST_N stays low 145 ns after VDD, so TAP and the reference branches recover from power-up before calibration
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
vrst rst_src 0 pwl(0 0 150.55n 0 150.65n {vdd})
rrst rst_src RST_N 50

* load
cflag FLAG 0 20f

* KLU took 57 to 70 % of the CPU time of Sparse in the runs timed; every figure of the tt runs came out the same
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(CLK) v(RST_N) v(RAIL) v(VREF) v(FLAG) v(DONE) v(xana.CLKC) v(xana.INP) v(xana.INN) v(xana.TAP)

* run reset, calibration, the rail ramp and the steps
tran 10p 501n

* hand the waveforms to the decision counter
wrdata slice.txt v(VDD) v(CLK) v(RST_N) v(RAIL) v(VREF) v(FLAG) v(DONE) v(xana.CLKC) v(xana.INP) v(xana.INN) v(xana.TAP)
.endc
.end
