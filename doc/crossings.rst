Crossings
=========

The corners of the specification pair slow devices with a low supply, cold,
and high R and C, and fast devices with a high supply, hot, and low R and C.
The crossings below pull those pairs apart, and each block's shortest bench is
run there with the design budgets of the datasheet. You can repeat every figure with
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
runs of commit 747d135, which simulates the extracted core and had the
upper MIM of the divider at 29.6 um, unless a section names another run. Block rows and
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
2.5 ns after the step (rows within 1 % and 1 mV). These figures are from
commit c3c76e2, with the upper MIM at 29.9 um
(``signoff sim benches/crossings.toml input_network``).

==========  ====================  ====================  ====================  ====================
Crossing    Ratio, 1.98-1.69 V    Ratio, 1.80-1.68 V    INP, 1.98-1.69 V      INP, 1.80-1.68 V
==========  ====================  ====================  ====================  ====================
ss_hot      -1.01 %               -1.13 %               1.44 mV               0.68 mV
ff_low_vdd  -0.43 %               -0.47 %               0.64 mV               0.30 mV
ff_rc_high  +0.66 %               +0.63 %               -0.96 mV              -0.38 mV
ss_rc_low   -1.60 %               -1.23 %               2.58 mV               0.70 mV
==========  ====================  ====================  ====================  ====================

The ratio misses 1 % at ss_hot and ss_rc_low, and INP misses 1 mV after
the larger step there. At the corners of the specification the same MIM
keeps the ratio within 0.39 % and INP within 0.51 mV. The pair's gate
capacitance is a share of TAP's load that does not track the MIMs, so the
ratio moves by about 2 % between low and high MIM capacitance. With the
upper MIM at 29.6 um, before it was sized for the drawn core, the ratio was
-2.0 %, -1.4 %, -0.3 % and -2.6 % at these crossings.

Input network after power-up
----------------------------

The power-up bench of the input network (commit 747d135, upper MIM at
29.6 um) gives the time until TAP, REFN, VREF, INP and INN stay within
0.1 mV after a 5 ns VDD ramp, and INP - INN two clocks after CAL falls.

==========  ===========  ==================
Crossing    Settling     Shift at release
==========  ===========  ==================
ss_hot      202.55 ns    -0.62 mV
ff_low_vdd  202.55 ns    -0.25 mV
ff_rc_high  202.55 ns    -0.47 mV
ss_rc_low   202.55 ns    -0.42 mV
==========  ===========  ==================

Both miss their budgets (150 ns and 0.1 mV), as they do at tt. The settling
figure is the same everywhere and was not run down further.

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
against its 25 uW design budget, which is set at tt and is listed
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

The LSB misses its 2.2 mV design budget at every crossing, and the half branch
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
