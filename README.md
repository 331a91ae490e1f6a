# wavmir

wavmir is a constant-gm bias macro for the 1.2 V analog section of a transceiver on IHP SG13G2. A beta-multiplier core with its own start-up sets a 10 uA current whose gm is fixed by one rppd resistor. An NMOS bank turns it into eight cascoded 20 uA sinks and a PMOS mirror into four 20 uA sources. Every output is a ratio of the core current and holds within 1% of it across its output swing, while a digital baseband shares the supply. There is no trim.

The cascodes are biased wide-swing. Each mirror has a VB diode of the cascodes' type and length that carries one unit current in a fraction of a unit cascode's width (1/8 for the NMOS bank, 0.133 for the PMOS mirror), so the bottom devices sit a little above VDSAT at every corner. Each reference branch is a wide-swing cascode diode with a level shift in its gate path, so the bottom reference device sees the drain voltage of the outputs. The NMOS shift is a follower. The PMOS shift is the difference of two NMOS VGS on one source node, which no process corner moves, because the iop_ref feed needs a small shift where the PMOS threshold is high and the reference cascode a large one where it is low. The cascodes that define a current (both reference cascodes, the iop_ref feed and the core's feeds) are four units wide, each on a gate line one VB current times an rppd away from the units' line, so their sources sit where the units' do with less VDSAT. Replica devices in the testbenches print the VDS above VDSAT of each of these cascodes from the macro's node voltages. Every gate line passes an RC filter whose capacitor ties NMOS lines to ground and PMOS lines to VDD.

Every block is drawn, each by a short Magic script on the kit's generators that sources the shared drawing procedures of layout/draw.tcl. The bank (wavmir_nbank) is drawn by layout/wavmir_nbank.tcl. Its twenty bottoms lie in one row of one orientation, each sink's two units point-symmetric about the reference at the centre, with single-finger dummies at the ends. Each sink's two cascodes sit side by side at its own pin, and every bottom's source climbs to a topmetal1 plate through an identical via stack, which holds the worst source difference between a sink unit and the reference to 29 uV at slow_hot and fast_hot (arithmetic in the script's comments). The bank's vss plate is fed at its left end, where its vss pin lies, and the macro must feed it there. Only the outputs face north. The gate lines, the feed currents to the source mirror, vdd and pd leave on the east edge, and ion_ref and ion_vb on the south edge over the core's pins. The bank covers 21424 um2 (doc/wavmir_nbank.png).

The source mirror (wavmir_psrc) is drawn by layout/wavmir_psrc.tcl. Its ten bottoms (eight source units, the reference and the shift diode) and a spare cell lie in one row in one n-well, each source's two units point-symmetric about the reference at the centre, with single-finger dummies at the ends. Every bottom's source climbs to a topmetal1 vdd plate through identical via stacks, which holds the worst source difference between a source unit and the reference to 6.6 uV (arithmetic in the script's comments), with the plate fed at its right end, where the vdd pin leaves the south edge. The shift current leaves the shift diode on one wide vgp_raw track, and every other vgp_raw tap is taken from one point. Each source's two cascodes sit side by side at its pin, and the outputs alone leave on the top edge, clear of vdd, vgp, vbp and the well. iop_ref, iop_vb and pd_b leave on the west edge, and each gate line's raw and filtered pins on the south edge over its filter. The level-shift NMOS devices sit in a strip of their own beside the well. The source mirror covers 9304 um2 (doc/wavmir_psrc.png).

The core (wavmir_core) is drawn by layout/wavmir_core.tcl as a flat strip of 242 x 48 um along the bank's south edge. Its five PMOS mirror devices are ten units of four fingers in one row in one n-well, each device two units at equal distances either side of the centre, so all five share one centroid, with single-finger dummies at the ends. Every unit's sources climb to a topmetal1 vdd plate through identical via stacks, and the plate is fed at its right end, where the vdd pin lies. The 1:4 NMOS pair is one row of five 24/4 um units (K K 1 K K) with single-finger dummies, the 1x unit at the centre, and R1 is one straight rppd below it. The 1x source and R1's low end meet at one sense point, whose run to vss carries their current alone, so the 1x device's own source path puts 11 to 27 uV on its source over the corners, at most 0.05% of the core current (arithmetic in the script's comments). The cascodes and the VB diode sit beside the mirror in the same well, the K-side NMOS cascode beside the pair, and the start-up injector, the enable buffer and the pull switches in a strip of their own with their own ties. ion_ref, ion_vb, pd and pd_b leave on the north edge, which faces the bank, and en on the south edge. The core covers 11672 um2 (doc/wavmir_core.png).

The four gate-line filters are two drawn cells of fixed sizes, wavmir_filter_n on vgn and vbn (capacitor to vss) and wavmir_filter_p on vgp and vbp (capacitor to vdd), both drawn by layout/wavmir_filters.tcl. Each rppd is split into straight kit resistors joined on metal2, three of 31.82 um in wavmir_filter_n and four of 61.05 um in wavmir_filter_p, which come within 0.02% of one 96 um or 245 um resistor once the heads of the joins are counted. The resistors run under the cap_cmim (36 um and 72 um square), whose Metal5 bottom plate lies on the rail and shields them.

The whole macro is one drawn cell, assembled by layout/wavmir.tcl from the blocks' own GDS. It places them as subcells under the macro netlist's instance names (xcore, xnbank, xpsrc, xfgn, xfbn, xfgp, xfbp), so that the flat extraction keeps names such as xcore_pref, and draws only the straps and routes between them, each written out for this macro. The bank and the source mirror share the north edge, where each output is its block's own pin. The core lies under the bank with a 7.5 um channel between them, and the four filters sit under the source mirror beyond a vertical channel. vss enters at the lower left on topmetal2, climbs a topmetal1 strap beside the core onto the bank's vss pin at its plate's left end, taps the core's ring at its own pin, and runs along the south edge to the filters and the source mirror's ring. vdd enters at the east edge on a topmetal2 band over the source mirror's plate, which it feeds over the mirror's vdd pin, and branches down the vertical channel to the core's plate at its right end and to the bank, and between the PMOS filters to their rails. The drops from each pin to each feed point are stated in the script. In the vertical channel the current lines and the NMOS gate lines run 2 um or more from pd and pd_b, which they cross only at right angles, and no line that follows VDD runs near an output. The script prints each inner route's length (4 to 103 um) and the crossings of an output track (none). The macro measures 480.4 x 136.0 um, 65337 um2, 14.1% over the 57266 um2 of its cells (doc/wavmir.png). Magic writes its LEF abstract, lef/wavmir.lef, and xschem/wavmir.sym is its symbol, whose netlist line places the SPICE subcircuit wavmir.

```
 en ─┐           ion_ref, ion_vb                  iop_ref, iop_vb
     ▼          (10 uA each, from vdd)           (10 uA each, to vss)
 ┌────────┐ ──────────────▶ ┌───────────────────┐ ──────────────▶ ┌────────────┐
 │  core  │                 │ nbank: vbgen and  │                 │    psrc    │
 │ beta   │  pd, pd_b       │ sinks (reference, │   pd_b          │ vb diode,  │
 │ mult.  │ ──────────────▶ │ 8 x 2 units,      │ ──────────────▶ │ reference, │
 └────────┘                 │ 2 feeds)          │                 │ 4 x 2 units│
                            └───────────────────┘                 └────────────┘
                      vgn_raw ─[filter]─ vgn                vgp_raw ─[filter]─ vgp
                      vbn_raw ─[filter]─ vbn                vbp_raw ─[filter]─ vbp
                              (C to vss)                            (C to vdd)
                          isnk0 .. isnk7                        isrc0 .. isrc3
```

The drawn macro, north up, 480.4 x 136.0 um:

```
  isnk0 .. isnk7                                    isrc0 .. isrc3
 ┌──────────────────────────────────────┐ ┌──────────────────────────────────┐
 │ xnbank  wavmir_nbank  266.9 x 80.3   │ │ xpsrc  wavmir_psrc  205.6 x 45.3 │
 │                                      │ │                                  ├─ vdd
 │                                      │ └──────────────────────────────────┘
 │                                      │  ┌──────┐ ┌───────────┐ ┌───────────┐
 └──────────────────────────────────────┘  │ xfgn │ │   xfgp    │ │   xfbp    │
 ┌────┐┌────────────────────────────────┐  ├──────┤ │ 75.8 sq.  │ │ 75.8 sq.  │
 │vss ││ xcore  wavmir_core 241.9 x 48.3│  │ xfbn │ │           │ │           │
 └────┘└────────────────────────────────┘  └──────┘ └───────────┘ └───────────┘
  vss                en
```

## Results

The figures below come from `signoff run signoff/wavmir.toml` at commit 108789f, run by .ci/run on a clean clone, at the four locked corners (tt, slow_cold, slow_hot, fast_hot), with every output on its next-stage load. All five blocks (the core, the bank, the source mirror and both filter cells) are simulated from their extracted layouts (capacitance only), so every figure is extracted, block by block, without the wiring between them, which the whole macro's own configuration adds (below). Each figure is the worst over the corners unless a corner is named.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Output error against 20 uA | at most 2% | 0.263% | tt |
| Output error against twice its reference branch | at most 1% | 0.282% | fast_hot |
| Sink error, outputs 0.4 to 1.0 V | at most 1% | 0.399% | tt |
| Settled output shift after a 100 mV step | at most 1% | 0.474% | slow_cold |
| Source ripple, 50 mV at 20 MHz on VDD | at most 1% | 0.410% | slow_cold |
| Settling after a 1 us or 100 us ramp | at most 20 us | 11.4 us | slow_cold, 1 us ramp |
| Settling after en rises | at most 20 us | 12.0 us | slow_cold |
| Least output current at the end of a run | at least 10 uA | 12.3 uA | slow_cold |
| Gate line distance from its off rail, en low | at most 20 mV | 3.3 mV | fast_hot |
| Sink-to-sink sigma, 50 samples | at most 1% | 0.446% | tt |
| Quiescent current | at most 140 uA | 122 uA | tt |
| Reference loop phase margin | at least 60 deg | 69.9 deg | fast_hot |
| Core loop gain peak | at most -2 dB | -4.97 dB | slow_hot |
| Source error, 0.2 V to VDD - 0.4 V (stretch) | at most 1% | 0.437% | slow_hot |
| Sink output impedance at 10 MHz, pins at 0.7 V, least of eight sinks (stretch) | at least 200 kohm | 249 kohm | slow_hot (missed at 85 C with the pins at 0.4 V) |
| Verilog-A model against transistors, sinks 0.4 to 1.0 V | at most 2% | 0.132% | fast_hot |

The same run prints these measured figures, with limits of the project's own where one is given.

| Figure | Limit | Least | Greatest |
|---|---|---|---|
| Source ripple, 50 mV at 40 MHz on VDD | at most 1% | | 0.563% (slow_cold) |
| Sink mismatch sigma at slow_cold, 50 samples | at most 1% | | 0.641% (slow_cold) |
| Supply current with en low | at most 1 uA | | 0.873 uA (fast_hot) |
| Core current (uA) | none | 6.17 (slow_cold) | 15.2 (fast_hot) |
| Sink compliance edge (V) | none | 0.2 (slow_cold, where the sweep starts) | 0.343 (slow_hot) |
| Core supply spare below the corner's VDD (mV) | none | 181 | 501 |
| Core current shift after a 100 mV step (%) | none | 0.154 | 0.251 |
| VDS above VDSAT, NMOS reference cascode (mV) | at least 50 mV | 79.6 (fast_hot) | 412 |
| VDS above VDSAT, iop_ref feed cascode (mV) | at least 50 mV | 71 (slow_hot) | 442 |
| VDS above VDSAT, PMOS reference cascode (mV) | at least 50 mV | 73.8 (fast_hot) | 285 |
| VDS above VDSAT, core ion_ref feed cascode (mV) | at least 50 mV | 79.7 (slow_hot) | 467 |
| VDS above VDSAT, core ion_vb feed cascode (mV) | at least 50 mV | 61.3 (slow_hot) | 390 |
| VDS above VDSAT, core vbn feed cascode (mV) | at least 50 mV | 64 (slow_hot) | 392 |
| VDS above VDSAT, sink of the PMOS level shift (mV) | at least 50 mV | 73.7 (slow_hot) | 454 |
| VDS above VDSAT, bias of that sink (mV) | at least 50 mV | 386 (slow_hot) | 684 |
| VDS above VDSAT, bank's reference bottom (mV) | none | 31.8 (slow_cold) | 86.6 |
| VDS above VDSAT, bottom of source unit 0a (mV) | none | 38.2 (slow_cold) | 64.2 |
| Verilog-A model against transistors, sources 0.4 to 1.0 V below VDD (%) | at most 2% | 0.025 (tt) | 0.2 (slow_hot) |
| Verilog-A model against transistors, quiescent current (%) | none | 0.18 (fast_hot) | 1.82 (slow_hot) |

Each drawn cell is also judged alone by a configuration of kind analog, with its row on the extracted cell and the rest of the macro as schematics. The whole macro's configuration (wavmir_macro) judges the assembled cell: zero DRC errors, an LVS match, its LEF, and the locked supply ripple row on the whole macro extracted flat, the wiring between the blocks included. Its testbenches place wavmir itself, and the sink row, the 100 mV step and zout at every sink, rows of the project's own there, run as a command bench (scripts/ion_ref_cut.py) that cuts a 0 V source into ion_ref at the drains of the core's ion_ref feed cascode. In the same CI run every configuration ends SIGNOFF PASS, and the planted layout faults of the core, the bank, the source mirror and the assembly (the filtered ends of vgn and vbn exchanged at the filters) are caught by LVS.

| Configuration | Row | Limit | tt | slow_cold | slow_hot | fast_hot | Area |
|---|---|---|---|---|---|---|---|
| wavmir_nbank | Sink error, outputs 0.4 to 1.0 V | at most 1% | 0.399% | 0.390% | 0.391% | 0.381% | 21424 um2 |
| wavmir_psrc | Source ripple, 50 mV at 20 MHz | at most 1% | 0.192% | 0.324% | 0.166% | 0.134% | 9304 um2 |
| wavmir_filter_p | Source ripple, 50 mV at 20 MHz | at most 1% | 0.303% | 0.492% | 0.241% | 0.206% | 5746 um2 |
| wavmir_filter_n | Settling after en rises | at most 20 us | 9.57 us | 11.8 us | 8.49 us | 7.75 us | 1688 um2 |
| wavmir_core | Settling after a 1 us ramp (a 100 us ramp settles before its end) | at most 20 us | 9.08 us | 11.4 us | 7.91 us | 7.20 us | 11672 um2 |
| wavmir_macro | Source ripple, 50 mV at 20 MHz | at most 1% | 0.267% | 0.417% | 0.225% | 0.195% | 65337 um2 (cells 57266 um2) |
| wavmir_macro | Sink error, outputs 0.4 to 1.0 V | at most 1% | 0.400% | 0.390% | 0.391% | 0.381% | |
| wavmir_macro | Settled output shift after a 100 mV step | at most 1% | 0.374% | 0.475% | 0.377% | 0.304% | |
| wavmir_macro | Sink output impedance at 10 MHz, pins at 0.7 V, least of eight sinks (stretch) | at least 200 kohm | 279 kohm | 306 kohm | 248 kohm | 252 kohm | |

One resistance extraction of each of the bank, the source mirror, the core and the whole macro outside CI (`make rcx` at commit 108789f) gives a sink error of 0.385% at slow_hot and 0.397% at fast_hot with the bank so extracted, and a source error of 0.440% and 0.350% with the source mirror so extracted, each within 0.02% of its capacitance-only figure. With the core so extracted the core current is 0.056% (slow_cold) to 0.096% (slow_hot) below its capacitance-only figure. With the whole macro so extracted, its feed points and straps included, the sink error is 0.383 to 0.395%, and the core current is 0.063% (slow_cold) to 0.110% (slow_hot) low, 0.014% more than with the core alone so extracted and 0.010% over the 0.1% that the core's script budgets for its own wiring. Where the extra 0.014% arises was not traced (doc/rc_extraction.rst). The short benches were also run at 60 crossings of process, temperature, supply and resistor corner outside CI (`make crossings` at commit 5266c66, with the bank extracted and the other blocks as schematics), where every row that holds at every corner holds at every crossing (doc/crossings.rst).

On transistors with the bank, the source mirror and the filters extracted and the core as its schematic, `make psrr` at commit f7deafe records the response of the sources and the sinks to VDD from 1 kHz to 1 GHz (doc/psrr.rst). 50 mV of ripple leaves 1% on a source from 100 MHz (slow_cold) to 260 MHz (fast_hot) upwards, and on a sink, whose pin follows its load's supply, from 7.2 MHz (slow_cold) to 17.7 MHz (fast_hot). The sources' coupling above 10 MHz is each output's capacitance to nets that follow VDD inside the source mirror, mostly the cascodes' gate-drain overlap to vbp and the rest their drain junction in the n-well. The sink error budget (doc/sink_budget.rst) splits the sink row into output-conductance span, knee and reference offset (`make sink-split`), and doc/source_budget.rst gives the source row's budget.

The Verilog-A model (model/wavmir.va) is fitted at each corner by the model testbench from runs of the blocks alone and held to the whole macro on transistors. Through the model, `make model-record` sweeps every output over the supply and temperature ranges at each corner, with transistor checks at three points of each, run with the bank extracted and the other blocks as schematics (worst 0.48%, doc/model_record.rst, at commit 1c56d5a). `make core-spread` records the core current over 200 mismatch samples of the core's schematic at tt, 1.19% sigma (doc/core_spread.rst, at commit 92d0950). `make client-gm` records the gm of clients of the core's 1x device over -40 to 85 C at each resistor corner: one on the core's gate line at the 1x device's own drain voltage and a diode fed by a source output each spread about 0.6%, and one on the gate line with its drain at 0.6 V spreads 3.8 to 4.0% (doc/client_gm.rst, at commit 4f51131).

The datasheet, doc/datasheet.rst, gives the electrical characteristics with minimum, typical and maximum over the corners, the absolute core current spread, the bias of the cascodes, area, timing, integration notes and what is not covered. Its plots (doc/sink_iv.png, doc/source_ripple.png, doc/startup_enable.png) are drawn by `make plots` from the raw files of a signoff run, and doc/psrr.png by `make psrr`.

The core current follows the constant-gm law, so it grows with temperature and with low resistor corners. The outputs are ratios of it and are held to 20 uA at the typical corner alone.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, shared with the digital baseband |
| vss | supply | ground and substrate |
| en | input | 1.2 V CMOS enable, active high. Low powers the macro down and pulls every gate line to its off rail |
| isnk0 .. isnk7 | output | 20 uA sinks, 0.4 to 1.0 V |
| isrc0 .. isrc3 | output | 20 uA sources, 0.2 V to VDD - 0.4 V |

## Use

On a fresh machine with the tools below, from the project's root:

```
make setup sim      # the function bench at tt, printing every output current
make setup check    # pytest, the layout checks, then signoff run on every configuration in signoff/
```

`make setup` makes a Python virtual environment in .venv with numpy, scipy, pytest, matplotlib and klayout. `make netlists` writes build/netlists/ from the xschem schematics, together with build/netlists/wavmir.spice, the whole macro followed by its leaves, `make layout` draws the five blocks into build/layout/ and assembles them into build/layout/wavmir.gds, with its LEF abstract in build/lef/ (the committed lef/wavmir.lef must equal it), `make layout-rules` measures LU.b and the wide-metal spacing on each and on the whole macro, `make fingers` compares their extracted finger counts and resistor pieces, and the whole macro's, with the schematic's, and `make signoff` runs `signoff run` on each configuration. `make model` compiles the Verilog-A model with OpenVAF into build/model/. `make crossings`, `make rcx`, `make model-record`, `make psrr`, `make core-spread` and `make client-gm` run outside CI and rewrite their pages in doc/, `make sink-split` prints the split of the sink row, and `make plots` redraws the datasheet's plots. signoff/pending lists the items not met yet, with their reasons, and is empty. `.ci/run` runs both commands. On a clean clone with an empty HOME at commit 108789f it took 12 minutes on an 8-core machine.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem 3.4 | schematics and their netlists |
| Magic 8.3, netgen 1.5, KLayout 0.30 | the drawn blocks, their extraction and LVS (through signoff), the GDS fix-up and pictures |
| IHP SG13G2 PDK under PDK_ROOT | devices, models and corners |
| OpenVAF | compiles the Verilog-A model for ngspice |
| signoff | the project's sign-off. Only SIGNOFF PASS is signed off |
| Python 3 with venv, GNU make | measurements, tests and the build |

## Design files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols. The schematics and symbols of wavmir_core and wavmir_psrc, and the schematic of wavmir_sinks, are written by the scripts beside them (wavmir_core_gen.py, wavmir_psrc_gen.py, wavmir_sinks_gen.py) and say so. The others are drawn by hand |
| spice/wavmir.spice | the macro, hand-written |
| xschem/wavmir.sym | the macro's symbol, hand-written. Its netlist line places the subcircuit wavmir, so a schematic that uses it must include a netlist of the macro (build/netlists/wavmir.spice, or the extracted build/extracted/wavmir.spice) |
| lef/wavmir.lef | the macro's LEF abstract, written by Magic in `make layout` and committed as built |
| model/wavmir.va | the Verilog-A model, hand-written |
| layout/ | the Magic scripts of wavmir_core, wavmir_nbank, wavmir_psrc and the two filter cells, the assembly of the whole macro (wavmir.tcl), the shared drawing procedures (draw.tcl), the EXTBlock fix-up of the blocks' GDS and the picture script |
| benches/ | ngspice decks (benches/macro_ripple.sp runs the ripple testbench on the whole macro itself), the next-stage loads and a copy of the macro with ammeters in the two reference feeds and replica devices for the margins |
| scripts/ | ngspice batch runs and raw-file reader, the reader of what signoff sim prints, measurements, bench post-processing, the loop-gain bench, the whole macro's command bench with its cut into ion_ref, the model testbench and its fitter, the sink error split, the finger-count check, the LU.b and wide-metal measure, the area sum, the plots, and the crossings, resistance-extraction, model, supply-rejection, core-spread and client gm records |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the design failures, the sink and source error budgets, the generated records and the pictures |
