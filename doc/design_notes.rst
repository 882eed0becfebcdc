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
