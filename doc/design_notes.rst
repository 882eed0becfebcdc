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

The settle bench ramps VDD from zero. With trapezoidal integration it stopped with a NaN in the ramp at ss_cold, and with 20 us steps 2 of 30 mismatch samples at tt did the same. It runs with gear and 5 us steps, and REF ramps with the supply. The run at ss_cold still stopped at 0.63 ms in the ramp (section 3.1).

3. Settle bench
===============

The figures of this section come from the channel with the extracted core and every other block as a schematic (``signoff sim signoff/alcap.toml settle --corner C --samples 0``, and ``--corner tt --samples 10`` for mismatch).

3.1 NaN in the supply ramp
--------------------------

At ss_cold the run stopped at 0.62 ms, with VDD at 0.71 V, just where VBP catches up with the supply and VOREF, OUT and C6 rise by 0.3 V in about 20 us as the mirror's outputs come up. From the first failed iteration on every node was NaN, so el1, the node that ngspice names, is only the first of its list, and no single device could be blamed. The solver is the cause. ngspice orders the pivots of its sparse matrix at the first time point, when the supply is zero and every device is off, keeps that order for the whole run and orders again only at an exact zero pivot. One Newton iteration of a 5 us step across that edge gave a NaN, and every retry with a shorter step started from the NaN solution until the step reached 6e-18 s. The stop did not move with abstol (1e-15 or 1e-18), gmin (1e-15), more iterations or a gear order of 2. It went away with any other pivot order (pivtol, pivrel or KLU) and with shorter steps (a limit of 1, 2 or 10 us, or reltol 1e-4), so it lies in the solver's path and not in the circuit.

The bench now runs with reltol 1e-4 and keeps its 5 us limit. As a check, ramps of 0.5, 0.8, 0.9, 1.1, 1.2 and 2 ms were run at ss_cold and ff_hot (``--at ramp=...``). With reltol 1e-3, 3 of those 12 runs and the 1 ms run at ss_cold stopped in the ramp, and with reltol 1e-4 all 13 ran through. The figures with 0.5 ms of RST are given below.

================  ============  ============  ============  ===========  ========
Run               Release step  Window        T offset      Settle time  Run time
================  ============  ============  ============  ===========  ========
tt                0.91 mV       57.9 mV       17.6 mV       109 us       17 s
ss_cold           0.53 mV       7.8 mV        6.8 mV        97 us        19 s
ff_hot            0.86 mV       40.6 mV       14.8 mV       128 us       23 s
tt, 10 samples    0.85 to 1.10  48.6 to 60.6  12.8 to 23.3  4 to 184 us  103 s
================  ============  ============  ============  ===========  ========

3.2 T left below VT by RST
--------------------------

With 0.5 ms of RST, T ended FAST up to 17.6 mV below VT at tt (23.3 mV over the 10 samples). During RST, T (C2, C3 and C4, nine units or about 1.15 pF) hangs on VT, whose source is the tune chain's diodes M2 and M3 in weak inversion at about 0.15 nA, or 2nUT/I = 0.45 Gohm. VT therefore approaches its level with a time constant of 0.45 ms at tt and 0.54 ms at ss_cold, and 0.5 ms of RST is one time constant. The reset switch is not the limit, since T follows VT within 0.1 mV throughout RST, and once RST opens VT alone settles in microseconds while T stays behind. The start of each RST is far from VT. In the supply ramp the tune's sink turns on before the supply leaves the chain of M2 and M3 enough headroom, and pulls VT and T down to 0.04 V. After the electrode step T is 60 mV below VT when RST closes and pulls VT down with it.

A stiffer VT would need M2, M3 and the chain current scaled up together (the diodes already have 90 fingers each), or a buffer whose offset would land on T directly. RST is made longer instead, which costs 1.5 ms of a 12 ms sequence and no area. The table below gives T's offset at the end of FAST against the length of RST.

=======  ===============  ===============  ===============
RST      tt               ss_cold          ff_hot
=======  ===============  ===============  ===============
0.5 ms   17.6 mV          6.8 mV           14.8 mV
1 ms     7.0 mV           3.7 mV           5.4 mV
2 ms     2.5 mV           2.0 mV           2.3 mV
3 ms     1.9 mV           1.7 mV           2.0 mV
=======  ===============  ===============  ===============

About 1.8 mV remains at any length, because T moves when RST opens (the charge of X's switch and the step of OUT from VOREF to its level in FAST). To see what the offset costs, a copy of the settle deck with only the power-up request was run for 3 s at tt, with a 2 ms step limit. With 0.5 ms of RST (T 17 mV low) OUT rose by 5.5 mV over the first 0.3 s after FAST's release and stayed there, and with 3 ms (T 1.9 mV low) by 4.1 mV, so OUT follows T's offset by about a tenth while RT removes it. The rest of that rise is R taking over from the FAST path. The row settle_t_offset holds the offset under 5 mV, which keeps its share of OUT's later drift near 0.5 mV.

RST lasts 2 ms, or 400 cycles of the 200 kHz clock, and the bench's rst_time matches. The figures are given below.

================  ============  ============  ============  ============  ========
Run               Release step  Window        T offset      Settle time   Run time
================  ============  ============  ============  ============  ========
tt                0.90 mV       57.9 mV       2.5 mV        108 us        32 s
ss_cold           0.53 mV       7.8 mV        2.0 mV        95 us         30 s
ff_hot            0.85 mV       40.6 mV       2.3 mV        126 us        37 s
tt, 10 samples    0.84 to 1.10  48.6 to 60.6  1.1 to 4.1    4 to 183 us   114 s
================  ============  ============  ============  ============  ========

3.3 Release step with the controller in the deck
------------------------------------------------

The settle bench now takes RST, FAST and the tune code from the RTL of alcap_ctrl through d_cosim (alcap_ctrl Controller, section 7.2). The release step at ss_cold then read 0.66 mV where the bench with PWL sources gave 0.53 mV, although OUT 1 us before each release of FAST and at the end of each gap moved by less than 0.01 mV. ngspice lowers trtol from 7 to 1 when a netlist holds XSPICE devices, so the steps that follow a release are shorter. With a step limit of 1 us both decks read 0.67 mV at ss_cold, so the old figure carried about 0.13 mV of integration error from the 5 us steps. The bench keeps its 5 us limit.

Three of the ten mismatch samples print vmax warnings of the kit's rhigh resistors in the first 10 us of the ramp, with the supply below 15 mV. They come and go with any change of the first nanoseconds, where the controller's outputs appear, and the figures of those samples agree with the bench with PWL sources within 0.03 mV.

The figures with the controller are given below.

================  ============  ============  ============  ============  ========
Run               Release step  Window        T offset      Settle time   Run time
================  ============  ============  ============  ============  ========
tt                0.90 mV       57.9 mV       2.4 mV        108 us        21 s
ss_cold           0.66 mV       7.8 mV        2.0 mV        95 us         22 s
ff_hot            0.80 mV       40.6 mV       2.2 mV        127 us        24 s
tt, 10 samples    0.82 to 1.08  48.6 to 60.6  1.1 to 4.1    4 to 183 us   129 s
================  ============  ============  ============  ============  ========

3.4 Lengths of RST and FAST from the model
------------------------------------------

The model needs 2.26 ms of RST at ss_cold for VT to charge T from VSS to within 1 mV, and 9.36 ms of FAST for the electrode's 2.3 ms tail after a 50 mV step to fall under 0.1 mV at OUT (``signoff sim signoff/alcap.toml model --corner C``, section 6). With twice that margin, RST_CYCLES is 1000 (5 ms) and FAST_CYCLES 4000 (20 ms). The 2 ms of RST left T up to 5.51 mV from VT in 2 of 10 mismatch samples at tt once the dummy was split (section 5.3), and with 5 ms the worst of the same 10 samples is 4.63 mV (``signoff sim signoff/alcap.toml settle --corner tt --samples 10``). The release step reads 5.50 mV and T 1.85 mV from VT at tt.

4. Controller
=============

4.1 Reset edge missed at the start of the Verilator bench
---------------------------------------------------------

The first run of the logic bench failed one check, at the start of one lane. Verilator started that lane's reset synchroniser at 0 with RESET_N already low, so the internal reset never fell and the other registers kept their random values until CLK ran. An event simulator sees X to 0 as an edge there. The bench is built with ``--x-initial-edge``, which gives Verilator the same edge, and every lane now starts in reset (``signoff sim signoff/alcap.toml logic --corner tt``, RTL).

4.2 Router held on a pin beside the ring
----------------------------------------

The first flow left one Metal3 spacing violation between the CLK pin on the left edge and a via stack of the VDD ring, which the detailed router cleared only in its 19th iteration, so the flow took 2 minutes. Pins on the left and right edges meet the ring's via stacks at every rail. The pins are now kept to the top and bottom edges (``PLACE_PINS_ARGS``), and routing ends clean after four iterations (18 s) in a flow of 73 to 85 s (``signoff sim signoff/alcap.toml flow --corner tt``, routed layout).

4.3 Digital and analog nodes merged in a d_cosim deck
-----------------------------------------------------

In the first co-simulation deck the digital node tune2 and the analog pin TUNE2 were one node, because ngspice does not tell case apart, and TUNE2 read 3.26 V behind a 1.2 V bridge. Every digital node of a d_cosim deck now carries ``d_`` (``tests/cases/ctrl_cosim.sp``).

5. Extracted core in the channel
================================

5.1 Gain with the drawn core
----------------------------

Every channel bench now simulates the extracted core. Its extraction holds 0.21 fF from X to OUT and 0.50 fF from X to Y. The table below compares the ac bench on the extracted core with the same bench on the core's schematic (``signoff sim signoff/alcap.toml ac --corner C --samples 0``, and with ``--schematic``), both with the dummy of section 5.3.

=========  ==============  ==============  ==============  ==============
Corner     Gain, schem.    Gain, extr.     HP, schem.      HP, extr.
=========  ==============  ==============  ==============  ==============
tt         39.91 dB        39.64 dB        1.00 Hz         0.97 Hz
ss_cold    40.03 dB        39.76 dB        0.80 Hz         0.79 Hz
ff_hot     39.72 dB        39.45 dB        0.99 Hz         0.96 Hz
=========  ==============  ==============  ==============  ==============

The drawn core loses 0.27 dB at every corner, which leaves 0.45 dB above the 39 dB limit at ff_hot.

5.2 Device probes and the planted circuit fault
-----------------------------------------------

The extracted core renumbers its devices, so the ac bench no longer prints R's current into X and the loop bench no longer prints FAST's resistance. The five largest noise shares name schematic devices, so they moved to ``make noise-parts``, which runs records/schematic.toml outside CI. A layout fault keeps only the nets labelled in the top cell, so the ac bench checks its operating point on the core's ports alone.

The planted circuit fault was a netlist slip (a C3 unit with its top plate on X). With the core extracted, a change of the schematic alone no longer reaches the simulation, so the slip was moved into both views: one C3 unit of the array's top row is drawn as a C4 unit, with its top plate on OUT, and the netlist says the same. LVS matches, C4 doubles, and the ac bench reads 33.9 dB at tt, which the gain row catches.

5.3 False junction on X
-----------------------

The ac and psrr benches lost their operating point in 6 of 30 and 2 of 10 mismatch samples at tt, and the ac, loop and psrr benches at ff and 70 C with a 1.14 V supply, once the core was extracted. The extraction gave FAST's dummy, whose drain and source are both X, a source junction of 3.12 um2 and 35.6 um, which is the Metal1 area and perimeter of the net X and not diffusion. That diode leaked 1.3 fA into X at tt and 7 fA at ff_hot, against 0.2 and 0.6 fA on the schematic, pushed R off its rest point and raised the high-pass corner at ff_hot from 0.98 to 1.20 Hz. With the junction set to the drawn 0.1 um2 by hand in a copy of the netlist, all 30 samples and both ff corners converged.

A resistor of rhigh from the dummy's source to X also removed the false junction, but the operating point then failed at tt itself, so it was dropped. The dummy is now two 0.3 by 4 um halves in series with their inner node FM joined on Metal2 beside them. Every bench then converges, at ff_hot_low and ff_hot_wcs too, and the high-pass corner at ff_hot is 0.96 Hz. FM floats while FAST holds X and shares its charge with X at the release, so the release step grew from about 1 mV to 5.0 to 6.6 mV over the corners (full sign-off run with RST and FAST of section 3.4), inside the 10 mV row. Halves of 1, 2, 6 and 8 um gave 10, 5.9, 5.6 and 6.3 mV at tt.

5.4 Levels under the tone at ss_cold
------------------------------------

Under the thd tone at ss_cold F reached 0.576 V and COL 1.034 V, above the 0.48 V at which the NMOS switch S2 runs out of overdrive and the 1.02 V that leaves the follower's current source saturated (Crossing Runs, section 3.2). VSHIFT sat near 0.39 V there, because its NMOS diode of 1.2 by 8 um carries 0.5 uA at ss and 0 C. S2 now has a PMOS beside its NMOS, and the diode is 2.4 um wide, which lowers VSHIFT by about 50 mV. The thd bench at ss_cold then reads 0.085% instead of 0.36%, with F from 0.238 to 0.525 V and COL from 0.702 to 0.985 V (``signoff sim signoff/alcap.toml thd --corner ss_cold --samples 0``). At tt the thd row reads 0.124% and at ff_hot 0.203%, where F falls to 0.151 V, and the low-pass corner moves by at most 17 Hz (7539 to 7573 Hz over the corners).

5.5 Operating point of the mismatch samples
-------------------------------------------

After the dummy was split all 30 samples of the ac bench converged, but after VSHIFT and S2 changed (section 5.4), which moves the seeds' draws onto other devices, samples 16 and 24 of the sign-off run lost their operating point again (``.ci/run`` on a clean clone). ngspice's gmin and source stepping fail while the kit's rhigh resistors, which are compact models without voltage limiting, warn that their voltages pass vmax, and the transient fallback ends with OUT at VDD. Nodesets at the tt levels of T and VT, a pivot tolerance of 1e-21 and the KLU solver did not help (KLU lost 22 of 30).

Two causes were found by rerunning the decks of samples 1, 3, 16 and 24 and of tt at 1.14 V by hand. The fixture's nodesets of T and VT were still 0.226 V, the level of an earlier tune block, while VT now sits at 0.261 V at tt and 0.280 V in sample 16, and its nodeset on the tune block's node B named a node that no longer exists. Sample 16 converged with the VT nodeset anywhere from 0.25 to 0.29 V and failed at 0.226 and 0.30 V. And Newton's 100 iterations, ngspice's default, run out from some samples, since R's current grows exponentially with X - Y. A first pass in reset (RST ties X to REF, T to VT and OUT to VOREF, which converges at once) whose levels then set the nodesets of the free run made samples 1, 3 and 16 and the 1.14 V case fail instead. With the nodesets at 0.26 V and an iteration limit of 1000 the ac and psrr benches converged in all 30 samples at tt and at 1.14 V (``signoff sim signoff/alcap.toml ac --corner tt --samples 30``): gain sigma/mean 0.0014, the high-pass corner 0.61 to 3.01 Hz, PSRR 71.4 to 73.7 dB. The VFAST replica fault of section 6.6 then converges at ss_cold too.

The operating point found this way sets X - Y only to within about 10 mV, because R's current there is a few fA and the solver's tolerances on the devices' currents are far coarser. The same deck of sample 16 gave OUT between 0.575 and 0.587 V for different nodesets, the gain within 0.003 dB and R's current in the model bench between 0.07 and 0.62 fA at tt.

5.6 Column buffer current
-------------------------

Note 1.7 set the follower's source by its slew, but 2 pF at the 2 V/ms of the thd tone takes 4 nA, not microamperes, and the distortion at ss_cold that it was meant to cure was the level of section 5.4. With 4 bias units instead of 9 the channel draws 11.12 uA at tt, under the 12 uA design target, and the thd row reads 0.129%, 0.112% and 0.203% at tt, ss_cold and ff_hot, with the low-pass corner at 7568 Hz at tt (``signoff sim signoff/alcap.toml thd``, ``channel`` and ``lpf``). The same change left 11 of 30 mismatch samples of the ac bench without an operating point (section 5.5), so the source first stayed at 9 units.

With the solver settings of section 5.5 the 4-unit source still lost 10 of 30 samples and the tt run itself. Even the operating point in reset failed, and full nodesets from that point's transient fallback did not help. The node that cannot be solved is F: with the clock held still, F sits between C7 and the open S2, and its level is left to the leakage of S2's junctions and of the follower's thin-oxide gate, which ngspice cannot balance with gmin at 1e-18. F came out at 0.62 V there against 0.30 V under the clock, and with 9 units Newton had found it by chance. The benches that hold the clock still (ac, psrr, noise, loop and the model's channel deck) now hold F at VSHIFT's level through a silent 1 Gohm resistor, which stands for the clock's charge transfer and reaches none of their figures. Then every sample and corner converged with 4 units: gain sigma/mean 0.0014 and PSRR 71.4 to 73.7 dB over 30 samples at tt, the supply 11.12, 10.92 and 11.47 uA at tt, ss_cold and ff_hot, THD 0.130, 0.113 and 0.203 %, the low-pass corner 7563, 7537 and 7579 Hz, and COL from 0.44 to 0.95 V under the tone (``signoff sim signoff/alcap.toml BENCH --corner C``).

The clocked benches (lpf, thd and channel) then found their operating point only through ngspice's transient fallback, which signoff's whole run noted, since F floats at their start as well. A first mend held F through 1 Gohm with a switch that opened at RST's release, but that put an ideal switch between two of the channel's blocks, which the specification does not allow in a bench that reads F and COL. The three decks now start F at 0.3 V with ``.ic``, which holds it only while the transient finds its operating point, and check that point on the transient's first sample instead of a separate ``op``. Newton then converged at every corner, with THD of 0.129, 0.114 and 0.204 % and the low-pass corner at 7567, 7540 and 7585 Hz at tt, ss_cold and ff_hot (``signoff sim signoff/alcap.toml BENCH --corner C``). The 1 Gohm resistor of the static benches also joins two of the channel's nets. It stays because those benches read nothing at F or COL, and the plan's section 5 says as much of F in a static clock state. It is written down here as a bench element outside the specification's rule, not as a part of the channel.

6. Channel model
================

Figures in this section are from the model bench on the extracted core (``signoff sim signoff/alcap.toml model --corner C --samples 0``).

6.1 Input capacitance of the open-loop OTA
------------------------------------------

The first OTA testbench read the input capacitance with OUT free. OUT then swings about 6,000 times INN, the folding node follows OUT through the cascode, and the pair's gate-drain capacitance appeared as 4.5 pF at INN instead of 0.43 pF. Its noise run had the same fault, since the input-referred density is taken through the divider of the source capacitance and Cin. The testbench now shorts OUT for gm, Cin and the noise, and measures the coupling from OUT to INN (0.91 fF at tt) separately with INN held. That coupling adds to Cgain in the model, which brought the gain within 0.22 dB of the transistors.

6.2 Filter pole from an arbitrary start
---------------------------------------

F floats in any static clock state, so the filter testbench starts wherever the operating point puts it. At ff_hot the first clocks pulled F by up to 70 mV and the fit of one pole per clock returned a negative gain. The testbench now steps OUT after 60 us and the fit drops the first six clocks.

6.3 Record benches judged by locked rows
----------------------------------------

The record benches were first named thd and noise, and the locked rows of those benches then judged them and failed them for want of their figures. They are now named thd_sweep, hp_codes, noise_density and shift_sweep.

6.4 RT conducts more than R at tt and ff_hot
--------------------------------------------

The T-node conductance that the pseudores testbench measures is RT's alone (removing the reset switch on T changes it by less than 0.1%). It is 6.1e-15 S at ss_cold, 1.5e-13 S at tt and 7.7e-12 S at ff_hot, against R's 9.5e-14, 1.1e-13 and 1.8e-13 S at mid-code. RT sits at VSG = 0, while the tune loop holds R's VSG slightly negative, so RT is not ten times R except at ss_cold. At ff_hot the T node's pole (about 1.2 Hz) lies near the high-pass corner and RT adds 1.56 uVrms of noise against its 0.5 uV allotment, and the noise row is still met (8.73 uVrms before the dummy of section 5.3, 8.51 uVrms after). Section 7.3 gives the fix.

6.5 Leakage into X of the extracted core
----------------------------------------

Before the dummy of section 5.3 was split, R carried 1.32 fA at tt, 0.11 fA at ss_cold and 7.0 fA at ff_hot at the channel's operating point, against 0.19, 0.20 and 0.63 fA on the schematic. At ff_hot this is about seven times UT/(5R) (1.0 fA) and holds Y 40 mV above X, where R conducts about 30% more than at rest, so the ac bench's corner (1.20 Hz) lies above the model's (0.92 Hz). The extracted netlist gave the dummy FD a false 3.1 um2 source junction on X, which section 5.3 removes. With the split dummy R carries 0.07, 0.02 and 1.84 fA, and the ac bench's corner at ff_hot is 0.96 Hz against the model's 0.92 Hz. The 1.84 fA at ff_hot is still about twice UT/(5R) and is listed in signoff/pending.

6.6 Planted faults of the model
-------------------------------

The first planted fault of the model put the source of the VFAST replica on VSS, which fast_decay catches at tt (1057 ms) and ff_hot (508 ms). With it the channel's operating point first failed at ss_cold, the model bench stopped there, and signoff counted the row as unmeasured rather than failed. Since the solver change of section 5.5 the operating point converges and the row reads 1619 ms at ss_cold. A second one ties R's gate to VT instead of T in the netlist and the drawn rows alike. The model bench finds R in the extracted core by its drain, source and well, so it still probes R, and settled_shift reads 20.2 mV at tt and 23.0 mV at ss_cold against 20 mV (11.2 mV at ff_hot), which the row catches (``signoff sim signoff/alcap.toml model --corner C`` on a copy with the patch applied).

6.7 Leakage into X read from R's current
----------------------------------------

The model bench first took the DC current into X as R's drain current at the channel's operating point, and listed 1.84 fA at ff_hot, about twice UT/(5R), in signoff/pending. That figure rests on X - Y, which the operating point sets only to within about 10 mV (section 5.5), and it read 0.07, 0.62 and 0.96 fA at tt in three runs with different nodesets. The bench now reads the currents of the devices themselves on X and T (every MOS terminal there except R's and RT's channel, the nets' DC paths), which depend on X's and T's levels and not on R's bias. The kit's PSP reports drain and source after swapping them so that VDS >= 0, so a device with only one of them on X is given the larger of the two, a bound. The largest device current is 0.10 fA at tt, 0.04 fA at ss_cold, 0.58 fA at ff_hot (each half of FAST's dummy, whose inner node's junction drains through its channel) and 0.04 fA at ff and 0 C, against UT/(5R) of 0.58, 0.45, 1.05 and 0.66 fA (``signoff sim signoff/alcap.toml model --corner C``, and ``--at temp=0`` at ff_hot). Every device thus meets the rule of the review's finding R5, which the rows leakage and leakage_ff_cold now hold. Their sum into X is at most 0.35, 0.13, 1.98 and 0.14 fA, so at ff_hot R still carries about twice UT/(5R) and sits about 8 mV off its rest point; the ac bench's high-pass corner there (0.96 Hz) lies within 5% of the model's (0.92 Hz).

7. Reset, settle and headroom
=============================

Figures in this section are from the channel with the extracted core of section 8 and every other block as its schematic, unless a schematic run is named. Runs are ``signoff sim signoff/alcap.toml BENCH --corner C --samples N``.

7.1 OUT reset at ss_cold
------------------------

The OUT reset was a thin NMOS of 1 by 0.13 um with its source on VOREF near 0.65 V. At ss_cold it had 0.49 V of VGS against a threshold of 0.58 V, so during RST OUT sat at VOREF plus about 50 times the OTA's offset. In 10 mismatch samples at ss_cold OUT reached 1.061 V during RST in one sample, and T ended FAST up to 46.4 mV from VT against the 5 mV row. Mismatch had run at tt alone, so no row saw it. The reset is now a transmission gate with an inverter for RSTB inside the core, and the settle rows run over 10 samples at ss_cold as well. There the release step reads 6.67 to 7.07 mV, the window margin at least 4.62 mV and T's offset at most 4.35 mV (``settle --corner ss_cold --samples 10``). On the schematic, before the redrawn core was merged, the same run gave a window margin of only 0.09 mV in one sample (``--schematic``). OUT sits at REF plus the level-shift follower's VGS, 0.642 V at ss_cold against the window's top of 0.65 V, with 2.6 mV of sigma from mismatch. OUT was left there, because a lower level would take the same from the trough's margin at ff_hot (section 7.4), so a larger draw of samples can be expected to find one above the window.

7.2 Time reversal in the co-simulation
--------------------------------------

One mismatch sample of the settle bench at ss_cold stopped with "time reversal in Icarus Shim VPI" at the code load. d_cosim cannot take Icarus back in time. When a controller output fell inside an analog step, d_cosim cut the step back to the output's time, and when the solver then refused the shortened step too, ngspice's time fell behind Icarus's. The controller's outputs now reach the bridges 7.5 us after their clock edge, longer than the bench's 5 us step limit, so no step is cut back, and each arrival is a breakpoint of a marker source, because a 10 ns bridge edge after a 5 us step without one ended in "timestep too small". The releases move by 7.5 us and the bench's latency allows 20 us. Every sample of both mismatch runs now completes. A delay alone was not enough, and neither were bridge edges of 100 ns, a 2 us step limit or breakpoints at the clock edges with a delay of 1 us, each of which still lost runs at ss_cold to "timestep too small". With the mend, the settle bench at ss_cold with 10 samples on the extracted core of the revision before the transmission gate ran all 11 runs, the stopped sample with a release step of 5.29 mV, and still showed T ending FAST 36.9, 46.4 and 36.8 mV from VT in samples 2, 5 and 8, the failure of section 7.1.

7.3 RT at R's own bias
----------------------

RT (section 6.4) is now sixteen fingers of R's size in series, whose gates sit on VTG. alcap_tune makes VTG with a second copy of its chain whose follower's gate is on VT, so VTG - VT equals VT - REF and each finger of RT has R's VSG at every code and corner. The T node's conductance to VT is then set by two more paths. The drain junction of RT's first finger on T, a p+ diffusion in the well on VT at zero bias, conducts about 2.3e-14 S at 70 C, and the reset switch's n+ junction on T leaks about 0.46 fA to the substrate at ff_hot, which holds T about 5 mV below VT. The table below gives R's conductance over T's whole conductance to VT from the model bench, with the T node's pole (``model --corner C --samples 0``, and ``--at temp=0`` at ff_hot).

==============  ==========  ===========  =============
Corner          G_R / G_T   T pole       HP corner, ac
==============  ==========  ===========  =============
tt              10.7        1.4 mHz      1.20 Hz
ss_cold         22.2        0.5 mHz      0.87 Hz
ff_hot          1.98        13 mHz       1.94 Hz
ff at 0 C       14.0        1.4 mHz
==============  ==========  ===========  =============

RT therefore holds ten times R's resistance except at ff_hot, where the junction alone conducts more than a tenth of R. Three attempts were made on the schematic: twelve fingers in series (G_R/G_T of 2.0 at ff_hot), twelve fingers with a reset switch on T of 2 um length instead of 0.45 um (2.0, so the switch's channel is not the path), and sixteen fingers (2.0). The T node's pole still lies more than two decades below the high-pass corner at every corner, and RT's share of the noise fell from 1.56 to 0.16 uVrms at ff_hot. The miss stands in signoff/pending.

The FAST gate drivers' pull-downs are HV NMOS of 0.3 by 0.45 um, because the minimum LV NMOS leaked 0.38 nA of VFAST's 2.5 nA at ff_hot.

7.4 THD at the output stage's real level
----------------------------------------

The thd bench applied its tone while FAST was high, and FAST's device rectified it, which raised OUT's mean at ff_hot by about 40 mV (0.594 V against 0.555 V in the channel bench). With the tone started 10 us after FAST's release, THD at ff_hot read 0.44% and OUT's trough reached 0.390 V, under the output NMOS cascode's saturation edge of 0.413 V (FOUT plus 4.4 UT). The bench now starts the tone after FAST's release and prints OUT's margins to both output cascodes' edges, which rows of the project's own hold at zero or more. The VBNC diode is now 20 by 4 um in four fingers instead of 8 by 4 um, which lowers VBNC and FOUT by about 30 mV while the folding sinks keep 20 mV beyond their own VDS,sat. The table below gives the figures (``thd --corner C``).

=========  ========  ================  ================
Corner     THD       NMOS cascode      PMOS cascode
=========  ========  ================  ================
tt         0.253 %   61.2 mV           217.4 mV
ss_cold    0.253 %   96.4 mV           115.7 mV
ff_hot     0.433 %   35.2 mV           319.5 mV
=========  ========  ================  ================

7.5 Low-pass corner behind the amplifier's pole
-----------------------------------------------

C5 puts the amplifier's closed-loop pole near 40 kHz ahead of the filter, and with C6 of five units and C7 of nineteen the corner at COL fell to 7050, 7029 and 7018 Hz at tt, ss_cold and ff_hot, under the specification's 7125 Hz (lpf bench, schematic). The filter was given six C6 units and twenty-one C7 units of 21.1 fF, whose own pole lies near 8.1 kHz, and the corner read 7418, 7401 and 7361 Hz (``lpf --corner C``). Section 7.6 gives the present filter.

7.6 Low-pass corner over the crossings
--------------------------------------

The lpf bench ran only at tt, ss_cold and ff_hot, where the loop crosses over at 36 to 38 kHz. Over the crossings of the supply, temperature, device and passive corners the crossover falls to 24.9 kHz at ff, 1.14 V, 70 C with wcs passives and rises to 47.1 kHz at ff, 1.14 V, 0 C with bcs passives (``loop --corner ss_cold,ff_hot --at temp=0,70 --at vdd=1.14,1.26``, and ``signoff sim crossings/crossings.toml loop --corner ff_hot_wcs,ff_hot_low_wcs``). The input pair's gm falls with temperature at its fixed bias current, and C5 follows the MIM corner. The corner at COL lies below the filter's own for two reasons, which both grow as the band falls. The amplifier's pole adds its roll-off, and at each phase 1 C6 brings F's level back onto OUT, which the amplifier has not fully restored when S1 opens 2.5 us later. With six C6 and twenty-one C7 units the corner spanned 7055 to 7601 Hz, centred on the three locked corners rather than on that span, and fell under the specification's 7125 Hz at 70 C with wcs passives.

The filter now has seven C6 units and twenty-four C7 units of 15.9 fF (3.2 um square), with its own pole near 8.2 kHz. The smaller C6 also brings less charge onto OUT. The table below gives the corner before and after (``lpf``, with the rows lp_corner_ss_hot and lp_corner_ff_cold, and ``signoff sim crossings/crossings.toml lpf`` for ff with wcs passives).

=========================  =========  ============  ==========
Corner                     Crossover  6 and 21      7 and 24
=========================  =========  ============  ==========
ff, 1.14 V, 70 C, wcs      24.9 kHz   7055.4 Hz     7233.8 Hz
ff, 1.26 V, 70 C, wcs      25.1 kHz   7061.7 Hz     7246.2 Hz
ss, 1.14 V, 70 C, wcs      26.1 kHz   7084.5 Hz     7264.4 Hz
ss, 1.26 V, 70 C, wcs      26.3 kHz   7090.4 Hz     7270.7 Hz
ff_hot                     35.6 kHz   7360.6 Hz     7532.3 Hz
ss_cold                    37.7 kHz   7400.7 Hz     7588.2 Hz
tt                         38.2 kHz   7418.1 Hz     7594.7 Hz
ff, 1.14 V, 0 C, bcs       47.1 kHz   7600.9 Hz     7778.2 Hz
=========================  =========  ============  ==========

Three mismatch samples at each end of the span read 7245.1 to 7266.3 Hz at ss, 1.14 V and 70 C and 7728.9 to 7744.6 Hz at ff, 1.14 V and 0 C, from a copy of signoff/alcap.toml with two rows of three samples at those conditions (``lpf --samples 3``, not committed). At ff, 1.26 V and 0 C the lpf bench stops at 2.13 ms with the timestep failure of section 1.4, so the high row runs at 1.14 V, where the crossover is within 0.2% of it. A row at ff with wcs passives cannot stand in signoff/alcap.toml, because signoff sets a row's res, cap and hbt as deck parameters, so it is a row of the crossing runs and a tool item in signoff/pending.

8. Redrawn core
===============

The core holds its 36 MIM units over the OTA in six columns at 11.03 um pitch and measures 79.6 by 79.7 um (6,342 um2, the figure alcap_core.area_um2). The twelve C1 units and the two C2 units on X fill the three left columns, and the two C2 units on T, C4 and the seven C3 units the next two, so the X and T bottom plates meet along one straight gap that holds a grounded Metal5 strip. C5 fills the right column and the bottom row, and one C5 unit sits below the array, because the slot left of the lowest C1 row stays empty (section 8.4). The input pair lies under C1 alone, in five rows of two lengths that follow the outline of the C1 plates, and the degeneration resistors of the folding sinks lie under the C2 units on X. The tail, its master, the bias, the folding sinks and the mirror loads stand right of the guard, with RTN upright along the right edge. The switches, RT, the level-shift follower, the output cascodes and the FAST and reset logic lie below the X plates under the C5 row, and X reaches them from the pair's riser under a grounded Metal4 strip.

Every figure in this section is from the extracted layout. The core passes DRC, LVS and extraction in ``signoff run signoff/alcap_core.toml -j 3``, which ends SIGNOFF OPEN with core_noise as its only open row. The couplings and the model rows come from the model bench (``signoff sim signoff/alcap.toml model --corner tt,ss_cold,ff_hot --samples 0``), and the gain, the high-pass corner, the noise and the PSRR from ``signoff sim signoff/alcap.toml ac noise psrr --corner tt,ss_cold,ff_hot --samples 0``.

The table below gives the couplings of X.

=========  ========
Pair       Coupling
=========  ========
X to T     0.12 fF
X to OUT   0.08 fF
X to Y     0.40 fF
X to VDD   0.16 fF
=========  ========

The table below gives the channel with this core.

=========  ========  =========  ============  ============  ========
Corner     Gain      HP corner  Noise at OUT  Noise at COL  PSRR
=========  ========  =========  ============  ============  ========
tt         40.18 dB  1.20 Hz    7.44 uVrms    7.09 uVrms    63.8 dB
ss_cold    40.21 dB  0.87 Hz    6.94 uVrms    6.63 uVrms    62.1 dB
ff_hot     39.93 dB  1.94 Hz    8.46 uVrms    8.05 uVrms    64.6 dB
=========  ========  =========  ============  ============  ========

The table below gives the model bench's rows against their limits. The row leakage_ff_cold is taken at 0 C.

===============  =========  =========  =========  ========
Row              tt         ss_cold    ff_hot     Limit
===============  =========  =========  =========  ========
model_noise      3.24 %     2.59 %     3.82 %     15 %
noise_col_error  2.73 %     2.21 %     3.16 %     15 %
settled_shift    5.99 mV    7.52 mV    0.26 mV    20 mV
fast_decay       0.21 ms    0.20 ms    0.21 ms    5 ms
leakage          0.17       0.08       0.56       1
leakage_ff_cold  0.08       0.08       0.06       1
x_vdd_coupling   0.16 fF    0.16 fF    0.16 fF    1 fF
===============  =========  =========  =========  ========

8.1 Operating point of X with C2's top plate on it
--------------------------------------------------

C2 was first one unit with its top plate on X. The cap_cmim model has 55 mohm in series with its top plate, and on a teraohm node that resistor rounds the node's current in steps of about 1 fA in ngspice's operating point. X's rest point moved by about 90 mV, and the high-pass corner read 2.2 to 2.7 Hz instead of about 1.1 to 1.9 Hz. C2 is now four units, two with the bottom plate on X and two with it on T, whose top plates meet on the floating node XT, so X and T face bottom plates only. XT is labelled in the top cell, the model bench folds it into X and T, and the corner reads 0.87 to 1.94 Hz.

8.2 Area
--------

The first redraw measured 79.8 by 100.5 um (8,021 um2). Its array and the device band under it filled 80 by 80 um, and the driver block (LS, LSI, the FAST and reset inverters, MQR and MQO) lay below the band. That block was mostly bus channels, because a row gives every net a Metal2 level across its whole width, and the C1 units covered about 500 um2 more than the pair under them. The rows are now short blocks of a few nets each, which took the switches and drivers from about 920 to 460 um2, and the pair's rows follow the C1 outline. The core meets its 6,400 um2 row.

8.3 X beside the T plates
-------------------------

The first redraw had 2.06 fF from X to T, which adds to C2, because X's plates and C2's top plate on X faced T plates across open gaps. The X and T plates now meet along one gap of 1.8 um with a grounded Metal5 strip of 0.6 um in it, which keeps the 0.6 um of M5.f to the plates on both sides. X to T is 0.12 fF, nearly all of it within R, whose gate on T lies beside its drain on X.

8.4 OUT plates beside the X plates
----------------------------------

The first draw of the six columns gave 0.33 fF from X to OUT. Trial drawings, extracted with the sign-off's Magic script, put 0.14 fF of it on a C5 unit left of the lowest C1 row, whose OUT top plate faced two C1 bottom plates, and 0.10 fF on the C5 row 0.62 um below that C1 row. That slot is now empty, its C5 unit sits below the array, and the gap above the C5 row is 2.2 um, so X to OUT is 0.08 fF.

8.5 X to Y in the switch row
----------------------------

In the first redraw F's source bus on Y ran 1.2 um beside the X bus and gave 0.89 fF from X to Y, which fell to 0.56 fF with X's bus nearest the devices. The switch row now holds only F, SX and R, with the REF and VSS buses between X and Y, and X to Y is 0.40 fF. A trial drawing without R, extracted the same way, gave 0.04 fF, so the rest lies in R, whose drain on X sits in its own well on Y.

8.6 Gain centre and the T plates over the tail
----------------------------------------------

With the couplings above the gain read 39.83, 39.94 and 39.65 dB at tt, ss_cold and ff_hot, below the 40 dB that centres the 0.3 dB spread of the corners, and the PSRR fell from 70 dB on the schematic to 57.5 dB at ss_cold. The tail, its master's diode and the folding sinks lie under the T plates, and VBT (which follows VDD) and the VDD well gave 7.1 and 3.0 fF to T, which C4 carries to OUT. A first cure drew C3's units 9.21 um square, 2.9% above Cu, which put the gain at 39.96, 40.02 and 39.68 dB but left the PSRR alone. Grounded Metal4 now covers the tail, the bias row and the sinks under the T plates, joined to VSS through the Metal4 hop at y 41 and the VSS stack under C5. VBT and VDD now couple 1.0 and 0.95 fF into T, the PSRR reads 62.1 dB or more, and the 22 fF that the shield adds from T to VSS raises the gain by itself, so C3 is drawn from plain units again and the gain reads 39.93 to 40.21 dB. The array's pitch is fixed at 10.41 um, so a unit's side can change without moving the floorplan.

8.7 Gate buses on one net with its diffusion
--------------------------------------------

The tail block first left single Via1 cuts on MTM's drain (M2.d), because MTM's gate and drain are both VBT and the gate's bus took the drain's place in the row's table. R's gate and ST's drain on T did the same. A row now keeps its diffusion buses and its gate buses apart, each with its own level.

8.8 Gate pads of fingers of unequal width
-----------------------------------------

LVS first found OUT without LS's gate, because pads set 0.54 um above each finger left the pads of LS (0.5 um) and LSI (1 um) 0.1 um apart and merged their Metal2 buses. Every pad of a row now sits on one level above the row's tallest finger.

8.9 Wells, thick oxide and latch-up ties
----------------------------------------

The inner diffusions of RT keep only the PCell's Metal1 (0.16 by 0.3 um), under M1.d, and now carry a patch of their own. RT's row reached more than 20 um from a single VT tap (LU.a), so each of its two rows has a tap at each end. Between two groups of one row the well must keep 0.62 um from thick-oxide diffusion and ties (NW.d1, NW.f1), so such groups stand 1.3 um apart, and two thick-oxide blocks stand at least 0.86 um apart (TGO.e).

8.10 A riser met a hop between its ends
---------------------------------------

LVS once found part of OUT on a net of its own, because a riser ended on an OUT hop between the hop's ends, where no Via3 was drawn. Such meeting points are listed and get their Via3.

9. Noise at the column
======================

Figures in this section come from the noise, loop and model benches with the extracted core of the redrawn layout and every other block as a schematic (``signoff sim signoff/alcap.toml BENCH --corner C --samples 0``), or from the schematic of every block where the run adds ``--schematic``.

9.1 White noise folded by the sampler
-------------------------------------

Before C5 the loop crossed over at 229 to 254 kHz, with the T-network, C6 and the wires as the only load on OUT. OUT's white noise reached well above the 200 kHz clock, and the sampler folded it into the band. The noise bench's estimate at COL read 10.9 uVrms at tt and 12.5 uVrms at ff_hot against 7.4 and 8.5 uVrms at OUT, above the specification's 9 uVrms, and no row held it. C5, twelve MIM units (1.5 pF) from OUT to VSS in alcap_core, lowers the crossover to 40 to 42 kHz with a phase margin of 90 degrees (loop bench), and the row noise_col now holds the estimate at COL at every corner.

The table below gives the input-referred noise from 10 Hz to 10 kHz with C5, from the noise bench.

=========  ===============  ===============  ===============  ===============
Corner     OUT, schematic   COL, schematic   OUT, extracted   COL, extracted
=========  ===============  ===============  ===============  ===============
tt         7.40 uVrms       7.03 uVrms       7.43 uVrms       7.06 uVrms
ss_cold    6.89 uVrms       6.55 uVrms       6.94 uVrms       6.60 uVrms
ff_hot     8.45 uVrms       8.00 uVrms       8.44 uVrms       8.01 uVrms
=========  ===============  ===============  ===============  ===============

The estimate at COL lies below the noise at OUT, because the filter takes off the band's top above its 7.5 kHz corner and the aliases that remain are small.

9.2 Aliases spread evenly over the band
---------------------------------------

The first estimate at COL added OUT's power from 100 kHz to 10 MHz, spread evenly over 0 to 100 kHz, to OUT's own power in the band, and the model's estimate used the same rule. It left out the filter's roll-off inside the band and the hold, so with C5 it read above OUT itself: 7.62, 7.08 and 8.69 uVrms at tt, ss_cold and ff_hot from the density of the schematic noise bench, where the sum of the aliases through the filter gives 7.03, 6.55 and 8.00 uVrms. The noise bench now writes OUT's density from 10 Hz to 10 MHz, and its post script sums the aliases of that density through the filter and the hold and refers the result to the input by the gain to COL at 1 kHz (ALCAP Channel Model, section 2.4). Without its aliases the same sum gives 6.89, 6.42 and 7.85 uVrms, so with C5 the aliases add about 2% to the noise at COL.

9.3 Model bench on a schematic core
-----------------------------------

The model bench finds R and RT by their terminals in alcap_core, which only the extracted netlist holds flat. With ``--schematic`` they sit inside alcap_pseudores, and the bench stopped with "0 sg13_hv_pmos devices on x * y y in alcap_core". The netlist reader now expands every subcircuit of the same netlist that alcap_core instantiates, names the inner nets as the extraction does (xota_tail) and the devices by their path (xpr.xr), which the current probes of the channel deck use. A schematic has no extracted wires, so the couplings of X read 0 there, with a note, and an extracted core without wire capacitance stops the bench.

9.4 RT's first finger listed with T on its source
-------------------------------------------------

On the redrawn core the extraction lists RT's first finger with T on its source and RT1 on its drain, and the model bench, which looked for T on the drain, stopped with "0 sg13_hv_pmos devices on t vtg * vt". R and RT are now found with drain and source in either order.

9.5 Singular matrix between two rhigh segments
----------------------------------------------

At ff_hot the operating point of the extracted channel meets a singular matrix in its first Newton step, at the node between the two rhigh segments of the tail master's degeneration (net_37_72_86), and gmin stepping then converges. The noise bench runs through it, but the model bench took every singular matrix for a failed run and stopped at ff_hot. A singular matrix now stops a block run only where gmin or source stepping did not get past it, and the channel deck still checks the levels of X and OUT at its operating point.

9.6 Conductance of T at ff_hot
------------------------------

RT is sixteen of R's fingers in series at R's own VSG, so its channel alone conducts about a sixteenth of R. The pseudores testbench gives the ratio of R's conductance at mid-code to the whole DC conductance from T to VT as 10.7 at tt, 22.3 at ss_cold, 2.0 at ff_hot and 14.2 at ff and 0 C (``rt_ratio`` of the model bench), so RT is not ten times R at ff_hot. The fingers' p+ junctions sit in n-wells on VT, and at 70 C each conducts at zero bias about 2.3e-14 S (one hv_pmos of 0.3 by 2 um with drain and source joined gives 4.5e-14 S at ff and 70 C). The drain junction of the first finger ties T to VT directly, and the junctions of the inner nodes shunt the chain, so T's conductance is 8.9e-14 S against R's 1.8e-13 S. The reset switch's junction on T leaks 0.46 fA at ff_hot (model bench), which moves T about 5 mV from VT through that conductance. T's pole still lies at 0.013 Hz, 0.008 of the model's high-pass corner, so the gain curve shows no step near the corner, and RT's share of the noise is 0.16 uVrms. The ratio is printed with ``t_pole_ratio`` and is not held by a row.
