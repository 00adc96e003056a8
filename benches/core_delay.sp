foyer-trip core delay, core alone

* dut, trim code zero
xcore INP INN CLKC VREF VSS VSS VSS VSS VSS VSS VSS OUTP OUTN VDD VSS core
xout OUTP OUTN FLAG VDD VSS output_latch
cflag FLAG 0 20f

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference
vref vref_src 0 0.85
rref vref_src VREF 1k

* clock through the slice's core clock buffer, 400 MHz
vclk clk_src 0 pulse(0 {vdd} 1n 100p 100p 1.15n 2.5n)
rclk clk_src CLK 50
xckc CLK VSS VSS VDD VDD CLKC sky130_fd_sc_hd__clkbuf_2

* input nodes of 2 pF, 5 mV apart at 0.85 V
* The sign alternates every cycle and changes in the middle of the reset phase.
* The sources sit behind 100 Ohm so that each node settles within that phase.
vinp inp_src 0 pulse(0.8525 0.8475 2.275n 50p 50p 2.45n 5n)
vinn inn_src 0 pulse(0.8475 0.8525 2.275n 50p 50p 2.45n 5n)
rinp inp_src TAPP 100
rinn inn_src TAPN 100
ctapp TAPP 0 2p
ctapn TAPN 0 2p

* transmission gates of the input mux's size, always on
xnp TAPP VDD INP VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xpp INP VSS TAPP VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0
xnn TAPN VDD INN VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0
xpn INN VSS TAPN VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0

* KLU took 57 to 70 % of the CPU time of Sparse in the runs timed; every figure of the tt runs came out the same
.options klu
.control
set num_threads=1
save v(VDD) v(CLKC) v(INP) v(INN) v(OUTP) v(OUTN)
echo "core_delay: 12 cycles at 5 mV, alternating sign"
tran 2p 31n

let half = v(vdd)[0] / 2
let both = (v(outp) + v(outn) + abs(v(outp) - v(outn))) / 2
let diff_out = v(outp) - v(outn)
let diff_in = v(inp) - v(inn)
let worst = 0
let errors = 0

* judge every rising clock edge after the first two
let edge = 3
while edge <= 12
  meas tran tclock when v(clkc)=$&half rise=$&edge
  meas tran toutput when both=$&half rise=1 td=$&tclock
  let delay = toutput - tclock
  if delay > worst
    let worst = delay
  end

  * a failed measure keeps its old value, which lies before this edge
  if delay <= 0
    let errors = errors + 1
  end

  * the decision must follow the sign at the edge by the end of the high phase
  meas tran sign_in find diff_in at=$&tclock
  let tlate = tclock + 1.2n
  meas tran sign_out find diff_out at=$&tlate
  if sign_in * sign_out <= 0
    let errors = errors + 1
  end
  let edge = edge + 1
end

echo "core_delay: $&errors wrong or missing decisions"
if errors > 0
  echo "core_delay: a wrong decision voids the delay"
  let worst = 1u
end
let core_delay_ns = worst * 1e9
print core_delay_ns
.endc
.end
