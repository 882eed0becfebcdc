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

The table below gives the figures of the runs on the present design, with C5 on OUT, RT at R's own bias and the shielded T plates (``make crossings`` on commit 54828ad, extracted core). The ss_cold row is the locked corner, run with the others for comparison.

============  ========  =========  ========  ========  ============  ========
Corner        Gain      HP corner  PM        PSRR      Channel gain  IDD
============  ========  =========  ========  ========  ============  ========
ss_cold       40.21 dB  0.87 Hz    91.0 deg  62.1 dB   40.11 dB      11.12 uA
ff_hot_low    39.92 dB  1.93 Hz    91.9 deg  64.1 dB   39.82 dB      11.62 uA
ff_cold_high  40.26 dB  1.54 Hz    89.7 deg  63.3 dB   failed        failed
ss_hot_high   39.59 dB  1.08 Hz    95.2 deg  78.0 dB   39.50 dB      11.18 uA
ff_hot_wcs    39.41 dB  1.50 Hz    96.5 deg  93.1 dB   39.31 dB      11.54 uA
ss_cold_bcs   40.22 dB  1.05 Hz    90.1 deg  60.4 dB   40.12 dB      11.14 uA
============  ========  =========  ========  ========  ============  ========

Every figure that was measured meets its locked row. The channel bench at ff_cold_high stopped before its end (section 3.3), so its gain and supply current are missing. The gain at ss_hot_high and ff_hot_wcs lies 0.4 and 0.6 dB under 40 dB, outside the 0.3 dB band in which the three locked corners are centred. Its cause was not looked into, and both meet the 39 dB limit. R's leakage hazard at ff and 0 C (the largest R against the leakage at X) shows no sign in the ff_cold_high run, whose corner of 1.54 Hz lies inside the 0.3 to 50 Hz row.

The DC levels of the channel bench (after FAST's release, no tone) are given below.

============  ========  ========  ========
Corner        OUT       F         COL
============  ========  ========  ========
ss_cold       0.664 V   0.349 V   0.777 V
ff_hot_low    0.567 V   0.259 V   0.548 V
ff_cold_high  failed    failed    failed
ss_hot_high   0.644 V   0.324 V   0.707 V
ff_hot_wcs    0.566 V   0.258 V   0.547 V
ss_cold_bcs   0.662 V   0.348 V   0.776 V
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

With C5 on OUT, the tone started after FAST's release and the wider VBNC diode (ALCAP Design Notes, section 7.4), the thd bench of the sign-off run (``signoff run signoff/alcap.toml``, extracted core) gives the extremes below and 0.253, 0.253 and 0.433 % of THD. F falls to 0.095 V at ff_hot, under the 0.12 V of the plan's level table, which no row holds. The follower still drives COL down to 0.386 V there, and the THD row is met.

=========  ===================  ===================  ===================  ==============
Node       tt                   ss_cold              ff_hot               Limit
=========  ===================  ===================  ===================  ==============
OUT        0.441 to 0.747 V     0.489 to 0.796 V     0.398 to 0.695 V     0.27 to 0.89 V
F          0.136 to 0.436 V     0.179 to 0.478 V     0.095 to 0.385 V     0.12 V at least
COL        0.504 to 0.800 V     0.608 to 0.905 V     0.386 to 0.673 V     up to 1.02 V
=========  ===================  ===================  ===================  ==============

3.3 Channel bench at ff_cold_high
---------------------------------

The clocked channel bench at ff_cold_high stopped at 1.98 ms with "Timestep too small ... trouble with node el1", the failure of the clocked benches that section 1.4 of the ALCAP Design Notes describes, and stopped at the same time when it was run again. A copy of the run's deck with reltol 1e-4 instead of 1e-3 (outside the project's benches, not committed) ran through, with a channel gain of 40.17 dB, 11.63 uA of supply current and OUT, F and COL at 0.586, 0.284 and 0.622 V, so the channel works at that crossing and the solver lost its step. The project's bench still stops there, and the case stands in signoff/pending.
