=====================
ALCAP Channel Model
=====================

1. Design
=========

The channel model (``alcap/model.py``) computes the channel from parameters that the model bench takes from short simulations of each block alone, at the corner of the run, through the kit header and the netlist that sign-off builds. The bench runs in every ``signoff run signoff/alcap.toml``, and alone as ``signoff sim signoff/alcap.toml model --corner C --samples 0``. In that netlist alcap_core is the extracted layout, and the other blocks are schematics. The extracted core holds the OTA and the pseudo-resistor flattened, so these two are simulated alone from ``cells/alcap_ota.spice`` and ``cells/alcap_pseudores.spice``, the schematics that LVS matches to the drawn core, with alcap_bias and alcap_tune taken from the netlist. The extracted wires at X and inside the OTA are added to the OTA's testbench, and every other capacitance between the core's nets is read from the extracted netlist. C2's floating node XT is folded into X and T before the capacitances are read.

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
     - R's current against Y and T at mid-code, R's conductance at every code, the FAST device's conductance, the whole conductance from T to VT with RT on VTG, the level shift's gain and VT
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

The T-network gives Cgain = C2 C4/(C2 + C3 + C4) and the ideal gain C1/Cgain, which is 108 for C1 = 12 Cu, C2 = C4 = Cu and C3 = 7 Cu. C2 is two series pairs of units, so it also comes to Cu. The model solves the currents at ELEC, X, T and OUT, with OUT = A(f) (X - vn), the electrode impedance, R's conductance g from Y (a OUT) to X and RT's conductance gT from T to VT. At midband the gain reduces to

    G = C1 / (Cgain + Cxo + a Cxy + Crev + Ctot/A)

where Cxo and Cxy are the capacitances from X to OUT and Y in the extracted netlist with XT folded in, a is the level shift's gain, Crev is the OTA's reverse capacitance (the input pair's gate-drain capacitance seen through the folding cascode) and Ctot = C1 + C2 (C3 + C4)/(C2 + C3 + C4) + Cxo + Cxy + Cin.

2.2 Corners
-----------

R's current through Cgain sets the high-pass corner, near g a/(2 pi Cgain). The model takes the 3 dB point below 1 kHz from the full equations at every tune code. The filter shares C6 onto C7 once per clock, so its pole is z = C7/(C6 + C7) and its corner is fclk acos(1 - (1 - z)^2/(2 z))/(2 pi) for 7 and 24 units at 200 kHz. The capacitances are read from the netlist, including the wires at A and F. The amplifier's closed-loop pole, which C5 brings down to the loop's crossover, lies ahead of the filter and lowers the corner at COL below the filter's own, and the model's low-pass figures are the filter's alone.

2.3 Noise
---------

The model adds four sources at OUT:

- the electrode's thermal noise, 4kT Re(Zel), in series with the source,
- the OTA's input-referred density, fitted as W + K/f^alpha to the ota testbench and multiplied by the noise gain Ctot/C1 (about (C1 + C2 + Cin)/C1),
- R's current noise 4kT g into X, which reaches the input as 4kT g/(omega C1)^2 above the corner,
- RT's current noise 4kT gT into T, which reaches X through C2/(C2 + C3 + C4).

The sum is integrated from 10 Hz to 10 kHz and referred to the input by the 1 kHz gain, as the noise bench does. The OTA's load in its testbench holds the T-network seen from OUT, C5 (the MIM units from OUT to VSS), C6 and the wires at OUT, so the open-loop gain A(f) carries the loop's crossover.

2.4 Noise at the column
-----------------------

ngspice has no periodic noise analysis, so the noise at COL is an estimate from the density at OUT. The model takes its own density at OUT, the sum of the four sources above, from 10 Hz to 10 MHz. S1 and S3 track OUT onto C6 through the pole ft, and the sample taken at the end of phase 1 folds every frequency onto the band. C6 then shares its charge with C7, and F holds its level for one clock period T = 1/fs. The density at F is::

    SF(f) = sinc^2(f T) |H(f)|^2 sum over m of Sout(|f + m fs|) / (1 + (|f + m fs|/ft)^2)

with the filter's transfer H(f) = (1 - z)/(1 - z exp(-j 2 pi f T)) and z = C7/(C6 + CA + C7), where CA is the wire capacitance on A. The sum runs over every m whose alias lies inside the 10 MHz of the density, which is m = -50 to 49 for the band. SF is integrated from 10 Hz to 10 kHz and referred to the input by the gain to COL at 1 kHz, the product of G(1 kHz), the magnitude of H(1 kHz), sinc(1 kHz T) and the tracking pole's gain there.

The noise bench's post script applies the same sum to OUT's ``.noise`` density from 10 Hz to 10 MHz, without the tracking pole, which lies far above the clock (section 3), and with OUT's gain at 1 kHz read as the ratio of the output to the input density. The model bench applies it also to the channel's ``.noise`` in its own run, and prints the model's figure against that one (``noise_col_error_pct``).

The switches add their own noise, which ``.noise`` cannot give. Each phase 1 leaves kT/C6 on C6 (taken with CA), which takes the filter's path, and each phase 2 leaves kT C6/(C7 (C6 + C7)) on F, which takes the recursion alone. Their density at F is::

    Sktc(f) = 2T sinc^2(f T) |H(f)|^2 (kT/C6 + kT C6/(C7 (C6 + C7)) / (1 - z)^2)

which holds kT/C7 over all frequencies. Its share in the band, referred to the input as above, is printed apart as ``noise_ktc_uvrms`` and is not in the comparison.

2.5 T node
----------

T is held to VT at DC by its whole conductance gT, which the pseudores testbench measures over +-20 mV. It holds RT, sixteen fingers of R's size in series whose gates sit on VTG so that each has R's VSG, and the junctions on T. With OUT and X held, T's pole is fT = gT/(2 pi CT), with CT the sum of C2, C3, C4 and the wires on T. The model bench prints fT over the high-pass corner (``t_pole_ratio``) and R's conductance at mid-code over gT (``rt_ratio``).

2.6 Settled shift
-----------------

R's current is not odd in its voltage, so a tone at OUT rectifies to a DC current that moves OUT until R's mean current over one cycle equals its current at rest. Y swings by a times OUT and T by the T-network's ratio (about C4/(C2 + C3 + C4)) around VT, which RT holds at DC. The model finds the shift from the simulated current of R against Y and T.

2.7 Settling
------------

Under FAST the DC loop has the time constant tauF = Cg/(gF a), with Cg = C1/G and gF the conductance of the FAST device. The model's FAST time is ten time constants. The electrode's own tail after a 50 mV step, C1/(CPAR + C1) of the step times the gain at OUT, decays with RPAR (CPAR + C1) and must fall below 0.1 mV before FAST ends. RST must hold until T has settled within 1 mV of VT. The step that FAST's release leaves at OUT decays through R with tauR = 1/(2 pi fhp).

3. Parameters
=============

The table below gives the block parameters at each corner, from the model bench of the sign-off run of commit 08746e1 (``signoff run signoff/alcap.toml``), on the extracted core. Capacitances include the kit's capacitor corner, and C2 and the couplings of X are taken after XT is folded into X and T.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - C1, C2, C3, C4 (fF)
     - 1518, 124.9, 975.5, 128.2
     - 1666, 137.2, 1062, 140.5
     - 1369, 112.5, 888.9, 115.8
   * - X to OUT, X to Y, all capacitances (fF)
     - 0.360, 0.404
     - 0.360, 0.404
     - 0.359, 0.404
   * - Ideal gain with the extracted C1 to C4
     - 116.51
     - 115.75
     - 117.43
   * - C5, MIM units alone (fF)
     - 1501
     - 1650
     - 1353
   * - OTA load at OUT, C6 and wires included (fF)
     - 1790
     - 1962
     - 1619
   * - OTA gm (uS)
     - 57.88
     - 62.66
     - 49.96
   * - OTA Cin, Crev (fF)
     - 433.0, 0.883
     - 422.5, 0.821
     - 439.3, 0.931
   * - OTA gain at 1 Hz, 1 kHz
     - 5678, 3789
     - 6581, 3996
     - 3462, 2818
   * - OTA white density (nV/rtHz)
     - 28.23
     - 24.91
     - 34.25
   * - OTA flicker density at 1 Hz (nV/rtHz), slope, corner (Hz)
     - 2164, 1.128, 2188
     - 2130, 1.131, 2602
     - 2278, 1.122, 1779
   * - Noise gain of the OTA's density
     - 1.360
     - 1.328
     - 1.395
   * - R at mid-code, T to VT (S)
     - 1.129e-13, 1.058e-14
     - 9.494e-14, 4.272e-15
     - 1.768e-13, 8.930e-14
   * - FAST device (S), VFAST (V)
     - 8.490e-10, 0.681
     - 9.677e-10, 0.773
     - 7.517e-10, 0.558
   * - Level shift gain
     - 0.8625
     - 0.8633
     - 0.8599
   * - C6, its wires on A, C7 (fF)
     - 111.1, 3.0, 385.9
     - 121.9, 3.3, 423.3
     - 100.4, 2.7, 348.6
   * - Tracking pole of S1 and S3 (MHz)
     - 25.0
     - 4.6
     - 94.9
   * - Filter corner from its pole per clock in the block run (Hz)
     - 8221
     - 8245
     - 8234
   * - Follower gain
     - 0.9937
     - 0.9930
     - 0.9936

The ideal gain lies above 108, because C3 holds, besides its seven units, the wires from T to every net but X, OUT, Y and ELEC, among them the grounded Metal4 over the tail (ALCAP Design Notes, section 8.6). The capacitance from X to OUT holds more than the wire coupling of section 5, because folding XT into X and T adds XT's own couplings to OUT.

4. Model against transistors
============================

The table below compares the model with the transistors at each corner, from the same runs. The transistor gain and noise come from the channel's ``.noise`` in the model bench, which reproduces the noise bench's figures, and the high-pass corner from the ac bench of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain at 1 kHz, model / transistors
     - 101.00 / 102.08
     - 102.16 / 102.47
     - 98.56 / 99.23
   * - Gain error (dB)
     - -0.09
     - -0.03
     - -0.06
   * - Noise 10 Hz to 10 kHz at OUT, model / transistors (uVrms)
     - 7.68 / 7.44
     - 7.12 / 6.94
     - 8.78 / 8.46
   * - noise_error_pct, noise error at OUT (%)
     - 3.24
     - 2.59
     - 3.82
   * - Model shares: electrode, OTA, R, RT (uVrms)
     - 3.61, 6.62, 1.43, 0.05
     - 3.45, 6.12, 1.14, 0.03
     - 3.86, 7.60, 2.12, 0.15
   * - Noise at COL, model / alias sum of ``.noise`` (uVrms)
     - 7.30 / 7.11
     - 6.78 / 6.64
     - 8.32 / 8.07
   * - noise_col_error_pct, noise error at COL (%)
     - 2.72
     - 2.22
     - 3.16
   * - noise_ktc_uvrms, switches' kT/C at COL, apart (uVrms)
     - 0.78
     - 0.70
     - 0.89
   * - High-pass corner at mid-code, model / ac bench (Hz)
     - 1.03 / 1.20
     - 0.80 / 0.86
     - 1.73 / 1.94
   * - Low-pass corner from C6 and C7 (Hz)
     - 8291
     - 8292
     - 8291

The model's noise stays within 3.9% of ``.noise`` at OUT and within 3.2% at COL at every corner, above the transistors in each case, against the 15% of the rows model_noise and noise_col_error. The gain falls 0.03 to 0.09 dB short of the transistors. The switches' kT/C would raise the noise at COL by at most 0.05 uVrms in quadrature.

The model's high-pass corner lies 8 to 14% below the ac bench's on the extracted core. When C2 was one unit with its top plate on X, the ac bench's corner read well above the model's, because the top plate's series resistance moved X's rest point in the operating point (ALCAP Design Notes, section 8.1). With C2's top plates on XT, X faces bottom plates only and that shift is gone.

The model bench prints no THD, so the sign-off run holds no comparison of the model's THD with the thd bench. The model's THD against amplitude is kept in the records of section 7.

5. Figures
==========

The model bench prints the further figures below at every corner, from the runs of section 3 (extracted core). The column ff at 0 C is the run of the row leakage_ff_cold, at ff_hot with the temperature set to 0 C. The rows settled_shift, fast_decay, leakage, leakage_ff_cold, noise_col_error and x_vdd_coupling of ``signoff/alcap.toml`` judge the model bench's figures, and model_noise of the specification judges noise_error_pct.

.. list-table::
   :header-rows: 1
   :widths: 32 13 13 13 13 16

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - ff at 0 C
     - Row
   * - x_t_ff, x_out_ff, x_y_ff, extracted wire couplings of X (fF)
     - 0.117, 0.083, 0.404
     - 0.117, 0.083, 0.404
     - 0.117, 0.083, 0.404
     - 0.117, 0.083, 0.404
     -
   * - x_vdd_ff, extracted wire coupling from X to VDD (fF)
     - 0.159
     - 0.159
     - 0.159
     - 0.159
     - at most 1
   * - r_conductance_fs, t_conductance_fs (fS)
     - 112.9, 10.58
     - 94.94, 4.272
     - 176.8, 89.30
     - 140.3, 10.00
     -
   * - rt_ratio, R over T's conductance
     - 10.7
     - 22.2
     - 1.98
     - 14.0
     -
   * - t_pole_hz, T's pole (Hz)
     - 0.00137
     - 0.00051
     - 0.0127
     - 0.00142
     -
   * - t_pole_ratio, T's pole over the high-pass corner
     - 0.0013
     - 0.0006
     - 0.0073
     - 0.0010
     -
   * - shift_mv, settled shift of OUT (mV)
     - 5.99 (down)
     - 7.52 (down)
     - 0.26 (down)
     - 10.00 (down)
     - at most 20
   * - fast_decay_ms, ten tauF (ms)
     - 0.205
     - 0.195
     - 0.215
     - 0.136
     - at most 5
   * - tail_settle_ms, electrode tail to 0.1 mV (ms)
     - 9.25
     - 9.50
     - 8.96
     - 9.02
     -
   * - rst_settle_ms, T within 1 mV of VT (ms)
     - 2.18
     - 2.38
     - 1.92
     - 1.33
     -
   * - release_tau_s, tauR at mid-code (s)
     - 0.154
     - 0.199
     - 0.092
     - 0.111
     -
   * - leak_max_fa, largest DC current into one device on X or T, R and RT aside (fA)
     - 0.101
     - 0.038
     - 0.580
     - 0.042
     -
   * - leak_limit_fa, UT/(5R) at mid-code (fA)
     - 0.584
     - 0.447
     - 1.045
     - 0.660
     -
   * - leak_ratio, their ratio
     - 0.173
     - 0.084
     - 0.555
     - 0.064
     - at most 1
   * - x_leak_sum_fa, sum of the device currents into X (fA)
     - 0.352
     - 0.127
     - 1.972
     - 0.141
     -

At ff_hot T's conductance is set by the p+ junctions of RT's fingers, which conduct at zero bias at 70 C, rather than by RT's channel, so rt_ratio falls below the ten that RT is drawn for. T's pole still lies far below the high-pass corner, and the item stands in signoff/pending (ALCAP Design Notes, section 9.6). The kit's PSP gives a device's drain and source currents after swapping them so that VDS >= 0, so a device with only one of them on X or T is given the larger of the two, which bounds its current there.

A whole model bench took 37.1 s at tt, 38.3 s at ss_cold, 36.4 s at ff_hot and 42.1 s at ff and 0 C in the sign-off run.

6. Reset and settle times
=========================

The controller needs RST and FAST for the times below, each twice the longest that the model gives over the three corners in section 5. Both are longest at ss_cold. RST is set by T, which VT charges slowly from VSS after power-up, and FAST by the electrode's tail, since the FAST path itself settles in ten time constants of well under a millisecond.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Phase
     - Twice the model
     - Clock cycles at 200 kHz
   * - RST
     - 4.8 ms
     - 954 or more
   * - FAST
     - 19.0 ms
     - 3,799 or more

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
