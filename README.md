# allband

allband is a 50 MHz to 1.2 GHz low-noise amplifier IP for the 75 ohm receive front end of a coax home-network and cable-modem chip, in SKY130 at 1.8 V. It is a noise-canceling, gm-boosted common-gate LNA with gain reuse, after Karami et al., *A 0.1–20.1-GHz Wideband Noise-Canceling gm-Boosted CMOS LNA With Gain-Reuse* (IEEE Transactions on Microwave Theory and Techniques, 2023), Section II. A current-reuse inverter senses the input node A and drives, through the series-peaking inductor L2, the gate of the common-gate device M1 (the gm boost) and the common-source half of the output combiner. The cascoded common-gate stage, loaded by R1 and the shunt-peaking spirals L1 at its supply end, drives the source follower of the combiner, so the two signal paths add at the output while M1's channel noise cancels. A static MODE pin selects high gain (HG) or high linearity (LG), which halves both the common-gate load and the combiner's common-source width. Every bias current is mirrored from the 100 uA reference.

```
 RFIN ─┤C_IN 104p├─ A ──┬─────────── M1 ── M2 ── B ──┬── R1 600 ── P ── L1 2 x ind_05_220 ── VDD
                        │         gate ▲     ▲ VCAS   │    (LG: R1b, S1 to VDD)
                        ├─ R_A ─ VSS   │ C_G1, VG1    ▼
                        ├─ R_AU ─ VDD  │
                        └┤5p,5p├─ M3/M4 ─ X ─ L2 2n ─ C ─┤C_G5├─► M5a, M5b (VB5, S2) ─┐
                             (RL 158 ohm to AC ground at X; RD 186 ohm across L2)    ├─ OUT ─┤C_OUT 90p├─ RFOUT
 IREF ─► bias: replicas of M1 + R_A/R_AU, M2, M3, M5 ─► VG1, VCAS, VB5, VBN  M6 (gate B)┘        75 ohm || 0.3 pF
 MODE (weak pull-down) ─► S1, S4, S3 ; MODE_B ─► S2
```

## 1. Results

The table gives every row of the specification. Each figure names its run:

- run E4: `.ci/run`, which runs `make test`, on commit f869c36 in a clean clone. It draws the core (`make gds`), runs the measurement tests and `signoff run` on both configurations. The rows of `signoff/allband.toml` run on the extracted core (Magic's capacitance extraction of the drawn `allband_core`, with the isolated p-wells' sidewall junctions beside it and no wire-load estimate), and the model on the blocks extracted alone.
- run V3: `make views` on commit e789193, the same benches at the five corners on the schematic with its wire-load estimate, and again on the extracted core (`doc/views.rst`). The record says "with uncommitted changes": they were to this file and to the record tools, not to a circuit or a bench.

| Row | Limit | Schematic, tt (run V3) | Schematic, worst corner (run V3) | Extracted, tt (run E4) | Extracted, worst corner (run E4) | Status |
|---|---|---|---|---|---|---|
| S11, 50 MHz to 1.2 GHz, HG | at most -9 dB | -11.54 dB | -10.73 dB (ff_cold) | -10.99 dB | -10.12 dB (ff_hot) | met |
| S11, 50 MHz to 1.2 GHz, LG | at most -9 dB | -10.98 dB | -10.68 dB (ss_hot) | -10.80 dB | -9.98 dB (ff_hot) | met |
| Lowest HG S21 in the band | at least 12 dB | 17.93 dB | 15.80 dB (ff_hot) | 17.41 dB | 15.73 dB (ff_hot) | met |
| Gain step at 500 MHz | 4 to 7 dB | 5.82 dB | 5.58 to 5.90 dB | 5.70 to 5.75 dB (20 mismatch samples) | 5.45 to 5.86 dB (run V3, no mismatch) | met |
| HG average noise figure | at most 4.5 dB | 3.46 dB | 4.28 dB (ff_hot) | 3.53 dB | 4.37 dB (ff_hot) | met |
| LG compression, -40 to -20 dBm, 500 MHz | -1 to 1 dB | 0.41 dB | 0.60 dB (ss_hot) | 0.40 dB | 0.60 dB (ss_hot) | met |
| Edwards-Sinsky mu, 10 MHz to 10 GHz, HG | above 1 | 1.108 | 1.062 (ff_cold) | 1.114 | 1.067 (ff_cold) | met |
| Edwards-Sinsky mu, 10 MHz to 10 GHz, LG | above 1 | 1.107 | 1.063 (ff_cold) | 1.108 | 1.068 (ff_cold) | met |
| Supply power, HG / LG (tt only) | at most 20 mW | 18.43 mW (HG) | | 18.43 / 19.04 mW | | met |
| Transient HG gain at 500 MHz, -40 dBm | at least 12 dB | 18.17 dB | 16.03 dB (ff_hot) | 17.95 dB | 15.85 dB (ff_hot) | met |
| Transient HG gain, drawn core alone (`signoff/allband_core.toml`: tt, ss_cold, ff_hot) | at least 12 dB | | | 17.95 dB | 15.85 dB (ff_hot) | met; SIGNOFF PASS |
| Start-up to 1 % of supply current | at most 10 us | 3.71 us | 4.63 us (ss_cold) | 3.84 us | 4.80 us (ss_cold) | met |
| Output ripple after a kick, no input | at most 1 mV | 0.001 mV | 0.002 mV (ss_hot) | 0.0011 mV | 0.0017 mV (ss_hot) | met |
| Model against transistors, HG average NF | at most 0.5 dB | | | 0.002 dB | 0.002 dB (ss_hot) | met |
| Model's own HG average NF (project row) | at most 4.5 dB | | | 3.52 dB (model) | 4.37 dB (model, ff_hot) | met |
| Stretch: average NF at tt, extracted | at most 3.3 dB | 3.46 dB | | 3.53 dB | | **missed** (stretch row, gates nothing) |
| Stretch: cancellation benefit to NF | at least 1 dB | 1.88 dB | 1.58 dB (ff_cold) | 2.10 dB | 1.73 dB (ff_cold) | met |

The drawn core is clean in Magic's full DRC rules and the kit's KLayout deck, matches its schematic in LVS (131 devices, 10 ports), and measures 605.9 x 391.6 um (0.237 mm2); its planted layout fault, S2's gate via left out, is caught by LVS (run E4). Both configurations end in `SIGNOFF PASS` in run E4: every binding row is met on the extracted core at all five corners, and both planted circuit faults are caught. R1b's length with its digits swapped is caught by the gain step (7.43 to 7.53 dB), and L2's loss typed 157 ohm for 1.57 ohm by the model's own noise figure (4.57 dB at ff_hot). The clean clone has no `../shared/lock` beside it, so its lock check is N/A there; in the working checkout the lock check compares the limits.

The model (`doc/model.rst`) composes the amplifier from node equations over frequency, each block's terms taken from ngspice runs of that block alone, extracted, at the same corner. Its average noise figure agrees with the extracted transistors' within 0.002 dB at every corner (run E4). Its lowest two-tone IIP3 across the band, tones 1 MHz apart, is -6.5 dBm in HG and -6.0 dBm in LG at tt, and -7.8 and -7.5 dBm at ss_hot (run E4). One two-tone transient of the extracted core at 500 MHz, tt, gives -6.97 dBm in HG and -5.95 dBm in LG against the model's -6.20 and -5.87 dBm, within the 1 dB that the model is held to (`doc/two_tone.rst`, `make two-tone` on commit e789193). With the band from 54 MHz to 1.2 GHz loaded with 191 carriers of 6 MHz channels at +15 dBmV each (-10.9 dBm in all), the top of the DOCSIS 3.0 per-channel range, the worst channel's composite products are -14.7 dBc (second order) and -6.5 dBc (third order) in HG at tt. That load puts about 9 dB more power into the IP than the -20 dBm at which LG compresses by 0.4 dB at tt, so these figures lie beyond the weak distortion that the model's series assumes, and they say that a plant at that level must be attenuated ahead of the IP. The datasheet (`doc/datasheet.rst`) gives a table for each mode, the main curves and the views.

With MODE left open, HG S21 at 500 MHz differs from that with MODE at 0 V by 0.0003 dB or less at every corner on the extracted core (run E4, `s21_open_error_db` in each sparam run.log), so the pull-down selects HG. mu' (seen from the output) is 1.067 or more at every corner on the extracted core (run V3), and 1.0636 or more with 60 fF more on each of X and C for L2's leads (finding 10 of `doc/design_review.rst`; `signoff sim signoff/allband.toml stability_loaded` at the five corners on commit 7ad25b1). Design tables behind these figures are in `doc/` (datasheet, model, layout, schematic against extracted, RF net capacitance, corners, operating point, noise breakdown, mismatch, crossings, two-tone check, bench run times, design review and design failure notes).

![allband_core as drawn](doc/layout.png)

The drawn core, all layers (`make layout-png`). C_IN fills the upper left, with the decoupling below it; the CG stage, the inverter below it and the combiner sit in the middle and at the top right; C_OUT fills the right, with the bias generator along the bottom edge. `doc/layout.rst` gives the floorplan, the matching, the checks and the tables of extracted capacitance and of schematic against extracted figures.

Only a run whose last line is `SIGNOFF PASS` is signed off. Both configurations end in `SIGNOFF PASS` in run E4. The stretch noise figure and the rows of `signoff/pending` (section 6) stay open beside that verdict.

## 2. Getting started

On a fresh machine, from the root of a clone:

```
make gds     # draw the core and its cells into build/gds/ (never committed)
make tt      # the whole amplifier, extracted core, at tt, printing the table of rows
make test    # the GDS, the measurement tests, then signoff run on each configuration in signoff/
```

make passes JOBS, the machine's core count unless set (as in `make test JOBS=2`), as `-j` to every `signoff run` and `signoff sim` that it or a record tool starts.

`bash .ci/run` does what CI does: it installs what is missing, runs `make test`, and prints the bench run times, `signoff/pending` and its own wall time.

One whole-amplifier bench runs at one corner with

```
signoff sim signoff/allband.toml BENCH --corner tt
```

where BENCH is a name from section 5. It runs on the extracted core, so `make gds` must have drawn it; `--schematic -D wire_load=circuit/allband_wires.spice` runs the schematic with its wire-load estimate instead. Benches that probe devices by their `@m` name (op, noise_breakdown) need `--schematic` as well. Several corners are given with commas between them (`--corner tt,ff_hot`), and `--samples 20` adds the mismatch samples of the rows that have any. The printed figures are in each run's `run.log` and, for a bench with a post script, `post.log`, under `build/signoff/allband.sim.BENCH/spec/BENCH/CORNER/`.

The five corners of the specification are listed in the following table.

| Corner | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.80 V | 27 C | typical |
| ss_cold | ss | 1.71 V | -20 C | high |
| ss_hot | ss | 1.71 V | 85 C | high |
| ff_cold | ff | 1.89 V | -20 C | low |
| ff_hot | ff | 1.89 V | 85 C | low |

`make signoff` runs every row at every corner and writes the full corner table to `build/signoff/allband/`, as `spec/table.md` and `spec/values.csv`, next to `report.json`. `signoff sim` leaves the same two files under its own folder for the corners it ran.

The design records are made by the following targets. Each one that writes a document runs its own benches, so the document always names the commit and command of its run.

| Target | Runs | Writes | In CI |
|---|---|---|---|
| `make op` | op at the five corners, schematic | `doc/operating_point.rst` | no |
| `make noise-breakdown` | noise_breakdown at tt and ff_hot, schematic | `doc/noise_breakdown.rst` | no |
| `make stability-loaded` | stability_loaded at ff_cold, extracted | prints mu and mu' | no |
| `make mismatch` | noise and sparam at tt with 20 mismatch samples, extracted | `doc/mismatch.rst` | no |
| `make views` | every row's bench at the five corners, on the schematic and on the extracted core | `doc/views.rst` | no |
| `make net-caps` | Magic extraction of the core, two MIM cells and three blocks | `doc/net_caps.rst` | no |
| `make layout-png` | draws the GDS and plots it with KLayout's Python module (`$PYTHON_EXE`) | `doc/layout.png` | no |
| `make device-cells`, `make block-cells` | DRC and LVS of the one-device cells and of each block | prints the verdicts | no |
| `make crossings` | each block testbench at four corner crossings and tt | `doc/crossings.rst` | no |
| `make tables` | device sweeps and op at tt | `devices/tables/*.csv`, `devices/gmid.png` | no |
| `make two-tone MODEL=...` | two_tone at tt at -35 and -29 dBm a tone, extracted, two runs side by side; MODEL names a model run's `command.log` at tt for the comparison | `doc/two_tone.rst` | no |
| `make touchstone` | stability at the five corners, extracted | `build/touchstone/allband_{hg,lg}_CORNER.s2p` | no |
| `make datasheet RUN="..."` | rfin_shunt at the five corners, extracted; reads the last `make signoff` and `build/touchstone/` | `doc/datasheet_tables.rst`, `doc/model_tables.rst`, `doc/datasheet_*.png` | no |
| `make gate-resistance` | gate_resistance at tt and ff_hot, extracted | `doc/gate_resistance.rst` | no |
| `make antenna` | the kit's Magic antenna check of two known cells and of the drawn core | prints each violation; fails on any | yes |
| `make bench-times` | nothing; reads the last `make signoff` | prints the run time of each bench | yes |

The following tools are needed.

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; it runs the benches at every corner and holds each figure to the locked limits. Its last line is the verdict, and only `SIGNOFF PASS` is signed off |
| ngspice 45 | every bench and the device sweeps |
| SKY130 PDK at `$PDK_ROOT` (sky130A) | device models |
| Python 3.11 with venv, and GNU make | measurement code, post scripts, the model, tests and the layout scripts; `make venv` installs numpy, scipy, scikit-rf, matplotlib, gdstk and pytest from `requirements.txt` into `build/venv` |
| Magic, netgen and KLayout | DRC, LVS and extraction, run by `signoff`; `$PYTHON_EXE`, a Python with the klayout module, for `make layout-png` |

## 3. Pins

The IP's pins are listed in the following table.

| Pin | Direction | Function |
|---|---|---|
| RFIN | input | RF input behind the RF pin, 75 ohm, AC-coupled on chip through C_IN |
| RFOUT | output | RF output, AC-coupled through C_OUT, drives 75 ohm || 0.3 pF returned to VSS |
| MODE | input | static CMOS level; 0 or open selects HG, 1 selects LG |
| IREF | input | 100 uA reference current sunk into the IP |
| VDD | supply | 1.8 V (1.71 to 1.89 V) through a 1 nH bond wire, Q 20 at 1 GHz |
| VSS | ground | through a 1 nH bond wire, Q 20 at 1 GHz |

## 4. Design files

The circuit is hand-written SPICE on nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, one block a file, listed in the following table.

| File | Contents |
|---|---|
| `circuit/allband_inv.spice` | current-reuse inverter M3/M4 with split, AC-coupled gates and its gain-setting load |
| `circuit/allband_cg.spice` | cascoded common-gate stage M1/M2, M1's replica M1R with its cascode M2RA, the input divider R_A and R_AU, the load R1 from B to P, and the LG shunt R1b with its pfet switch S1 to VDD and S1's gate inverter |
| `circuit/allband_comb.spice` | CS/SF combiner M5a, M5b, M6, the mode switches S2, S3, S4, the MODE inverter and pull-down |
| `circuit/allband_bias.spice` | reference mirror, the copies of M1's divider under M1R, and the replicas that set VCAS, VB5 and VBN |
| `circuit/allband_core.spice` | the drawn core, kit devices only: the four blocks, C_IN, C_OUT, the boost-loop damping RD and the decoupling |
| `circuit/allband_decap.spice` | MOS decoupling, 32 branches of a 118 ohm res_high_po and a 50/12 um nfet MOS capacitor, about 150 pF behind 3.7 ohm; generated by `circuit/decap.py`, with the junctions of the drawn devices |
| `circuit/allband_wires.spice` | the schematic's estimate of the wiring, MIM bottom plates and isolated p-well areas; the configurations load it through `wire_load` |
| `circuit/allband_wires_none.spice` | the empty stand-in for `allband_wires`, for runs on the extracted core (`-D wire_load=circuit/allband_wires_none.spice`) |
| `circuit/allband.spice` | top level: the core with its peaking inductors (`allband_peaking`: L1, two of the kit's ind_05_220 spirals in series from P to VDD, and L2, a 2 nH coil with ind_03_90's end networks, each at a Q of 8 at 1 GHz) and the isolated p-wells' sidewall junctions (`allband_wells`), which Magic does not extract |
| `circuit/allband_wells.spice` | the isolated p-wells' junctions less the area part that Magic extracts (`allband_wells`, every run), and that area part for the schematic's estimate (`allband_well_areas`); generated by `circuit/wells.py` from the pocket geometry of `layout/devices.py` |
| `layout/devices.py` | gdstk drawing of the kit's devices, pockets, vias and taps, with gates contacted at one or both ends and the junctions and gate resistance of each drawn transistor, and the helpers of every layout script (the netlist reader, rectangles, cut arrays written as array references, labels, the `Block` record); proven cell by cell in `doc/layout_devices.rst` (`layout/device_cells.py`, `tests/cases/layout/devices.toml`) |
| `layout/allband_inv.py`, `allband_cg.py`, `allband_comb.py`, `allband_bias.py`, `allband_decap.py` | one block each, every size read from the block's netlist; each `draw` returns the block's ports, slots and drawn gates; checked by `make block-cells` |
| `layout/allband_core.py` | the placement of the drawn core from what the blocks return, with its straps, supply rings and tie rings; `make gds` writes `build/gds/allband_core.gds` (`doc/layout.rst`) |
| `layout/gate_resistance.py` | the gate resistance of each signal device as drawn, keyed by its instance path in the core (`gate_resistance()`, or run as a script for the table in `doc/layout.rst`) |
| `devices/gmid.sp`, `devices/tables.py` | device sweeps; `devices/tables/*.csv` and `devices/gmid.png` are generated by `make tables` |
| `allband/model/` | the amplifier model: node equations over frequency fitted at each corner to the extracted blocks, with the noise figure, the two-tone IIP3 sweep and the loaded cable test (`doc/model.rst`) |

allband has no clocked or synthesised logic. MODE is a static pin, and its only logic is two CMOS inverters that make the switches' gate levels (MODE_B in the combiner and S1's gate in the CG stage), so there is no OpenROAD flow, no logic testbench and no logic fault.

## 5. Benches

Each bench but the model is a plain ngspice deck in `benches/` that drives RFIN from 75 ohm, loads RFOUT with a noiseless 75 ohm || 0.3 pF returned to VSS, and feeds the IP through both bond wires from `benches/board.spice`. The benches are listed in the following table.

| Bench | Figures | Analysis |
|---|---|---|
| sparam | S11, S21, S22 and S12 in both modes (S21 across the load, v(rfout) - v(vss_pin)), HG gain flatness, gain step, HG S21 with MODE open | AC, 50 MHz to 1.2 GHz |
| stability | lowest mu and mu' in both modes with their frequencies, through `allband.stability` | S-parameters, 10 MHz to 10 GHz, Touchstone through scikit-rf |
| stability_loaded | as stability, with 60 fF from X and from C to VSS for L2's leads and self-capacitance | as stability; no row |
| noise | average NF in both modes, through `allband.noise` | `.noise`, linear grid, source referred to 290 K |
| compression | LG gain at -40 and -20 dBm, 500 MHz | one 60 ns transient |
| function | HG gain from a -40 dBm tone at 500 MHz | 30 ns transient |
| startup | settling time and supply power in both modes | 15 us power-up transient at 0.5 ns steps |
| quiet | output ripple after a 1 mA kick in both modes | 300 ns transient at 10 ps steps |
| cancel | NF with the CS gates free and held at their DC level | `.noise` |
| op | node voltages, Vdsat, saturation margins, branch currents, and gm, gds, cgg and size of the main devices | `.op`; design table, no row |
| noise_breakdown | each device's band-averaged share of F - 1 with its 1/f part, high gain | `.noise` on the noise bench's grid; design table, no row |
| model | the model's NF against the transistors' `.noise` on the same extracted netlist, its lowest IIP3 in each mode, and the cable test's worst CSO and CTB | command bench, `python3 -m allband.model.bench`, on the extracted blocks and core |
| rfin_shunt | largest extra shunt capacitance at RFIN that keeps S11 at -9 dB or less in both modes | AC with the capacitance stepped; datasheet, no row |
| two_tone | HG and LG IIP3 at 500 MHz from tones at 500 and 501 MHz | 1.5 us transient, single-bin DFT over whole cycles; record, no row |
| compression_swing | M1's drain current and Vds - Vdsat at the LG -20 dBm peak | the compression bench's transient, schematic; record, no row |
| gate_resistance | HG average NF of the extracted core and of a copy with the signal devices' drawn gate resistances inserted | command bench, `python3 -m allband.gate_resistance`, `.noise` on the noise bench's grid; record, no row |

Block testbenches in `benches/blocks/` (inv, cg, comb and bias) print each block's bias, gain and loads. Their first section holds the model library, temperature and supply (`.param vsupply`), which `tools/crossings.py` replaces for each crossing. They must run with the kit's `set ngbehavior=hsa` in a `.spiceinit`, as signoff's runs do, because without it ngspice treats the width of a multi-finger device differently. `make crossings` provides it in each run folder. For a single run from the root (`ngspice -b benches/blocks/inv.sp`), ngspice reads the setting from a `.spiceinit` in the root or in HOME.

## 6. Open items

`signoff/pending` is the one list of what is not met or not built, and CI prints it. At this commit it holds the stretch noise figure (3.53 dB extracted against 3.3 dB), the balun variant, and the open findings 22 and 23 of the design review: M1's saturation at the LG compression peak, and VG1 12 mV over its ceiling at ss_hot, each with three recorded attempts. No binding row fails.

L1 and L2 stand for spiral inductors beside the drawn core and are lumped models in every run; the core's X, C, B and P pins reach them. Extraction is capacitance only, so no run holds wire resistance.
