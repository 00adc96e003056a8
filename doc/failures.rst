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
