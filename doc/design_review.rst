Design review
=============

The architecture was reviewed before any circuit was drawn, by reading it against the
specification and working concrete cases by hand and with small numerical
models. No circuit was simulated in the review, so each magnitude below is an
estimate. Each finding is listed with the fix now in the design and the run
that covers it. A run marked *to come* belongs to a later step and stands in
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - After DONE, INP sits on TAP (about 2 pF) and INN on VREF behind
       1 kOhm with tens of fF. The pair's overlap and tail step put 5 to
       11 fC on each input per cycle, which leaves 11 to 24 mV of offset that
       calibration, with both inputs on VREF, never sees.
     - blocks flag
     - TAP and each VREF branch carry at least 2 pF, matched within 10%,
       behind matched switches. The trim gate drivers take VREF through their
       own filtered branch.
     - Trip point in normal operation against the calibrated zero, codes 0
       and +-31, every corner: *to come*. The slice bench judges every flag
       both at the comparator input and against RAIL/2 and VREF, and the
       offset bench reads each trip point on the rail too (row
       residual_rail).
   * - 2
     - The LSB follows I/gm, which at ss and 0 C is 0.75 to 0.85 of tt, and a
       small unit sees a larger threshold shift than a wide pair, so 31 LSB
       gives only 29 to 38 mV at ss.
     - blocks trim_range
     - Each half of the pair is N repeated instances of the trim unit; N is
       set from I/gm at ss, 1.62 V, 0 C.
     - ``benches/lsb.sp`` at tt, ss and ff prints the LSB; the trim bench at
       every corner.
   * - 3
     - A truncating search leaves a residual in [0, 1 LSB), and a 0.42 by
       0.15 um unit has 0.55 LSB of current mismatch, so 50 to 96% of
       20-sample runs have a sample above 2.5 mV.
     - blocks residual
     - A half-LSB branch (two units in series) on the side against the
       correction during the magnitude trials, so the search rounds to the
       nearest code. Unit area at least 0.4 um^2 with L of at least 0.5 um.
     - Offset bench, 20 seeds at tt, ss and ff. Calibration-yield record of
       the model: *to come*.
   * - 4
     - A gate driver powered from VREF has a PMOS with 0.85 V of gate drive
       against a threshold near 0.87 V at ss, 0 C, so the MSB gate takes tens
       of ns to settle and the votes see a partly applied bit.
     - blocks residual at ss
     - Each gate is switched between a filtered VREF branch and VSS by
       low-threshold devices, and settles within 1 mV of VREF 1.0 ns after a
       change at ss, 1.62 V, 0 C.
     - ``benches/trim_driver.sp`` at ss prints gate_settle_ns; offset bench
       at ss.
   * - 5
     - With RST_N low, CAL is high and both inputs hang on VREF, so a swept
       TAP never reaches the comparator and the pre-trim trip point cannot be
       read.
     - wrong pretrim_sigma
     - The offset bench holds CAL low and the code at zero with a bench-only
       stub in its sequencer, on the same netlist and sample, then resets
       cal_search for the calibration.
     - ``benches/stub.sp`` holds TAP 10 mV above VREF with the stub on a
       nominal netlist and reads the comparator input (row pretrim_readout,
       still open in ``signoff/pending``).
   * - 6
     - Noise of about 0.3 mV at VREF is differential in the trip-point
       searches, so the last steps of a 0.05 mV bisection are random and a
       2.1 mV step can read above 2.5 mV.
     - wrong trim_step
     - Every trip-point search runs noise-free.
     - ``tests/test_measure.py`` bisects a known trip point with and without
       noise.
   * - 7
     - 756 restarts with a reset each reload the kit's models and pass the
       30-minute budget.
     - breaks the CPU budget
     - The trim bench changes codes and input with alter in one ngspice
       instance, with no reset, and starts each bisection from the last trip
       point.
     - The trim bench keeps one transient running, with no restart, and
       prints its ngspice runs, restarts and decisions and logs its CPU time.
   * - 8
     - From the kit's ss Liberty, the NOR latch and two inverters into 20 fF
       take about 0.5 ns, so a core sized to 0.8 ns misses 1.1 ns.
     - margin of delay
     - The delay is split as at most 0.55 ns to OUTP/OUTN and at most
       0.45 ns for the output stage, at ss, 1.62 V, 0 C and 5 mV.
     - The delay bench prints the core's crossing and FLAG's separately.

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - TAP's own load (mux and pair gates, about 0.1 pF) makes the
       capacitive ratio of the divider less than one half, so a rail step
       from 1.98 V to 1.69 V first lands TAP above VREF and the flag comes
       about 6 clocks late. The slow ramp of the slice bench never shows it.
     - blocks flag for fast droop
     - The upper divider MIM is larger than the lower by TAP's load.
     - ``benches/divider.sp`` steps the rail and prints TAP's error 2 ns
       after the step. Still open: the comparator's 0.5 pF input capacitors
       came after the divider was sized (``signoff/pending``).
   * - 10
     - In normal operation INP hangs on TAP (about 23 kOhm, 2 pF) and INN on
       VREF behind 1 kOhm. Equal capacitance does not equalise the average
       kickback shift, which leaves about 1.4 mV between the rail trip point
       and the calibrated zero, and a trip point read at the comparator input
       hides it.
     - blocks residual
     - INN, and INP during calibration, are fed from VREF through their own
       resistor and MIM branches that match TAP's source network.
     - The offset bench also reads each trip point on the rail
       (pretrim_rail_mv, residual_rail_mv).

Cases from the review of the first landed slice
-----------------------------------------------

These findings came from reading the netlists of the first slice that ran at
typical, and from runs of that slice. Their numbers follow the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 9
     - The trim reference filter (about 20 kOhm and 18 pF) is pulled to
       0.72 V while VDD ramps, because the line switches conduct into their
       wells, and it is still 85 mV low at reset release. The search runs at
       about half the settled LSB and the VREF pin sits 3 to 9 mV low for
       microseconds.
     - blocks flag, residual, trim rows at ss
     - A 0.5 kOhm, 0.25 pF reference, PMOS line switches with their n-wells
       on that reference, a charge-sharing MIM from each line to its driver
       and a hold MIM from each line to VSS.
     - ``benches/trim_driver.sp`` prints the gate settling after every kind
       of change and the reference's settling after a VDD ramp; the trim
       bench at every corner.
   * - 10
     - The divider's capacitive ratio is 0.435 with the comparator's input
       capacitors, so a fast droop reads as no droop for 15 clocks, and the
       input capacitor held at VREF is dumped onto TAP when CAL drops.
     - blocks flag for fast droop
     - No input capacitors, and the upper MIM tuned with every load on TAP.
     - Row rail_step (``benches/railstep.sp``) at every corner, and the
       planted fault ``divider_upper_mim``. The dump at CAL's fall is read by
       the startup bench (rows startup_trip and startup_trip_rail).
   * - 11
     - INP and INN hang on two separate reference branches during
       calibration, left several mV apart by start-up, and the search trims
       the gap into the code.
     - blocks flag, residual
     - Both inputs on the VREF node during calibration; INN on REFN, a copy
       of TAP's network, in normal operation.
     - The startup bench powers up with the rail at 1.62, 1.80 and 1.98 V,
       calibrates, and reads the trip point after DONE at the comparator
       input and on the rail, at every corner.
   * - 12
     - The half-LSB branch (two units in series) gives 0.17 LSB.
     - blocks residual
     - One device of unit width and L 1.3 um, set on the extracted core.
     - The trim bench prints half_lsb (row half_branch).
   * - 13
     - The offset bench starts from a settled operating point, the trim and
       delay benches drive the core through 100 Ohm, and the slice bench
       never steps the rail.
     - wrong flag, residual, trim rows
     - The startup bench calibrates from a VDD ramp; the kickback bench
       compares the trip point in normal operation on RAIL/2 with the one at
       the comparator input, which calibration zeroes, at codes 0 and +-31,
       and prints how far the 100 Ohm drive of the trim bench moves it; the
       slice bench steps the rail four times and counts flags against RAIL/2
       and VREF.
     - Rows startup_settle, startup_trip, startup_trip_rail, kickback_trip,
       rail_flags and rail_step.

Cases from the review of the drawn slice
----------------------------------------

These findings came from a clean-clone CI run of the slice with its first
drawn core (commit 96af94a), from its netlists and layout script, and from
short runs of single mismatch samples and of copies of the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - Calibration and normal operation pass the comparator's kick through
       different switch devices. At ss, sample 19 ends calibration at code
       0 and trips at -7.3 mV in normal operation; swapping the TAP and
       REFN switch devices moves it to +2.0 mV.
     - blocks residual at ss and ff, residual_rail, kickback_trip
     - A 1 pF MIM on each comparator input inside the mux switches; the
       divider's upper MIM, its REFN copy and the VREF reservoir resized
       for it.
     - The four ss samples of ``doc/failures.rst`` ("Kick through the mode
       switches") rerun before and after; the offset bench, 20 seeds at tt,
       ss and ff, every run reading; the kickback bench.
   * - 15
     - The second stage and the latch PMOS, not the pair, set a pre-trim
       sigma of 22.7 mV at ss, and ss samples start within 5 mV of the
       44 mV trim range.
     - blocks residual, trim range margin at ss
     - Second stage 2 x 0.3 um; latch PMOS 6 x 0.15 um, since L 0.2 um
       made the drawn core too slow; pair units 0.42 x 0.6 um, 50 a side.
     - The offset bench's pre-trim sigma at tt, ss and ff (12.2, 13.3 and
       10.9 mV in the clean-clone CI run of commit 86785a9, above the 10 mV
       design budget at ss); the model bench's group table.
   * - 16
     - The drawn wiring costs about 170 uW and the pair's gate charge about
       95 uW, so the slice draws 0.499 mW.
     - blocks power
     - A compact core of one row array (5,812 um2 in place of 38,838 um2),
       0.6 um units and a clkbuf_2 for the core's clock. The slice still
       draws more than 0.4 mW (``signoff/pending``).
     - The power bench at tt; the core's area; delay and core_delay at ss.
   * - 17
     - The two trim rows stand 40 um apart, DIP and DIN wiring differ by
       1.8 fF, and one guard ring holds the pair with the latch.
     - weakens matching
     - Trim rows of both signs side by side in the middle of a
       common-centroid array that looks the same turned half a turn, in a
       ring of its own apart from the comparator's.
     - DIP and DIN extract to 30.73 fF each, equal to the attofarad; LVS.
   * - 21
     - The output latch is simulated with no wire loads, and FLAG at ss is
       1.047 ns against 1.1 ns.
     - margin of delay
     - 8 fF on each route from the core and 2 fF on Q and QB, with the NOR
       gates and the buffer widened for them.
     - The delay bench at tt, ss and ff.
   * - 22
     - The trim bench drives the core through 100 Ohm and never sees the
       calibration path, where the reach at ss was -59 and +34 mV.
     - blocks trim_range in use, residual
     - The trim bench reads the trim through the mux in calibration, with
       the hold capacitors, VREF behind 1 kOhm and its input split across
       both pins, since a source on one pin moves the common mode and tilts
       the reach.
     - The trim bench at tt, ss and ff (rows trim_range, trim_step,
       trim_monotonic, half_branch).
   * - 23
     - The threshold follows a change of VREF only through the REFN network,
       so it lags a 5 % step by several mV for hundreds of ns.
     - user information
     - The settling time is stated in the datasheet.
     - ``benches/vref_step.sp`` (``make blocks``) at tt, ss and ff.
   * - 24
     - The documents timed FLAG from CLK, said each decision took the rail
       at its edge, and gave a 550 ns reset that needs VREF settled before
       VDD.
     - user information
     - Stated in the datasheet and README.
     - None, documents only.
