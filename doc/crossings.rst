===================
ALCAP Crossing Runs
===================

1. Runs
=======

The locked corners hold process, supply and temperature together (tt at 1.2 V and 27 C, ss at 1.14 V and 0 C, ff at 1.26 V and 70 C). The crossings separate them, and set the kit's resistors and capacitors against the transistors. Each was run once with the short benches of every block (ac, loop, psrr and the clocked channel bench) by ``make crossings``, which calls ``signoff sim crossings/crossings.toml BENCH --corner C --samples 0`` for each pair. The same target then runs the lpf bench at the corners of its rows (``signoff sim crossings/crossings.toml lpf --samples 0``), among them the row lp_corner_ff_hot_wcs, which ``crossings/crossings.toml`` adds at ff_hot_wcs and ff_hot_low_wcs. The core is the extracted layout and every other block its schematic. The crossing corners are given below.

==============  =======  =======  ======  ==============
Corner          Process  VDD      Temp    Res, cap, HBT
==============  =======  =======  ======  ==============
ss_cold         ss       1.14 V   0 C     wcs
ff_hot_low      ff       1.14 V   70 C    bcs
ff_cold_high    ff       1.26 V   0 C     bcs
ss_hot_high     ss       1.26 V   70 C    wcs
ff_hot_wcs      ff       1.26 V   70 C    wcs
ff_hot_low_wcs  ff       1.14 V   70 C    wcs
ss_cold_bcs     ss       1.14 V   0 C     bcs
==============  =======  =======  ======  ==============

2. Results
==========

The table below gives the figures of the runs on the present design, with C5 on OUT, RT at R's own bias, the shielded T plates and seven C6 and 24 C7 units in the filter (``make crossings`` on commit 08746e1, extracted core). The ss_cold row is the locked corner, run with the others for comparison.

==============  ========  =========  ========  ========  =========  ============  ========  ==========
Corner          Gain      HP corner  PM        PSRR      Crossover  Channel gain  IDD       LP corner
==============  ========  =========  ========  ========  =========  ============  ========  ==========
ss_cold         40.21 dB  0.86 Hz    90.9 deg  62.1 dB   37.7 kHz   40.11 dB      11.12 uA  7588 Hz
ff_hot_low      39.92 dB  1.93 Hz    91.9 deg  64.1 dB   35.4 kHz   39.83 dB      11.62 uA  7546 Hz
ff_cold_high    40.26 dB  1.54 Hz    89.7 deg  63.3 dB   47.2 kHz   40.20 dB      11.63 uA  failed
ss_hot_high     39.59 dB  1.08 Hz    95.2 deg  78.0 dB   26.3 kHz   39.50 dB      11.18 uA  7271 Hz
ff_hot_wcs      39.41 dB  1.50 Hz    96.5 deg  93.0 dB   25.1 kHz   39.31 dB      11.54 uA  7246 Hz
ff_hot_low_wcs  39.39 dB  1.48 Hz    96.7 deg  88.1 dB   24.9 kHz   39.30 dB      11.46 uA  7234 Hz
ss_cold_bcs     40.22 dB  1.04 Hz    90.1 deg  60.4 dB   45.5 kHz   40.13 dB      11.14 uA  7721 Hz
==============  ========  =========  ========  ========  =========  ============  ========  ==========

Every figure that was measured meets its locked row. The lpf bench at ff_cold_high stops before its end (section 3.3). The gain at ss_hot_high, ff_hot_wcs and ff_hot_low_wcs lies 0.4 to 0.6 dB under 40 dB, outside the 0.3 dB band in which the three locked corners are centred. There the loop gain at 1 kHz falls to 7.0 to 8.7 against 24.3 at tt, and the factor T/(1 + T) of a loop gain T accounts for the 0.6 to 0.8 dB between them and tt. Each meets the 39 dB limit. R's leakage hazard at ff and 0 C (the largest R against the leakage at X) shows no sign in the ff_cold_high run, whose corner of 1.54 Hz lies inside the 0.3 to 50 Hz row.

The low-pass corner at COL follows the loop's crossover, which sets the amplifier's closed-loop pole ahead of the filter (ALCAP Design Notes, section 7.6). The table below orders the lpf runs of the same target by crossover, with the row that holds each. The rows lp_corner_ss_hot and lp_corner_ff_cold run in the sign-off configuration, and lp_corner_ff_hot_wcs only here.

==========================  =========  ==========  =======================
Conditions                  Crossover  LP corner   Row
==========================  =========  ==========  =======================
ff, 1.14 V, 70 C, wcs       24.9 kHz   7233.8 Hz   lp_corner_ff_hot_wcs
ff, 1.26 V, 70 C, wcs       25.1 kHz   7246.2 Hz   lp_corner_ff_hot_wcs
ss, 1.14 V, 70 C, wcs       26.1 kHz   7264.4 Hz   lp_corner_ss_hot
ss, 1.26 V, 70 C, wcs       26.3 kHz   7270.7 Hz   lp_corner_ss_hot
ff_hot_low                  35.4 kHz   7545.7 Hz   lp_corner
ff_hot                      35.6 kHz   7532.3 Hz   lp_corner
ss_cold                     37.7 kHz   7588.2 Hz   lp_corner
tt                          38.2 kHz   7594.7 Hz   lp_corner
ss_cold_bcs                 45.5 kHz   7720.8 Hz   lp_corner
ff, 1.14 V, 0 C, bcs        47.1 kHz   7778.2 Hz   lp_corner_ff_cold
==========================  =========  ==========  =======================

The DC levels of the channel bench (after FAST's release, no tone) are given below.

==============  ========  ========  ========
Corner          OUT       F         COL
==============  ========  ========  ========
ss_cold         0.664 V   0.350 V   0.779 V
ff_hot_low      0.567 V   0.260 V   0.549 V
ff_cold_high    0.586 V   0.285 V   0.623 V
ss_hot_high     0.644 V   0.325 V   0.708 V
ff_hot_wcs      0.566 V   0.259 V   0.548 V
ff_hot_low_wcs  0.566 V   0.259 V   0.548 V
ss_cold_bcs     0.662 V   0.349 V   0.777 V
==============  ========  ========  ========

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

With C5 on OUT, the tone started after FAST's release and the wider VBNC diode (ALCAP Design Notes, section 7.4), the thd bench of the sign-off run of commit 08746e1 (``signoff run signoff/alcap.toml``, extracted core) gives the extremes below and 0.252, 0.258 and 0.440 % of THD. F falls to 0.096 V at ff_hot, under the 0.12 V of the plan's level table, which no row holds. The follower still drives COL down to 0.387 V there, and the THD row is met.

=========  ===================  ===================  ===================  ==============
Node       tt                   ss_cold              ff_hot               Limit
=========  ===================  ===================  ===================  ==============
OUT        0.441 to 0.747 V     0.488 to 0.796 V     0.398 to 0.695 V     0.27 to 0.89 V
F          0.137 to 0.437 V     0.180 to 0.480 V     0.096 to 0.387 V     0.12 V at least
COL        0.505 to 0.802 V     0.609 to 0.906 V     0.387 to 0.674 V     up to 1.02 V
=========  ===================  ===================  ===================  ==============

3.3 Clocked benches at ff_cold_high
-----------------------------------

With six C6 and 21 C7 units the clocked channel bench at ff_cold_high stopped at 1.98 ms with "Timestep too small ... trouble with node el1", the failure of the clocked benches that section 1.4 of the ALCAP Design Notes describes, and stopped at the same time when it was run again. A copy of the run's deck with reltol 1e-4 instead of 1e-3 (outside the project's benches, not committed) ran through, so the channel worked at that crossing and the solver lost its step. With seven C6 and 24 C7 units the channel bench runs through there (table of section 2). The lpf bench at ff_cold_high stops at 2.13 ms with the same failure, with either filter, so the row lp_corner_ff_cold runs at ff, 1.14 V and 0 C, where the loop's crossover is within 0.2% of that at 1.26 V. The case stands in signoff/pending.
