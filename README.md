# ALCAP

ALCAP is the recording front end of one site of an active microelectrode array for brain-slice recording, on IHP SG13G2 at 1.2 V. The electrode couples through C1 into the inverting input X of a folded-cascode OTA with an HV PMOS input pair. A capacitive T-network from OUT back to X sets a gain of 40 dB while every capacitor ratio stays at or below 17:1, and C5 loads OUT so that the loop crosses over well below the sampler's clock. An HV PMOS pseudo-resistor R, with its gate on the T-network's middle node T, closes the DC loop through a level-shift follower and sets a tunable high-pass corner. RT holds T at VT through sixteen fingers of R's size with their gates on VTG. A switched-capacitor low-pass at 200 kHz samples OUT, sets the 7.5 kHz corner and re-references the level, and a PMOS source follower drives the 2 pF column.

```
 VSRC -- electrode model -- ELEC --||C1--+-- X ---(-)
                                         |          OTA >----+--- OUT --S1--+--S2-- F --> follower --> COL (2 pF)
                           REF ----------|---------(+)       |              C6          C7
                                         |                   +--C5 to VSS   |
                                         +--C2--T--C4--------+   VOREF--S3--+--S4--VSHIFT
                                         |      C3 to VSS    |
                                         |      RT to VT     |
                                         +----R----Y <--LS---+
```

## Blocks

Each block is one SPICE subcircuit under `cells/`.

| Cell | Contents |
|---|---|
| alcap_ota | HV PMOS input pair, degenerated NMOS folding sinks, NMOS cascodes, cascoded PMOS mirror |
| alcap_pseudores | R, RT as sixteen HV PMOS fingers in series with their gates on VTG, level-shift follower LS, reset switches on X and T, fast-settle device across R with its dummy in two halves, FAST gate drivers with HV NMOS pull-downs |
| alcap_core | OTA, alcap_pseudores, 36 unit MIM capacitors of 125 fF (C1 12, C2 4 as two series pairs on the floating node XT, C3 7, C4 1, C5 12 from OUT to VSS), OUT reset transmission gate with its inverter for RSTB |
| alcap_tune | replica HV PMOS chain and 3-bit code that set VT, and a second copy of the chain, with its follower's gate on VT, that sets VTG = VT + (VT - REF) |
| alcap_bias | cascoded mirror from IBIAS, cascode gates (VBNC from an HV diode of 20 by 4 um in four fingers), VOREF, VSHIFT and VFAST |
| alcap_nonoverlap | CLK to phase 1, early phase 1, phase 2 and their complements |
| alcap_lpf | switches S1 to S4, C6 (7 units) and C7 (24 units) |
| alcap_buffer | PMOS follower with its well on its source, PMOS current source, select switches |
| alcap_channel | top level that joins the blocks |

alcap_ctrl, the tune register and reset sequencer, is SystemVerilog in `rtl/alcap_ctrl.sv` and is described in [alcap_ctrl Controller](doc/alcap_ctrl.rst).

## Results

The table below gives the figures of the channel at the three corners (tt at 1.2 V and 27 C, ss_cold at 1.14 V and 0 C, ff_hot at 1.26 V and 70 C). They come from `signoff run signoff/alcap.toml` on commit 08746e1, in which alcap_core is the extracted layout and every other block is its schematic. The area row comes from `signoff run signoff/alcap_core.toml` in the sign-off run that `.ci/run` made on a clean clone of commit 54828ad, and alcap_core has not changed since. `signoff/pending` lists every row that is not met yet.

| Row | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| gain | ac | 40.18 dB | 40.21 dB | 39.93 dB | 39 to 41 dB |
| hp_corner | ac | 1.20 Hz | 0.86 Hz | 1.94 Hz | 0.3 to 50 Hz |
| noise | noise | 7.44 uVrms | 6.94 uVrms | 8.46 uVrms | 9 uVrms (stretch 6 uVrms, missed) |
| noise_col | noise | 7.11 uVrms | 6.64 uVrms | 8.07 uVrms | 9 uVrms |
| psrr | psrr | 63.8 dB | 62.1 dB | 64.6 dB | 50 dB |
| phase_margin | loop | 90.6 deg | 90.9 deg | 91.8 deg | 60 deg |
| lp_corner | lpf | 7595 Hz | 7588 Hz | 7532 Hz | 7125 to 7875 Hz |
| thd | thd | 0.252% | 0.258% | 0.440% | 1% |
| nmos_cascode_headroom | thd | 61.2 mV | 96.3 mV | 35.2 mV | 0 mV at least |
| pmos_cascode_headroom | thd | 217.3 mV | 115.6 mV | 319.4 mV | 0 mV at least |
| function | channel | 40.10 dB | 40.11 dB | 39.83 dB | 37 to 41 dB |
| supply_current | channel | 11.35 uA | | | 14 uA at tt |
| settle_step | settle | 7.48 mV | 6.90 mV | 5.97 mV | 10 mV |
| settle_window | settle | 57.9 mV | 7.8 mV | 40.7 mV | 0 mV inside |
| settle_t_offset | settle | 1.26 mV | 1.11 mV | 1.53 mV | 5 mV |
| cap_ratio | caps | 13.5 | | | 17 |
| model_noise | model | 3.2% | 2.6% | 3.8% | 15% |
| noise_col_error | model | 2.7% | 2.2% | 3.2% | 15% |
| settled_shift | model | 5.99 mV | 7.52 mV | 0.26 mV | 20 mV |
| fast_decay | model | 0.21 ms | 0.20 ms | 0.21 ms | 5 ms |
| leakage | model | 0.17 | 0.08 | 0.56 | 1 |
| x_vdd_coupling | model | 0.16 fF | | | 1 fF |
| core_area | lvs, alcap_core | 6,342 um² | | | 6,400 um² (stretch 2,500 um², missed) |

The capacitor ratio and the extracted coupling read the same at every corner. The mismatch rows are run with fixed seeds, and the same run gives the results below.

| Row | Samples | Result | Limit |
|---|---|---|---|
| gain_sigma | 30 at tt | 0.14% | 1% |
| hp_corner_mismatch | 10 at tt | 0.87 to 1.28 Hz | 0.3 to 50 Hz |
| psrr_mismatch | 10 at tt | 63.3 to 64.2 dB | 50 dB |
| settle_step_mismatch | 10 at tt | 7.22 to 7.65 mV | 10 mV |
| settle_window_mismatch | 10 at tt | 54.7 to 63.6 mV | 0 mV inside |
| settle_t_offset_mismatch | 10 at tt | 0.41 to 4.34 mV | 5 mV |
| settle_step_mismatch_cold | 10 at ss_cold | 6.67 to 7.07 mV | 10 mV |
| settle_window_mismatch_cold | 10 at ss_cold | 4.62 to 13.44 mV | 0 mV inside |
| settle_t_offset_mismatch_cold | 10 at ss_cold | 0.61 to 4.35 mV | 5 mV |

At ff, 70 C and a 1.14 V supply the same run gives 39.92 dB of gain, 64.1 dB of PSRR and 91.9 deg of phase margin (rows gain_ff_low_supply, psrr_ff_low_supply and phase_margin_ff_low_supply). At ff and 0 C the largest DC current into a device on X or T is 0.064 of UT/(5R) (row leakage_ff_cold), where the review's rule holds every such device below 1. The low-pass corner reads 7264 and 7271 Hz at ss and 70 C with wcs passives at 1.14 and 1.26 V (row lp_corner_ss_hot), where the amplifier's closed-loop pole is near its lowest, and 7778 Hz at ff, 0 C and 1.14 V with bcs passives (row lp_corner_ff_cold), where that pole is highest. At ff and 70 C with wcs passives, where the pole is lowest, it reads 7234 and 7246 Hz at 1.14 and 1.26 V in the crossing runs ([ALCAP Crossing Runs](doc/crossings.rst)).

The model bench simulates each block alone at the corner and compares the model's noise with the channel's `.noise` of the noise row, in 36 to 42 s a corner in this run. It also reads the DC current into each device on X and T (row leakage) and sums the aliases of OUT's density through the 200 kHz sampler, the filter and the hold into the noise at COL, for the model and for the channel's `.noise` alike (row noise_col_error). The noise bench gives its own estimate at COL the same way (row noise_col). Both are estimates from `.noise`, because ngspice has no periodic noise analysis. C5 lowers the loop's crossover to 36 to 38 kHz (loop bench), so little of OUT's white noise is left above 100 kHz to fold into the band, and the estimate at COL lies below the noise at OUT.

The settle rows come from the channel with the extracted core, whose RST, FAST and tune code are driven by the RTL of alcap_ctrl, run in Icarus through ngspice's d_cosim ([alcap_ctrl Controller](doc/alcap_ctrl.rst), section 7.2). RST is held for 5 ms (1000 clock cycles) and FAST for a further 20 ms (4000 cycles) after power-up, after the electrode step and after a code load. FAST's dummy is drawn as two halves in series, whose inner node shares its charge with X at the release, and OUT rises by the release step there. The OUT reset is a transmission gate, so the settle rows also hold over 10 mismatch samples at ss_cold, where a single NMOS had no overdrive.

In the sign-off run alcap_ctrl meets its logic rows with no failed check against its reference and no unknown output after reset (RTL). Its routed layout from the OpenROAD flow has 499.6 ns of setup slack, 0.101 ns of hold slack and no routing violation over the slow and fast corners.

The drawn core (`layout/alcap_core.py`) measures 79.6 by 79.7 um with its 36 MIM units over the OTA. It passes DRC, LVS and extraction in `signoff run signoff/alcap_core.toml`, which meets the core_area row and misses the stretch of 2,500 um². That configuration ends SIGNOFF OPEN, because signoff fails its row core_noise while the blocks other than the core have no layout. Its item core_noise/schematic simulates the extracted core and reads the noise row above. The model bench reads the extracted wire couplings of X as 0.12 fF to T, 0.08 fF to OUT and 0.40 fF to Y, and its coupling to VDD is the row x_vdd_coupling.

![alcap_core layout](doc/alcap_core_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`). It runs every bench of `signoff/alcap.toml` at the typical, slow-cold and fast-hot corners and over fixed-seed mismatch samples, and judges each figure against the locked rows of the specification in `signoff/alcap.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Use

The flow needs ngspice with its XSPICE code models, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, `signoff`, Python 3 and make. The controller also needs Verilator, Yosys, OpenROAD, KLayout and the OpenROAD flow scripts under `$FLOW_HOME`. Two commands do the whole set-up on a fresh machine.

| Command | Action |
|---|---|
| `make run` | draws alcap_core, then simulates the channel at tt with the clock running and prints its results |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/` |
| `make tables` | regenerates the gm/ID and gate-current tables under `tables/` |
| `make layout` | draws alcap_core into `build/gds/alcap_core.gds` |
| `make logic` | runs the Verilator bench and the Icarus reset test of alcap_ctrl |
| `make flow` | runs the OpenROAD flow on alcap_ctrl and prints its slack and routing figures |
| `make crossings` | runs the shortest benches at the crossings of the supply and temperature ranges, and the lpf bench at the corners of its rows, outside CI |
| `make records` | runs the model's sweeps at tt, ss_cold and ff_hot into `doc/records/`, outside CI |
| `make plots` | runs the benches behind the datasheet's curves and draws them, with the model's records, into `doc/plots/` |

`.ci/run` installs what the flow uses, calls `make test` and prints `signoff/pending`. A whole `.ci/run` of commit 54828ad on a clean clone with an empty HOME took 32 minutes of wall time on 8 cores while other runs shared the machine, of which the benches of `signoff/alcap.toml` took 1,762 s.

## Documents

- [ALCAP Datasheet](doc/datasheet.rst) gives the channel's pins, characteristics over the corners, typical curves, modes, layout and verification status.
- [ALCAP Design Review of the Plan](doc/design_review.rst) keeps the findings of the design review with the run or test that covers each.
- [alcap_ctrl Controller](doc/alcap_ctrl.rst) describes the controller, its sequence and its results.
- [ALCAP Design Notes](doc/design_notes.rst) records each design failure with its cause and fix.
- [ALCAP Channel Model](doc/model.rst) gives the channel model's equations, its parameters at each corner and its agreement with the transistors.
- [ALCAP Crossing Runs](doc/crossings.rst) gives the short benches at the crossings of the supply and temperature ranges.
