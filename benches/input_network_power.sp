Power-up and calibration release of the input network with the clocked core

* dut
* One copy of the input network and core for each rail level, all on the same VDD, clock, CAL and DONE
xdiv_a RAIL_A TAP_A VSS divider
xmux_a TAP_A VREF_A CAL INP_A INN_A VDD VSS DONE RAIL_A input_mux
xcore_a INP_A INN_A CLKC VREF_A VSS VSS VSS VSS VSS VSS VSS OUTP_A OUTN_A VDD VSS core
xdiv_b RAIL_B TAP_B VSS divider
xmux_b TAP_B VREF_B CAL INP_B INN_B VDD VSS DONE RAIL_B input_mux
xcore_b INP_B INN_B CLKC VREF_B VSS VSS VSS VSS VSS VSS VSS OUTP_B OUTN_B VDD VSS core
xdiv_c RAIL_C TAP_C VSS divider
xmux_c TAP_C VREF_C CAL INP_C INN_C VDD VSS DONE RAIL_C input_mux
xcore_c INP_C INN_C CLKC VREF_C VSS VSS VSS VSS VSS VSS VSS OUTP_C OUTN_C VDD VSS core
xdiv_d RAIL_D TAP_D VSS divider
xmux_d TAP_D VREF_D CAL INP_D INN_D VDD VSS DONE RAIL_D input_mux
xcore_d INP_D INN_D CLKC VREF_D VSS VSS VSS VSS VSS VSS VSS OUTP_D OUTN_D VDD VSS core

* supplies
* VDD ramps in 5 ns from 0 while the rails already stand at their levels
vdd VDD 0 pwl(0 0 5n {vdd})
vss VSS 0 0

* reference, one 1 kOhm source for each copy
vref vref_src 0 0.85
rref_a vref_src VREF_A 1k
rref_b vref_src VREF_B 1k
rref_c vref_src VREF_C 1k
rref_d vref_src VREF_D 1k

* rails of 1.62, 1.70, 1.80 and 1.98 V behind 10 Ohm
vrail_a rail_a_src 0 1.62
rrail_a rail_a_src RAIL_A 10
vrail_b rail_b_src 0 1.70
rrail_b rail_b_src RAIL_B 10
vrail_c rail_c_src 0 1.80
rrail_c rail_c_src RAIL_C 10
vrail_d rail_d_src 0 1.98
rrail_d rail_d_src RAIL_D 10

* calibration
* CAL follows VDD through a kit buffer, as the logic holds it in reset, and falls with the
* falling clock edge at 201.25 ns
vcal cal_src 0 pwl(0 0 5n {vdd} 201.25n {vdd} 201.35n 0)
xbcal cal_src VSS VSS VDD VDD CAL sky130_fd_sc_hd__buf_2
* DONE rises four clocks later, after the hand-over, as the logic launches it
vdone done_src 0 pwl(0 0 211.25n 0 211.35n {vdd})
xbdone done_src VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_2

* clock through the core's kit clock buffer, from 10 ns as in the slice
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2

* output latch load
xset_a OUTP_A QB_A VSS VSS VDD VDD Q_A sky130_fd_sc_hd__nor2_1
xreset_a OUTN_A Q_A VSS VSS VDD VDD QB_A sky130_fd_sc_hd__nor2_1
xset_b OUTP_B QB_B VSS VSS VDD VDD Q_B sky130_fd_sc_hd__nor2_1
xreset_b OUTN_B Q_B VSS VSS VDD VDD QB_B sky130_fd_sc_hd__nor2_1
xset_c OUTP_C QB_C VSS VSS VDD VDD Q_C sky130_fd_sc_hd__nor2_1
xreset_c OUTN_C Q_C VSS VSS VDD VDD QB_C sky130_fd_sc_hd__nor2_1
xset_d OUTP_D QB_D VSS VSS VDD VDD Q_D sky130_fd_sc_hd__nor2_1
xreset_d OUTN_D Q_D VSS VSS VDD VDD QB_D sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(TAP_A) v(VREF_A) v(xmux_a.REFN) v(INP_A) v(INN_A)
save v(TAP_B) v(VREF_B) v(xmux_b.REFN) v(INP_B) v(INN_B)
save v(TAP_C) v(VREF_C) v(xmux_c.REFN) v(INP_C) v(INN_C)
save v(TAP_D) v(VREF_D) v(xmux_d.REFN) v(INP_D) v(INN_D)
echo "input_network_power: VDD ramp, 77 clock edges in calibration, 4 in the hand-over and 12 after DONE"
tran 10p 242n
linearize

* sample at the rising clock edges, 10.05 ns + k * 2.5 ns on a 10 ps grid
* Edge 76 (200.05 ns) is the last decision in calibration and gives each node's final value.
let edges = 93
let last_cal = 76
let sampled = vector(edges)
let refn_a = v(xmux_a.REFN)
let refn_b = v(xmux_b.REFN)
let refn_c = v(xmux_c.REFN)
let refn_d = v(xmux_d.REFN)

* find when each node stays within 0.1 mV of its final value
* TAP and REFN carry no kickback and no current in calibration, so their final value is the
* operating point at time zero, where rail and reference already stand. VREF, INP and INN are
* read against the last decision in calibration.
let last_index = 1005 + 250*last_cal
foreach copy a b c d
  foreach node tap_$copy refn_$copy
    let trace = $node
    let final_$node = trace[0]
  end
  foreach node vref_$copy inp_$copy inn_$copy
    let trace = $node
    let final_$node = trace[last_index]
  end
end
let settle_copies = vector(4)
let copy_index = 0
foreach copy a b c d
  let settle_edge = 0
  foreach node tap_$copy refn_$copy vref_$copy inp_$copy inn_$copy
    let trace = $node
    let k = 0
    while k < edges
      let index = 1005 + 250*k
      let sampled[k] = trace[index]
      let k = k + 1
    end
    let final = final_$node
    let node_edge = 0
    let k = 0
    while k <= last_cal
      if abs(sampled[k] - final) > 0.1m
        let node_edge = k + 1
      end
      let k = k + 1
    end
    let node_ns = 10.05 + 2.5*node_edge
    let error_mv = (sampled[last_cal] - final)*1000
    echo "input_network_power: rail copy $copy, $node within 0.1 mV from $&node_ns ns, $&error_mv mV off at the last decision in calibration"
    if node_edge > settle_edge
      let settle_edge = node_edge
    end
  end
  let settle_copies[copy_index] = 10.05 + 2.5*settle_edge
  let copy_index = copy_index + 1
end
let settle_1v62_ns = settle_copies[0]
let settle_1v70_ns = settle_copies[1]
let settle_1v80_ns = settle_copies[2]
let settle_1v98_ns = settle_copies[3]
let settle_ns = vecmax(settle_copies)
print settle_1v62_ns settle_1v70_ns settle_1v80_ns settle_1v98_ns settle_ns

* compare INP - INN after DONE rises with the calibrated zero, with RAIL/2 on VREF
let difference = v(INP_B) - v(INN_B)
let k = 0
while k < edges
  let index = 1005 + 250*k
  let sampled[k] = difference[index]
  let k = k + 1
end
let cal_zero_mv = sampled[last_cal]*1000
let release_shift_1_mv = (sampled[81] - sampled[last_cal])*1000
let release_shift_2_mv = (sampled[82] - sampled[last_cal])*1000
let release_shift_4_mv = (sampled[84] - sampled[last_cal])*1000
let release_shift_12_mv = (sampled[92] - sampled[last_cal])*1000
print cal_zero_mv release_shift_1_mv release_shift_2_mv release_shift_4_mv release_shift_12_mv

* TAP against its operating point after DONE with the rail at 1.98 V, where INP joins it from
* 140 mV away: the charge of INP's node at VREF would show here. The operating point is read at
* time zero, with no clock, so each figure also holds the level at which the core's kickback
* leaves TAP in normal operation; no row reads these figures.
let trace = tap_d
let k = 0
while k < edges
  let index = 1005 + 250*k
  let sampled[k] = trace[index]
  let k = k + 1
end
let tap_release_1_mv = (sampled[81] - final_tap_d)*1000
let tap_release_4_mv = (sampled[84] - final_tap_d)*1000
let tap_release_12_mv = (sampled[92] - final_tap_d)*1000
print tap_release_1_mv tap_release_4_mv tap_release_12_mv
.endc
.end
