# allband

allband is a 50 MHz to 1.2 GHz low-noise amplifier IP for the 75 ohm receive front end of a coax home-network and cable-modem chip, in SKY130 at 1.8 V. It is a noise-canceling, gm-boosted common-gate LNA with gain reuse, after Karami et al., *A 0.1–20.1-GHz Wideband Noise-Canceling gm-Boosted CMOS LNA With Gain-Reuse* (IEEE Transactions on Microwave Theory and Techniques, 2023), Section II. A current-reuse inverter senses the input node A and drives, through the series-peaking inductor L2, the gate of the common-gate device M1 (the gm boost) and the common-source half of the output combiner. The cascoded common-gate stage, loaded by R1 and the shunt-peaking spirals L1 at its supply end, drives the source follower of the combiner, so the two signal paths add at the output while M1's channel noise cancels. A static MODE pin selects high gain (HG) or high linearity (LG), which halves both the common-gate load and the combiner's common-source width. Every bias current is mirrored from the 100 uA reference. The inverter runs about 10 % more current in HG than in LG, for the noise figure on fast transistors at low supply, while LG keeps M1's headroom at its largest input.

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

- run E6: `JOBS=8 make signoff` on commit 38e10d3 in the working checkout, after `make gds`. It runs `signoff run` on both configurations, as CI does. The rows of `signoff/allband.toml` run on the extracted core (Magic's capacitance extraction of the drawn `allband_core`, with the isolated p-wells' sidewall junctions beside it and no wire-load estimate), with L1 as the kit's ind_05_220 spirals and L2 with ind_03_90's end networks, from the kit's inductor model file.
- run G2: `make gate-resistance` on commit 9100f35, the noise bench's high-gain analysis on the extracted core with and without the drawn gate resistances, at tt, ff_hot and ff_hot at 1.71 V (`doc/gate_resistance.rst`).

| Row | Limit | Extracted, tt (run E6) | Extracted, worst corner (run E6) | Status |
|---|---|---|---|---|
| S11, 50 MHz to 1.2 GHz, HG | at most -9 dB | -10.84 dB | -9.95 dB (ff_hot) | met |
| S11, 50 MHz to 1.2 GHz, LG | at most -9 dB | -10.84 dB | -9.93 dB (ff_hot) | met |
| Lowest HG S21 in the band | at least 12 dB | 16.50 dB | 14.64 dB (ff_hot) | met |
| Gain step at 500 MHz | 4 to 7 dB | 5.63 to 5.69 dB (20 mismatch samples) | | met |
| HG average noise figure | at most 4.5 dB | 3.41 dB | 4.25 dB (ff_hot) | met |
| HG average noise figure at 1.71 and 1.89 V, every corner (project row `nf_high_gain_supply`) | at most 4.5 dB | 3.48 dB (1.71 V) | 4.46 dB (ff_hot, 1.71 V) | met |
| HG average noise figure with the drawn gate resistances (record, run G2) | at most 4.5 dB | 3.51 dB | 4.37 dB (ff_hot); 4.57 dB (ff_hot, 1.71 V) | met at the corners; **missed** at ff_hot with 1.71 V (record, `signoff/pending`) |
| LG compression, -40 to -20 dBm, 500 MHz | -1 to 1 dB | 0.41 dB | 0.61 dB (ss_hot) | met |
| Edwards-Sinsky mu, 10 MHz to 10 GHz, HG | above 1 | 1.114 | 1.067 (ff_cold) | met |
| Edwards-Sinsky mu, 10 MHz to 10 GHz, LG | above 1 | 1.117 | 1.069 (ff_cold) | met |
| Supply power, HG / LG (tt only) | at most 20 mW | 19.38 / 18.72 mW | | met |
| Transient HG gain at 500 MHz, -40 dBm | at least 12 dB | 17.67 dB | 15.50 dB (ff_hot) | met |
| Transient HG gain, drawn core alone (`signoff/allband_core.toml`: tt, ss_cold, ff_hot) | at least 12 dB | 17.67 dB | 15.50 dB (ff_hot) | met; SIGNOFF PASS |
| Start-up to 1 % of supply current | at most 10 us | 3.84 us | 4.79 us (ss_cold) | met |
| Output ripple after a kick, no input | at most 1 mV | 0.0009 mV | 0.0011 mV (ss_hot) | met |
| Model against transistors, HG average NF | at most 0.5 dB | 0.001 dB | 0.002 dB (ss_hot) | met |
| Model's own HG average NF (project row) | at most 4.5 dB | 3.41 dB (model) | 4.25 dB (model, ff_hot) | met |
| Stretch: average NF at tt, extracted | at most 3.3 dB | 3.41 dB | | **missed** (stretch row, gates nothing) |
| Stretch: cancellation benefit to NF | at least 1 dB | 2.23 dB | 1.90 dB (ff_cold) | met |

mu' (seen from the output) is 1.062 or more at every corner in both modes, and 1.058 or more with 60 fF more on each of X and C for L2's leads, beside the end networks that L2 now carries (`signoff sim signoff/allband.toml stability stability_loaded --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` on commit 9100f35, extracted). The schematic views (`make views`, `doc/views.rst`), the mismatch, crossing, operating-point, noise-breakdown and two-tone records were made on the earlier circuit, with a lumped 42 nH L1 between P and B, and have not been remade for the spirals, nor for the bias of the combiner's replica cascode and the HG inverter current. The figures above, the datasheet's tables and plots (`make datasheet` from run E6), `doc/gate_resistance.rst` and `doc/net_caps.rst` (both on commit 9100f35) and the LVS figures of `doc/layout.rst` are the current ones.

The drawn core is clean in Magic's full DRC rules and the kit's KLayout deck, matches its schematic in LVS (134 devices, 10 ports), and measures 605.9 x 391.3 um (0.237 mm2); its planted layout fault, S2's gate via left out, is caught by LVS (run E6). Its signal devices are contacted at both gate ends, and by the distributed poly M3 carries 1.79 ohm and M4 1.98 ohm, within their 2 ohm budget; with the poly runs and contact cuts they carry 3.41 and 3.79 ohm, and run G2 inserts those totals (`doc/layout.rst`, section 7). The kit's Magic antenna check finds no violation on the core (`make antenna`, in CI). Both configurations end in `SIGNOFF PASS` in run E6: every binding row is met on the extracted core at all five corners, the HG noise figure also at both ends of the supply range, and both planted circuit faults are caught. R1b's length with its digits swapped is caught by the gain step (7.32 to 7.43 dB), and L2's loss typed 1.57k for 1.57 ohm by the model's own noise figure (4.64 dB at ff_hot).

L1 and L2 lie beside the core. The kit on this machine ships the spirals' SPICE models and no layout tied to them, so their area is estimated from the last field of the cell names (220 and 90), taken as the outer side in um: the two ind_05_220 of L1 cover about 2 x 0.048 = 0.097 mm2, and L2, drawn to ind_03_90's size, about 0.008 mm2, so the spirals add about 0.105 mm2 to the core's 0.237 mm2. If the field is a radius rather than a side, the spirals take four times as much.

The model (`doc/model.rst`) composes the amplifier from node equations over frequency, each block's terms taken from ngspice runs of that block alone, extracted, at the same corner, with the kit's spirals flattened into their elements. Its average noise figure agrees with the extracted transistors' within 0.002 dB at every corner (run E6), read across the load as the noise bench reads it. That agreement follows from the model re-solving ngspice's own block matrices, so the row cannot yet fail (finding 31 of `doc/design_review.rst`, open). Its lowest two-tone IIP3 across the band, tones 1 MHz apart, is -6.2 dBm in HG and -6.0 dBm in LG at tt, and -7.6 dBm in both modes at ss_hot (run E6). These IIP3 figures, and the CSO and CTB figures below, are the model's: it was checked against a transistor two-tone at tt only, and at ss_hot the model reads higher than the transistors. With the band from 54 MHz to 1.2 GHz loaded with 191 carriers of 6 MHz channels at +15 dBmV each (-10.9 dBm in all), the worst channel's composite products are -14.3 dBc (second order) and -5.9 dBc (third order) in HG at tt. That load lies beyond the weak distortion that the model's series assumes, and beyond the +30 dBmV in all that the DOCSIS 3.0 CM input table allows (finding 33, open). The datasheet (`doc/datasheet.rst`) gives a table for each mode, the main curves and the views, from run E6.

With MODE left open, HG S21 at 500 MHz differs from that with MODE at 0 V by at most 0.0006 dB at every corner (run E6, `s21_open_error_db` in each sparam run.log), so the pull-down selects HG. Design tables behind these figures are in `doc/` (datasheet, model, layout, gate resistance, schematic against extracted, RF net capacitance, corners, operating point, noise breakdown, mismatch, crossings, two-tone check, bench run times, design review and design failure notes).

![allband_core as drawn](doc/layout.png)

The drawn core, all layers (`make layout-png` on the layout of commit 38e10d3). C_IN fills the upper left, with the decoupling below it; the CG stage, the inverter below it and the combiner sit in the middle and at the top right; C_OUT fills the right, with the bias generator along the bottom edge. `doc/layout.rst` gives the floorplan, the matching, the gate contacts, the checks and the tables of extracted capacitance and of schematic against extracted figures.

Only a run whose last line is `SIGNOFF PASS` is signed off. Both configurations end in `SIGNOFF PASS` in run E6. The stretch noise figure and the rows of `signoff/pending` (section 6) stay open beside that verdict.

## 2. Getting started

On a fresh machine, from the root of a clone:

```
make gds     # draw the core and its cells into build/gds/ (never committed)
make tt      # the whole amplifier, extracted core, at tt, printing the table of rows
make test    # the GDS, the antenna check, the measurement tests, then signoff run on each configuration in signoff/
```

On the 8-core development machine `make gds` takes 2.6 s and `make tt` 7 min 49 s of wall time, with the venv already installed (commit 6ebe550, one antenna check running beside it). `make tt` runs its nine benches one after another, and startup (about 2 minutes), model and compression take most of it.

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
| `circuit/allband_bias.spice` | reference mirror, the copies of M1's divider under M1R, the replicas that set VCAS and VBN, the feed of VB5's replica, and the LG sink that MODE switches onto VBN |
| `circuit/allband_core.spice` | the drawn core, kit devices only: the four blocks, C_IN, C_OUT, the VB5 replica with its cascode on B, the boost-loop damping RD and the decoupling |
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
| stability_loaded | as stability, with 60 fF from X and from C to VSS for L2's leads, beside the end networks that L2 already carries | as stability; no row |
| noise | average NF in both modes, through `allband.noise` | `.noise`, linear grid, source referred to 290 K |
| compression | LG gain at -40 and -20 dBm, 500 MHz | one 60 ns transient |
| function | HG gain from a -40 dBm tone at 500 MHz | 30 ns transient |
| startup | settling time and supply power in both modes | in each mode a 15 us power-up at steps up to 20 ns for the final current, and one at 0.5 ns steps, paused by point count once settled |
| quiet | output ripple after a 1 mA kick in both modes | 300 ns transient, steps up to 100 ps under reltol 1e-5 and vntol 1e-8 |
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

`signoff/pending` is the one list of what is not met or not built, and CI prints it. At this commit it holds the stretch noise figure (3.41 dB extracted at tt against 3.3 dB, run E6), the balun variant, the open findings 22 and 23 of the design review, each with three recorded attempts (at the LG -20 dBm peak at ss_hot M1 keeps 3.6 mV of saturation margin while its current swings to 82 % of its bias against the plan's 70 %, and VG1 is 11.4 mV over its ceiling at ss_hot), the antenna row, whose reason starts with 'tool:' because signoff runs no antenna rules and `make antenna` stands in, and the gate-resistance record at ff_hot with 1.71 V: with the drawn gate resistances, contacts and poly runs included, inserted into the extracted core, the HG noise figure reads 4.57 dB there against 4.5 dB (run G2), while the binding row reads 4.46 dB. No binding row fails. Findings 31 to 33 of the design review (the model re-solving ngspice's block matrices, LG linearity in the datasheet, the cable test's load) belong to the model's rebuild and are open there.

L1 and L2 lie beside the drawn core; the core's X, C and P pins reach them, and B stays a labelled pin for probing. Extraction is capacitance only, so no run holds wire resistance, spiral-lead resistance or substrate coupling between the spirals and the core. The quiet bench's ripple moved by 1 to 6 % when the bench was made faster, because its old digits lay at ngspice's voltage tolerance (`doc/design_failures.rst`, note 8.6).
