===================
ALCAP Design Notes
===================

Each note records a failure met while the channel was designed, with its cause and its fix. Figures are from the schematic and name the run that gave them (``signoff sim signoff/alcap.toml BENCH --corner C --samples 0``).

1. First cut of the channel
===========================

1.1 Decks that indexed a node vector
------------------------------------

The noise and psrr decks stopped with "indexing a scalar" because ngspice parses ``vm(xdut.out)[0]`` as an expression on the name ``xdut.out``. The 1 kHz gain is now taken with ``meas ac ... find ... at=1k``, and later plots read it as ``ac1.gain_1k``.

1.2 Operating point in a false state
------------------------------------

With the clock source in the deck, Newton's method and both gmin-stepping schemes fail, and ngspice falls back to a pseudo-transient operating point. Depending on the order of the netlist, that point came out with X at 0.13 V, OUT at VDD and VT at 0.73 V, which is no DC solution (R then carries 1 nA into X). The nodesets of the fixture now also start VT, T and the node between the tune diodes near their true levels, and dynamic gmin stepping then converges to X = REF + 3.6 uV and OUT = 0.595 V at tt. Every deck still checks X, REF and OUT after the operating point.

1.3 Tolerances of the transient
-------------------------------

An abstol of 1e-15 in the transient, as first tried, made the operating point of the transient converge to the false state of note 1.2, because the currents at X are below that tolerance. The decks keep abstol at 1e-18 for both analyses.

1.4 Time step too small at a clock edge
---------------------------------------

Every transient of the channel stopped between 0.07 and 2.4 ms with "Timestep too small ... trouble with node el1", nearly always at a falling edge of CLK. With ``set ngdebug`` the node voltages were NaN, so el1 (the first node of the netlist) was only the first node reported. Changing the integration method to gear, the pivot thresholds, abstol, the breakpoint options, the order of the electrode elements, ideal resistors in place of rhigh or ideal capacitors in place of cap_cmim each moved the failure to another edge without removing it, and a clock source without breakpoints failed too. The non-overlap generator alone ran 3 ms cleanly, and so did the channel with ideal phase sources, so the failure needs the generator and the amplifier together.

The first-cut generator (stacked PMOS pull-ups of L 8u charging MIM loads, with middle nodes that floated 0.12 V above VDD) was replaced by a conventional cross-coupled NOR pair whose delays are long-channel inverters into MOS capacitors, sharpened by short-channel inverters. It gives a 5.6 ns gap between the phases and a 3.8 ns lead of PH1E over PH1 at ss_cold (4.6 and 3.2 ns at tt). With reltol at ngspice's default of 1e-3 and a start in reset (note 1.5) the three clocked benches then ran at tt, but still stopped at ss_cold and ff_hot. Just before each stop the kit's rhigh resistors warned that their voltages had passed vmax, so a Newton iteration had diverged. What removed the failure, in the seven runs that had failed at tt, ss_cold and ff_hot, was a maximum time step of 0.2 us instead of 1 us. A whole sign-off run still lost one of the nine clocked runs (the low-pass bench at ss_cold with 0.2 us, then the thd bench at ff_hot with 0.1 us). Both failing runs passed with gear integration, and the thd run also with trapezoidal steps of 0.05 us. Gear with 0.1 us steps then lost the low-pass bench at ff_hot at 2.26 ms, a failure that repeated exactly on every rerun of that deck. It passed with gear and 0.05 us steps, and so did a whole sign-off run of the nine clocked runs. The clocked benches now use gear with steps of at most 0.05 us, and run 2.5 ms with their window from 0.5 ms, which costs about 3 minutes a run. The long steps between the clock edges seem to leave the trapezoidal integrator with a history that the next edge cannot follow. The cause inside the device models was not found, and the clocked benches cost about 2 minutes each.

1.5 Operating point of the clocked benches
------------------------------------------

The operating point of the free loop failed again after the generator was replaced, in spite of the nodesets. The clocked benches therefore start with RST high, which ties X to REF, T to VT and OUT to VOREF, so the operating point has no teraohm node left, and release RST after 20 us. OUT then moves by the release step plus about 117 times the OTA's offset (20 mV at tt). The fast-settle path will remove this, and these benches keep the start in reset.

1.6 VSHIFT above its level
--------------------------

VSHIFT came out at 0.43 V instead of 0.30 V at tt, because its 0.5 um diode ran at 1 uA/um. The diode is now 1.2 um wide (0.43 uA/um at L 8u, 0.30 V from the tt table), which puts COL near 0.75 V.

1.7 Column buffer current
-------------------------

The follower can only be pulled up by its current source, so the column slews at I/2 pF. The 2 kHz, 324 mVpp swing of the thd row needs 2 V/ms, which the planned 1.5 uA (0.75 V/ms) cannot give. The source is 9 bias units (3.9 uA at tt).

2. Noise, supply rejection and fast settle
==========================================

2.1 Noise of the first cut
--------------------------

The first cut gave 11.24 uVrms at tt and 11.96 at ff_hot, dominated by the input pair's and the mirror loads' flicker noise and by the bias master reaching the tail, and 50.8 dB of PSRR at ss_cold. An ideal tail alone gave 10.49 uV at tt, and with a 200 by 1 um pair and 8 by 8 um loads 8.14 uV, but VBNC then carried the supply into X (55.6 dB at ss_cold). A real LV tail on VBP reached only 47.5 to 50.0 dB at ss_cold, because the master sink's output conductance made VBP follow VDD. The tail is now an HV PMOS of 168 by 4 um with its own master from VBN inside the OTA, the output cascodes are LV NMOS, and VBNC comes from an HV diode with no resistor. Noise is 7.44, 6.93 and 8.63 uV and PSRR 70.1, 64.7 and 71.8 dB at tt, ss_cold and ff_hot. The OTA's loop gain at 1 kHz fell from about 200 to 30 to 59, which costs about 0.5 dB of gain (39.67 dB at ff_hot).

2.2 Cascode gate trimmed too far
--------------------------------

Trimming the VBPC diode to 0.3 um, to save current, put VBPC 0.1 V low, and the output PMOS cascode left saturation at the peak of the swing (THD 1.26% at ss_cold). The diode is 1 um wide, and THD is 0.60% at ss_cold.

2.3 FAST resistance and release
-------------------------------

A replica at 25 nA gives about 1 Mohm, not 1 Gohm, while the loop needs more than about 90 Mohm to keep its margin. The replica now runs at 2.5 nA, and the FAST device is one 0.6 by 8 um HV NMOS (1.04 to 1.40 Gohm). A stack of eight 0.3 by 1 um fingers left charge on its inner nodes at release, which leaked onto X and moved OUT by 15 mV over 0.5 ms. A full-size dummy overcorrected the release step (-4.8 mV). The single device with a half-size dummy steps OUT by about 1 mV.

2.4 Supply ramp of the settle bench
-----------------------------------

The settle bench ramps VDD from zero. With trapezoidal integration it stopped with a NaN in the ramp at ss_cold, and with 20 us steps 2 of 30 mismatch samples at tt did the same. It runs with gear and 5 us steps, and REF ramps with the supply. The run at ss_cold still stops at 0.63 ms in the ramp and is listed in signoff/pending.

3. Channel model
================

Figures in this section are from the model bench on the extracted core (``signoff sim signoff/alcap.toml model --corner C --samples 0``).

3.1 Input capacitance of the open-loop OTA
------------------------------------------

The first OTA testbench read the input capacitance with OUT free. OUT then swings about 6,000 times INN, the folding node follows OUT through the cascode, and the pair's gate-drain capacitance appeared as 4.5 pF at INN instead of 0.43 pF. Its noise run had the same fault, since the input-referred density is taken through the divider of the source capacitance and Cin. The testbench now shorts OUT for gm, Cin and the noise, and measures the coupling from OUT to INN (0.91 fF at tt) separately with INN held. That coupling adds to Cgain in the model, which brought the gain within 0.22 dB of the transistors.

3.2 Filter pole from an arbitrary start
---------------------------------------

F floats in any static clock state, so the filter testbench starts wherever the operating point puts it. At ff_hot the first clocks pulled F by up to 70 mV and the fit of one pole per clock returned a negative gain. The testbench now steps OUT after 60 us and the fit drops the first six clocks.

3.3 Record benches judged by locked rows
----------------------------------------

The record benches were first named thd and noise, and the locked rows of those benches then judged them and failed them for want of their figures. They are now named thd_sweep, hp_codes, noise_density and shift_sweep.

3.4 RT conducts more than R at tt and ff_hot
--------------------------------------------

The T-node conductance that the pseudores testbench measures is RT's alone (removing the reset switch on T changes it by less than 0.1%). It is 6.1e-15 S at ss_cold, 1.5e-13 S at tt and 7.7e-12 S at ff_hot, against R's 9.5e-14, 1.1e-13 and 1.8e-13 S at mid-code. RT sits at VSG = 0, while the tune loop holds R's VSG slightly negative, so RT is not ten times R except at ss_cold. At ff_hot the T node's pole (about 1.2 Hz) lies near the high-pass corner and RT adds 1.56 uVrms of noise against its 0.5 uV allotment, and the noise row is still met (8.73 uVrms). No fix has been made, because RT sits in the drawn core. A longer RT, or its gate above VT, would restore the ratio.

3.5 Leakage into X of the extracted core
----------------------------------------

R carries 1.32 fA at tt, 0.11 fA at ss_cold and 7.0 fA at ff_hot at the channel's operating point, against 0.19, 0.20 and 0.63 fA on the schematic. At ff_hot this is about seven times UT/(5R) (1.0 fA) and holds Y 40 mV above X, where R conducts about 30% more than at rest, so the ac bench's corner (1.20 Hz) lies above the model's (0.92 Hz). The extracted netlist gives X diffusion that the schematic lacks (for example a 3.1 um2 source on the dummy FD), and the source of the extra current has not been isolated. No fix has been made.
