Calibration logic smoke test, co-simulation and gate views side by side

.include cal_search_cosim.spice

* Feed both views
* The gate view has a supply of its own, so that its current can be measured.
Vdd vdd 0 {vdd}
Vdd_gate vdd_gate 0 {vdd}

* Drive the clock and reset
Vclk clk_drive 0 pulse(0 {vdd} 2.5n 100p 100p 1.15n 2.5n)
Rclk clk_drive clk 100
Vrst rst_n 0 pwl(0 0 12.9n 0 13n {vdd})

* Place both views of the logic
Xcosim clk rst_n flag cal_c sign_c mag4_c mag3_c mag2_c mag1_c mag0_c half_c done_c vdd 0 cal_search_cosim
Xgate clk rst_n flag cal_g sign_g mag4_g mag3_g mag2_g mag1_g mag0_g half_g done_g vdd_gate 0 cal_search

* Buffer every output as the top level does
Xbuf_cal_c cal_c 0 0 vdd vdd cal_cb sky130_fd_sc_hd__buf_1
Xbuf_sign_c sign_c 0 0 vdd vdd sign_cb sky130_fd_sc_hd__buf_1
Xbuf_mag4_c mag4_c 0 0 vdd vdd mag4_cb sky130_fd_sc_hd__buf_1
Xbuf_mag3_c mag3_c 0 0 vdd vdd mag3_cb sky130_fd_sc_hd__buf_1
Xbuf_mag2_c mag2_c 0 0 vdd vdd mag2_cb sky130_fd_sc_hd__buf_1
Xbuf_mag1_c mag1_c 0 0 vdd vdd mag1_cb sky130_fd_sc_hd__buf_1
Xbuf_mag0_c mag0_c 0 0 vdd vdd mag0_cb sky130_fd_sc_hd__buf_1
Xbuf_half_c half_c 0 0 vdd vdd half_cb sky130_fd_sc_hd__buf_1
Xbuf_done_c done_c 0 0 vdd vdd done_cb sky130_fd_sc_hd__buf_1
Xbuf_cal_g cal_g 0 0 vdd vdd cal_gb sky130_fd_sc_hd__buf_1
Xbuf_sign_g sign_g 0 0 vdd vdd sign_gb sky130_fd_sc_hd__buf_1
Xbuf_mag4_g mag4_g 0 0 vdd vdd mag4_gb sky130_fd_sc_hd__buf_1
Xbuf_mag3_g mag3_g 0 0 vdd vdd mag3_gb sky130_fd_sc_hd__buf_1
Xbuf_mag2_g mag2_g 0 0 vdd vdd mag2_gb sky130_fd_sc_hd__buf_1
Xbuf_mag1_g mag1_g 0 0 vdd vdd mag1_gb sky130_fd_sc_hd__buf_1
Xbuf_mag0_g mag0_g 0 0 vdd vdd mag0_gb sky130_fd_sc_hd__buf_1
Xbuf_half_g half_g 0 0 vdd vdd half_gb sky130_fd_sc_hd__buf_1
Xbuf_done_g done_g 0 0 vdd vdd done_gb sky130_fd_sc_hd__buf_1

* Decode the applied trim in LSB, half step included
Bcode_c code_c 0 V = (1 - 2*u(v(sign_cb) - {vdd/2})) * (16*u(v(mag4_cb) - {vdd/2}) + 8*u(v(mag3_cb) - {vdd/2}) +
+ 4*u(v(mag2_cb) - {vdd/2}) + 2*u(v(mag1_cb) - {vdd/2}) + u(v(mag0_cb) - {vdd/2}) - 0.5*u(v(half_cb) - {vdd/2}))
Bcode_g code_g 0 V = (1 - 2*u(v(sign_gb) - {vdd/2})) * (16*u(v(mag4_gb) - {vdd/2}) + 8*u(v(mag3_gb) - {vdd/2}) +
+ 4*u(v(mag2_gb) - {vdd/2}) + 2*u(v(mag1_gb) - {vdd/2}) + u(v(mag0_gb) - {vdd/2}) - 0.5*u(v(half_gb) - {vdd/2}))

* Model a comparator with an offset of +13.4 LSB
* It decides on the code of the co-simulation view at each rising edge, and FLAG settles
* 1.02 ns later. Both views take the same FLAG, so a view that falls out of step ends elsewhere.
Bwant want 0 V = v(code_c) < 13.4 ? {vdd} : 0
Adecide_in [want clk] [want_d clk_d] flag_in
.model flag_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
Adecide want_d clk_d NULL NULL flag_d NULL flag_latch
.model flag_latch d_dff clk_delay=0.95n set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0
Adecide_out [flag_d] [flag] flag_out
.model flag_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
set num_threads=1
save clk rst_n vdd flag code_c code_g done_cb done_gb i(vdd_gate)
* Keep the step at 10 ps or less
* With longer steps ngspice can reject a step that Icarus has already passed, and d_cosim reports a time reversal.
tran 10p 140n

* Find the edges
let vh = v(vdd)[0]/2
meas tran t_clk1 when v(clk)=$&vh rise=1
meas tran t_clk2 when v(clk)=$&vh rise=2
meas tran t_release when v(rst_n)=$&vh rise=1
meas tran t_done_cosim when v(done_cb)=$&vh rise=1
meas tran t_done_gate when v(done_gb)=$&vh rise=1
let period = t_clk2 - t_clk1

* Count rising edges from reset release to DONE
let edges_before = floor((t_release - t_clk1)/period)
let done_cycles_cosim = floor((t_done_cosim - t_clk1)/period) - edges_before
let done_cycles_gate = floor((t_done_gate - t_clk1)/period) - edges_before
echo "done_cycles_cosim = $&done_cycles_cosim"
echo "done_cycles_gate = $&done_cycles_gate"

* Read the final codes
meas tran code_cosim find v(code_c) at=139n
meas tran code_gate find v(code_g) at=139n

* Average the gate view's supply over 20 cycles after DONE
let t_from = t_done_gate + period
let t_to = t_from + 20*period
meas tran i_gate avg i(vdd_gate) from=$&t_from to=$&t_to
let logic_power_uw = -i_gate*v(vdd)[0]*1e6
echo "logic_power_uw = $&logic_power_uw"
.endc

.end
