================
ALCAP Datasheet
================

1. Description
==============

ALCAP is the recording front end of one site of an active microelectrode array for brain slices, in IHP SG13G2 at 1.2 V. The electrode couples through C1 into the inverting input X of a folded-cascode OTA with an HV PMOS input pair. A capacitive T-network (C2, C3 and C4) from OUT back to X sets a midband gain of about 40 dB, and no two capacitors of the channel differ by more than 17:1. C5 loads OUT with 1.5 pF, which lowers the loop's crossover far enough below the 200 kHz clock that little of OUT's white noise folds into the band. An HV PMOS pseudo-resistor R, with its gate on the T-network's middle node T, closes the DC loop through the level-shift follower LS and sets a high-pass corner near 1 Hz, which a 3-bit code tunes through VT. RT holds T at VT through sixteen fingers of R's size in series, whose gates sit on VTG, so each finger runs at R's own VSG. RST and FAST bring the amplifier back to its operating point after power-up, after an electrode step and after a code change. A switched-capacitor low-pass clocked at 200 kHz samples OUT, sets the 7.5 kHz corner and re-references the level to VSHIFT, and a PMOS source follower drives the 2 pF column. alcap_ctrl holds the tune code and runs the reset sequence.

.. figure:: plots/blocks.png
   :width: 500

   Blocks of the channel, drawn by ``scripts/plots.py --only blocks``.

The blocks are listed in the table below with the form in which the benches simulate them.

.. list-table::
   :header-rows: 1
   :widths: 20 56 24

   * - Block
     - Contents
     - Simulated as
   * - alcap_core
     - alcap_ota, alcap_pseudores, 36 unit MIM capacitors of 125 fF (C1 12, C2 4, C3 7, C4 1, C5 12), OUT reset transmission gate with its inverter for RSTB
     - extracted layout
   * - alcap_ota
     - HV PMOS input pair, degenerated NMOS folding sinks, NMOS cascodes, cascoded PMOS mirror
     - extracted, in alcap_core
   * - alcap_pseudores
     - R, RT as sixteen fingers in series with their gates on VTG, LS, reset switches on X and T, FAST device across R with its half-size dummy drawn as two halves in series, FAST gate drivers with HV NMOS pull-downs
     - extracted, in alcap_core
   * - alcap_tune
     - replica HV PMOS chain and 3-bit code that set VT, and a second copy of the chain with its follower's gate on VT that sets VTG = VT + (VT - REF)
     - schematic
   * - alcap_bias
     - cascoded mirror from IBIAS, cascode gates, VOREF, VSHIFT and VFAST, with VBNC from an HV diode of 20 by 4 um in four fingers
     - schematic
   * - alcap_nonoverlap
     - CLK to phase 1, early phase 1, phase 2 and their complements
     - schematic
   * - alcap_lpf
     - switches S1 to S4, C6 (7 units) and C7 (24 units)
     - schematic
   * - alcap_buffer
     - PMOS follower with its well on its source, PMOS current source, select switches
     - schematic
   * - alcap_ctrl
     - tune register and reset sequencer
     - RTL, and routed by the OpenROAD flow

C2 is two series pairs of units whose top plates meet on the floating node XT, so X and T face bottom plates only. VTG and XT are inner nets of the channel and add no pin.

2. Pins
=======

The pins of alcap_channel are given in the table below, in the order of its subcircuit.

.. list-table::
   :header-rows: 1
   :widths: 20 14 24 42

   * - Pin
     - Type
     - Value
     - Function
   * - ELEC
     - analog in
     -
     - top plate of C1, to the electrode
   * - REF
     - analog in
     - 0.25 V, from 1 kohm or less
     - OTA non-inverting input and input common mode
   * - IBIAS
     - current in
     - 1 uA from VDD
     - reference current of the bias mirror
   * - TUNE2, TUNE1, TUNE0
     - digital in
     - 100 at mid-code
     - high-pass corner code, from alcap_ctrl
   * - CLK
     - digital in
     - 200 kHz, 50% duty
     - filter clock
   * - SEL
     - digital in
     - high selects
     - column select
   * - RST
     - digital in
     - high resets
     - ties X to REF, T to VT and OUT to VOREF, from alcap_ctrl
   * - FAST
     - digital in
     - high settles
     - fast-settle path across R, from alcap_ctrl
   * - COL
     - analog out
     - 2 pF load
     - column line
   * - VDD
     - supply
     - 1.14 to 1.26 V
     - single supply
   * - VSS
     - supply
     - 0 V
     - ground

3. Electrical characteristics
=============================

The figures below are from the sign-off run of commit 08746e1 (``signoff run signoff/alcap.toml``) at tt (1.2 V, 27 C), ss_cold (1.14 V, 0 C) and ff_hot (1.26 V, 70 C), on the channel with the extracted alcap_core and every other block as its schematic. signoff labels such a run "schematic", because not every block is drawn. Rows with a limit are the run's judged figures, and rows without one are printed by the same benches in the same run. Typical is tt, and minimum and maximum are taken over the three corners. Noise is referred to the input by the 1 kHz gain and includes the electrode model's noise. REF is taken from 0.25 V through 1 kohm, whose own noise is left out, and a higher source impedance adds the bias replicas' noise to the input noise. The limits of the rows noise_col, nmos_cascode_headroom, pmos_cascode_headroom and x_vdd_coupling are the project's own, and the others are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 30 9 9 9 9 16 18

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Run
   * - Midband gain at OUT, 1 kHz
     - 39.93
     - 40.18
     - 40.21
     - dB
     - 39 to 41
     - ac
   * - High-pass corner, code 100
     - 0.86
     - 1.20
     - 1.94
     - Hz
     - 0.3 to 50
     - ac
   * - Input noise, 10 Hz to 10 kHz
     - 6.94
     - 7.44
     - 8.46
     - uVrms
     - 9 at most
     - noise
   * - Electrode share of the noise
     - 3.45
     - 3.61
     - 3.86
     - uVrms
     -
     - noise
   * - Input noise at COL, 10 Hz to 10 kHz, alias sum
     - 6.64
     - 7.11
     - 8.07
     - uVrms
     - 9 at most
     - noise
   * - PSRR, input-referred, 1 kHz
     - 62.1
     - 63.8
     - 64.6
     - dB
     - 50 at least
     - psrr
   * - Phase margin, FAST low
     - 90.6
     - 90.6
     - 91.8
     - deg
     - 60 at least
     - loop
   * - Phase margin, FAST high
     - 78.7
     - 79.0
     - 79.7
     - deg
     -
     - loop
   * - Loop crossover, FAST low
     - 35.6
     - 38.2
     - 38.2
     - kHz
     -
     - loop
   * - Loop gain at 1 kHz
     - 15.6
     - 24.3
     - 24.3
     - V/V
     -
     - loop
   * - Low-pass corner at COL
     - 7532
     - 7595
     - 7595
     - Hz
     - 7125 to 7875
     - lpf
   * - THD at COL, 3 mVpp at 2 kHz
     - 0.252
     - 0.252
     - 0.440
     - %
     - 1 at most
     - thd
   * - Swing at OUT, same input
     - 296
     - 305
     - 306
     - mVpp
     -
     - thd
   * - Margin of OUT's trough above FOUT + 4.4 UT, same input
     - 35.2
     - 61.2
     - 96.3
     - mV
     - 0 at least
     - thd
   * - Margin of OUT's peak below POUT - 4.4 UT, same input
     - 115.6
     - 217.3
     - 319.4
     - mV
     - 0 at least
     - thd
   * - Gain from source to COL, 1 kHz
     - 39.83
     - 40.10
     - 40.11
     - dB
     - 37 to 41
     - channel
   * - Supply current, clock running
     - 11.12
     - 11.35
     - 11.71
     - uA
     - 14 at most, tt
     - channel
   * - OUT level, clock running
     - 0.567
     - 0.616
     - 0.664
     - V
     -
     - channel
   * - COL level, clock running
     - 0.550
     - 0.675
     - 0.779
     - V
     -
     - channel
   * - Release step of OUT at FAST's release
     - 5.97
     - 7.48
     - 7.48
     - mV
     - 10 at most
     - settle
   * - Margin of OUT inside 0.50 to 0.65 V at the end of FAST
     - 7.8
     - 57.9
     - 57.9
     - mV
     - 0 at least
     - settle
   * - Offset of T from VT at the end of FAST
     - 1.11
     - 1.26
     - 1.53
     - mV
     - 5 at most
     - settle
   * - Settling time after the release of RST
     - 74
     - 85
     - 101
     - us
     -
     - settle
   * - Largest capacitor ratio
     -
     - 13.5
     -
     -
     - 17 at most
     - caps
   * - Extracted wire capacitance from X to VDD
     -
     - 0.16
     -
     - fF
     - 1 at most
     - model
   * - Largest DC current into one device on X or T, over UT/(5R)
     - 0.084
     - 0.173
     - 0.555
     -
     - 1 at most
     - model

The supply current row holds at tt alone, and the design target there is 12 uA. The noise row meets its limit, but not the stretch goal of 6 uVrms. At ff and 0 C the largest DC current into a device on X or T is 0.064 of UT/(5R) (row leakage_ff_cold of the same run). The capacitor ratio counts the unit MIM capacitors of alcap_core and alcap_lpf, and neither it nor the extracted coupling moves with the corner.

ngspice has no periodic noise analysis, so the noise at COL is an estimate from ``.noise``. The noise bench writes OUT's density from 10 Hz to 10 MHz, sums its aliases through the 200 kHz sampler, the C6 and C7 filter and the hold, and refers the result to the input by the gain to COL at 1 kHz (ALCAP Channel Model, section 2.4). It lies below the noise at OUT, because the filter takes off the top of the band and C5 leaves little of OUT's noise above 100 kHz to fold.

The thd bench starts its tone 10 us after FAST's release, because FAST's device would rectify a tone that runs while it conducts and raise OUT. It removes a fitted trend from OUT before its fit over 0.5 to 2.5 ms, and the trend read -0.30 to 0.37 mV over the corners. The headroom rows compare OUT's trough with FOUT plus the NMOS cascode's VDS,sat (4.4 UT) and OUT's peak with POUT less the PMOS cascode's. The levels under the same tone are given in the table below, from the thd bench of the same run.

=========  ===================  ==========  ==========  ===================  ===================
Corner     OUT                  NMOS edge   PMOS edge   F                    COL
=========  ===================  ==========  ==========  ===================  ===================
tt         0.441 to 0.747 V     0.380 V     0.965 V     0.137 to 0.437 V     0.505 to 0.802 V
ss_cold    0.488 to 0.796 V     0.392 V     0.911 V     0.180 to 0.480 V     0.609 to 0.906 V
ff_hot     0.398 to 0.695 V     0.363 V     1.015 V     0.096 to 0.387 V     0.387 to 0.674 V
=========  ===================  ==========  ==========  ===================  ===================

The mismatch rows and their results are given in section 9.2.

4. Typical curves
=================

The curves below are drawn by ``make plots`` from runs that it keeps under ``build/plots`` (``signoff sim signoff/alcap.toml BENCH --corner C --samples 0 --out build/plots/BENCH-C``), with the extracted alcap_core and every other block as its schematic. These runs are separate from the sign-off run, and the figures of sections 3 and 5 are not read from them.

.. figure:: plots/gain_phase.png
   :width: 500

   Gain and phase at OUT from the source (ac at tt, ss_cold and ff_hot, extracted core). The amplifier inverts, so the phase is -180 degrees in the band.

.. figure:: plots/noise_density.png
   :width: 500

   Input noise density from 10 Hz to 10 kHz, the range of the noise bench's in-band analysis, referred to the input by the 1 kHz gain (noise at tt, ss_cold and ff_hot, extracted core).

.. figure:: plots/lowpass.png
   :width: 500

   Gain from the source to COL at the lpf bench's tones, relative to 1 kHz, with the corner interpolated as the bench's post script does (lpf at tt, extracted core, clock running).

5. Settling and modes
=====================

5.1 Modes
---------

The channel has three modes, set by RST and FAST as listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Mode
     - RST
     - FAST
     - Action
   * - Recording
     - low
     - low
     - R closes the DC loop, and the code sets the high-pass corner
   * - Reset
     - high
     - high
     - X is tied to REF, T to VT and OUT to VOREF, so no teraohm node is left floating
   * - Fast settle
     - low
     - high
     - an HV NMOS across R closes the DC loop through LS, so X settles at REF plus the OTA's offset without gain

The FAST device conducts 1.03 to 1.33 Gohm over the corners (model bench of the sign-off run, schematic of alcap_pseudores). Its gate is driven from VFAST, which a diode replica at 2.5 nA in alcap_bias sets. The gate drivers' pull-downs are HV NMOS, because a minimum LV NMOS would leak a large part of that current at ff_hot. The OUT reset is a transmission gate with its own inverter for RSTB, because VOREF near 0.65 V leaves an NMOS alone under its threshold at ss_cold.

FAST's release leaves charge on X that only R removes, and a half-size dummy, switched the other way, takes most of it back. The dummy is drawn as two halves in series, because the extraction gives a single dummy with both ends on X a false junction on X. Their inner node floats while FAST holds X and shares its charge with X at the release, so OUT rises by the release step of section 3 there. With the default lengths RST is released while FAST is still high, so only FAST's release reaches OUT.

5.2 Sequence
------------

alcap_ctrl starts the sequence after power-up, on a settle request and on every load of a new code. RST and FAST rise together on a CLK edge, RST falls RST_CYCLES edges later and FAST falls FAST_CYCLES edges after RST. The default lengths are given in the table below, with the model's needs from the model bench of the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 24 14 16 46

   * - Parameter
     - Default
     - At 200 kHz
     - Reason
   * - RST_CYCLES
     - 1000
     - 5 ms
     - more than twice the 2.38 ms that the model needs at ss_cold for T to come within 1 mV of VT
   * - FAST_CYCLES
     - 4000
     - 20 ms
     - more than twice the 9.50 ms that the model needs at ss_cold for the electrode's tail after a 50 mV step to fall below 0.1 mV at OUT

After power-up the sequence starts on the second CLK edge after RESET_N rises, so RST falls RST_CYCLES + 2 edges after it. A recording can start 25 ms after a request. The ports, the special cases and the controller's results are in `alcap_ctrl Controller <alcap_ctrl.rst>`__.

5.3 Results
-----------

The settle bench ramps VDD and IBIAS from zero over 1 ms, with CLK held in phase 1 so that C6 loads OUT. It then applies power-up, a 50 mV electrode step with a settle request 0.1 ms after it, and a load of code 101, each followed by 5 ms of RST and 20 ms of FAST from alcap_ctrl. Its figures are the worst of the three requests, and those of the corners are given in section 3 and those of the mismatch samples in section 9.2.

The release step compares OUT 20 us after the release of FAST with OUT 1 us before it, and OUT rises at every release of the run. The settling time runs from the release of RST to the last time OUT is 1 mV away from its level at the end of FAST. The table below gives two further figures of the settle bench of the sign-off run (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Offset of X from REF at the end of FAST
     - 51 uV
     - 19 uV
     - 146 uV
   * - Drift of OUT from 20 us to 0.5 ms after FAST's release
     - 0.12 mV
     - 0.12 mV
     - 0.21 mV

.. figure:: plots/settle.png
   :width: 500

   OUT and the offset of T from VT through the settle bench (settle at tt, extracted core). RST and FAST are high from the start of the supply ramp, and each request is followed by 5 ms of RST and a further 20 ms of FAST. The electrode steps by 50 mV at 26.52 ms with a request at 26.62 ms, and code 101 is loaded at 52.14 ms. The band marks OUT's window of 0.50 to 0.65 V, and the lower panel is clipped at 10 mV.

6. Layout
=========

alcap_core is drawn by ``layout/alcap_core.py`` in gdstk with the PDK's PCells, and measures 79.6 by 79.7 um (6,342 um², the figure alcap_core.area_um2). It passes DRC, LVS (87 devices and 16 ports) and extraction in ``signoff run signoff/alcap_core.toml`` of the sign-off run, which meets the row core_area (6,400 um² at most) and misses the stretch row core_area_stretch (2,500 um²). Its planted layout fault fails LVS there. The MIM array lies over the devices, which use Metal1 to Metal4 only, and the floorplan is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Region
     - Contents
   * - MIM array
     - 36 units of 125 fF, each 9.08 um square, in six columns of slots at a fixed pitch of 10.41 um plus Metal5 gaps of 0.62 um, widened to 1.8 um at the guard and 2.2 um where a plate leaves the array. C1 and the two C2 units on X fill the three left columns, the two C2 units on T, C4 and C3 the next two, and C5 the right column and the bottom row, with one C5 unit below the array. C2 and C4 have C1 and C3 units on every side, no OUT top plate faces an X bottom plate, and a grounded Metal5 strip runs in the gap between the X and T plates. No dummy ring is drawn.
   * - Under C1
     - input pair MIN and MIP in five rows, an ABBA pattern in each with the dummies MD at both ends, in the well on TAIL
   * - Under C2 on X
     - rhigh degeneration of the folding sinks (RSR, RSO)
   * - Right of the guard
     - HV PMOS tail MT and its master MTM under the T plates and under grounded Metal4, the master's sink MTN and cascode MTC, folding sinks MSR and MSO with the cascodes MCR and MCO, mirror loads MPR and MPO, and RTN upright along the right edge
   * - Below the X plates
     - FAST device F, reset switch SX and R in one row, FAST's dummy halves FD1 and FD2, RT in two rows with the reset switch ST, LS and LSI, the cascodes MQR and MQO, the FAST inverter, the RSTB inverter and the OUT transmission gate SON and SOP, and the FAST gate drivers on VFAST

Each block joins its rows on Metal3 spines, and blocks are joined by Metal3 risers and Metal4 hops. X leaves the C1 plates through a Via4 stack into the pair's riser and reaches the switches under a grounded Metal4 strip and the C5 row. The grounded Metal4 over the tail, the bias row and the sinks keeps VBT and the VDD well from coupling into T, which C4 would carry to OUT. Every port, and the node XT between the C2 units, is labelled on metal in the top cell.

The extracted netlist of the sign-off run holds 860.9 fF of wiring capacitance. The model bench of the same run reads the wire couplings of X from it as 0.12 fF to T, 0.08 fF to OUT and 0.40 fF to Y, and the coupling to VDD is given in section 3.

.. figure:: alcap_core_layout.png
   :width: 250

   alcap_core, drawn by ``layout/plot_layout.py`` from ``build/gds/alcap_core.gds``.

7. Model
========

The channel model computes the channel from block parameters that its bench takes from block simulations at the same corner: the OTA's transconductance, input capacitance and noise density, R's current against its voltage at the tune code, T's conductance to VT, the capacitors, the filter's pole and the follower's gain. From these it gives the gain, the high-pass and low-pass corners, the integrated noise with the electrode and at COL, the settled shift that R's rectification leaves at OUT, and the decay through R of the step left at FAST's release. Its integrated noise must agree with the channel's ``.noise`` within 15%, at OUT (row model_noise) and at COL (row noise_col_error). The model, its bench and its records are described in `ALCAP Channel Model <model.rst>`__.

The model's figures at each corner are given in the table below, from the model bench of the sign-off run (``signoff run signoff/alcap.toml``) on the extracted core. The transistor figures that they are compared with are those of section 3, which the model bench's own ``.noise`` of the channel reproduces.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Gain at 1 kHz, model (V/V)
     - 101.00
     - 102.16
     - 98.56
     -
   * - Gain, model against transistors (dB)
     - -0.09
     - -0.03
     - -0.06
     -
   * - Noise 10 Hz to 10 kHz at OUT, model (uVrms)
     - 7.68
     - 7.12
     - 8.78
     -
   * - Noise error at OUT (%)
     - 3.24
     - 2.59
     - 3.82
     - 15 at most
   * - Noise at COL, model (uVrms)
     - 7.30
     - 6.78
     - 8.32
     -
   * - Noise error at COL (%)
     - 2.72
     - 2.22
     - 3.16
     - 15 at most
   * - High-pass corner at code 100 (Hz)
     - 1.03
     - 0.80
     - 1.73
     -
   * - High-pass corner at codes 000 and 111 (Hz)
     - 0.19, 1.62
     - 0.15, 1.26
     - 0.52, 2.50
     -
   * - Settled shift of OUT, 3 mVpp at 2 kHz (mV)
     - 5.99 down
     - 7.52 down
     - 0.26 down
     - 20 at most
   * - Ten time constants of the FAST path (ms)
     - 0.21
     - 0.20
     - 0.21
     - 5 at most

At codes other than 100 the model's corner is not compared with the transistors, and at code 000 it reads below them.

The two plots below are drawn by ``make plots`` from the model's records, which ``make records`` writes from the model at tt, ss_cold and ff_hot on the extracted core, outside CI.

.. figure:: plots/hp_code.png
   :width: 500

   High-pass corner against tune code, from the model (``doc/records/hp_codes.csv``). At codes other than 100 the model's corner is not compared with the transistors, and at code 000 it reads below them.

.. figure:: plots/thd_amplitude.png
   :width: 500

   THD at COL against the input amplitude of a 2 kHz tone, from the model (``doc/records/thd_sweep.csv``). The dashed line marks the 1% limit and the dotted line the 3 mVpp of the thd row. The model holds only the static transfer of the OTA and the follower and the settled shift, so it reads below the thd bench and shows where the swing runs into the OUT window.

The model bench prints no THD, so the sign-off run holds no comparison of the model's THD with the thd bench.

8. Logic
========

alcap_ctrl is synthesisable SystemVerilog clocked by the 200 kHz filter clock, with a two-stage reset synchroniser, a down-counter, the registered RST and FAST outputs and the tune register. A Verilator bench compares four copies with different sequence lengths against a C++ reference (7.4 million checks, none failed), and an Icarus reset test finds no unknown output after reset (logic bench of the sign-off run, RTL). The routed layout from the OpenROAD flow has 499.6 ns of setup slack, 0.101 ns of hold slack and no routing violation over the slow and fast corners (flow bench of the same run). The controller is described in `alcap_ctrl Controller <alcap_ctrl.rst>`__.

9. Verification status
======================

9.1 Open items
--------------

CI runs ``signoff run`` on ``signoff/alcap.toml`` and ``signoff/alcap_core.toml``. The sign-off run of commit 08746e1 ends with SIGNOFF PASS for ``signoff/alcap.toml``, and the sign-off run of ``.ci/run`` on a clean clone of commit 54828ad, whose alcap_core is unchanged, ends with SIGNOFF OPEN for ``signoff/alcap_core.toml``, whose one open row is core_noise. Every item that is not met yet stands in ``signoff/pending`` and is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 26 74

   * - Item
     - Reason
   * - alcap_core:spec:core_noise
     - signoff fails the row because alcap_bias, alcap_tune, alcap_nonoverlap, alcap_lpf and alcap_buffer have no layout. The item core_noise/schematic simulates the extracted core in the same configuration, stands in for it and reads the noise figures of section 3.
   * - lp_corner_ff_hot_wcs
     - A row with res, cap and hbt in its conditions passes ``signoff validate``, but signoff sets them as deck parameters and not as the kit's passive corners, so the low-pass corner at ff and 70 C with wcs passives is a row of ``crossings/crossings.toml``, which ``make crossings`` runs outside CI. It reads 7234 and 7246 Hz at 1.14 and 1.26 V.
   * - noise_stretch_goal
     - The stretch goal of 6 uVrms input noise is not reached at any corner (row noise_stretch, which gates nothing). Going beyond this architecture's noise needs a larger C1 or chopping.
   * - rt_ratio_ff_hot
     - RT should hold at least ten times R's resistance. The model bench gives R's conductance at mid-code over T's whole conductance to VT as 10.7, 22.2 and 1.98 at tt, ss_cold and ff_hot, and 14.0 at ff and 0 C. At 70 C the drain junction of RT's first finger on T conducts whatever RT's channel does, and neither twelve fingers, a longer reset switch on T nor sixteen fingers raised the ratio there (ALCAP Design Notes, section 7.3). T's pole still lies at 0.0073 of the model's high-pass corner at ff_hot.
   * - core_area_stretch_goal
     - The stretch goal of 2,500 um² for alcap_core is not reached (row core_area_stretch, which gates nothing). The 36 MIM slots alone take about 3,900 um² at their pitch.
   * - row_vt_driver
     - Review finding R20. One alcap_tune drives every T of a row in RST, so a row settles more slowly than the 5 ms of RST allow. The row and its VT driver are not built yet.
   * - row_voref_replica
     - Review finding R21. In RST each open-loop OTA pushes a current set by its mismatch into VOREF, and in phase 1 VOREF charges every C6 of a row. The row's VOREF replica is not built yet.
   * - row_settle_bench
     - Review finding R23. No bench loads VFAST, VOREF and VT as 40 sites do. The row settle bench with 40 sites at three corners is not built yet.
   * - alcap_site
     - Cell not built yet. It holds alcap_core, alcap_nonoverlap, alcap_lpf and alcap_buffer as the site that a row repeats.
   * - alcap_row
     - Cell not built yet. It holds N sites on one column with one alcap_bias and one alcap_tune, with its benches, layout and configuration.
   * - layout_other_blocks
     - alcap_tune, alcap_bias, alcap_nonoverlap, alcap_lpf and alcap_buffer are not drawn yet and are simulated from their schematics with estimated wire loads.
   * - crossing_lpf_ff_cold_high
     - The lpf bench at ff, 1.26 V and 0 C with bcs passives stops with a timestep too small, so the row lp_corner_ff_cold runs at ff, 1.14 V and 0 C, where the loop's crossover is within 0.2% of it.

The findings R20, R21 and R23 and their estimates are kept in the ALCAP Design Review of the Plan, section 4.

9.2 Mismatch
------------

The mismatch rows are run with fixed seeds. Their sample counts and results are given in the table below, from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 32 18 18 32

   * - Row
     - Samples
     - Limit
     - Result
   * - gain_sigma
     - 30 at tt
     - 1% at most
     - 0.14%
   * - hp_corner_mismatch
     - 10 at tt
     - 0.3 to 50 Hz
     - 0.87 to 1.28 Hz
   * - psrr_mismatch
     - 10 at tt
     - 50 dB at least
     - 63.3 to 64.2 dB
   * - settle_step_mismatch
     - 10 at tt
     - 10 mV at most
     - 7.22 to 7.65 mV
   * - settle_window_mismatch
     - 10 at tt
     - 0 mV at least
     - 54.7 to 63.6 mV
   * - settle_t_offset_mismatch
     - 10 at tt
     - 5 mV at most
     - 0.41 to 4.34 mV
   * - settle_step_mismatch_cold
     - 10 at ss_cold
     - 10 mV at most
     - 6.67 to 7.07 mV
   * - settle_window_mismatch_cold
     - 10 at ss_cold
     - 0 mV at least
     - 4.62 to 13.44 mV
   * - settle_t_offset_mismatch_cold
     - 10 at ss_cold
     - 5 mV at most
     - 0.61 to 4.35 mV

The settle rows run at ss_cold as well, because the switches have the least overdrive there. In the same samples the settling time reads 27 to 232 us at tt and 27 to 234 us at ss_cold, and X ends FAST at most 1.25 mV from REF at tt and 1.22 mV at ss_cold. Every sample finds its operating point. The nodesets start Newton at VT's present level at tt, Newton may take 1000 iterations, and the benches that hold the clock still hold F at VSHIFT's level (ALCAP Design Notes, sections 5.5 and 5.6).

9.3 Crossings
-------------

The shortest benches (ac, loop, psrr and channel) are run outside CI at the crossings of the supply and temperature ranges with ``make crossings``, which also runs the lpf bench at the corners of its rows. Their figures are given in `ALCAP Crossing Runs <crossings.rst>`__. Rows of the sign-off run hold some crossings as well, and those of the ac, psrr, loop and lpf benches are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Result
     - Limit
     - Bench
   * - gain_ff_low_supply
     - 39.92 dB
     - 39 to 41 dB
     - ac
   * - psrr_ff_low_supply
     - 64.1 dB
     - 50 dB at least
     - psrr
   * - phase_margin_ff_low_supply
     - 91.9 deg
     - 60 deg at least
     - loop
   * - lp_corner_ss_hot, ss and 70 C, wcs, 1.14 and 1.26 V
     - 7264 and 7271 Hz
     - 7125 to 7875 Hz
     - lpf
   * - lp_corner_ff_cold, ff, 0 C and 1.14 V, bcs
     - 7778 Hz
     - 7125 to 7875 Hz
     - lpf

9.4 Planted faults
------------------

The planted faults are applied to a copy of the project by ``signoff run``, and each must fail the check named in the table below. The sign-off run caught the four faults of ``signoff/alcap.toml`` and the one of ``signoff/alcap_core.toml``, with the results given in the last column.

.. list-table::
   :header-rows: 1
   :widths: 28 9 15 24 24

   * - Patch
     - Part
     - Must fail
     - Slip
     - Result
   * - ``tests/faults/c3_unit_on_out.patch``
     - circuit
     - spec:gain
     - one C3 unit with its top plate on OUT, in the netlist and the drawn array
     - gain of 34.68 to 34.77 dB at every corner
   * - ``tests/faults/fast_ends_with_rst.patch``
     - logic
     - spec:logic_bench
     - FAST given the threshold of RST
     - 1,413,855 failed checks
   * - ``tests/faults/fast_replica_on_vss.patch``
     - circuit
     - spec:fast_decay
     - source of the VFAST replica on VSS instead of REF, which starves the FAST device
     - ten time constants of 453 to 1512 ms at every corner
   * - ``tests/faults/r_gate_on_vt.patch``
     - circuit
     - spec:settled_shift
     - R's gate on VT instead of T, in the netlist and the drawn rows
     - settled shift of 12.1 to 24.8 mV, above 20 mV at two corners
   * - ``tests/faults/layout_pair_finger_swapped.patch``
     - layout
     - lvs (alcap_core)
     - one input-pair finger drawn as MIN instead of MIP
     - MIN of 214.35 um and MIP of 185.77 um against 200 um in the schematic
