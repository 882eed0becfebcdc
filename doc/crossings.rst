===================
ALCAP Crossing Runs
===================

1. Runs
=======

The locked corners hold process, supply and temperature together (tt at 1.2 V and 27 C, ss at 1.14 V and 0 C, ff at 1.26 V and 70 C). The crossings separate them, and set the kit's resistors and capacitors against the transistors. Each was run once with the short benches of every block (ac, loop, psrr and the clocked channel bench) by ``make crossings``, which calls ``signoff sim crossings/crossings.toml BENCH --corner C --samples 0`` for each pair. The core is the extracted layout and every other block its schematic. The crossing corners are given below.

============  =======  =======  ======  ==============
Corner        Process  VDD      Temp    Res, cap, HBT
============  =======  =======  ======  ==============
ss_cold       ss       1.14 V   0 C     wcs
ff_hot_low    ff       1.14 V   70 C    bcs
ff_cold_high  ff       1.26 V   0 C     bcs
ss_hot_high   ss       1.26 V   70 C    wcs
ff_hot_wcs    ff       1.26 V   70 C    wcs
ss_cold_bcs   ss       1.14 V   0 C     bcs
============  =======  =======  ======  ==============

2. Results
==========

The table below gives the figures of the runs, which were made after the dummy of FAST was split (Design Notes, section 5.3). The channel bench was run again after VSHIFT was lowered and S2 given a PMOS (Design Notes, section 5.4), and its columns give that second run.

============  ========  =========  ========  ========  ============  ========
Corner        Gain      HP corner  PM        PSRR      Channel gain  IDD
============  ========  =========  ========  ========  ============  ========
ss_cold       39.76 dB  0.79 Hz    85.0 deg  66.4 dB   39.63 dB      13.28 uA
ff_hot_low    39.45 dB  0.96 Hz    81.6 deg  72.3 dB   39.32 dB      13.99 uA
ff_cold_high  39.58 dB  1.32 Hz    80.6 deg  73.8 dB   39.50 dB      13.96 uA
ss_hot_high   39.60 dB  0.83 Hz    84.8 deg  75.0 dB   39.47 dB      13.48 uA
ff_hot_wcs    39.50 dB  0.78 Hz    83.9 deg  83.6 dB   39.37 dB      14.04 uA
ss_cold_bcs   39.57 dB  0.93 Hz    83.1 deg  66.4 dB   39.44 dB      13.20 uA
============  ========  =========  ========  ========  ============  ========

Every figure meets its locked row. The supply current exceeds 14 uA at ff_hot_wcs by 0.04 uA, where the row holds at tt only. R's leakage hazard at ff and 0 C (the largest R against the leakage at X) shows no sign in the ff_cold_high run, whose corner of 1.32 Hz lies inside the 0.3 to 50 Hz row.

The DC levels of the channel bench (after FAST's release, no tone) are given below.

============  ========  ========  ========
Corner        OUT       F         COL
============  ========  ========  ========
ss_cold       0.653 V   0.340 V   0.803 V
ff_hot_low    0.555 V   0.249 V   0.581 V
ff_cold_high  0.573 V   0.273 V   0.646 V
ss_hot_high   0.633 V   0.315 V   0.739 V
ff_hot_wcs    0.557 V   0.250 V   0.582 V
ss_cold_bcs   0.649 V   0.337 V   0.800 V
============  ========  ========  ========

3. Failures
===========

3.1 Operating point at ff, 70 C
-------------------------------

The first crossing run, before the dummy was split, lost the operating point of the ac, loop and psrr benches at ff_hot_low and ff_hot_wcs. ngspice's gmin and source stepping failed, and its transient fallback ended with OUT at VDD and X 80 mV below REF, which the benches' level check rejects. The core's schematic converged at both corners, and a copy of the channel deck run for 3 s at ff_hot_low (outside the project's benches, not committed) settled with OUT at 0.591 V and X within 0.07 mV of REF, so the circuit had its operating point and the solver did not find it. The cause was a false 3.1 um2 junction on X in the extraction (Design Notes, section 5.3), which leaked 7 fA into X at ff_hot. With the dummy split, every bench converges at both corners (table above). The case is kept as the rows gain_ff_low_supply, psrr_ff_low_supply and phase_margin_ff_low_supply of signoff/alcap.toml, which run ff_hot at 1.14 V.

3.2 Levels under the thd tone at ss_cold
----------------------------------------

The thd bench prints the extremes of OUT, F and COL under its 3 mVpp tone. The table below compares them with the level table of the plan (section 3), whose limits hold at ss_cold.

=========  ===================  ===================  ===================  ==============
Node       tt                   ss_cold              ff_hot               Limit
=========  ===================  ===================  ===================  ==============
OUT        0.494 to 0.789 V     0.543 to 0.840 V     0.449 to 0.736 V     0.27 to 0.89 V
F          0.248 to 0.532 V     0.290 to 0.576 V     0.207 to 0.485 V     0.12 to 0.48 V
COL        0.653 to 0.933 V     0.754 to 1.034 V     0.540 to 0.814 V     up to 1.02 V
=========  ===================  ===================  ===================  ==============

The figures come from the thd bench of the full sign-off run (``signoff run signoff/alcap.toml``, extracted core). At ss_cold F rose 0.096 V above the level that keeps the NMOS switch S2 on, and COL 0.014 V above the headroom of the follower's source, because VSHIFT sat near 0.39 V instead of 0.30 V there (an NMOS diode at ss and 0 C) and OUT's mean under the tone is about 40 mV above its level without it. The thd row read 0.36% at ss_cold.

S2 now has a PMOS beside its NMOS, and the VSHIFT diode is twice as wide (Design Notes, section 5.4). The thd bench (``signoff sim signoff/alcap.toml thd --corner C --samples 0``) then gives the extremes below, and 0.124%, 0.085% and 0.203% of THD at tt, ss_cold and ff_hot. F's upper limit no longer applies with both switch types in S2.

=========  ===================  ===================  ===================  ==============
Node       tt                   ss_cold              ff_hot               Limit
=========  ===================  ===================  ===================  ==============
OUT        0.493 to 0.789 V     0.542 to 0.840 V     0.448 to 0.736 V     0.27 to 0.89 V
F          0.195 to 0.479 V     0.238 to 0.525 V     0.151 to 0.428 V     0.12 V at least
COL        0.601 to 0.880 V     0.702 to 0.985 V     0.484 to 0.757 V     up to 1.02 V
=========  ===================  ===================  ===================  ==============
