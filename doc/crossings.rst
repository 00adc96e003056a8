Crossings
=========

The corners of the specification pair slow devices with a low supply, cold,
and high R and C, and fast devices with a high supply, hot, and low R and C.
The crossings below pull those pairs apart, and each block's shortest bench is
run there with the block rows of the plan. You can repeat every figure with
``make crossings`` (``benches/crossings.toml``). It is not part of CI.

=============  =======  =======  ======  ======
Crossing       Process  VDD      Temp    R, C
=============  =======  =======  ======  ======
ss_hot         ss       1.62 V   100 C   high
ff_low_vdd     ff       1.62 V   100 C   low
ff_rc_high     ff       1.98 V   100 C   high
ss_rc_low      ss       1.62 V   0 C     low
=============  =======  =======  ======  ======

The figures below come from ``signoff sim benches/crossings.toml BENCH``
runs of commit 747d135, which simulates the extracted core. Block rows and
their limits are those of ``benches/blocks.toml``, and the delay row is the
specification's.

Divider and input mux
---------------------

==========  ===========  =============  ============  ===========
Crossing    Power (uW)   Ratio error    TAP (pF)      Mux tau
==========  ===========  =============  ============  ===========
ss_hot      16.4         -0.0002 %      3.95          0.082 ns
ff_low_vdd  21.6         -0.0002 %      3.14          0.041 ns
ff_rc_high  24.2         -0.0002 %      3.95          0.016 ns
ss_rc_low   23.1         -0.0000 %      3.14          0.118 ns
==========  ===========  =============  ============  ===========

The divider stays within its 35 uW and the mux's time constant within
0.5 ns at every crossing.

Input network on a rail step
----------------------------

The input network bench steps the rail in 1 ns with the clocked core as
TAP's load, and reads dTAP/dRAIL against one half and INP against RAIL/2
2.5 ns after the step (rows within 1 % and 1 mV).

==========  ==================  =================  ==================  =================
Crossing    Ratio, 1.98-1.69 V  Ratio, 1.80-1.68 V  INP, 1.98-1.69 V    INP, 1.80-1.68 V
==========  ==================  =================  ==================  =================
ss_hot      -2.01 %             -2.12 %            3.20 mV             1.41 mV
ff_low_vdd  -1.42 %             -1.46 %            2.09 mV             0.90 mV
ff_rc_high  -0.33 %             -0.37 %            0.48 mV             0.22 mV
ss_rc_low   -2.60 %             -2.22 %            4.33 mV             1.42 mV
==========  ==================  =================  ==================  =================

The ratio misses 1 % at ss_hot, ff_low_vdd and ss_rc_low, and INP misses
1 mV after the larger step there. TAP's upper MIM was tuned at the corners
of the specification, where the MIMs and the pair's gate capacitance move
together. With low MIM capacitance, or at 1.62 V and 100 C where the pair's
gate capacitance rises, the load on TAP is a larger share of TAP's
capacitance than the upper MIM allows for. The corners of the
specification still meet the rows (``make blocks``), and the crossings are
listed in ``signoff/pending``.

INPUT_NETWORK_POWER

Output latch
------------

==========  ==========  ==========  ==========
Crossing    Rise (ns)   Fall (ns)   Power (uW)
==========  ==========  ==========  ==========
ss_hot      0.341       0.354       18.2
ff_low_vdd  0.242       0.231       18.3
ff_rc_high  0.189       0.186       27.6
ss_rc_low   0.371       0.337       17.8
==========  ==========  ==========  ==========

Both delays stay within 0.45 ns. At ff_rc_high the latch draws 27.6 uW
against its 25 uW budget, which is a budget of the plan at tt and is listed
here only.

Core: LSB and trim gate settling
--------------------------------

The LSB bench drives the core through 1 kOhm, 2 pF and a transmission gate
from a settled operating point and reads the fourth decision.

==========  ==========  ============  ==========
Crossing    LSB (mV)    Half (LSB)    Core (uW)
==========  ==========  ============  ==========
ss_hot      3.18        0.55          318
ff_low_vdd  3.23        0.61          342
ff_rc_high  2.83        0.55          521
ss_rc_low   3.23        1.00          301
==========  ==========  ============  ==========

The LSB misses the plan's 2.2 mV at every crossing, and the half branch
gives a whole LSB at ss_rc_low. The same bench misses 2.2 mV at ss (3.23 mV)
and tt (2.80 mV) too. The gate-settling bench gives no figure at any
crossing, because some gate line is still more than 1 mV from its level four
clocks after a change (see "Slow trim gate lines on the drawn core" in
``doc/failures.rst``).

Delay
-----

==========  ===============  ===============
Crossing    5 mV (ns)        1 mV (ns)
==========  ===============  ===============
ss_hot      0.980            no figure
ff_low_vdd  0.668            0.789
ff_rc_high  0.545            0.625
ss_rc_low   1.047            2.004
==========  ===============  ===============

The 5 mV delay is within 1.1 ns at every crossing. At ss_hot 3 of the 7
decisions at 1 mV go the wrong way, so the bench fails there. It runs the
core at code 0, where the drawn core's own offset is not trimmed, and the
cause has not been run down further. The 1 mV delay is a stretch row. The
delay rows have no kit resistor or MIM in their path, so the passives'
extremes give the same figures as ss and ff.
