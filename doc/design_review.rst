=====================================
ALCAP Design Review of the Plan
=====================================

1. Findings
===========

The plan was reviewed before design work, against the specification and its locked limits, by working concrete cases through it. The table below keeps each finding with its failing case, its severity, the fix and the run or test that covers it. Runs are named as ``signoff sim signoff/alcap.toml BENCH --corner C`` (schematic) unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A thin-oxide gate on X leaks 2 to 96 pA, while the pseudo-resistor R carries at most UT/R (1 to 26 fA). X would have no DC point and OUT would rail.
     - high
     - Only HV devices touch X and T: the input pair, R, RT and the reset switches.
     - ``tables/gate_current.csv`` (every corner and ff at 0 C), and the rows leakage and leakage_ff_cold of the model bench on the extracted core, which hold the largest DC current into one device on X or T to UT/(5R): 0.10 fA at tt, 0.04 fA at ss_cold, 0.58 fA at ff_hot and 0.04 fA at ff and 0 C, against 0.58, 0.45, 1.05 and 0.66 fA (sign-off run of ``.ci/run``). The sum into X is 1.98 fA at ff_hot, which R carries about 8 mV off its rest point (ALCAP Design Notes, section 6.7).
   * - R2
     - An HV PMOS pair needs a VSG of 0.69 to 0.84 V at ss_cold, so it cannot work with REF at 0.50 V and VDD at 1.14 V.
     - high
     - REF is 0.25 V. The DC loop closes through the level-shift follower LS, so OUT sits at REF + VGS of LS, and the filter re-references the level to VSHIFT.
     - The channel bench prints ``out_level``, ``f_level`` and ``col_level``, and the thd bench the extremes of OUT, F and COL under its tone. In the full sign-off run (``signoff run signoff/alcap.toml``, extracted core) OUT sat at 0.604 V at tt, 0.653 V at ss_cold and 0.555 V at ff_hot, 3 mV above the 0.50 to 0.65 V window of section 3 of the plan at ss_cold, with the clock running; at the end of FAST the settle rows hold it inside with 7.8 mV to spare at ss_cold. Under the tone F reaches at most 0.525 V and COL 0.951 V (ss_cold), inside the table's 1.02 V for COL; S2 has a PMOS beside its NMOS, so F may pass the NMOS's 0.48 V (ALCAP Design Notes, section 5.4). The thd row reads 0.114% at ss_cold.
   * - R3
     - A fixed-gate pseudo-resistor rectifies the 324 mVpp swing at OUT, so OUT walks down by 70 to 120 mV over seconds, while a 3 ms bench reads the walk as distortion.
     - high
     - R has its gate on T, which carries OUT/9, so its VSG follows the swing and its current stays nearly odd. The thd post script removes a fitted trend before its FFT.
     - The thd row, ``out_trend_mv`` of the thd bench, and the trend tests in ``tests/test_measure.py``. The settled shift is the model's row settled_shift (4.87, 6.31 and 0.17 mV at tt, ss_cold and ff_hot, extracted core, ``signoff sim signoff/alcap.toml model --corner C``).
   * - R4
     - A closed-loop pole at 40 to 100 kHz would need 1.5 to 1.9 pF more at OUT.
     - medium
     - C5, twelve MIM units (1.5 pF) from OUT to VSS, lowers the crossover to 40 to 42 kHz. The noise bench sums OUT's aliases through the 200 kHz sampler into an estimate at COL.
     - ``crossover_hz`` of the loop bench, the row noise_col on ``noise_col_uvrms`` of the noise bench (7.24, 6.79 and 8.11 uVrms at tt, ss_cold and ff_hot, extracted core), and the row noise_col_error of the model bench (ALCAP Design Notes, section 9.1).
   * - R5
     - The gate-leakage check was set at ff_hot, while R is 20 times larger at cold.
     - medium
     - Every device on X and T must pass less than UT/(5R) at every corner and at ff with 0 C.
     - ``tables/gate_current.csv`` holds ff at 0 C, and the crossing run ff_cold_high (``make crossings``, Crossing Runs, section 2) gives a high-pass corner of 1.32 Hz there. The row leakage_ff_cold of the sign-off run holds every device on X and T to UT/(5R) at ff and 0 C on the extracted core, where the largest reads 0.065 of it.
   * - R6
     - RT adds 0.48 uV at ff_hot, above its 0.3 uV allotment.
     - low
     - None. It adds nothing visible in quadrature, and the allotment is 0.5 uV.
     - The noise bench.
   * - R7
     - ngspice's gmin does not reach inside PSP, which adds 1e-15 S from drain to source.
     - low
     - The benches set gmin to 1e-18. The PSP conductance moves R by at most 2% at ss_cold, which no check covers.
     - ``benches/fixture.sp``. The ac bench at tt with gmin at 1e-16, 1e-18 and 1e-20 gave the same gain (40.435 dB) and high-pass corner within 1% (2.370 to 2.391 Hz). The DC current into X read 0.11 to 0.47 fA, which is the resolution of the operating point rather than a leakage.

2. Review of the revised plan
=============================

The revised plan added reset switches, the gate of R on T, the control logic, the drawn core and the model, and was read again for failures at limits, on errors and at mode changes. The table below keeps its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - RST holds X at REF and OUT at VOREF with the loop open, so at release OUT moves by 117 to 153 times the OTA's offset, and 3 mV rails it.
     - high
     - A fast-settle phase FAST follows RST: an HV NMOS of about 1 Gohm across R, gate at VFAST from a diode replica in alcap_bias, closes the DC loop through LS, so X settles at REF plus the offset without gain. The replica runs at 2.5 nA, because a 25 nA replica gives about 1 Mohm rather than 1 Gohm, and the loop needs more than about 90 Mohm to keep its margin.
     - The settle bench's ``window_margin_mv`` at every corner and over 10 mismatch samples, and ``pm_fast_deg`` of the loop bench (81.0 deg at tt, 83.3 at ss_cold, 79.8 at ff_hot, extracted core).
   * - R9
     - The release of a switch on X leaves charge that only R removes, and a transient cannot prove a 1 mV settle.
     - high
     - RST releases under FAST, and FAST's own release gets a half-size dummy, so the only step left is under 10 mV. Its decay through R is the model's (tauR of 0.17 to 0.21 s at mid-code).
     - ``release_step_mv`` of the settle bench: 5.50 mV at tt, 5.03 at ss_cold, 6.56 at ff_hot, in the full sign-off run with the dummy drawn as two halves (Design Notes, section 5.3). The model's row fast_decay and its ``release_tau_s``.
   * - R10
     - Loads and sinks at a gm/ID of 10 need 0.2 V each and do not fit the OUT window at 1.14 V.
     - medium
     - Loads, sinks and cascodes stay at a gm/ID of 18 or more, and flicker noise is bought with area.
     - The thd row at ss_cold and ff_hot, and the levels printed by the channel bench.
   * - R11
     - A tune-code load steps VT while T follows only through RT, over a second, and R's current meanwhile moves OUT by about 17 mV per code step.
     - medium
     - A load starts RST and FAST, and RST sets T to the new VT. RST lasts 5 ms (1000 clock cycles), twice the 2.26 ms that the model needs at ss_cold, which leaves T 1.85 mV from VT at tt and at most 4.63 mV over 10 mismatch samples.
     - Rows ``settle_t_offset`` and ``settle_t_offset_mismatch`` of the settle bench, which takes RST, FAST and the code from alcap_ctrl.

3. Cases of the second reading
==============================

A second reading of the plan raised two cases. Both held for the plan as read.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Status
     - Covered by
   * - 1
     - After power-up or a 50 mV electrode step, R alone takes 15 s at tt and 68 s at ss_cold to bring OUT back, and minutes after power-up.
     - Fixed. RST and the fast-settle phase FAST bring OUT back within 0.1 ms of the release of RST after power-up, after a 50 mV electrode step and after a tune-code load.
     - The settle bench (rows ``settle_step`` and ``settle_window``, at every corner and over 10 mismatch samples).
   * - 2
     - With R's gate on a teraohm midpoint, the gate stands still at 2 kHz and R rectifies, so OUT walks down by up to 120 mV.
     - Handled by the design. R's gate is on T, a capacitive divider of OUT with a low impedance at signal frequencies. The model gives a settled shift of 6.31 mV or less at 3 mVpp.
     - ``out_trend_mv`` of the thd bench, which starts after FAST's release at 0.25 ms, and the model's row settled_shift.
