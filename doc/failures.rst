Design failures
===============

Each failure met while building the slice is kept here with its cause and its
fix.

Wrong flags after a fast power-up
---------------------------------

With RST_N released four cycles after VDD came up, the slice bench at tt gave
7 wrong flags of 61. The flags followed RAIL/2 against VREF, but the
comparator tripped about 9 mV away from zero at its own inputs.

Cause: at power-up the pair's gate charge changes and the PMOS switches of
the mux conduct into their wells while VDD is still low, so TAP and both
reference branches were pulled about 70 mV down. These nodes recover through
about 34 kOhm and 3.6 pF (about 120 ns), and calibration ran while they were
still moving.

Fix: RST_N must stay low until the input networks have settled. The slice
bench now releases RST_N 145 ns after VDD, and the same run gives no wrong
flag. A shorter time constant of the source networks is a later improvement.

LSB set by the input switches
-----------------------------

Without a local capacitor on the comparator inputs, a 2.3 kOhm input switch
at ss made the trim LSB 3.1 to 3.5 mV instead of about 1.5 mV, because the
pair's kickback through the switch moved with the trim current.

Fix: a 0.5 pF MIM on each comparator input (CINP, CINN) inside the
comparator. This adds load to TAP and to both reference branches, which the
divider's upper MIM does not yet account for (see below).

Trim transfer read from the first decision
------------------------------------------

The first version of the trim bench restarted the transient for every trial
and read the first decision after the operating point. That decision gave an
LSB 25 to 30% above the one of steady operation (2.29 mV against 1.74 mV at
tt in a block run of the core).

Fix: the trim bench now keeps one transient running and changes the code and
the input with alter late in each reset phase, so every decision is taken in
the periodic state of normal operation.

Trim reference pulled down while VDD ramps
------------------------------------------

The trim gates took VREF through a 20 kOhm and 18 pF filter (about 0.4 us),
and the line switches were transmission gates with their n-wells on VDD.
While VDD ramped, those wells sat below the filter node, so the filter was
pulled to 0.72 V and was still 85 mV low at reset release. The search then
ran at about half the settled LSB, and the user's 1 kOhm carried the recharge,
so the VREF pin sat 3 to 9 mV low for microseconds. The MSB gate also settled
within 1 mV only 3.41 ns after a change at ss, after three recorded attempts
at a large filter (5 mV low at 1.0 ns with 10 pF and 2.8 kOhm, 1.3 mV low with
20 pF and 2 kOhm, 3.41 ns with 20 pF and 20 kOhm).

Fix: the filter is now about 0.5 kOhm and 0.25 pF, so a line's kick is
replaced within the discarded decision instead of being held for
microseconds. Each line switch is a single low-threshold PMOS whose n-well
sits on the filtered reference, so no junction of a line faces VDD, and an
NMOS pulls an idle line to VSS. A small MIM from each line to its driver's
inverter output hands the line most of its charge from VDD as it turns on.
The block bench ``benches/trim_driver.sp`` (``make blocks``) gives the gate
within 1 mV 3.32 ns after the worst change at ss against 3.75 ns, and the
reference within 0.1 mV 34 to 39 ns after a 5 ns VDD ramp at every corner.
The kick MIM is sized at ss and over-compensates at tt and ff, where the gate
takes 4.17 ns and 6.26 ns.

Half-LSB branch with a middle node
----------------------------------

The half branch (two units in series) shifted the trip point by about
0.17 LSB, not 0.5 LSB, because the middle node of the stack discharges first,
so the search rounded only part of the way to the nearest code.

Fix: one device of the unit's width and L 1.6 um, with no middle node. On the
schematic the trim bench at ss gives 0.547 LSB (own row half_branch).

TAP's capacitive ratio
----------------------

The divider's upper MIM was sized for about 0.19 pF on TAP, and the
comparator's 0.5 pF input capacitors came later, so a 1.98 to 1.69 V rail
step from a settled start left the comparator input reading no droop for 15
clocks at tt.

Fix: the input capacitors are gone (the mux's switches are wide enough that
the inputs settle within a reset phase without them), and the upper MIM was
tuned on the real clocked core to 29.6 um a side, then to 29.9 um for the
drawn core (below). The block bench
``benches/input_network.sp`` gives dTAP/dRAIL within 0.5% of one half at
every corner, and INP within 0.54 mV of RAIL/2 2.5 ns after both steps. The
rail-step row of the slice (``benches/railstep.sp``) checks FLAG one clock
after each step.

Two reference branches left apart by start-up
---------------------------------------------

INP hung on one reference branch and INN on another during calibration, each
of about 130 ns. Start-up left them 10.5 mV apart at reset release at tt with
the rail at 1.98 V, and the search trimmed that gap into the code, so the trip
point after DONE was 7.3 mV off.

Fix: both inputs sit on the VREF node during calibration. In normal operation
INN moves to REFN, a copy of TAP's network fed from VREF, so that the pair's
kickback builds the same level on both inputs. With INN on VREF itself, INP
minus INN was 5.7 mV two clocks after CAL fell and still 1.2 mV 95 ns later.

Core too slow once drawn
------------------------

The first drawing of the core gave a clock-to-output delay of 0.80 ns at tt
and ff against the 0.465 ns of the schematic, and at ss half the decisions
of the core's delay bench were wrong or late. DIP and DIN carried about
57 fF of wiring each against the 12 fF guessed in the schematic, and at ss
the W 1 um reset PMOS brought DIP only to 1.19 V of 1.62 V before the edge.

Fix: a stronger reset (W 3 um), tail (W 6 um), clock inverter and latch, a
tighter drawing with the DIP, DIN and TAIL columns clear of the driver rows,
and the DIP and DIN lanes swapped so that their wiring differs by 1.7 fF, not
2.1 fF (the larger difference showed as a built-in offset of several mV). The
extracted core then gives 0.451 ns at tt, 0.685 ns at ss and 0.369 ns at ff
(signoff/core.toml, row delay_core), and the slice's delay bench gives 1.050 ns
at ss at 5 mV against the 1.1 ns limit. The core's own 0.55 ns at ss stays
missed after three recorded attempts: the original sizes (decisions wrong),
the sizes above (0.685 ns), and a larger latch (0.704 ns, since its own wiring
grew). The core's power rose with the larger devices.

Trim lines sagging on the drawn core
------------------------------------

The first extraction of the drawn core gave a trim range of 39.8 mV at ss
(limit 40 mV), an LSB of 1.29 mV, a largest step of 2.77 mV, three wrong-way
steps at the carries into the upper bits, and a half branch of 0.11 LSB. The
falling TAIL pulls every gate line down through the units' gate capacitance,
and the wiring of the drawn lines is a fixed load that the small bits feel
most, so the lines sat below the trim reference by an amount that depended on
the bit.

Fix: a hold MIM from each line to VSS and a larger charge-sharing MIM from
the line to its driver's inverter, both scaled with the bit's weight, wider
line switches, and a half branch of L 1.3 um. The trim bench on the extracted
core at ss (``signoff sim signoff/foyer_trip.toml trim --corner ss``) then
gives a range of 44.4 mV, a largest step of 1.71 mV, no wrong-way step and a
half branch of 0.44 LSB. The core's area grew from about 23,500 um2 to
38,800 um2 with the MIMs.

Block bench reading schematic node names
----------------------------------------

Once the block benches simulated the extracted core, the gate-settling bench
compared lines named as in the schematic (``xtrim.gp4``), which the flat
extraction names ``xtrim_gp4``. The measurement then read no line at all and
reported nonsense errors of hundreds of mV.

Fix: the bench names the extracted nets. The extraction keeps the
schematic's hierarchy in the net names, joined by underscores.

Power above 0.4 mW once the core was drawn
------------------------------------------

The power bench at tt gives 0.499 mW after DONE against the 0.4 mW limit
(``signoff sim signoff/foyer_trip.toml power --corner tt``). Runs on copies
of the extracted core at tt put 382 uW in the core and 65 uW in its clock
buffer. Taking the wiring off one net at a time saves 120 uW on DIP and DIN,
39 uW on TAIL, 31 uW on the clock and 26 uW on the latch nodes. By branch,
the reset PMOS take 199 uW to recharge DIP, DIN and TAIL, the latch tail
72 uW (about 40 uW of it crowbar current while DIP and DIN are still high)
and the clock inverter 38 uW. Most of the DIP and DIN wiring is the row
tracks themselves, and a wider track pitch or another column order saved
only 1 to 3 fF.

Three recorded attempts, all on the extracted core:

1. Pair units at L 0.5 um with the trim units at L 1 um: 0.426 mW, but the
   trim range at ss fell to 9.9 mV with two wrong-way steps, since the faster
   first stage decides while the longer trim units carry little current.
2. L 1 um kept and the second-stage devices MDP and MDN cut to 0.75 um:
   0.487 mW, with the half branch at 0.34 LSB and the range at 40.5 mV at
   ss, since the second stage's timing sets when the decision is taken.
3. Pair and trim units both at L 0.5 um (half branch L 0.8 um, latch NMOS
   1.5 um): 0.422 mW, the trim rows met at ss, delay_core 0.606 ns at ss.
   The unit is then 0.21 um2 against the 0.4 um2 needed for a unit mismatch
   within 0.15 LSB, and the trim rows at tt and ff, the offset bench and the
   slice benches were not run on it, so it was not taken.

Power stayed open at 0.499 mW. Halving the latch saves 28 uW and costs
0.24 ns at ss, and a smaller clock buffer saves 7 uW for 0.055 ns, so the
delay rows leave little room. The larger lever is a shorter DIP and DIN
(fewer or smaller units, with the trim range re-checked at ss).

The compact core of "Compact core" below, with 0.6 um units and a
clkbuf_2 for the core's clock, was the next set of attempts, all on the
extracted core at tt (power bench):

1. The sizes chosen on the schematic with estimated wiring (latch PMOS
   5.4 x 0.2 um, latch tail 6 um, reset 2 um, 60 pair units): 0.421 mW,
   but FLAG took 1.38 ns at ss against the 1.1 ns limit.
2. The same with the latch PMOS at 4 x 0.15 um and its tail at 8 um:
   0.421 mW, FLAG 1.15 ns at ss.
3. Latch PMOS 6 x 0.15 um, tail 8 um, reset 3 um, tail NMOS 4 um, the
   design: 0.453 mW with 60 units, FLAG 1.01 ns at ss.

A breakdown of a run with 60 units and an 8 um latch PMOS (0.454 mW) put
349 uW in the core, 48 uW in its clock buffer, 24 uW on RAIL and 33 uW in
the logic and the rest. DIP and DIN, each about 30 fF of wiring and 35 fF
of devices fully recharged every cycle, take about half of the core, and
the crowbar current of the latch while DIP and DIN are still high much of
the rest. Stopping the first stage once the latch has decided, or a core
whose DIP and DIN swing less, is the next step; the sizes alone trade
power against the 1.1 ns delay limit at ss.

Charge moved onto TAP when CAL falls
------------------------------------

While CAL is high, INP's node (about 0.18 pF of pair gates, switch junctions
and wiring) is held at VREF. When CAL falls it joins TAP, which sits at
RAIL/2, so TAP gives up C_INP x (TAP - VREF) from its 3.5 pF and recovers
only through the divider's 120 ns. The switches' own gate charge lands on
TAP and REFN at the same moment. With the rail at 1.98 V during calibration,
the offset bench's searches after DONE read decisions that are not
monotonic (47 of its 60 runs gave no figure), and its rail-referred
residual is 25 mV at tt and 38 mV at ff in the runs that gave one. The
startup bench reads the trip point on the rail 3.9 mV off at tt with the
rail at 1.98 V, and within 1.2 mV at 1.62 and 1.80 V.

One attempt, not taken: a second, 4 kOhm string from RAIL held a seed node
at RAIL/2 while CAL was high and for an RC window after it fell, INP was
charged from the seed (and INN from a matching node on VREF) before the TAP
and REFN switches closed, and the string's foot opened after the window. On
the startup bench at tt the rail-referred trip at 1.98 V became 4.8 mV and
the one at the comparator input 8.6 mV, and INP - INN two clocks after CAL
fell moved from -0.69 mV to -1.59 mV (``input_network_power``, row
release_shift within 0.1 mV). The RC window does not stay aligned with the
clock, so INP and INN were handed over carrying kickback from different
sources. A window taken from the search logic, tied to the clock, is the
next step, together with a faster settling of REFN after power-up, which
is still 1.2 mV off at reset release at tt.

Hand-over window from the search logic
--------------------------------------

The search logic now ends with a hand-over trial: CAL falls, the code is
final, and DONE rises one trial (six clocks) later. While CAL is low and
DONE still low, INP is charged from SEED, a copy of RAIL/2 from its own
string, and INN stays on VREF through the same switches, so that INP brings
TAP's own level when it joins TAP at DONE. Three cuts were needed.

1. SEED from a four-unit string with no capacitor, through a 4 um NMOS on
   INP and a copy on INN. The comparator's kickback moved INP by tens of mV
   behind a few kOhm, and that charge went onto TAP at DONE:
   ``signoff sim benches/blocks.toml input_network_power --corner tt`` gave
   INP - INN 9.7 mV off the calibrated zero one clock after DONE.
2. The hand-over switches as wide transmission gates, a MIM reservoir on
   SEED and the string's top switch on until DONE. The same bench then gave
   -1.25 mV one clock after DONE with the rail at 1.70 V, of which about
   1.1 mV is REFN still carrying VREF's kickback level from calibration
   (finding 13's release shift), and INP - INN within 1 mV of TAP - REFN at
   1.98 V. The offset bench still read no run at tt: a second reset, as the
   bench gave after its pre-trim search, turned the VREF switches on while
   the TAP switches were still closing, and TAP fell 53 mV. The VREF
   switches now wait for the TAP and REFN switches to open (VON).
3. In the offset bench every run then read only once the bench calibrated
   from its first reset and read the pre-trim point afterwards, and once
   its rail-referred figure dropped the first decision of each search (see
   below). What was left was the search itself (next section).

The leakage of the off TAP switch at ff is mended in the same change (see
below). On the startup bench at tt with the rail at 1.98 V the trip point
after DONE went from 4.05 mV to 0.43 mV at the comparator input and from
4.79 mV to 1.41 mV on the rail (``signoff sim signoff/foyer_trip.toml
startup --corner tt --at rail=1.98``).

Calibration decided on unsettled trim lines
-------------------------------------------

With the hand-over in place, four offset runs at tt and four at ss read,
and the residual was up to 3.2 mV at tt and 9.6 mV at ss. The decisions of
each trial showed why: after every code change the first two decisions
leaned the way of the previous code and then turned, at tt as well as at
ss, so a majority of three that counts the first decision on a new code
took the trim lines and the trim reference before they settled (the slow
gate lines of the drawn core, above).

Fix: a trial is six decisions, and the logic drops the first three, so the
majority is taken 6 to 11 ns after the code change. Calibration takes 44
clocks from reset release, within 64. The offset bench with four samples a
corner then gives a residual of 0.12 to 1.00 mV at tt, 0.69 to 1.61 mV at
ss and 0.02 to 0.76 mV at ff, and 0.10 to 2.33 mV on the rail
(``signoff sim signoff/foyer_trip.toml offset --corner tt,ss --samples 4``
and ``--corner ss,ff``).

First decision of a search read against the stepped rail
--------------------------------------------------------

The offset bench steps the rail to each search's first code at the edge
where the search starts, so the first decision is taken on the input before
the step while the rail is sampled after it. The rail-referred figure of a
run at tt then read that decision as a wrong one. The measurement drops the
first decision of each search, as the bench's own bisection does.

Calibrated zero apart from the normal-mode trip at ss
-----------------------------------------------------

With 20 samples a corner (clean-clone CI of commit ce5fcdb), 57 of the
offset bench's 60 runs read. The residual is at most 2.07 mV at tt and
3.13 mV at ff, but 8.81 mV at ss, where 8 of 20 samples exceed 2.5 mV. The
rail-referred residual is at most 4.14, 10.0 and 2.96 mV. The other 3 runs
read decisions after DONE that overlap by more than the bench's 0.2 mV.

A rerun of ss sample 19 with the code lines saved shows a search that
settles cleanly: every magnitude trial after the sign is rejected, and the
code ends at sign 1, magnitude 0. Its normal-mode trip point at code 0 is
-7.3 mV at the comparator input, so the comparator's zero with both inputs
on VREF and its trip point with INP on TAP and INN on REFN differ by about
7 mV for this sample. During calibration both inputs hang on one node,
VREF with its 3.7 pF, so a differential kick during the integration phase
is shorted between them. In normal operation each input sits on its own
3.5 pF network behind 34 kOhm (TAP and REFN), and the kick that the pair's
mismatch and the trim currents make uneven is held apart on the two
inputs. The kickback bench sees the same effect with the code (2.6 to
6.0 mV at codes +-31). After DONE at ss, TAP and REFN also sit 4 to 9 mV
above RAIL/2 and VREF at the clock edge and drift up over the 100 ns of
the search, as their kick level settles to the new source impedance.
This explanation is drawn from the waveforms of the one rerun and the
kickback bench; no run has yet isolated the kick.

Mended by the hold capacitors of "Kick through the mode switches" below.

Trim transfer on the rail
-------------------------

The trim bench drives the core's inputs through 100 Ohm. Driven through the
slice's own divider, mux and REFN network and read on the rail
(``make trim-slice``, ``benches/trim_slice.py``), the transfer differs: the
LSB is 1.99 mV at tt against 1.73 mV, the steps grow from about 1.4 mV at
code -31 to 3.04 mV at tt, 4.83 mV at ss and 3.49 mV at ff at code +31, the
range is 47.5, 65.0 and 54.0 mV, and no step goes the wrong way (runs of
commit 747d135, with the divider's upper MIM still at 29.6 um). INP then
moves with RAIL/2 by about 60 mV at the ends while INN stays at VREF, which
is the likely cause, not yet shown by a run. The source networks settle
about 90 cycles after each code, so that bench spends about 40 minutes of
CPU a corner and stays outside CI, while the CI's trim rows still come from
the 100 Ohm drive (``signoff/pending``).

Slow trim gate lines on the drawn core
--------------------------------------

The gate-settling bench (``benches/trim_driver.sp``, ``make blocks``) gives
no figure on the extracted core at ss: after a change from code 0 to 16 the
MSB line is still 10 mV from its level at the first counted decision, and
after HALF is raised the half line starts to rise only about 2.5 ns later
and settles about 7 ns after the change. The same deck with the schematic
core (run by hand at ss, HALF at code 16) has the half line at 0.88 V 1 ns
after HALF and settled within 3 ns. In the drawn core HALF itself reaches
only 1.05 V when the schematic's is at 1.62 V, and the decode outputs run to
the kick and hold MIMs in a column at the far side of the array. The
extraction has no resistance, so the delay is the minimum-size decode gates
charging that wiring. The fix is to place each line's MIMs beside its driver
and to size the decode for the drawn load. The search discards only the
first decision after a code change, so at ss the first counted decision on
a low bit is taken on a line that is still moving.

Upper MIM sized for the schematic's input
-----------------------------------------

The upper MIM of the divider (and its copy on REFN) was tuned to 29.6 um
with the schematic core as TAP's load. Once the block benches simulated the
extracted core, whose INP carries the drawn wiring, the input network bench
gave dTAP/dRAIL 0.87 % (tt), 1.38 % (ss) and 1.39 % (ff) below one half,
and INP 1.3 to 2.2 mV from RAIL/2 2.5 ns after the 1.98 to 1.69 V step,
against 1 % and 1 mV.

Fix: both MIMs at 29.9 um. ``signoff sim benches/blocks.toml input_network``
then gives the ratio within 0.39 % and INP within 0.51 mV at tt, ss and ff.

Leakage of the off TAP switch when hot
--------------------------------------

At ff (100 C) the startup bench found TAP 17 mV above RAIL/2 with the rail
at 1.62 V and 28 mV below it at 1.98 V at reset release, while at tt it was
within 0.4 mV. An operating point of the kit's devices alone at ff and
100 C (a scratch deck, not kept) put it on the low-threshold PMOS of the
TAP switch: with its gate at its own source, as the TAP-powered inverter
held it, a 4 um device passes 0.34 uA with 0.14 V across it, and the 16 um
switch about 1.4 uA into TAP's 34 kOhm. The standard-threshold PMOS passes
1.2 pA there, but at ss it leaves 10 kOhm across the TAP range against
0.8 kOhm (``signoff sim benches/blocks.toml input_mux --corner ss`` on that
cut).

Fix: the low-threshold switch stays, and its gate is driven from an
inverter powered by RAIL, so while open it sits about 0.9 V above TAP.
The inverter's pull-up is a standard-threshold PMOS, which draws no current
with RAIL up to 0.36 V above VDD. The REFN copy shares the gate node.

Co-simulation stopped at a 20 ps step
-------------------------------------

The offset and startup benches were moved from a 10 ps to a 20 ps time step
to save CPU time, after the offset bench's trip points at tt agreed within
0.07 mV between 5 ps and 20 ps. At ss every run of both benches then
stopped on ngspice's co-simulation error "time reversal in Icarus Shim VPI",
which signoff reads as a failed run. The shim reports it when ngspice steps
back behind the logic by more than one tick of the logic's time
resolution, which was 1 ps, and the steps it took back at the clock's
falling edge were 5 to 7 ps.

Fix: the logic and the benches' sequencers run at a 10 ps resolution. An
ss run of the offset bench that had stopped ran through with Gear's method
in place of the trapezoidal rule (scratch copy of the run's deck), but Gear
alone still left one of four ss runs stopping, on steps back of 5 and 6 ps,
and costs about a tenth more time. With the 10 ps resolution and the
trapezoidal rule, none of four offset runs at ss reported a time reversal
(``signoff sim signoff/foyer_trip.toml offset --corner ss --samples 4``),
and the startup bench is back at 20 ps: at ss its trip points at 10 ps and
20 ps agree within 0.04 mV at the comparator input and 0.01 mV on the rail
(``signoff sim signoff/foyer_trip.toml startup --corner ss``, with each step).

With 20 samples a corner, no offset or startup run reported a time reversal
in the clean-clone CI runs of commits ce5fcdb and 46d8345.

Model offset from the input pair alone
--------------------------------------

The model's first offset was Pelgrom's law over the input pair's 52 units
a side, 1.65 mV sigma at every corner, while the offset bench's pre-trim
points spread with a sigma of about 16 mV at tt. The calibration-yield
record then never reached the ends of the trim range.

Fix: the model bench shifts the threshold of each matched group of the
extracted core in turn and reads the trip point's sensitivity to it. The
second stage's inputs (0.38 at tt, about one over the first stage's gain
of 2.7) and the latch PMOS (0.97) carry almost all of the offset, and the
model now gives 15.2 mV at tt, 15.1 mV at ss and 16.0 mV at ff. The offset
bench's samples give 16.9, 22.7 and 15.4 mV (clean-clone CI of commit
46d8345), so ss is still short in the model, which shifts one group at a
time behind 100 Ohm and leaves out the input networks (``doc/yield.rst``).

Model LSB from I/gm
-------------------

The LSB as the pair's I/gm over its 52 units, taken at the start of
evaluation, is 3.19 mV at tt, about 1.85 times the 1.74 mV that the
transistors give at every corner. A DC check of the same ratio agrees with
I/gm, so the gap comes from the transient integration, and its mechanism
has not been found. The yield record takes the transistors' LSB from the
model bench's own trim bisections, and ``--step bias`` shows the record
with the I/gm figure.

CI past its CPU budget
----------------------

The clean-clone CI of commit da4ada5 took 235 minutes of user CPU, over
the 200 minutes that a 2-core machine allows, with the same benches that
had taken 173 to 199 minutes before; the offset bench's 60 runs alone took
about 98 minutes by their run folders' times. Every bench solved its
matrix with Sparse, ngspice's default here.

Fix: every CI bench except the model's ``.noise`` deck sets ``.options
klu``. At tt every figure of every foyer_trip bench came out the same as in
the CI run of da4ada5 (``signoff sim signoff/foyer_trip.toml`` with all
ngspice benches at tt, four offset samples), and, run beside each other, one offset run
fell from 81 to 57 s of CPU and the power run from 498 to 285 s.
The core's own delay bench gave the same figures with both solvers to
seven digits at tt and ss (``signoff sim signoff/core.toml core_delay``). The clean-clone CI of commit f88a045 gave the same
figures at every corner and took 151 minutes of user CPU and 1515 s.

A 20 ps step in place of 10 ps in the slice and railstep benches was tried
as well and dropped: the slice bench stopped at 410 ns with "timestep too
small" at the RST_N source at tt and ss, and the railstep bench's
inp_error_mv moved by 0.4 to 0.7 mV.

Kick through the mode switches
------------------------------

The ss samples of "Calibrated zero apart from the normal-mode trip at ss"
were rerun from their run folders with the comparator's zero read both
ways at each sample's own final code. At code 0 sample 19 trips at
-0.34 mV with both inputs on their VREF switches, -7.44 mV with INP on TAP
and INN on REFN, -7.73 mV with TAP and REFN held by 100 Ohm behind the same
switches, and +1.99 mV with the TAP and REFN switch devices swapped. INP and
INN drop about 83 mV at the start of evaluation, and the mismatch of the
two modes' switch devices turns that kick into an offset that calibration
never sees.

Fix: a 1 pF MIM (22.2 um) on each comparator input inside the switches,
so that the kick stays on the capacitor. The gap between the normal-mode
trip and the calibrated zero, same die:

============  ==========  ==============  ============================
ss sample     No hold     1 pF, 16 um     1 pF, 32 um switches (code)
============  ==========  ==============  ============================
7             -5.80 mV    -0.69 mV        -1.17 mV (+11)
14            -5.90 mV    -0.92 mV        -1.47 mV (+13)
18            +5.49 mV    +0.25 mV        +0.78 mV (-3)
19            -6.59 mV    -0.35 mV        -0.59 mV (-1)
============  ==========  ==============  ============================

The switches were then widened from 16 to 32 um, because with 16 um INP
lagged TAP by 12 mV at ss 2.5 ns after a rail step. The wider switches pass
more of the kick back to TAP, REFN and VREF and the gap grew, but the
residual of the four samples fell from 8.81, 7.08, 6.60 and 7.34 mV to
1.39, 0.19, 0.33 and 0.34 mV. The divider's upper MIM and its REFN copy
grew with the new load on TAP, and the VREF reservoir with them.

Lopsided trim reach
-------------------

Read through the calibration path at ss on the nominal netlist with the
input source on one pin only, codes +31 and -31 tripped at -59.0 and
+34.0 mV. At tt with the source on INN alone they trip at +65.6 and
-42.5 mV, with a largest step of 2.69 mV. A source on one pin moves the
input common mode by half its value, and the trim's input-referred size
changes by about 1 % per mV of common mode, so the two ends differ.

Fix: the trim bench splits its input, +d/2 in series with INP and -d/2 with
INN, behind the mux's VREF switches and hold capacitors. At tt codes -31
and +31 then trip at +48.4 and -50.4 mV.

SEED string too weak for the hold capacitor
-------------------------------------------

With the hold capacitor on INP, the 4.2 kOhm SEED string left SEED about
38 mV low at DONE with the rail at 1.98 V, because the capacitor takes its
charge from SEED in the hand-over. Fix: units of W 8 and L 25 um, about
1.1 kOhm, with the upper two shortened by the top switch's resistance and
the top switch widened to 160 um. SEED sits within 1.4 mV of RAIL/2 at DC
at tt, ss and ff for a rail of 1.62 to 1.98 V. The string draws about
0.45 mA from RAIL, during calibration only.

Rail search before INP followed the rail
----------------------------------------

With the hold capacitors the offset bench's search after DONE took its
first decisions while INP was still about 10 mV from RAIL/2, and gave
bracket midpoints that looked like figures. Fix: the bench holds the rail
on its first code for four clocks after DONE before the search.

Core sized on the schematic, slow once drawn
--------------------------------------------

The core was first sized on the schematic with estimated wiring (15 fF
on DIP and DIN, 25 fF on TAIL, 20 fF on each trim line). The second stage
grew to 2 x 0.3 um, the latch PMOS to 5.4 x 0.2 um, the latch NMOS to
2 um, and the reset PMOS, latch tail and clock inverter shrank. That
gave a pre-trim sigma of 6.35 mV at ss and a core delay of 0.530 ns at ss
on the schematic. On the drawn core the same sizes took 1.02 ns at ss
(``core_delay``), with FLAG at 1.38 ns, because the drawing adds 33 fF on
DIP and DIN, 55 fF on TAIL, 13 fF on OUTP and OUTN and 10 fF on the latch
tail. The latch tail then sagged to about 0.9 V, so the PMOS at L 0.2 um
barely conducted at 1.62 V. Halving the second stage made it slower
(1.24 ns), since the outputs are then released before DIP and DIN part.

Fix, from ``signoff sim`` runs of scratch copies of the sheets on the
drawn core at ss (FLAG from the delay bench, power from the power bench at
tt):

=====================================================  =========  =======
Latch PMOS, latch tail, reset, clock inverter, tail     FLAG (ns)  Power
=====================================================  =========  =======
5.4 x 0.2, 6, 2, 1.5/1.1, 6                             1.38       0.421
4 x 0.15, 8, 2, 1.5/1.1, 6                              1.15       0.421
8 x 0.15, 12, 2, 1.5/1.1, 6                             1.10       0.454
6 x 0.15, 10, 3, 2/1.5, 6                               1.04       0.457
6 x 0.15, 8, 3, 2/1.5, 6                                1.04       0.449
6 x 0.15, 10, 3, 2/1.5, 4                               1.00       0.462
6 x 0.15, 8, 3, 2/1.5, 4                                1.01       0.453
=====================================================  =========  =======

The last row, with the latch NMOS at 2 um and 50 pair units (see "Trim range
through the calibration path at ss"), is the design. The reset PMOS at 2 um no longer reset the
drawn DIP and DIN fully at ss, and a weaker tail lets TAIL fall more slowly,
which costs power but speeds the output. The second stage stays at
2 x 0.3 um, where it adds about 2.6 mV of offset at ss by the model.

Compact core
------------

The core was redrawn as one array of rows, read from the netlists. Faults
met on the way: netlist widths read as integers split a 6 um device into
legs of 1 um (LVS); two channels of one name shorted OUTP and OUTN to VDD;
the ``.param`` lines, which xschem writes after the devices, were read too
late; a driver's ON track met a trim line end (GN0 shorted to GHN); and
MIMs stood closer than 1.34 um to other metal3. The first symmetric
drawing also decided 4 of 7 cycles at 1 mV the wrong way, because the
latch's crossing gate tracks ran beside CLK on one side and CLKB on the
other, 0.43 fF apart; shield tracks either side and mirrored risers
match them within 0.01 fF. With 50 pair units a side DIP and DIN carry 30.7 fF of
wiring each, equal to the attofarad, against about 15 fF aimed for: about
17 to 20 fF of it is inside the unit rows, and 14 fF (with 60 units) to
TAIL.

Output latch with its wire loads
--------------------------------

With 8 fF on the routes from the core and 2 fF on Q and QB, the output
latch took 0.50 to 0.72 ns at ss. Its NOR gates and buffer were widened,
with both NOR gates equal so that OUTP and OUTN load the core alike
(unequal loads gave the core a built-in offset and failed the 1 mV
decisions). Taking FLAG from QB through one inverter, to save a NOR stage
on the rising path, made FLAG slower at ss (1.117 against 1.096 ns), since
QB's rise then leads FLAG's fall and carries the larger load.

Reset PMOS and half branch with the shorter unit
------------------------------------------------

With the reset PMOS at 1.5 um, the trim steps at ss alternated between 0.7
and 1.9 mV, as DIP and DIN were not fully reset. The half branch at L
1.3 um gave 0.06 to 0.18 LSB with the 0.6 um unit; at L 1.0 um it gives
0.29 LSB at ss, and L 0.9 um was taken (see "Trim range through the calibration path at ss").


Trim range through the calibration path at ss
---------------------------------------------

With 60 pair units a side, the trim bench through the mux in calibration
read an LSB of only 1.14 mV at ss and a range of 35.3 mV against the 40 mV
limit, and the half branch at L 1.0 um gave 0.29 LSB. With the latch NMOS at
1 um the same bench stopped at tt with both outputs near 0.9 V at the
read-out, a latch that had not resolved. Fix: 50 pair units (48 gave a
range of 46.4 mV at ss but a largest step of 2.46 mV at ff), the half
branch at L 0.9 um (L 0.8 um gave 0.77 LSB) and the latch NMOS at 2 um. The
clean-clone CI run of commit 86785a9 gives a range of 44.3 mV at ss, a
largest step of 2.33 mV at ff and a half branch of 0.56 to 0.60 LSB.
