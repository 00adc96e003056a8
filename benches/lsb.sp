Comparator core LSB, half-LSB branch and power

* dut
xcore INP INN CLKC VREF SIGN MAG4 MAG3 MAG2 MAG1 MAG0 HALF OUTP OUTN VDDC VSS core

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0
vcore VDD VDDC 0

* reference, with the mux's capacitor on the node
vref vref_src 0 0.85
rref vref_src VREF 1k
cref VREF 0 2p

* clock through a kit clock buffer
vclk clk_src 0 pulse(0 {vdd} 0.2n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2

* code through kit buffers
vsign sign_src 0 0
vmag4 mag4_src 0 0
vmag3 mag3_src 0 0
vmag2 mag2_src 0 0
vmag1 mag1_src 0 0
vmag0 mag0_src 0 0
vhalf half_src 0 0
xbsign sign_src VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_2
xbmag4 mag4_src VSS VSS VDD VDD MAG4 sky130_fd_sc_hd__buf_2
xbmag3 mag3_src VSS VSS VDD VDD MAG3 sky130_fd_sc_hd__buf_2
xbmag2 mag2_src VSS VSS VDD VDD MAG2 sky130_fd_sc_hd__buf_2
xbmag1 mag1_src VSS VSS VDD VDD MAG1 sky130_fd_sc_hd__buf_2
xbmag0 mag0_src VSS VSS VDD VDD MAG0 sky130_fd_sc_hd__buf_2
xbhalf half_src VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2

* input, differential about 0.85 V
* Each input sits on 2 pF behind 1 kOhm and reaches the core through a transmission gate
* sized as the slice's input mux, because its on-resistance shapes the kickback.
vinp inp_src 0 0.85
vinn inn_src 0 0.85
rinp inp_src inp_node 1k
rinn inn_src inn_node 1k
cinp inp_node 0 2p
cinn inn_node 0 2p
xswpn inp_node VDD INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xswpp inp_node VSS INP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xswnn inn_node VDD INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=0.87 pd=5.16 ps=7.74 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
xswnp inn_node VSS INN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1

* load, the output latch's NOR2 inputs
xlatchq OUTP QB VSS VSS VDD VDD Q sky130_fd_sc_hd__nor2_1
xlatchqb OUTN Q VSS VSS VDD VDD QB sky130_fd_sc_hd__nor2_1

.control
set num_threads=1
save v(VDD) v(CLKC) v(OUTP) v(OUTN) i(vcore)

* derive levels from the supply
op
let supply = v(VDD)
set supply = $&supply

* measure power at +5 mV, code zero
alter vinp dc = 0.8525
alter vinn dc = 0.8475
tran 5p 10.3n
meas tran core_current avg i(vcore) from=2.7n to=10.2n
let power = core_current*$supply*1e6
set power = $&power
destroy all

* find the trip points of codes +31, -31, +1 and -1, and of HALF alone on either side
* Each point reads the fourth decision from the operating point, because the kickback on the
* input nodes takes about three clocks to reach its periodic state and moves the LSB by 25%.
foreach point 1 2 3 4 5 6
  let sign_bit = ($point eq 2) + ($point eq 4) + ($point eq 6)
  let magnitude = $supply*($point le 2)
  let lowest = $supply*(($point le 2) + ($point ge 5))
  let half_level = $supply*(($point eq 3) + ($point eq 4))
  let sign_level = sign_bit*$supply
  alter vsign dc = $&sign_level
  alter vmag4 dc = $&magnitude
  alter vmag3 dc = $&magnitude
  alter vmag2 dc = $&magnitude
  alter vmag1 dc = $&magnitude
  alter vmag0 dc = $&lowest
  alter vhalf dc = $&half_level
  let low = -0.25*($point eq 1) - 0.01*($point ge 3)
  let high = 0.25*($point eq 2) + 0.01*($point ge 3)
  set low = $&low
  set high = $&high
  repeat 13
    let middle = ($low + $high)/2
    let positive_level = 0.85 + middle/2
    let negative_level = 0.85 - middle/2
    set middle = $&middle
    alter vinp dc = $&positive_level
    alter vinn dc = $&negative_level
    tran 10p 9.0n
    meas tran outp_peak max v(OUTP) from=7.8n to=9.0n
    meas tran outn_peak max v(OUTN) from=7.8n to=9.0n
    if outp_peak > outn_peak
      set high = $middle
    else
      set low = $middle
    end
    destroy all
  end
  let trip = 1000*($low + $high)/2
  echo "lsb: point $point trips at $&trip mV"
  if $point = 1
    set trip_plus = $&trip
  end
  if $point = 2
    set trip_minus = $&trip
  end
  if $point = 3
    set trip_half_plus = $&trip
  end
  if $point = 4
    set trip_half_minus = $&trip
  end
  if $point = 5
    set trip_one_plus = $&trip
  end
  if $point = 6
    set trip_one_minus = $&trip
  end
end

* print the figures
* HALF sits opposite to the magnitude side, so its trip moves against the sign of the code.
let lsb = ($trip_minus - $trip_plus)/62
let half = ($trip_half_plus - $trip_half_minus)/(2*lsb)
let first_step = ($trip_one_minus - $trip_one_plus)/2
let half_first = ($trip_half_plus - $trip_half_minus)/(2*first_step)
echo "lsb_mv = $&lsb"
echo "half_lsb = $&half"
echo "first_step_mv = $&first_step"
echo "half_first_step = $&half_first"
echo "trip_p31_mv = $trip_plus"
echo "trip_m31_mv = $trip_minus"
echo "power_uw = $power"
.endc
.end
