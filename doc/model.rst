=====================
ALCAP Channel Model
=====================

1. Design
=========

The channel model (``alcap/model.py``) computes the channel from parameters that the model bench takes from short simulations of each block alone, at the corner of the run, through the kit header and the netlist that sign-off builds (``signoff sim signoff/alcap.toml model --corner C --samples 0``). In that netlist alcap_core is the extracted layout, and the other blocks are schematics. The extracted core holds the OTA and the pseudo-resistor flattened, so these two are simulated alone from ``cells/alcap_ota.spice`` and ``cells/alcap_pseudores.spice``, the schematics that LVS matches to the drawn core, with alcap_bias and alcap_tune taken from the netlist. The extracted wires at X and inside the OTA are added to the OTA's testbench, and every other capacitance between the core's nets is read from the extracted netlist.

The bench then runs the channel's ``.noise`` at the same corner, as the noise bench does, and prints the model's integrated noise against it, at OUT and at COL. A simulation that fails or a figure that is missing stops the bench with an error.

With ``--schematic`` the netlist holds alcap_core as its schematic, and the netlist reader expands alcap_ota and alcap_pseudores inside it. Their inner nets are named as the extraction names them (xota_tail) and their devices by their path (xpr.xr), so the same bench runs before a drawn core matches the schematic. A schematic has no extracted wires, and the couplings of X then read 0.

The block testbenches are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 40 42

   * - Testbench
     - Circuit
     - Parameters
   * - ota
     - alcap_ota and alcap_bias, INN driven through the source capacitance of X, DC level held by a loop below 1 mHz
     - Open-loop gain A(f), gm and input capacitance Cin with OUT shorted, reverse capacitance Crev with INN held, input-referred noise density with the bias lines' noise
   * - pseudores
     - alcap_pseudores, alcap_tune and alcap_bias, X held at REF, Y and T driven
     - R's current against Y and T at mid-code, R's conductance at every code, the FAST device's conductance, RT's conductance, the level shift's gain and VT
   * - tune
     - alcap_tune and alcap_pseudores under RST, T starting at VSS
     - Time for T to settle within 1 mV of VT
   * - filter
     - alcap_lpf, alcap_nonoverlap and alcap_buffer clocked at 200 kHz, a 20 mV step at OUT
     - Pole per clock and DC gain, fitted to F once per clock
   * - follower
     - alcap_buffer into 2 pF
     - Gain at 1 kHz and the DC transfer from F to COL
   * - sampler
     - alcap_lpf and alcap_bias in phase 1, held still, OUT driven at AC
     - Tracking pole ft of S1 and S3 onto C6, the 3 dB point of A - B against OUT

2. Equations
============

2.1 Gain
--------

The T-network gives Cgain = C2 C4/(C2 + C3 + C4) and the ideal gain C1/Cgain, which is 108 for C1 = 12 Cu, C2 = C4 = Cu and C3 = 7 Cu. The model solves the currents at ELEC, X, T and OUT, with OUT = A(f) (X - vn), the electrode impedance, R's conductance g from Y (a OUT) to X and RT's conductance gT from T to VT. At midband the gain reduces to

    G = C1 / (Cgain + Cxo + a Cxy + Crev + Ctot/A)

where Cxo and Cxy are the extracted wires from X to OUT and Y, a is the level shift's gain, Crev is the OTA's reverse capacitance (the input pair's gate-drain capacitance seen through the folding cascode) and Ctot = C1 + C2 (C3 + C4)/(C2 + C3 + C4) + Cxo + Cxy + Cin.

2.2 Corners
-----------

R's current through Cgain sets the high-pass corner, near g a/(2 pi Cgain). The model takes the 3 dB point below 1 kHz from the full equations at every tune code. The filter shares C6 onto C7 once per clock, so its pole is z = C7/(C6 + C7) and its corner is fclk acos(1 - (1 - z)^2/(2 z))/(2 pi), 7.47 kHz for 5 and 19 units at 200 kHz. The capacitances are read from the netlist, including the wires at A and F.

2.3 Noise
---------

The model adds four sources at OUT:

- the electrode's thermal noise, 4kT Re(Zel), in series with the source,
- the OTA's input-referred density, fitted as W + K/f^alpha to the ota testbench and multiplied by the noise gain Ctot/C1 (about (C1 + C2 + Cin)/C1),
- R's current noise 4kT g into X, which reaches the input as 4kT g/(omega C1)^2 above the corner,
- RT's current noise 4kT gT into T, which reaches X through C2/(C2 + C3 + C4).

The sum is integrated from 10 Hz to 10 kHz and referred to the input by the 1 kHz gain, as the noise bench does. The OTA's load in its testbench holds the T-network seen from OUT, C5 (the MIM units from OUT to VSS), C6 and the wires at OUT, so the open-loop gain A(f) carries the loop's crossover near 40 kHz.

2.4 Noise at the column
-----------------------

ngspice has no periodic noise analysis, so the noise at COL is an estimate from the density at OUT. The model takes its own density at OUT, the sum of the four sources above, from 10 Hz to 10 MHz. S1 and S3 track OUT onto C6 through the pole ft, and the sample taken at the end of phase 1 folds every frequency onto the band. C6 then shares its charge with C7, and F holds its level for one clock period T = 1/fs. The density at F is::

    SF(f) = sinc^2(f T) |H(f)|^2 sum over m of Sout(|f + m fs|) / (1 + (|f + m fs|/ft)^2)

with the filter's transfer H(f) = (1 - z)/(1 - z exp(-j 2 pi f T)) and z = C7/(C6 + CA + C7), where CA is the wire capacitance on A. The sum runs over every m whose alias lies inside the 10 MHz of the density, which is m = -50 to 49 for the band. SF is integrated from 10 Hz to 10 kHz and referred to the input by the gain to COL at 1 kHz, the product of G(1 kHz), the magnitude of H(1 kHz), sinc(1 kHz T) and the tracking pole's gain there.

The noise bench's post script applies the same sum to OUT's ``.noise`` density from 10 Hz to 10 MHz, without the tracking pole, which lies at 5 to 100 MHz, and with OUT's gain at 1 kHz read as the ratio of the output to the input density. The model bench applies it also to the channel's ``.noise`` in its own run, and prints the model's figure against that one (``noise_col_error_pct``).

The switches add their own noise, which ``.noise`` cannot give. Each phase 1 leaves kT/C6 on C6 (taken with CA), which takes the filter's path, and each phase 2 leaves kT C6/(C7 (C6 + C7)) on F, which takes the recursion alone. Their density at F is::

    Sktc(f) = 2T sinc^2(f T) |H(f)|^2 (kT/C6 + kT C6/(C7 (C6 + C7)) / (1 - z)^2)

which holds kT/C7 over all frequencies. Its share in the band, referred to the input as above, is printed apart as ``noise_ktc_uvrms`` and is not in the comparison.

2.5 T node
----------

T is held to VT at DC by its whole conductance gT, RT and the junctions on T, which the pseudores testbench measures over +-20 mV. With OUT and X held, T's pole is fT = gT/(2 pi CT), with CT the sum of C2, C3, C4 and the wires on T. The model bench prints fT over the high-pass corner (``t_pole_ratio``) and R's conductance at mid-code over gT (``rt_ratio``).

2.6 Settled shift
-----------------

R's current is not odd in its voltage, so a tone at OUT rectifies to a DC current that moves OUT until R's mean current over one cycle equals its current at rest. Y swings by a times OUT and T by the T-network's ratio (about C4/(C2 + C3 + C4)) around VT, which RT holds at DC. The model finds the shift from the simulated current of R against Y and T.

2.7 Settling
------------

Under FAST the DC loop has the time constant tauF = Cg/(gF a), with Cg = C1/G and gF the conductance of the FAST device. The model's FAST time is ten time constants. The electrode's own tail after a 50 mV step, C1/(CPAR + C1) of the step times the gain at OUT, decays with RPAR (CPAR + C1) and must fall below 0.1 mV before FAST ends. RST must hold until T has settled within 1 mV of VT. The step that FAST's release leaves at OUT decays through R with tauR = 1/(2 pi fhp).

3. Parameters
=============

The table below gives the block parameters at each corner, from the model bench runs ``signoff sim signoff/alcap.toml model --corner C --samples 0`` on the extracted core of the redrawn layout, with C5 and the sixteen fingers of RT. Capacitances include the kit's capacitor corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - C1, C2, C3, C4 (fF)
     - 1518, 127.2, 915.6, 127.7
     - 1667, 139.5, 1002, 140.0
     - 1370, 114.8, 829.0, 115.3
   * - C5, MIM units alone (fF)
     - 1501
     - 1650
     - 1353
   * - OTA load at OUT, C6 and wires included (fF)
     - 1796
     - 1967
     - 1625
   * - Ideal gain with the extracted C1 to C4
     - 109.45
     - 109.32
     - 109.60
   * - OTA gm (uS)
     - 58.32
     - 63.42
     - 50.87
   * - OTA Cin, Crev (fF)
     - 421.8, 0.921
     - 412.8, 0.857
     - 427.8, 0.990
   * - OTA gain at 1 Hz, 1 kHz
     - 6117, 3910
     - 8034, 4278
     - 4055, 3122
   * - OTA white density (nV/rtHz)
     - 28.1
     - 24.8
     - 34.0
   * - OTA flicker density at 1 Hz (nV/rtHz), slope
     - 2166, 1.128
     - 2131, 1.131
     - 2278, 1.121
   * - R at mid-code, T to VT (S)
     - 1.13e-13, 1.06e-14
     - 9.49e-14, 4.26e-15
     - 1.77e-13, 8.89e-14
   * - FAST device (S), VFAST (V)
     - 8.49e-10, 0.681
     - 9.68e-10, 0.773
     - 7.52e-10, 0.558
   * - Level shift gain
     - 0.8625
     - 0.8633
     - 0.8599
   * - C6 with A's wires, C7 (fF)
     - 108.6, 406.4
     - 119.2, 445.9
     - 98.1, 366.9
   * - Tracking pole of S1 and S3 (MHz)
     - 26.3
     - 4.8
     - 99.9
   * - Filter corner from its pole per clock in the block run (Hz)
     - 7518
     - 7540
     - 7527
   * - Follower gain
     - 0.9937
     - 0.9930
     - 0.9936

4. Model against transistors
============================

The table below compares the model with the transistors at each corner, on the extracted core of the redrawn layout. The transistor gain and noise come from the channel's ``.noise`` in the same model bench run, and the high-pass corner from the ac bench (``signoff sim signoff/alcap.toml ac --corner C --samples 0``).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain at 1 kHz, model / transistors
     - 94.44 / 95.56
     - 96.18 / 96.87
     - 91.94 / 93.38
   * - Gain error (dB)
     - -0.10
     - -0.06
     - -0.13
   * - Noise 10 Hz to 10 kHz at OUT, model / transistors (uVrms)
     - 7.66 / 7.59
     - 7.10 / 7.11
     - 8.74 / 8.53
   * - Noise error (%)
     - 0.85
     - -0.06
     - 2.51
   * - Model shares: electrode, OTA, R, RT (uVrms)
     - 3.62, 6.60, 1.43, 0.05
     - 3.45, 6.11, 1.14, 0.03
     - 3.86, 7.55, 2.12, 0.16
   * - Noise at COL, model / alias sum of ``.noise`` (uVrms)
     - 7.24 / 7.24
     - 6.73 / 6.79
     - 8.24 / 8.11
   * - Noise at COL, difference (%)
     - -0.01
     - -0.81
     - 1.57
   * - Switches' kT/C at COL, apart (uVrms)
     - 0.83
     - 0.74
     - 0.96
   * - High-pass corner at mid-code, model / ac bench (Hz)
     - 0.96 / 2.34
     - 0.75 / 2.24
     - 1.61 / 2.65
   * - Low-pass corner from C6 and C7 (Hz)
     - 7576
     - 7576
     - 7576

The model's noise stays within 2.6% of ``.noise`` at OUT and within 1.6% at COL at every corner, against the 15% of the rows model_noise and noise_col_error. The gain falls 0.06 to 0.13 dB short of the transistors. The switches' kT/C would raise the noise at COL by at most 0.06 uVrms in quadrature.

The high-pass corner of the ac bench on the extracted core lies 1.6 to 3 times above the model's, while on the schematic of every block the two agree within 9% (model 1.04, 0.81 and 1.75 Hz, ac bench 1.14, 0.83 and 1.89 Hz, ``--schematic``). At the extracted core's operating point Y sits 89 mV below X at tt (4 mV on the schematic) and OUT at 0.489 V (0.587 V), so R runs far from its rest point. R's simulated current there is 13.8 fA out of X, while every other device on X passes 0.35 fA, so that point does not balance the currents at X, and its cause in the extracted netlist is not known. The model takes R's conductance at its rest point, so it does not follow that shift. THD was last compared on the core before C5, where the model read 0.067, 0.033 and 0.127% at 3 mVpp and 2 kHz against the thd row's 0.129, 0.114 and 0.204% at tt, ss_cold and ff_hot.

5. Figures
==========

The model bench prints the figures below at every corner, from the runs of section 3 (extracted core). The rows settled_shift, fast_decay, leakage, leakage_ff_cold, noise_col_error and x_vdd_coupling of ``signoff/alcap.toml`` judge the model bench's figures, and model_noise of the specification judges noise_error_pct.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - noise_error_pct (%)
     - 0.85
     - -0.06
     - 2.51
     - at most 15
   * - noise_col_error_pct, magnitude (%)
     - 0.01
     - 0.81
     - 1.57
     - at most 15
   * - noise_ktc_uvrms, switches' kT/C at COL (uVrms)
     - 0.83
     - 0.74
     - 0.96
     -
   * - x_t_ff, x_out_ff, x_y_ff, extracted couplings of X (fF)
     - 2.05, 0.059, 0.886
     - 2.05, 0.059, 0.886
     - 2.05, 0.059, 0.886
     -
   * - x_vdd_ff, extracted coupling from X to VDD (fF)
     - 0.097
     - 0.097
     - 0.097
     - at most 1
   * - r_conductance_fs, t_conductance_fs (fS)
     - 112.9, 10.57
     - 94.94, 4.256
     - 176.8, 88.93
     -
   * - rt_ratio, R over T's conductance
     - 10.7
     - 22.3
     - 2.0 (14.2 at ff and 0 C)
     -
   * - t_pole_hz, T's pole (Hz)
     - 0.0014
     - 0.00053
     - 0.013
     -
   * - t_pole_ratio, T's pole over the high-pass corner
     - 0.0015
     - 0.0007
     - 0.0083
     -
   * - shift_mv, settled shift of OUT (mV)
     - 4.81 (down)
     - 6.25 (down)
     - 0.20 (up)
     - at most 20
   * - fast_decay_ms, ten tauF (ms)
     - 0.22
     - 0.21
     - 0.23
     - at most 5
   * - tail_settle_ms, electrode tail to 0.1 mV (ms)
     - 9.10
     - 9.36
     - 8.80
     -
   * - rst_settle_ms, T within 1 mV of VT (ms)
     - 2.08
     - 2.28
     - 1.83
     -
   * - release_tau_s, tauR at mid-code (s)
     - 0.165
     - 0.211
     - 0.099
     -
   * - leak_max_fa, largest DC current into one device on X or T, R and RT aside (fA)
     - 0.102
     - 0.038
     - 0.614
     -
   * - leak_limit_fa, UT/(5R) at mid-code (fA)
     - 0.584
     - 0.447
     - 1.045
     -
   * - leak_ratio, their ratio
     - 0.174
     - 0.084
     - 0.587
     - at most 1 (0.065 at ff and 0 C)
   * - x_leak_sum_fa, sum of the device currents into X (fA)
     - 0.354
     - 0.127
     - 2.067
     -

On the schematic of every block (``--schematic``) the couplings read 0, noise_col_error_pct reads 0.69, 0.43 and 1.32%, noise_error_pct -0.43, -0.22 and -0.96%, and R's and T's conductances and rt_ratio are those above, since the pseudores testbench simulates the schematic of alcap_pseudores in both runs. The kit's PSP gives a device's drain and source currents after swapping them so that VDS >= 0, so a device with only one of them on X or T is given the larger of the two, which bounds its current there. A whole model bench took 39.5 s at tt, 35.2 s at ss_cold and 34.4 s at ff_hot on one core in those runs.

6. Reset and settle times
=========================

The controller needs RST and FAST for the times below, each twice the longest that the model gives over the three corners. RST is set by T, which VT charges slowly from VSS after power-up, and FAST by the electrode's tail, since the FAST path itself settles in ten time constants of at most 0.23 ms.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Phase
     - Model, worst corner
     - Twice the model
     - Clock cycles at 200 kHz
   * - RST
     - 2.28 ms (ss_cold)
     - 4.6 ms
     - 914 or more
   * - FAST
     - 9.36 ms (ss_cold)
     - 18.7 ms
     - 3,743 or more

RST_CYCLES of 1000 (5 ms) and FAST_CYCLES of 4000 (20 ms) cover both.

7. Records
==========

Sweeps too long for sign-off are make targets that run the model at tt, ss_cold and ff_hot through ``records/model.toml`` and write the files below. A corner that fails is written into its file as a failure. ``make plots`` draws the datasheet's plots of the high-pass corner against code and of THD against amplitude from the first two, and stops on a failed corner.

.. list-table::
   :header-rows: 1
   :widths: 28 34 38

   * - Target
     - File
     - Contents
   * - ``make records-thd_sweep``
     - ``doc/records/thd_sweep.csv``
     - THD at COL and the settled shift, 0.5 to 10 mVpp at 2 kHz
   * - ``make records-hp_codes``
     - ``doc/records/hp_codes.csv``
     - VT, R's conductance and the high-pass corner at every tune code
   * - ``make records-noise_density``
     - ``doc/records/noise_density.csv``
     - Input-referred density of each share, the model's total and ``.noise``, 1 Hz to 100 kHz
   * - ``make records-shift_sweep``
     - ``doc/records/shift_sweep.csv``
     - Settled shift of OUT, 0.5 to 10 mVpp at 2 kHz
