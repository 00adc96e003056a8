foyer-trip power-up, calibration and trip point at a rail level

* dut
.include ../spice/foyer_trip.spice
xana VDD VSS RAIL VREF CLK VDD FLAG DONE
+ CLKL RSTL CALL SIGNL MAG4L MAG3L MAG2L MAG1L MAG0L HALFL DONEL foyer_trip_analog

* logic and trip search
* the sequencer holds cal_search in reset for the minimum reset time, then searches the rail after DONE
.model startup_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/startup_cosim.vvp"] delay=10p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_slice dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model to_bench dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
abridge_in [CLKL FLAG] [clk_d flag_d] to_logic
alogic [clk_d flag_d] [phase1_d phase0_d rail9_d rail8_d rail7_d rail6_d rail5_d rail4_d rail3_d rail2_d rail1_d rail0_d
+ done_d half_d mag4_d mag3_d mag2_d mag1_d mag0_d sign_d cal_d] startup_logic
abridge_out [cal_d sign_d mag4_d mag3_d mag2_d mag1_d mag0_d half_d done_d]
+ [CALL SIGNL MAG4L MAG3L MAG2L MAG1L MAG0L HALFL DONEL] to_slice
abridge_rail [rail0_d rail1_d rail2_d rail3_d rail4_d rail5_d rail6_d rail7_d rail8_d rail9_d phase0_d phase1_d]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 ph0 ph1] to_bench

* supplies
* VDD ramps up with the rail already at its level
vdd VDD 0 pwl(0 0 5n {vdd})
vss VSS 0 0

* reference
vref vref_src 0 0.85
rref vref_src VREF 1k

* rail at its level until the search after DONE, then 0.2 mV a step around 1.70 V
brail rail_src 0 v = v(ph1) > 0.5 ? 1.7 + 0.2m * (512*v(r9) + 256*v(r8) + 128*v(r7) + 64*v(r6) + 32*v(r5)
+ + 16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0) - 512) : {rail}
rrail rail_src RAIL 10

* clock
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50

* load
cflag FLAG 0 20f

* KLU took 57 to 70 % of the CPU time of Sparse in the runs timed; every figure of the tt runs came out the same
.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(VDD) v(RAIL) v(VREF) v(FLAG) v(DONE) v(ph0) v(ph1) v(xana.CLKC) v(xana.INP) v(xana.INN) v(xana.TAP) v(xana.xmux.REFN)

* run power-up, calibration and the search
* at ss a 20 ps step gave the trip points of 10 ps within 0.04 mV (trapezoidal rule)
tran 20p 320n
wrdata startup.txt v(VDD) v(RAIL) v(VREF) v(FLAG) v(DONE) v(ph0) v(ph1) v(xana.CLKC) v(xana.INP) v(xana.INN) v(xana.TAP) v(xana.xmux.REFN)
.endc
.end
