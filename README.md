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
| alcap_pseudores | R and RT (HV PMOS), level-shift follower LS, reset switches on X and T |
| alcap_core | OTA, C1 to C4 as 21 unit MIM capacitors of 125 fF, alcap_pseudores, OUT reset switch |
| alcap_tune | replica HV PMOS chain and 3-bit code that set VT |
| alcap_bias | cascoded mirror from IBIAS, cascode gates, VOREF and VSHIFT |
| alcap_nonoverlap | CLK to phase 1, early phase 1, phase 2 and their complements |
| alcap_lpf | switches S1 to S4, C6 (5 units) and C7 (19 units) |
| alcap_buffer | PMOS follower with its well on its source, PMOS current source, select switches |
| alcap_channel | top level that joins the blocks |

## Results

The table below gives the figures of the channel schematic at the typical corner (tt, 1.2 V, 27 C), each from `signoff sim signoff/alcap.toml BENCH --corner tt --samples 0`. `signoff/pending` lists every row that is not met yet.

| Row | Bench | Figure at tt | Limit |
|---|---|---|---|
| gain | ac | 40.44 dB | 39 to 41 dB |
| hp_corner | ac | 2.38 Hz | 0.3 to 50 Hz |
| noise | noise | 11.24 uVrms | 9 uVrms |
| psrr | psrr | 54.4 dB | 50 dB |
| phase_margin | loop | 97.8 deg | 60 deg |
| cap_ratio | caps | 14.2 | 17 |
| lp_corner | lpf | 7284 Hz | 7125 to 7875 Hz |
| thd | thd | 0.088% | 1% |
| function_typical | channel | 40.31 dB | 37 to 41 dB |
| supply_current | channel | 14.84 uA | 14 uA |

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machine (`signoff help`). It runs every bench of `signoff/alcap.toml` at the typical, slow-cold and fast-hot corners and over fixed-seed mismatch samples, and judges each figure against the locked rows of the specification in `signoff/alcap.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Use

The flow needs ngspice, the IHP SG13G2 PDK under `$PDK_ROOT`, `signoff`, Python 3 and make. Two commands do the whole set-up on a fresh machine.

| Command | Action |
|---|---|
| `make run` | simulates the channel at tt with the clock running and prints its results |
| `make test` | runs pytest, then `signoff run` on every configuration in `signoff/` |
| `make tables` | regenerates the gm/ID and gate-current tables under `tables/` |

`.ci/run` installs what the flow uses, calls `make test` and prints `signoff/pending`.

## Documents

- `doc/design_review.rst` keeps the findings of the design review with the run or test that covers each.
- `doc/design_notes.rst` records each design failure with its cause and fix.
