foyer-trip input-referred noise of the core, an estimate

* dut
* DIP and DIN hang on noiseless 1 H inductors: VDD at DC, open at the noise frequencies and over a few ns
xcore INP INN CLK VREF VSS VSS VSS VSS VSS VSS VSS OUTP OUTN VDD VSS core
ldip xcore.DIP VDD 1
ldin xcore.DIN VDD 1

* supplies
vdd VDD 0 {vdd}
vss VSS 0 0

* reference and inputs
vref VREF 0 0.85
vinp INP 0 dc 0.85 ac 1
vinn INN 0 0.85

* clock
* high at the operating point of the noise analysis, one edge in the transient
vclk CLK 0 dc {vdd} pulse(0 {vdd} 0.5n 100p 100p 1.15n 2.5n)

.control
set num_threads=1

* integration time: clock edge to DIP at half VDD
tran 2p 2n
meas tran tclk when v(CLK) = {vdd/2} rise = 1
meas tran tdip when v(xcore.DIP) = {vdd/2} fall = 1
let tint = tdip - tclk
let tint_ps = tint * 1e12
print tint_ps

* input-referred noise of the pair at the start of evaluation, over the integrator's bandwidth 1/(2 tint)
let bandwidth = 1 / (2 * tint)
noise v(xcore.DIP, xcore.DIN) vinp dec 20 1e6 $&bandwidth
setplot noise2
let noise_uv = inoise_total * 1e6
print noise_uv
.endc
.end
