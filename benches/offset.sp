foyer-trip offset before and after start-up calibration

* dut
.include ../spice/foyer_trip.spice
xana VDD VSS RAIL VREF CLK VDD FLAG DONE
+ CLKL RSTL CALL SIGNL MAG4L MAG3L MAG2L MAG1L MAG0L HALFL DONEL foyer_trip_analog

* logic and trip search
* the sequencer holds cal_search in reset from the operating point, releases it, searches the rail after DONE,
* then holds CAL low, DONE high and the code at zero through the stub for the pre-trim search
.model offset_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/offset_cosim.vvp"] delay=10p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model to_slice dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p
.model to_bench dac_bridge out_low=0 out_high=1 t_rise=50p t_fall=50p
abridge_in [CLKL FLAG] [clk_d flag_d] to_logic
alogic [clk_d flag_d] [phase1_d phase0_d rail9_d rail8_d rail7_d rail6_d rail5_d rail4_d rail3_d rail2_d rail1_d rail0_d
+ done_d half_d mag4_d mag3_d mag2_d mag1_d mag0_d sign_d cal_d] offset_logic
abridge_out [cal_d sign_d mag4_d mag3_d mag2_d mag1_d mag0_d half_d done_d]
+ [CALL SIGNL MAG4L MAG3L MAG2L MAG1L MAG0L HALFL DONEL] to_slice
abridge_rail [rail0_d rail1_d rail2_d rail3_d rail4_d rail5_d rail6_d rail7_d rail8_d rail9_d phase0_d phase1_d]
+ [r0 r1 r2 r3 r4 r5 r6 r7 r8 r9 ph0 ph1] to_bench

* supplies
* VDD starts at its corner value, so both trip points are read without the power-up disturbance
vdd VDD 0 {vdd}
vss VSS 0 0

* reference
vref vref_src 0 0.85
rref vref_src VREF 1k

* rail from the search code, 0.2 mV a step, 0.1 mV at TAP, and at 1.98 V from the operating point through
* calibration, the level at which the startup bench reads the worst trip point after DONE
* The sequencer holds the first code for four clocks after DONE, so TAP and INP have followed the
* 0.28 V step and taken the hand-over's charge before the search reads them.
brail rail_src 0 v = v(ph0) + v(ph1) > 0.5 ? 1.7 + 0.2m * (512*v(r9) + 256*v(r8) + 128*v(r7) + 64*v(r6) + 32*v(r5)
+ + 16*v(r4) + 8*v(r3) + 4*v(r2) + 2*v(r1) + v(r0) - 512) : 1.98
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
save v(VDD) v(RAIL) v(FLAG) v(DONE) v(ph0) v(ph1) v(xana.CLKC) v(xana.INP) v(xana.INN)

* run the calibration, the four clocks after DONE and both searches
* a 20 ps step gave the same trip points as 5 ps within 0.07 mV at tt, in a third of the time (trapezoidal rule)
tran 20p 255n
wrdata offset.txt v(VDD) v(RAIL) v(FLAG) v(DONE) v(ph0) v(ph1) v(xana.CLKC) v(xana.INP) v(xana.INN)
.endc
.end
