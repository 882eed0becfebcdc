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
| alcap_pseudores | R and RT (HV PMOS), level-shift follower LS, reset switches on X and T, fast-settle device across R with its dummy |
| alcap_core | OTA, C1 to C4 as 21 unit MIM capacitors of 125 fF, alcap_pseudores, OUT reset switch |
| alcap_tune | replica HV PMOS chain and 3-bit code that set VT |
| alcap_bias | cascoded mirror from IBIAS, cascode gates, VOREF, VSHIFT and VFAST |
| alcap_nonoverlap | CLK to phase 1, early phase 1, phase 2 and their complements |
| alcap_lpf | switches S1 to S4, C6 (5 units) and C7 (19 units) |
| alcap_buffer | PMOS follower with its well on its source, PMOS current source, select switches |
| alcap_channel | top level that joins the blocks |

alcap_ctrl, the tune register and reset sequencer, is SystemVerilog in `rtl/alcap_ctrl.sv` and is described in `doc/alcap_ctrl.rst`.

## Results

The table below gives the figures of the channel at the three corners (tt at 1.2 V and 27 C, ss_cold at 1.14 V and 0 C, ff_hot at 1.26 V and 70 C), each from `signoff sim signoff/alcap.toml BENCH --corner C --samples 0` with the extracted alcap_core and every other block as its schematic. The mismatch rows are given in section 9.2 of the [ALCAP Datasheet](doc/datasheet.rst). `signoff/pending` lists every row that is not met yet.

| Row | Bench | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| gain | ac | 39.64 dB | 39.76 dB | 39.47 dB | 39 to 41 dB |
| hp_corner | ac | 1.03 Hz | 0.79 Hz | 1.20 Hz | 0.3 to 50 Hz |
| noise | noise | 7.39 uVrms | 6.90 uVrms | 8.73 uVrms | 9 uVrms |
| psrr | psrr | 72.3 dB | 66.4 dB | 74.9 dB | 50 dB |
| phase_margin | loop | 82.6 deg | 85.0 deg | 81.4 deg | 60 deg |
| lp_corner | lpf | 7566 Hz | 7557 Hz | 7561 Hz | 7125 to 7875 Hz |
| thd | thd | 0.123% | 0.527% | 0.227% | 1% |
| function | channel | 39.52 dB | 39.62 dB | 39.32 dB | 37 to 41 dB |
| supply_current | channel | 13.58 uA | | | 14 uA at tt |
| settle_step | settle | 0.90 mV | 0.53 mV | 0.85 mV | 10 mV |
| settle_window | settle | 57.9 mV | 7.8 mV | 40.6 mV | 0 mV inside |
| settle_t_offset | settle | 2.4 mV | 2.0 mV | 2.2 mV | 5 mV |
| cap_ratio | caps | 14.2 | | | 17 |
| model_noise | model | 3.7% | 3.2% | 1.7% | 15% |
| settled_shift | model | 4.19 mV | 5.99 mV | 2.33 mV | 20 mV |
| fast_decay | model | 0.22 ms | 0.21 ms | 0.26 ms | 5 ms |

The model rows come from `signoff sim signoff/alcap.toml model --corner C --samples 0` on the extracted core. The model bench simulates each block alone at the corner and compares the model's noise with the channel's `.noise` (7.39, 6.90 and 8.73 uVrms), in about 25 s a corner.

The settle rows come from the channel with the extracted core, whose RST, FAST and tune code are driven by the RTL of alcap_ctrl, run in Icarus through ngspice's d_cosim (alcap_ctrl Controller, section 7.2). RST is held for 2 ms (400 clock cycles) after power-up, after the electrode step and after a code load.

alcap_ctrl meets its logic rows with no failed check against its reference and no unknown output after reset (`signoff sim signoff/alcap.toml logic --corner tt --samples 0`, RTL). Its routed layout from the OpenROAD flow has 499.6 ns of setup slack, 0.090 ns of hold slack and no routing violation over the slow and fast corners (`signoff sim signoff/alcap.toml flow --corner tt --samples 0`).

The drawn core (`layout/alcap_core.py`, 90.5 by 251 um) passes DRC and LVS in `signoff/alcap_core.toml`. Its extracted capacitance from X to OUT is 0.21 fF and from X to Y 0.50 fF. With only alcap_core extracted, the noise row reads 6.90 to 8.73 uVrms over the corners (`signoff run signoff/alcap_core.toml`). A whole `.ci/run` took 11.6 minutes on 8 cores.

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

`.ci/run` installs what the flow uses, calls `make test` and prints `signoff/pending`.

## Documents

- [ALCAP Datasheet](doc/datasheet.rst) gives the channel's pins, characteristics over the corners, typical curves, modes, layout and verification status.
- `doc/design_review.rst` keeps the findings of the design review with the run or test that covers each.
- `doc/alcap_ctrl.rst` describes the controller, its sequence and its results.
- `doc/design_notes.rst` records each design failure with its cause and fix.
- `doc/model.rst` gives the channel model's equations, its parameters at each corner and its agreement with the transistors.
