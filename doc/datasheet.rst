================
ALCAP Datasheet
================

1. Description
==============

ALCAP is the recording front end of one site of an active microelectrode array for brain slices, in IHP SG13G2 at 1.2 V. The electrode couples through C1 into the inverting input X of a folded-cascode OTA with an HV PMOS input pair. A capacitive T-network (C2, C3 and C4) from OUT back to X sets a midband gain of about 40 dB, and no two capacitors of the channel differ by more than 17:1. An HV PMOS pseudo-resistor R, with its gate on the T-network's middle node T, closes the DC loop through the level-shift follower LS and sets a high-pass corner near 1 Hz, which a 3-bit code tunes through VT. RST and FAST bring the amplifier back to its operating point after power-up, after an electrode step and after a code change. A switched-capacitor low-pass clocked at 200 kHz samples OUT, sets the 7.5 kHz corner and re-references the level to VSHIFT, and a PMOS source follower drives the 2 pF column. alcap_ctrl holds the tune code and runs the reset sequence.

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
     - alcap_ota, alcap_pseudores, C1 to C4 as 21 unit MIM capacitors of 125 fF, OUT reset switch
     - extracted layout
   * - alcap_ota
     - HV PMOS input pair, degenerated NMOS folding sinks, NMOS cascodes, cascoded PMOS mirror
     - extracted, in alcap_core
   * - alcap_pseudores
     - R, RT, LS, reset switches on X and T, FAST device across R with its half-size dummy, drawn as two halves in series
     - extracted, in alcap_core
   * - alcap_tune
     - replica HV PMOS chain and 3-bit code that set VT
     - schematic
   * - alcap_bias
     - cascoded mirror from IBIAS, cascode gates, VOREF, VSHIFT and VFAST
     - schematic
   * - alcap_nonoverlap
     - CLK to phase 1, early phase 1, phase 2 and their complements
     - schematic
   * - alcap_lpf
     - switches S1 to S4, C6 (5 units) and C7 (19 units)
     - schematic
   * - alcap_buffer
     - PMOS follower with its well on its source, PMOS current source, select switches
     - schematic
   * - alcap_ctrl
     - tune register and reset sequencer
     - RTL, and routed by the OpenROAD flow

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
     - 0.25 V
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

The figures below are from the sign-off run that ``.ci/run`` makes on a clean clone (``signoff run signoff/alcap.toml``) at tt (1.2 V, 27 C), ss_cold (1.14 V, 0 C) and ff_hot (1.26 V, 70 C), on the channel with the extracted alcap_core and every other block as its schematic. signoff labels such a run "schematic", because not every block is drawn. Rows with a limit are the run's judged figures, and rows without one are printed by the same benches in the same run. Typical is tt, and minimum and maximum are taken over the three corners. Noise is referred to the input by the 1 kHz gain and includes the electrode model's noise. The limits are the specification's.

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
     - 39.45
     - 39.64
     - 39.76
     - dB
     - 39 to 41
     - ac
   * - High-pass corner, code 100
     - 0.81
     - 1.01
     - 1.01
     - Hz
     - 0.3 to 50
     - ac
   * - Input noise, 10 Hz to 10 kHz
     - 6.89
     - 7.37
     - 8.52
     - uVrms
     - 9 at most
     - noise
   * - Electrode share of the noise
     - 3.47
     - 3.64
     - 3.89
     - uVrms
     -
     - noise
   * - Input noise at COL, folded estimate
     - 10.08
     - 10.94
     - 12.48
     - uVrms
     -
     - noise
   * - PSRR, input-referred, 1 kHz
     - 66.4
     - 72.2
     - 74.8
     - dB
     - 50 at least
     - psrr
   * - Phase margin, FAST low
     - 81.4
     - 82.7
     - 85.0
     - deg
     - 60 at least
     - loop
   * - Phase margin, FAST high
     - 79.9
     - 81.0
     - 83.3
     - deg
     -
     - loop
   * - Loop crossover
     - 229
     - 246
     - 254
     - kHz
     -
     - loop
   * - Loop gain at 1 kHz
     - 32.1
     - 48.1
     - 62.5
     - V/V
     -
     - loop
   * - Low-pass corner at COL
     - 7540
     - 7567
     - 7585
     - Hz
     - 7125 to 7875
     - lpf
   * - THD at COL, 3 mVpp at 2 kHz
     - 0.114
     - 0.129
     - 0.204
     - %
     - 1 at most
     - thd
   * - Swing at OUT, same input
     - 281
     - 288
     - 292
     - mVpp
     -
     - thd
   * - Gain from source to COL, 1 kHz
     - 39.32
     - 39.54
     - 39.65
     - dB
     - 37 to 41
     - channel
   * - Supply current, clock running
     - 10.92
     - 11.12
     - 11.47
     - uA
     - 14 at most, tt
     - channel
   * - OUT level, clock running
     - 0.555
     - 0.604
     - 0.653
     - V
     -
     - channel
   * - COL level, clock running
     - 0.539
     - 0.663
     - 0.769
     - V
     -
     - channel
   * - Release step of OUT at FAST's release
     - 5.03
     - 5.50
     - 6.56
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
     - 1.66
     - 1.85
     - 1.85
     - mV
     - 5 at most
     - settle
   * - Settling time after the release of RST
     - 94
     - 106
     - 125
     - us
     -
     - settle
   * - Largest capacitor ratio
     -
     - 14.2
     -
     -
     - 17 at most
     - caps
   * - Largest DC current into one device on X or T, over UT/(5R)
     - 0.085
     - 0.174
     - 0.555
     -
     - 1 at most
     - model

The supply current row holds at tt alone, where it reads 11.12 uA, under the 12 uA design target. At ff_hot the channel draws 11.47 uA. The noise row meets its limit, but not the stretch goal of 6 uVrms. ngspice has no periodic noise analysis, so the noise at COL is an estimate from .noise, in which OUT's noise from 100 kHz to 10 MHz is spread evenly over the band below 100 kHz. The capacitor ratio does not move with the corner, and comes from the extracted alcap_core and the schematic of alcap_lpf. The thd bench removes a fitted trend from OUT before its fit, and the trend read over its window was -2.7 to -1.5 mV.

The mismatch rows and their results are given in section 9.2.

4. Typical curves
=================

The curves below are drawn by ``make plots`` from the runs that it keeps under ``build/plots`` (``signoff sim signoff/alcap.toml BENCH --corner C --samples 0 --out build/plots/BENCH-C``), with the extracted alcap_core and every other block as its schematic. The figures of these runs agree with the sign-off run's.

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
     - an HV NMOS of 1.04 to 1.40 Gohm across R closes the DC loop through LS, so X settles at REF plus the OTA's offset without gain

The gate of the FAST device is driven from VFAST, which a diode replica at 2.5 nA in alcap_bias sets. Its release leaves charge on X that only R removes, and a half-size dummy, switched the other way, takes most of it back. The dummy is drawn as two halves in series, because the extraction gives a single dummy with both ends on X a false junction on X. Their inner node floats while FAST holds X and shares its charge with X at the release, so OUT steps by 5.0 to 6.6 mV over the corners, against the 10 mV limit. With the default lengths RST is released while FAST is still high, so only FAST's release reaches OUT.

5.2 Sequence
------------

alcap_ctrl starts the sequence after power-up, on a settle request and on every load of a new code. RST and FAST rise together on a CLK edge, RST falls RST_CYCLES edges later and FAST falls FAST_CYCLES edges after RST. The default lengths are given in the table below.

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
     - twice the 2.26 ms that the model needs at ss_cold for T to come within 1 mV of VT
   * - FAST_CYCLES
     - 4000
     - 20 ms
     - twice the 9.37 ms that the model needs at ss_cold for the electrode's tail after a 50 mV step to fall below 0.1 mV at OUT

After power-up the sequence starts on the second CLK edge after RESET_N rises, so RST falls RST_CYCLES + 2 edges after it. A recording can start 25 ms after a request. The ports, the special cases and the controller's results are in `alcap_ctrl Controller <alcap_ctrl.rst>`__.

5.3 Results
-----------

The settle bench ramps VDD and IBIAS from zero over 1 ms, with CLK held in phase 1 so that C6 loads OUT. It then applies power-up, a 50 mV electrode step with a settle request 0.1 ms after it, and a load of code 101, each followed by 5 ms of RST and 20 ms of FAST from alcap_ctrl. Its figures are the worst of the three requests and are given in the table below, from the settle bench of the sign-off run (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - Run
     - Release step
     - Window margin
     - T offset
     - Settling time
   * - tt
     - 5.50 mV
     - 57.9 mV
     - 1.85 mV
     - 106 us
   * - ss_cold
     - 5.03 mV
     - 7.8 mV
     - 1.66 mV
     - 94 us
   * - ff_hot
     - 6.56 mV
     - 40.6 mV
     - 1.85 mV
     - 125 us
   * - tt, 10 samples
     - 5.39 to 5.57 mV
     - 55.9 to 63.6 mV
     - 0.56 to 4.63 mV
     - 25 to 288 us

At tt, X ends FAST 38 uV from REF, and OUT moves by 0.06 mV from 20 us to 0.5 ms after FAST's release. The release step, a fall of OUT, compares OUT 20 us after the release of FAST with OUT 1 us before it, and the settling time runs from the release of RST to the last time OUT is 1 mV away from its level at the end of FAST.

.. figure:: plots/settle.png
   :width: 500

   OUT and the offset of T from VT through the settle bench (settle at tt, extracted core). RST and FAST are high from the start of the supply ramp. RST falls at 6.0, 31.6 and 57.1 ms and FAST at 26.0, 51.6 and 77.1 ms. The electrode steps by 50 mV at 26.5 ms with a request at 26.6 ms, and code 101 is loaded at 52.1 ms. The band marks OUT's window of 0.50 to 0.65 V, and the lower panel is clipped at 10 mV.

6. Layout
=========

alcap_core is drawn by ``layout/alcap_core.py`` in gdstk with the PDK's PCells, and measures 79.6 by 79.7 um (6,342 um², the figure alcap_core.area_um2). It passes DRC, LVS and extraction in ``signoff run signoff/alcap_core.toml``, and its planted layout fault fails LVS there. The MIM array lies over the devices, which use Metal1 to Metal4 only, and the floorplan is listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Region
     - Contents
   * - MIM array
     - 36 units of 125 fF (the C3 units 9.21 um square) in six columns at 11.03 um pitch, with one C5 unit below them. C1 and the two C2 units on X fill the three left columns, the two C2 units on T, C4 and C3 the next two, and C5 the right column and the bottom row. C2 and C4 have C1 and C3 units on every side, no OUT top plate faces an X bottom plate, and a grounded Metal5 strip runs in the gap between the X and T plates. No dummy ring is drawn.
   * - Under C1
     - input pair MIN and MIP in five rows, an ABBA pattern in each with the dummies MD at both ends, in the well on TAIL
   * - Under C2 on X
     - rhigh degeneration of the folding sinks (RSR, RSO)
   * - Right of the guard
     - HV PMOS tail MT and its master MTM under the T plates, the master's sink MTN and cascode MTC, folding sinks MSR and MSO with the cascodes MCR and MCO, mirror loads MPR and MPO, and RTN upright along the right edge
   * - Below the X plates
     - FAST device F, reset switch SX and R in one row, FAST's dummy halves FD1 and FD2, RT in two rows with the reset switch ST, LS and LSI, the cascodes MQR and MQO, the FAST and reset inverters with the OUT reset switch SO, and the FAST gate drivers on VFAST

Each block joins its rows on Metal3 spines, and blocks are joined by Metal3 risers and Metal4 hops. X leaves the C1 plates through a Via4 stack into the pair's riser and reaches the switches under a grounded Metal4 strip and the C5 row. The extracted netlist of that run holds 779 fF of wiring capacitance, of which 0.12 fF lies from X to T, 0.08 fF from X to OUT, 0.40 fF from X to Y and 0.16 fF from X to VDD. Every port, and the node XT between the C2 units, is labelled on metal in the top cell.

.. figure:: alcap_core_layout.png
   :width: 250

   alcap_core, drawn by ``layout/plot_layout.py`` from ``build/gds/alcap_core.gds``.

7. Model
========

The channel model computes the channel from block parameters that its bench takes from block simulations at the same corner: the OTA's transconductance, input capacitance and noise density, R's current against its voltage at the tune code, the capacitors, the filter's pole and the follower's gain. From these it gives the gain, the high-pass and low-pass corners, the integrated noise with the electrode and with folding at COL, the settled shift that R's rectification leaves at OUT, and the decay through R of the step left at FAST's release. Its integrated noise must agree with the channel's .noise within 15%. The model, its bench and its records are described in `the channel model <model.rst>`__.

The model's figures at each corner are given in the table below, from ``signoff sim signoff/alcap.toml model --corner C --samples 0`` on the extracted core. The transistor figures beside them come from the channel's ``.noise`` in the same run, and the limits are those of the rows model_noise, settled_shift and fast_decay.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Gain at 1 kHz, model / transistors (V/V)
     - 94.22 / 95.96
     - 95.97 / 97.33
     - 91.70 / 93.88
     -
   * - Noise 10 Hz to 10 kHz, model / transistors (uVrms)
     - 7.66 / 7.37
     - 7.12 / 6.89
     - 8.89 / 8.52
     -
   * - Noise error (%)
     - 4.0
     - 3.3
     - 4.3
     - 15 at most
   * - High-pass corner at code 100 (Hz)
     - 0.94
     - 0.75
     - 0.92
     -
   * - Settled shift of OUT, 3 mVpp at 2 kHz (mV)
     - 4.87 down
     - 6.31 down
     - 0.17 up
     - 20 at most
   * - Ten time constants of the FAST path (ms)
     - 0.22
     - 0.21
     - 0.26
     - 5 at most

The two plots below are drawn by ``make plots`` from the model's records, which ``make records`` writes from the model at tt, ss_cold and ff_hot on the extracted core.

.. figure:: plots/hp_code.png
   :width: 500

   High-pass corner against tune code, from the model (``doc/records/hp_codes.csv``). The corner rises with the code from 0.14 to 1.49 Hz over the three corners.

.. figure:: plots/thd_amplitude.png
   :width: 500

   THD at COL against the input amplitude of a 2 kHz tone, from the model (``doc/records/thd_sweep.csv``). The dashed line marks the 1% limit and the dotted line the 3 mVpp of the thd row. The model holds only the static transfer of the OTA and the follower and the settled shift, so at 3 mVpp it reads 0.03 to 0.13% where the thd bench reads 0.11 to 0.20%. It shows where the swing runs into the OUT window, and the model's THD passes 1% between 4 and 5 mVpp at ff_hot and between 5 and 6 mVpp at tt and ss_cold.

8. Logic
========

alcap_ctrl is synthesisable SystemVerilog clocked by the 200 kHz filter clock, with a two-stage reset synchroniser, a down-counter, the registered RST and FAST outputs and the tune register. A Verilator bench compares four copies with different sequence lengths against a C++ reference (7.4 million checks, none failed), and an Icarus reset test finds no unknown output after reset (logic bench of the sign-off run, RTL). The routed layout from the OpenROAD flow has 499.6 ns of setup slack, 0.101 ns of hold slack and no routing violation over the slow and fast corners (flow bench of the same run). The controller is described in `alcap_ctrl Controller <alcap_ctrl.rst>`__.

9. Verification status
======================

9.1 Open items
--------------

CI runs ``signoff run`` on ``signoff/alcap.toml`` and ``signoff/alcap_core.toml``. The items that are not met yet are listed in ``signoff/pending`` and given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Reason
   * - alcap_core:spec:core_noise
     - signoff fails the row because alcap_bias, alcap_tune, alcap_nonoverlap, alcap_lpf and alcap_buffer have no layout, although they stay schematic by design. The item core_noise/schematic, which simulates the extracted core, stands in and reads 6.89 to 8.52 uVrms (``signoff run signoff/alcap_core.toml``).

The sign-off run of ``.ci/run`` on a clean clone ends with SIGNOFF PASS for ``signoff/alcap.toml`` and SIGNOFF OPEN for ``signoff/alcap_core.toml``, whose one open item is the row above.

9.2 Mismatch
------------

The mismatch rows are run at tt with fixed seeds. Their sample counts and results are given in the table below, from the sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 26 10 14 50

   * - Row
     - Samples
     - Limit
     - Result
   * - gain_sigma
     - 30
     - 1% at most
     - 0.14%
   * - hp_corner_mismatch
     - 10
     - 0.3 to 50 Hz
     - 0.60 to 1.11 Hz
   * - psrr_mismatch
     - 10
     - 50 dB at least
     - 71.6 to 73.7 dB
   * - settle_step_mismatch
     - 10
     - 10 mV at most
     - 5.39 to 5.57 mV
   * - settle_window_mismatch
     - 10
     - 0 mV at least
     - 55.9 to 63.6 mV
   * - settle_t_offset_mismatch
     - 10
     - 5 mV at most
     - 0.56 to 4.63 mV

Every sample finds its operating point: the nodesets start Newton at VT's present level at tt, Newton may take 1000 iterations, and the benches that hold the clock still hold F at VSHIFT's level (ALCAP Design Notes, sections 5.5 and 5.6).

9.3 Crossings
-------------

The shortest benches (ac, loop, psrr and channel) are run outside CI at the crossings of the supply and temperature ranges with ``make crossings``. Their results are recorded in `crossing results <crossings.rst>`__. The crossing of ff, 70 C and a 1.14 V supply is also held by three rows of the sign-off run, whose figures are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Row
     - Result
     - Limit
     - Bench
   * - gain_ff_low_supply
     - 39.45 dB
     - 39 to 41 dB
     - ac
   * - psrr_ff_low_supply
     - 72.3 dB
     - 50 dB at least
     - psrr
   * - phase_margin_ff_low_supply
     - 81.6 deg
     - 60 deg at least
     - loop

9.4 Planted faults
------------------

The planted faults are applied to a copy of the project by ``signoff run``, and each must fail the check named in the table below.

.. list-table::
   :header-rows: 1
   :widths: 36 12 22 30

   * - Patch
     - Part
     - Must fail
     - Slip
   * - ``tests/faults/c3_unit_on_out.patch``
     - circuit
     - spec:gain
     - one C3 unit with its top plate on OUT, in the netlist and the drawn array
   * - ``tests/faults/fast_ends_with_rst.patch``
     - logic
     - spec:logic_bench
     - FAST given the threshold of RST
   * - ``tests/faults/layout_pair_finger_swapped.patch``
     - layout
     - lvs (alcap_core)
     - one input-pair finger drawn as MIN instead of MIP
   * - ``tests/faults/fast_replica_on_vss.patch``
     - circuit
     - spec:fast_decay
     - source of the VFAST replica on VSS instead of REF, which starves the FAST device
   * - ``tests/faults/r_gate_on_vt.patch``
     - circuit
     - spec:settled_shift
     - R's gate on VT instead of T, in the netlist and the drawn rows, so the model's settled shift passes 20 mV
