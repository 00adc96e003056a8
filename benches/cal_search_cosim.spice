* Calibration logic, Icarus co-simulation view

.subckt cal_search_cosim CLK RST_N FLAG CAL SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF DONE VDD VSS

* Slice the inputs at half supply
Ainputs [CLK RST_N FLAG] [clk_d rst_n_d flag_d] cal_search_in
.model cal_search_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* Run the logic in Icarus
Alogic [clk_d rst_n_d flag_d] [cal_d sign_d mag4_d mag3_d mag2_d mag1_d mag0_d half_d done_d] cal_search_logic
.model cal_search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_search_cosim.vvp"] delay=10p

* Drive the outputs rail to rail
Aoutputs [cal_d sign_d mag4_d mag3_d mag2_d mag1_d mag0_d half_d done_d] [CAL SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF DONE] cal_search_out
.model cal_search_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.ends
