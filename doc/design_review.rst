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
     - The channel bench prints ``out_level``, ``f_level`` and ``col_level``, and the thd bench the extremes of OUT, F and COL under its tone. In the sign-off run of commit 08746e1 (``signoff run signoff/alcap.toml``, extracted core) OUT sat at 0.616 V at tt, 0.664 V at ss_cold and 0.567 V at ff_hot, 14 mV above the 0.50 to 0.65 V window of section 3 of the plan at ss_cold, with the clock running; at the end of FAST the settle rows hold it inside with 7.8 mV to spare at ss_cold. Under the tone F reaches at most 0.480 V and COL 0.906 V (ss_cold), inside the table's 1.02 V for COL; S2 has a PMOS beside its NMOS, so F may pass the NMOS's 0.48 V (ALCAP Design Notes, section 5.4). The thd row reads 0.258% at ss_cold.
   * - R3
     - A fixed-gate pseudo-resistor rectifies the 324 mVpp swing at OUT, so OUT walks down by 70 to 120 mV over seconds, while a 3 ms bench reads the walk as distortion.
     - high
     - R has its gate on T, which carries OUT/9, so its VSG follows the swing and its current stays nearly odd. The thd post script removes a fitted trend before its FFT.
     - The thd row, ``out_trend_mv`` of the thd bench, and the trend tests in ``tests/test_measure.py``. The settled shift is the model's row settled_shift (5.99, 7.52 and 0.26 mV at tt, ss_cold and ff_hot, extracted core, ``signoff sim signoff/alcap.toml model --corner C``).
   * - R4
     - A closed-loop pole at 40 to 100 kHz would need 1.5 to 1.9 pF more at OUT.
     - medium
     - C5, twelve MIM units (1.5 pF) from OUT to VSS, lowers the crossover to 36 to 38 kHz. The noise bench sums OUT's aliases through the 200 kHz sampler into an estimate at COL.
     - ``crossover_hz`` of the loop bench, the row noise_col on ``noise_col_uvrms`` of the noise bench (7.11, 6.64 and 8.07 uVrms at tt, ss_cold and ff_hot, extracted core), and the row noise_col_error of the model bench (ALCAP Design Notes, section 9.1).
   * - R5
     - The gate-leakage check was set at ff_hot, while R is 20 times larger at cold.
     - medium
     - Every device on X and T must pass less than UT/(5R) at every corner and at ff with 0 C.
     - ``tables/gate_current.csv`` holds ff at 0 C, and the crossing run ff_cold_high (``make crossings``, Crossing Runs, section 2) gives a high-pass corner of 1.54 Hz there. The row leakage_ff_cold of the sign-off run holds every device on X and T to UT/(5R) at ff and 0 C on the extracted core, where the largest reads 0.064 of it.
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
     - The settle bench's ``window_margin_mv`` at every corner and over 10 mismatch samples, and ``pm_fast_deg`` of the loop bench (79.0 deg at tt, 78.7 at ss_cold, 79.7 at ff_hot, extracted core).
   * - R9
     - The release of a switch on X leaves charge that only R removes, and a transient cannot prove a 1 mV settle.
     - high
     - RST releases under FAST, and FAST's own release gets a half-size dummy, so the only step left is under 10 mV. Its decay through R is the model's (tauR of 0.09 to 0.20 s at mid-code).
     - ``release_step_mv`` of the settle bench: 7.48 mV at tt, 6.90 at ss_cold, 5.97 at ff_hot, in the sign-off run with the dummy drawn as two halves (Design Notes, section 5.3). The model's row fast_decay and its ``release_tau_s``.
   * - R10
     - Loads and sinks at a gm/ID of 10 need 0.2 V each and do not fit the OUT window at 1.14 V.
     - medium
     - Loads, sinks and cascodes stay at a gm/ID of 18 or more, and flicker noise is bought with area.
     - The thd row at ss_cold and ff_hot, and the levels printed by the channel bench.
   * - R11
     - A tune-code load steps VT while T follows only through RT, over a second, and R's current meanwhile moves OUT by about 17 mV per code step.
     - medium
     - A load starts RST and FAST, and RST sets T to the new VT. RST lasts 5 ms (1000 clock cycles), about twice the 2.38 ms that the model needs at ss_cold, which leaves T 1.26 mV from VT at tt and at most 4.33 mV over 10 mismatch samples at tt.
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

4. Review after the specification was built
===========================================

Once every locked row held, the landed channel was read again with reruns of its benches, and the revised plan (every block drawn with the MIM array over the OTA, and the row of sites) was read once more. The table below keeps the findings on the channel and the drawn core. The findings R20, R21 and R23 concern the row, which is not built yet, and stand in signoff/pending. Runs are ``signoff sim signoff/alcap.toml BENCH --corner C`` on the extracted core unless stated otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - The thin NMOS that reset OUT had 0.49 V of VGS against a 0.58 V threshold at ss_cold. In 10 mismatch samples there OUT sat at 1.061 V during RST and T ended FAST up to 46.4 mV from VT. One sample stopped with a time reversal in the co-simulation.
     - high
     - The OUT reset is a transmission gate. The controller's outputs reach the bench 7.5 us after their clock edge, beyond the 5 us step limit, so d_cosim never cuts a step back (ALCAP Design Notes, sections 7.1 and 7.2).
     - Rows settle_step_mismatch_cold, settle_window_mismatch_cold and settle_t_offset_mismatch_cold (10 samples at ss_cold): release step 6.67 to 7.07 mV, window margin 4.62 mV or more, T offset 4.35 mV or less (``settle --corner ss_cold --samples 10``).
   * - R13
     - The thd bench applied its tone while FAST rectified it, which raised OUT by about 40 mV and hid the output stage's headroom. With the tone after FAST's release OUT's trough at ff_hot fell under the NMOS cascode's edge.
     - medium
     - The tone starts 10 us after FAST's release, the bench prints OUT's margins to both output cascodes' edges, and the VBNC diode is wider, which lowers FOUT by about 30 mV.
     - Rows thd, nmos_cascode_headroom and pmos_cascode_headroom: THD 0.252, 0.258 and 0.440 %, NMOS margin 61.2, 96.3 and 35.2 mV, PMOS margin 217.3, 115.6 and 319.4 mV at tt, ss_cold and ff_hot (``thd --corner C``).
   * - R14
     - RT at VSG = 0 conducted 1.5e-13 S at tt and 7.7e-12 S at ff_hot against R's 1.1e-13 and 1.8e-13 S, so T's pole sat near the high-pass corner at ff_hot and RT added 1.56 uVrms.
     - medium
     - RT is sixteen fingers of R's size in series at R's own VSG, from a second tune chain that makes VTG. At ff_hot the drain junction of RT's first finger on T conducts about 2.3e-14 S, so RT holds 1.98 times R's resistance there, not ten (ALCAP Design Notes, section 7.3, and signoff/pending).
     - ``rt_ratio`` and ``t_pole_hz`` of the model bench: 10.7, 22.2, 1.98 and 14.0 at tt, ss_cold, ff_hot and ff with 0 C, with T's pole at 1.4, 0.5, 13 and 1.4 mHz against high-pass corners of 0.86 to 1.94 Hz. RT's noise share at ff_hot is 0.15 uVrms.
   * - R15
     - X's Metal5 strip ran 1.16 um from the T plates and gave 5.58 fF from X to T, 0.34 dB of gain.
     - medium
     - X and T plates meet along one gap that holds a grounded Metal5 strip, X leaves between C1 units, and C2's top plates sit on the floating node XT (ALCAP Design Notes, sections 8.1 and 8.3).
     - ``x_t_ff``, ``x_out_ff``, ``x_y_ff`` and ``x_vdd_ff`` of the model bench (0.12, 0.08, 0.40 and 0.16 fF) and the row x_vdd_coupling. The gain reads 40.18, 40.21 and 39.93 dB at tt, ss_cold and ff_hot (``ac --corner C``), within 0.3 dB of 40 dB.
   * - R16
     - The first drawn core placed the MIM array beside 251 um of device rows, 23,048 um2.
     - medium
     - The 36 MIM units lie over the OTA, and the core measures 79.6 by 79.7 um (ALCAP Design Notes, section 8.2).
     - Rows core_area (at most 6,400 um2) and core_area_stretch (2,500 um2, not met, in signoff/pending) of ``signoff run signoff/alcap_core.toml``.
   * - R17
     - The loop crossed over at 229 to 254 kHz, and the 200 kHz sampler folded OUT's white noise into the band, 10.9 uV at tt and 12.5 uV at ff_hot at COL.
     - high
     - C5, 1.5 pF of MIM from OUT to VSS, lowers the crossover to 36 to 38 kHz. The noise bench sums the aliases of OUT's density through the sampler, the filter and the hold, and the model does the same from its own parameters (ALCAP Design Notes, section 9).
     - Row noise_col (7.11, 6.64 and 8.07 uVrms at tt, ss_cold and ff_hot, ``noise --corner C``) and row noise_col_error of the model bench (2.72, 2.22 and 3.16 %).
   * - R18
     - ``make run`` failed as the first command on a fresh clone, because the extracted core needs the layout.
     - low
     - The run target builds the layout first.
     - ``make run`` on a fresh clone.
   * - R19
     - The FAST gate drivers' pull-downs were minimum LV NMOS, which leak 0.38 nA of VFAST's 2.5 nA at ff_hot.
     - high
     - The pull-downs are HV NMOS of 0.3 by 0.45 um.
     - The schematic of alcap_pseudores and LVS of the drawn core. The row's leakage of VFAST over 40 sites is for the row settle bench (signoff/pending).
   * - R22
     - C1's Metal5 on X over the tail's VDD well would give about 7 fF from X to VDD and a PSRR near 46 dB, and an OUT or Y line under C1 adds about 0.1 fF a micrometre to the gain.
     - medium
     - Only the input pair, its TAIL well and VSS lie under C1, and grounded Metal4 covers the tail and the sinks under the T plates, whose coupling to VBT and VDD had cost 12 dB of PSRR (ALCAP Design Notes, section 8.6).
     - Row x_vdd_coupling (0.16 fF) and row psrr: 63.8, 62.1 and 64.6 dB at tt, ss_cold and ff_hot (``psrr --corner C``).
   * - R24
     - At 70 C with wcs passives the low-pass corner read 7055 to 7090 Hz.
     - low
     - Seven C6 and 24 C7 units of 15.9 fF (ALCAP Design Notes, section 7.6).
     - Rows lp_corner_ss_hot and lp_corner_ff_cold, and the crossing row lp_corner_ff_hot_wcs.
