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

Open: trim gate settling at ss
------------------------------

Turning the MSB line on draws about 15 fC from the 20 pF filter capacitor of
the trim reference, and the dip recovers only through the 20 kOhm branch. At
ss the MSB gate settles within 1 mV after 3.41 ns, against a budget of
1.0 ns, after three recorded attempts (5 mV low at 1.0 ns with 10 pF and
2.8 kOhm, 1.3 mV low with 20 pF and 2 kOhm, 3.41 ns with 20 pF and 20 kOhm;
40 pF gave 2.22 ns). A lower branch resistance moved the normal-mode trip
point through the VREF pin's source resistance.

Open: half-LSB branch
---------------------

The half branch (two units in series) shifts the trip point by about
0.17 LSB, not 0.5 LSB, because the middle node of the stack discharges
first. The search therefore rounds only part of the way to the nearest code.

Open: TAP's capacitive ratio
----------------------------

The divider's upper MIM was sized for about 0.19 pF on TAP. The comparator's
0.5 pF input capacitors came later, so a fast rail step again lands TAP away
from RAIL/2 until the resistors settle it. The upper MIM and the reference
branches must grow by the same amount.

Open: trip point on the rail after calibration
----------------------------------------------

The offset bench reads each trip point both at the comparator input and on
RAIL/2 against the DC reference. At tt on the nominal netlist the residual is
0.05 mV at the comparator input but 3.9 mV on the rail, and the pre-trim
point differs by 3.3 mV between the two read-outs. The source networks
(about 120 ns) and the trim reference filter (about 0.4 us) are still
settling when the searches run. In the slice bench the VREF pin starts about
11 mV below its source after power-up and is still 3 mV low 400 ns later
(``doc/slice_tt.png``), as the trim reference filter recharges through the
reference's 1 kOhm.
