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

The table below gives the figures of the runs. Where the operating point of a small-signal bench did not converge, the entry reads "no op".

============  ========  ========  ========  ========  ============  ========
Corner        Gain      HP corner PM        PSRR      Channel gain  IDD
============  ========  ========  ========  ========  ============  ========
ss_cold       39.76 dB  0.79 Hz   85.0 deg  66.4 dB   39.62 dB      13.25 uA
ff_hot_low    no op     no op     no op     no op     39.33 dB      13.98 uA
ff_cold_high  39.58 dB  1.33 Hz   80.6 deg  73.9 dB   39.49 dB      13.94 uA
ss_hot_high   39.63 dB  1.35 Hz   84.7 deg  75.2 dB   39.47 dB      13.47 uA
ff_hot_wcs    no op     no op     no op     no op     39.38 dB      14.03 uA
ss_cold_bcs   39.56 dB  0.93 Hz   83.1 deg  66.5 dB   39.44 dB      13.17 uA
============  ========  ========  ========  ========  ============  ========

Every figure that was measured meets its locked row. The supply current exceeds 14 uA at ff_hot_wcs by 0.03 uA, where the row holds at tt only. R's leakage hazard at ff and 0 C (the largest R against the leakage at X) shows no sign in the ff_cold_high run, whose corner of 1.33 Hz lies inside the 0.3 to 50 Hz row.

The DC levels of the channel bench (after FAST's release, no tone) are given below.

============  ========  ========  ========
Corner        OUT       F         COL
============  ========  ========  ========
ss_cold       0.663 V   0.402 V   0.864 V
ff_hot_low    0.562 V   0.312 V   0.643 V
ff_cold_high  0.583 V   0.330 V   0.703 V
ss_hot_high   0.639 V   0.382 V   0.807 V
ff_hot_wcs    0.562 V   0.312 V   0.644 V
ss_cold_bcs   0.660 V   0.400 V   0.862 V
============  ========  ========  ========

3. Failures
===========

3.1 Operating point at ff, 70 C
-------------------------------

At ff_hot_low and ff_hot_wcs the operating point of the ac, loop and psrr benches did not converge with the extracted core. ngspice's gmin and source stepping failed, and its transient fallback ended with OUT at VDD and X 80 mV below REF, which the benches' level check rejects. The same benches converge with the core's schematic (``--schematic``), which gave 39.72 dB and 0.97 Hz at ff_hot_low and 39.74 dB and 0.81 Hz at ff_hot_wcs. The clocked channel bench, which starts in reset, runs at both corners.

The circuit has a proper operating point there. A copy of the channel deck with RST released at 20 us and FAST at 200 us, run for 3 s at ff_hot_low (outside the project's benches, not committed), settled with OUT at 0.591 V, X within 0.07 mV of REF and T within 0.1 mV of VT. With nodesets on every node of the core taken from the end of a 20 ms run of that deck, the ac bench converged at ff_hot_low and gave 39.46 dB and 1.17 Hz, but not at ff_hot_wcs. Nodesets of T and VT at 0.45 V did not help at ff_hot_low, and at tt they moved the operating point so that the high-pass corner read 0.97 Hz instead of 1.03 Hz, which shows how loosely the operating point of X is held. VT sits at 0.45 V at ff and 70 C, so R is almost off and X's DC conductance is a few 1e-16 S, and the inverters of FAST's gates run from VFAST, a node fed with 2.5 nA. The case is listed in signoff/pending.

3.2 Levels under the thd tone at ss_cold
----------------------------------------

The thd bench prints the extremes of OUT, F and COL under its 3 mVpp tone. The table below compares them with the level table of the plan (section 3), whose limits hold at ss_cold.

=========  ===================  ===================  ===================  ==============
Node       tt                   ss_cold              ff_hot               Limit
=========  ===================  ===================  ===================  ==============
OUT        0.502 to 0.797 V     0.552 to 0.850 V     0.456 to 0.742 V     0.27 to 0.89 V
F          0.256 to 0.540 V     0.299 to 0.585 V     0.214 to 0.491 V     0.12 to 0.48 V
COL        0.661 to 0.941 V     0.763 to 1.042 V     0.547 to 0.820 V     up to 1.02 V
=========  ===================  ===================  ===================  ==============

The figures come from ``signoff sim signoff/alcap.toml thd --corner C --samples 0`` with the extracted core. At ss_cold F rises 0.105 V above the level that keeps the NMOS switch S2 on, and COL 0.022 V above the headroom of the follower's source, because VSHIFT sits near 0.39 V instead of 0.30 V there (an NMOS diode at ss and 0 C) and OUT's mean under the tone is 36 to 50 mV above its level without it (tt 0.650 V against 0.600 V). The thd row still reads 0.53% at ss_cold against its 1% limit. The case is listed in signoff/pending.
