foyer-trip datasheet
====================

foyer-trip is a clocked comparator slice in SKY130 that flags droop on a
1.8 V processor rail on every cycle of a 400 MHz clock and trims its own
offset at start-up. A res_high_po divider halves the rail, and a
double-tail dynamic comparator compares the half with a 0.85 V reference
on each rising clock edge. FLAG is high while the rail is below 1.70 V.
At reset release a successive-approximation search trims the
comparator's offset with a sign-plus-five-bit NMOS array on the
preamplifier's integrating nodes, and DONE rises once the code is held.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - RAIL
     - analog in
     - rail under watch, 1.8 V nominal, which feeds the divider only
       (about 136 kOhm to VSS)
   * - VREF
     - analog in
     - 0.85 V reference, from a source of up to 1 kOhm
   * - CLK
     - in
     - 400 MHz, 50 % duty. High is evaluation, low is reset. A clock
       buffer in the slice derives the core's clock from it.
   * - RST_N
     - in
     - active low. Calibration starts when it is released.
   * - FLAG
     - out
     - high when the decision at the last rising edge found RAIL/2
       below VREF; drives 20 fF
   * - DONE
     - out
     - high once the trim code is held

Operation
---------

In normal operation the comparator decides while CLK is high, and an SR
latch holds its decision through the next reset phase. FLAG changes once
a cycle, within 1.1 ns of the rising edge of the core's clock, which the
slice's clock buffer derives from CLK. From the CLK pin the buffer adds
its own delay, which the timing table does not include, so allow for it
when you time FLAG from CLK.

The divider's two strings are bridged by MIM capacitors so that TAP
follows a fast rail step within one clock. INN sits on REFN, a copy of
TAP's network fed from VREF, so both inputs see the same source network.
Each comparator input carries a 1 pF hold capacitor inside the mux
switches, so the comparator's kick stays on that capacitor in both modes
and the mismatch of the two modes' switches does not move the calibrated
zero. Each decision is made on the rail as it stood shortly before that
edge, because INP follows TAP through the mux switch and its hold
capacitor. A fast rail step that ends just before an edge can be missed
at that edge and is then flagged at the next one, within one clock of the
step.

Calibration runs once, after reset release. While CAL is high the mux
puts both comparator inputs on VREF. The search first decides the sign at
code zero and then each magnitude bit from the largest, with a half-LSB
branch on, so that it ends at the code nearest the trip point. Every
trial takes six decisions on one code: the first three are dropped while
the trim gate lines settle, and the majority of the last three decides.
In the last trial the code is final and CAL is low, and the mux charges
INP from a copy of RAIL/2 so that INP brings TAP's own level when it
joins TAP. DONE then rises and the search's clock is stopped by a kit
clock-gate cell.

Hold RST_N low for at least 550 ns after VDD, RAIL and VREF are valid,
with VREF valid before VDD comes up. REFN, INN's reference, sits behind
about 34 kOhm and 4.4 pF, a time constant of about 150 ns. In the startup
bench VREF is at 0.85 V from the operating point and only VDD ramps, and
REFN is still about 1 mV from VREF at 150 ns, where the benches release
RST_N. The 550 ns are an estimate from that error and the time constant,
for a trim within 0.1 mV of the settled one; no bench yet releases RST_N
that late.

These 550 ns are enough only when VREF was valid, and REFN settled,
before VDD came up. When VREF comes up with VDD, REFN starts from 0 V and
is charged only through its string, because INN sits on VREF itself
during calibration. In that case hold RST_N low for about nine time
constants after VREF is valid (0.85 V down to 0.1 mV, about 1.35 us, an
estimate that no bench has run). After a 550 ns reset, the time constant
alone leaves REFN, and with it FLAG's threshold on RAIL/2, several
millivolts off when DONE rises, so FLAG is not valid from the second
rising edge after DONE. Because REFN follows VREF through the same
network, the threshold also follows a change of VREF slowly, as the timing
table states.

Timing
------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
   * - Clock frequency
     -
     - 400
     -
     - MHz
   * - Clock to FLAG (core clock, after the clock buffer), 5 mV
       overdrive, 20 fF
     - 0.481
     - 0.628
     - 0.993
     - ns
   * - Clock to FLAG (core clock, after the clock buffer), 1 mV
       overdrive, 20 fF
     - 0.524
     - 0.707
     - 1.256
     - ns
   * - Reset release to DONE
     - 44
     - 44
     - 44
     - clocks
   * - DONE to the first valid FLAG, REFN settled at reset release
     -
     - 2
     -
     - rising edges
   * - Threshold within 1 mV after a 5 % step of VREF
     - 600
     - 750
     - 936
     - ns

Electrical characteristics
--------------------------

Min and max are taken over the tt (1.80 V, 27 C), ss (1.62 V, 0 C, high R
and C) and ff (1.98 V, 100 C, low R and C) corners, with 20 mismatch
samples a corner for the offset figures. Every transistor figure below
simulates the extracted core (comparator and trim array, capacitance
only) with the divider, mux and output latch from their schematics. The
slice, offset and startup benches run the search's RTL through
co-simulation, and the power bench runs its routed netlist as kit cells.
The figures come from the clean-clone CI run of commit 86785a9
(``.ci/run``). The model figures come from ``signoff sim`` runs of the
model bench at each corner on the same core, with its trip points read
behind 100 Ohm. The threshold's settling after a VREF step comes from
``benches/vref_step.sp`` (``make blocks``). The yield record of
``doc/yield.rst`` has not been rerun on this core.

.. list-table::
   :header-rows: 1
   :widths: 38 10 10 10 8 24

   * - Parameter
     - Min
     - Typical
     - Max
     - Unit
     - Note
   * - Wrong flags, overdrive beyond 4 mV, through calibration and a rail
       ramp
     - 0
     - 0
     - 0
     -
     - slice bench, every corner
   * - Residual offset after calibration, at the comparator input
     - 1.16
     - 1.16
     - 1.98
     - mV
     - worst of 20 samples a corner, every run reading; min is the best corner
   * - Residual offset on RAIL/2 against VREF
     - 1.79
     - 1.79
     - 2.41
     - mV
     - worst of 20 samples a corner; min is the best corner
   * - Trim range, smaller end
     - 44.3
     - 50.8
     - 61.4
     - mV
     - read through the mux in calibration
   * - Largest trim step
     - 1.69
     - 1.93
     - 2.33
     - mV
     - no step the wrong way
   * - Half-LSB branch
     - 0.56
     - 0.56
     - 0.60
     - LSB
     - farther sign from 0.5 LSB
   * - Trip point after power-up and calibration, nominal die
     - 0.15
     - 0.15
     - 2.03
     - mV
     - worst rail level of 1.62, 1.80 and 1.98 V
   * - Pre-trim offset sigma, transistors
     - 10.9
     - 12.2
     - 13.3
     - mV
     - 20 samples a corner; reported only
   * - Pre-trim offset sigma, model
     - 8.8
     - 9.1
     - 9.4
     - mV
     - Pelgrom, every matched group referred to the input
   * - Input-referred noise of one decision
     - 201
     - 227
     - 270
     - uV rms
     - model estimate from ``.noise`` of the core
   * - Residuals within 2.5 mV, model record
     - 99.94
     - 99.99
     - 100.00
     - %
     - 10,000 dies a corner, recorded for the core before the compact
       redesign and not rerun on this core
   * - Power after DONE, divider and logic included
     -
     - 0.431
     -
     - mW
     - tt only; limit 0.4 mW, missed
   * - Core area (comparator and trim array)
     -
     - 5,800
     -
     - um2
     - drawn, 95 x 61 um

The rows that miss their limit are listed, with their causes, in
``signoff/pending`` and ``doc/failures.rst``.

Design budgets
--------------

The blocks are sized against the budgets below. They are not limits of the
specification, but the block benches (``make blocks``), the crossings
(``make crossings``) and ``signoff/pending`` judge against them. Each holds at
tt, 1.80 V and 27 C unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 18 62

   * - Block
     - Budget
   * - divider
     - at most 35 uW (at least 93 kOhm in all); ratio error at most 0.2 %;
       dTAP/dRAIL within 1 % of 0.5 at every corner; at least 2 pF on TAP
   * - input_mux
     - on-resistance times the pair's input capacitance at most 0.5 ns at
       ss; kick on INP and INN at most 20 mV (estimate); trip point in
       normal operation within 0.3 mV of the calibrated zero at codes 0 and
       +-31 at every corner; INP - INN within 0.1 mV of the calibrated zero
       two clocks after CAL falls
   * - comparator
     - at most 200 uW with the trim array and its wiring; clock to
       OUTP/OUTN at most 0.55 ns at ss with 5 mV; pre-trim offset sigma at
       most 10 mV at ss
   * - trim_array
     - LSB at least 1.36 mV at ss, about 1.6 mV at tt, at most 2.2 mV at
       ff; half branch 0.5 +- 0.15 LSB; each gate line within 1 mV of its
       level 3.75 ns after a code change at ss (the first counted decision);
       trim reference time constant at most 5 ns
   * - output_latch
     - at most 25 uW; at most 0.45 ns of the delay at ss
   * - cal_search
     - at most 55 uW after DONE
   * - slice
     - power after DONE aimed at 0.30 mW; core clock to FLAG at most
       0.9 ns at ss with 5 mV
   * - core layout
     - at most 6,000 um2; DIP and DIN each at most about 15 fF of wiring,
       matched within 0.2 fF

Curves
------

The curves are drawn by ``doc/plots.py`` from the sign-off run named
above and the record of ``doc/yield.rst`` (``make plots`` after ``make test`` and ``make yield``).

.. figure:: delay.png

   Clock to OUTP/OUTN of the core against input overdrive at tt, ss and
   ff, and the model, t0 plus tau ln(swing / (A dVin)), fitted at 2, 3, 8,
   12 and 20 mV.

.. figure:: trim_transfer.png

   Trip point at the comparator input against the signed trim code at
   tt, ss and ff.

.. figure:: residual.png

   Residual offset after calibration, 20 mismatch samples a corner.

.. figure:: slice_tt.png

   The slice at tt through reset, calibration and a rail ramp through its
   threshold.

.. figure:: core_layout.png

   Layout of the core.
