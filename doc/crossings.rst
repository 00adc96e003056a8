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

CROSSING_RESULTS
