=====================
ALCAP Channel Model
=====================

1. Design
=========

The channel model (``alcap/model.py``) computes the channel from parameters that the model bench takes from short simulations of each block alone, at the corner of the run, through the kit header and the netlist that sign-off builds (``signoff sim signoff/alcap.toml model --corner C --samples 0``). In that netlist alcap_core is the extracted layout, and the other blocks are schematics. The extracted core holds the OTA and the pseudo-resistor flattened, so these two are simulated alone from ``cells/alcap_ota.spice`` and ``cells/alcap_pseudores.spice``, the schematics that LVS matches to the drawn core, with alcap_bias and alcap_tune taken from the netlist. The extracted wires at X and inside the OTA are added to the OTA's testbench, and every other capacitance between the core's nets is read from the extracted netlist.

The bench then runs the channel's ``.noise`` at the same corner, as the noise bench does, and prints the model's integrated noise against it. A simulation that fails or a figure that is missing stops the bench with an error.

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

The sum is integrated from 10 Hz to 10 kHz and referred to the input by the 1 kHz gain, as the noise bench does. The estimate at COL spreads OUT's power from 100 kHz to 10 MHz evenly over the sampler's 100 kHz band, as the noise bench's estimate does.

2.4 Settled shift
-----------------

R's current is not odd in its voltage, so a tone at OUT rectifies to a DC current that moves OUT until R's mean current over one cycle equals its current at rest. Y swings by a times OUT and T by the T-network's ratio (about C4/(C2 + C3 + C4)) around VT, which RT holds at DC. The model finds the shift from the simulated current of R against Y and T.

2.5 Settling
------------

Under FAST the DC loop has the time constant tauF = Cg/(gF a), with Cg = C1/G and gF the conductance of the FAST device. The model's FAST time is ten time constants. The electrode's own tail after a 50 mV step, C1/(CPAR + C1) of the step times the gain at OUT, decays with RPAR (CPAR + C1) and must fall below 0.1 mV before FAST ends. RST must hold until T has settled within 1 mV of VT. The step that FAST's release leaves at OUT decays through R with tauR = 1/(2 pi fhp).

3. Parameters
=============

The table below gives the block parameters at each corner, from the model bench runs ``signoff sim signoff/alcap.toml model --corner C --samples 0`` on the extracted core. Capacitances include the kit's capacitor corner.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - C1, C2, C3, C4 (fF)
     - 1527, 130.7, 910.9, 127.2
     - 1676, 143.1, 997.5, 139.6
     - 1379, 118.3, 824.3, 114.9
   * - X to OUT, X to Y (fF)
     - 0.213, 0.496
     - 0.213, 0.496
     - 0.213, 0.496
   * - Ideal gain with the extracted C1 to C4
     - 107.33
     - 107.39
     - 107.26
   * - OTA gm (uS)
     - 58.32
     - 63.42
     - 50.87
   * - OTA Cin, Crev (fF)
     - 434.8, 0.914
     - 425.7, 0.849
     - 440.4, 0.982
   * - OTA gain at 1 Hz, 1 kHz
     - 6117, 6010
     - 8034, 7801
     - 4055, 4020
   * - OTA white density (nV/rtHz)
     - 27.7
     - 24.5
     - 33.4
   * - OTA flicker density at 1 Hz (nV/rtHz), slope
     - 2149, 1.128
     - 2116, 1.131
     - 2257, 1.122
   * - R at mid-code, RT (S)
     - 1.13e-13, 1.46e-13
     - 9.49e-14, 6.19e-15
     - 1.77e-13, 7.70e-12
   * - FAST device (S), VFAST (V)
     - 8.47e-10, 0.681
     - 9.68e-10, 0.773
     - 6.81e-10, 0.554
   * - Level shift gain
     - 0.8625
     - 0.8633
     - 0.8599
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

The table below compares the model with the transistors at each corner. The transistor gain and noise come from the channel's ``.noise`` in the same model bench run, and the high-pass corner and THD from the ac and thd benches of the sign-off run (``signoff run signoff/alcap.toml``). The model's THD is read from ``doc/records/thd_sweep.csv`` at 3 mVpp (``make records-thd_sweep``). Every transistor figure is on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Gain at 1 kHz, model / transistors
     - 94.22 / 95.96
     - 95.97 / 97.33
     - 91.70 / 93.88
   * - Gain error (dB)
     - -0.16
     - -0.12
     - -0.20
   * - Noise 10 Hz to 10 kHz, model / transistors (uVrms)
     - 7.66 / 7.37
     - 7.12 / 6.89
     - 8.89 / 8.52
   * - Noise error (%)
     - 4.0
     - 3.3
     - 4.3
   * - Model shares: electrode, OTA, R, RT (uVrms)
     - 3.64, 6.59, 1.42, 0.18
     - 3.48, 6.10, 1.14, 0.03
     - 3.90, 7.54, 2.12, 1.56
   * - Estimate at COL, model / transistors (uVrms)
     - 10.88 / 10.94
     - 9.98 / 10.08
     - 12.47 / 12.48
   * - High-pass corner at mid-code, model / ac bench (Hz)
     - 0.94 / 1.01
     - 0.75 / 0.81
     - 0.92 / 0.96
   * - Low-pass corner from C6 and C7 (Hz)
     - 7576
     - 7576
     - 7576
   * - THD at 3 mVpp and 2 kHz, model / thd row (%)
     - 0.067 / 0.129
     - 0.033 / 0.114
     - 0.127 / 0.204

The model's noise stays within 4.4% of ``.noise`` at every corner, against the specification's 15%. The gain falls 0.12 to 0.20 dB short of the transistors, and the high-pass corner 5 to 8% short of the ac bench's. The ac bench's corner rests on R's bias at its operating point, which ngspice sets only to within about 10 mV of X - Y (ALCAP Design Notes, section 5.5). The THD of the model holds only the static transfer of the OTA and the follower and the settled shift, so it is well below the transistors' and serves to show where the swing runs into the OUT window.

5. Figures
==========

The model bench prints the figures below at every corner (the sign-off run of ``.ci/run``, extracted core). The rows settled_shift, fast_decay, leakage and leakage_ff_cold of ``signoff/alcap.toml`` judge the model bench's figures, and model_noise of the specification judges noise_error_pct.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Row
   * - noise_error_pct (%)
     - 3.99
     - 3.26
     - 4.31
     - at most 15
   * - shift_mv, settled shift of OUT (mV)
     - 4.87 (down)
     - 6.31 (down)
     - 0.17 (up)
     - at most 20
   * - fast_decay_ms, ten tauF (ms)
     - 0.22
     - 0.21
     - 0.26
     - at most 5
   * - tail_settle_ms, electrode tail to 0.1 mV (ms)
     - 9.11
     - 9.37
     - 8.81
     -
   * - rst_settle_ms, T within 1 mV of VT (ms)
     - 2.08
     - 2.26
     - 1.82
     -
   * - release_tau_s, tauR at mid-code (s)
     - 0.169
     - 0.213
     - 0.173
     -
   * - leak_max_fa, largest DC current into one device on X or T, R and RT aside (fA)
     - 0.101
     - 0.038
     - 0.580
     -
   * - leak_limit_fa, UT/(5R) at mid-code (fA)
     - 0.584
     - 0.447
     - 1.045
     -
   * - leak_ratio, their ratio
     - 0.174
     - 0.085
     - 0.555
     - at most 1 (0.065 at ff and 0 C)
   * - x_leak_sum_fa, sum of the device currents into X (fA)
     - 0.354
     - 0.127
     - 1.978
     -

The kit's PSP gives a device's drain and source currents after swapping them so that VDS >= 0, so a device with only one of them on X or T is given the larger of the two, which bounds its current there. A whole model bench took 36.1 s at tt, 43.3 s at ss_cold and 30.3 s at ff_hot on one core in that run.

6. Reset and settle times
=========================

The controller needs RST and FAST for the times below, each twice the longest that the model gives over the three corners. RST is set by T, which VT charges slowly from VSS after power-up, and FAST by the electrode's tail, since the FAST path itself settles in ten time constants of at most 0.26 ms.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Phase
     - Model, worst corner
     - Twice the model
     - Clock cycles at 200 kHz
   * - RST
     - 2.26 ms (ss_cold)
     - 4.5 ms
     - 904 or more
   * - FAST
     - 9.37 ms (ss_cold)
     - 18.7 ms
     - 3,746 or more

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
