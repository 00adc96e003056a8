Comparator core LSB, trim range and power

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
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_4

* code through kit buffers
vsign sign_src 0 0
vmag4 mag4_src 0 0
vmag3 mag3_src 0 0
vmag2 mag2_src 0 0
vmag1 mag1_src 0 0
vmag0 mag0_src 0 0
xbsign sign_src VSS VSS VDD VDD SIGN sky130_fd_sc_hd__buf_2
xbmag4 mag4_src VSS VSS VDD VDD MAG4 sky130_fd_sc_hd__buf_2
xbmag3 mag3_src VSS VSS VDD VDD MAG3 sky130_fd_sc_hd__buf_2
xbmag2 mag2_src VSS VSS VDD VDD MAG2 sky130_fd_sc_hd__buf_2
xbmag1 mag1_src VSS VSS VDD VDD MAG1 sky130_fd_sc_hd__buf_2
xbmag0 mag0_src VSS VSS VDD VDD MAG0 sky130_fd_sc_hd__buf_2
xbhalf VSS VSS VSS VDD VDD HALF sky130_fd_sc_hd__buf_2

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
let half_supply = v(VDD)/2
set supply = $&supply
set half_supply = $&half_supply

* measure delay and power at +5 mV, code zero
alter vinp dc = 0.8525
alter vinn dc = 0.8475
tran 5p 10.3n
meas tran clock_edge when v(CLKC)=$half_supply rise=2
meas tran output_edge when v(OUTP)=$half_supply rise=2
let delay = (output_edge - clock_edge)*1e9
set delay_positive = $&delay
meas tran core_current avg i(vcore) from=2.7n to=10.2n
let power = core_current*$supply*1e6
set power = $&power

* measure delay at -5 mV
alter vinp dc = 0.8475
alter vinn dc = 0.8525
tran 5p 5.3n
meas tran clock_edge when v(CLKC)=$half_supply rise=2
meas tran output_edge when v(OUTN)=$half_supply rise=2
let delay = (output_edge - clock_edge)*1e9
set delay_negative = $&delay

* measure delay at +1 mV and -1 mV
alter vinp dc = 0.8505
alter vinn dc = 0.8495
tran 5p 5.3n
meas tran clock_edge when v(CLKC)=$half_supply rise=2
meas tran output_edge when v(OUTP)=$half_supply rise=2
let delay = (output_edge - clock_edge)*1e9
set delay_1mv_positive = $&delay
alter vinp dc = 0.8495
alter vinn dc = 0.8505
tran 5p 5.3n
meas tran clock_edge when v(CLKC)=$half_supply rise=2
meas tran output_edge when v(OUTN)=$half_supply rise=2
let delay = (output_edge - clock_edge)*1e9
set delay_1mv_negative = $&delay

* find the trip point of codes 0, +31 and -31
* Each point reads the fourth decision from the operating point, because the kickback on the
* input nodes takes about three clocks to reach its periodic state and moves the LSB by 25%.
foreach code 0 31 -31
  let sign_bit = $code lt 0
  let magnitude = abs($code)
  let level = sign_bit*$supply
  alter vsign dc = $&level
  let level = floor(magnitude/16)*$supply
  alter vmag4 dc = $&level
  let level = (floor(magnitude/8) - 2*floor(magnitude/16))*$supply
  alter vmag3 dc = $&level
  let level = (floor(magnitude/4) - 2*floor(magnitude/8))*$supply
  alter vmag2 dc = $&level
  let level = (floor(magnitude/2) - 2*floor(magnitude/4))*$supply
  alter vmag1 dc = $&level
  let level = (magnitude - 2*floor(magnitude/2))*$supply
  alter vmag0 dc = $&level
  let low = -0.0025*abs($code) - 0.03
  let high = 0.0025*abs($code) + 0.03
  set low = $&low
  set high = $&high
  repeat 16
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
  echo "trim: code $code trips at $&trip mV"
  if $code > 0
    set trip_plus = $&trip
  end
  if $code < 0
    set trip_minus = $&trip
  end
  if $code = 0
    set trip_zero = $&trip
  end
end

* print the figures
let lsb = ($trip_minus - $trip_plus)/62
let range_positive = $trip_zero - $trip_plus
let range_negative = $trip_minus - $trip_zero
let range = min(range_positive, range_negative)
echo "lsb_mv = $&lsb"
echo "trip_zero_mv = $trip_zero"
echo "trip_p31_mv = $trip_plus"
echo "trip_m31_mv = $trip_minus"
echo "range_mv = $&range"
echo "power_uw = $power"
let delay = max($delay_positive, $delay_negative)
echo "delay_ns = $&delay"
let delay = max($delay_1mv_positive, $delay_1mv_negative)
echo "delay_1mv_ns = $&delay"
.endc
.end
