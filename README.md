# ALCAP

ALCAP is the recording front end of one site of an active microelectrode array for brain-slice recording, on IHP SG13G2 at 1.2 V. The electrode couples through C1 into the inverting input X of a folded-cascode OTA with an HV PMOS input pair. A capacitive T-network from OUT back to X sets a gain of 40 dB while every capacitor ratio stays at or below 17:1. An HV PMOS pseudo-resistor R, with its gate on the T-network's middle node T, closes the DC loop through a level-shift follower and sets a tunable high-pass corner. A switched-capacitor low-pass at 200 kHz samples OUT, sets the 7.5 kHz corner and re-references the level, and a PMOS source follower drives the 2 pF column.

```
 VSRC -- electrode model -- ELEC --||C1--+-- X ---(-)
                                         |          OTA >----+--- OUT --S1--+--S2-- F --> follower --> COL (2 pF)
                           REF ----------|---------(+)       |              C6          C7
                                         +--C2--T--C4--------+   VOREF--S3--+--S4--VSHIFT
                                         |      C3 to VSS    |
                                         |      RT to VT     |
                                         +----R----Y <--LS---+
```

## Blocks

Each block is one SPICE subcircuit under `cells/`.

| Cell | Contents |
|---|---|
| alcap_ota | HV PMOS input pair, degenerated NMOS folding sinks, HV NMOS cascodes, cascoded PMOS mirror |
| alcap_pseudores | R and RT (HV PMOS), level-shift follower LS, reset switches on X and T, fast-settle device across R with its dummy in two halves |
| alcap_core | OTA, C1 to C4 as 21 unit MIM capacitors of 125 fF, alcap_pseudores, OUT reset switch |
| alcap_tune | replica HV PMOS chain and 3-bit code that set VT |
| alcap_bias | cascoded mirror from IBIAS, cascode gates, VOREF, VSHIFT and VFAST |
| alcap_nonoverlap | CLK to phase 1, early phase 1, phase 2 and their complements |
| alcap_lpf | switches S1 to S4, C6 (5 units) and C7 (19 units) |
| alcap_buffer | PMOS follower with its well on its source, PMOS current source, select switches |
| alcap_channel | top level that joins the blocks |

alcap_ctrl, the tune register and reset sequencer, is SystemVerilog in `rtl/alcap_ctrl.sv` and is described in `doc/alcap_ctrl.rst`.

## Results

The table below gives the figures of the channel at the three corners (tt at 1.2 V and 27 C, ss_cold at 1.14 V and 0 C, ff_hot at 1.26 V and 70 C) from the sign-off run that `.ci/run` makes on a clean clone (`signoff run signoff/alcap.toml`), with the extracted alcap_core and every other block as its schematic. The mismatch rows are given in section 9.2 of the [ALCAP Datasheet](doc/datasheet.rst). `signoff/pending` lists every row that is not met yet.

| Row | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| gain | ac | 39.64 dB | 39.76 dB | 39.45 dB | 39 to 41 dB |
| hp_corner | ac | 1.01 Hz | 0.81 Hz | 0.96 Hz | 0.3 to 50 Hz |
| noise | noise | 7.37 uVrms | 6.89 uVrms | 8.52 uVrms | 9 uVrms |
| psrr | psrr | 72.2 dB | 66.4 dB | 74.8 dB | 50 dB |
| phase_margin | loop | 82.7 deg | 85.0 deg | 81.4 deg | 60 deg |
| lp_corner | lpf | 7567 Hz | 7540 Hz | 7585 Hz | 7125 to 7875 Hz |
| thd | thd | 0.129% | 0.114% | 0.204% | 1% |
| function | channel | 39.54 dB | 39.65 dB | 39.32 dB | 37 to 41 dB |
| supply_current | channel | 11.12 uA | | | 14 uA at tt |
| settle_step | settle | 5.50 mV | 5.03 mV | 6.56 mV | 10 mV |
| settle_window | settle | 57.9 mV | 7.8 mV | 40.6 mV | 0 mV inside |
| settle_t_offset | settle | 1.85 mV | 1.66 mV | 1.85 mV | 5 mV |
| cap_ratio | caps | 14.2 | | | 17 |
| model_noise | model | 4.0% | 3.3% | 4.3% | 15% |
| settled_shift | model | 4.87 mV | 6.31 mV | 0.17 mV | 20 mV |
| fast_decay | model | 0.22 ms | 0.21 ms | 0.26 ms | 5 ms |
| leakage | model | 0.17 | 0.08 | 0.56 | 1 |

At ff, 70 C and a 1.14 V supply the same run gives 39.45 dB of gain, 72.3 dB of PSRR and 81.6 deg of phase margin (rows gain_ff_low_supply, psrr_ff_low_supply and phase_margin_ff_low_supply). At ff and 0 C the largest DC current into a device on X or T is 0.065 of UT/(5R) (row leakage_ff_cold), where the review's rule holds every such device below 1.

The model bench simulates each block alone at the corner and compares the model's noise with the channel's `.noise` (7.37, 6.89 and 8.52 uVrms), in 30 to 43 s a corner. It also reads the DC current into each device on X and T (row leakage), sums the aliases of OUT's density through the 200 kHz sampler into the noise at COL against the same sum of the channel's `.noise` (row noise_col_error), and prints the extracted couplings of X (row x_vdd_coupling). The noise bench gives its own estimate at COL the same way (row noise_col). Both are estimates from `.noise`, since ngspice has no periodic noise analysis, and section 9 of the [ALCAP Design Notes](doc/design_notes.rst) gives their first figures.

The settle rows come from the channel with the extracted core, whose RST, FAST and tune code are driven by the RTL of alcap_ctrl, run in Icarus through ngspice's d_cosim (alcap_ctrl Controller, section 7.2). RST is held for 5 ms (1000 clock cycles) and FAST for a further 20 ms (4000 cycles) after power-up, after the electrode step and after a code load. FAST's dummy is drawn as two halves in series, whose inner node shares its charge with X at the release, and OUT steps by 5.0 to 6.6 mV there.

In the sign-off run alcap_ctrl meets its logic rows with no failed check against its reference and no unknown output after reset (RTL). Its routed layout from the OpenROAD flow has 499.6 ns of setup slack, 0.101 ns of hold slack and no routing violation over the slow and fast corners.

The drawn core (`layout/alcap_core.py`, 91.8 by 251.0 um) passes DRC and LVS in `signoff run signoff/alcap_core.toml`, where its noise row reads 6.89 to 8.52 uVrms over the corners. Its extracted capacitance from X to OUT is 0.21 fF and from X to Y 0.50 fF.

![alcap_core layout](doc/alcap_core_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`). It runs every bench of `signoff/alcap.toml` at the typical, slow-cold and fast-hot corners and over fixed-seed mismatch samples, and judges each figure against the locked rows of the specification in `signoff/alcap.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Use

The flow needs ngspice with its XSPICE code models, Icarus Verilog, the IHP SG13G2 PDK under `$PDK_ROOT`, `signoff`, Python 3 and make. The controller also needs Verilator, Yosys, OpenROAD, KLayout and the OpenROAD flow scripts under `$FLOW_HOME`. Two commands do the whole set-up on a fresh machine.

| Command | Action |
|---|---|
| `make run` | simulates the channel at tt with the clock running and prints its results |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/` |
| `make tables` | regenerates the gm/ID and gate-current tables under `tables/` |
| `make layout` | draws alcap_core into `build/gds/alcap_core.gds` |
| `make logic` | runs the Verilator bench and the Icarus reset test of alcap_ctrl |
| `make flow` | runs the OpenROAD flow on alcap_ctrl and prints its slack and routing figures |
| `make crossings` | runs the shortest benches at the crossings of the supply and temperature ranges, outside CI |
| `make records` | runs the model's sweeps at tt, ss_cold and ff_hot into `doc/records/`, outside CI |
| `make plots` | runs the benches behind the datasheet's curves and draws them, with the model's records, into `doc/plots/` |

`.ci/run` installs what the flow uses, calls `make test` and prints `signoff/pending`. A whole `.ci/run` on a clean clone with an empty HOME took 17.9 minutes of wall time on 8 cores, most of it in the clocked transient benches and the mismatch samples.

## Documents

- [ALCAP Datasheet](doc/datasheet.rst) gives the channel's pins, characteristics over the corners, typical curves, modes, layout and verification status.
- `doc/design_review.rst` keeps the findings of the design review with the run or test that covers each.
- `doc/alcap_ctrl.rst` describes the controller, its sequence and its results.
- `doc/design_notes.rst` records each design failure with its cause and fix.
- `doc/model.rst` gives the channel model's equations, its parameters at each corner and its agreement with the transistors.
