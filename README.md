# wavmir

wavmir is a constant-gm bias macro for the 1.2 V analog section of a transceiver on IHP SG13G2. A beta-multiplier core with its own start-up sets a 10 uA current whose gm is fixed by one rppd resistor. An NMOS bank turns it into eight cascoded 20 uA sinks and a PMOS mirror into four 20 uA sources. Every output is a ratio of the core current and holds within 1% of it across its output swing, while a digital baseband shares the supply. There is no trim.

The cascodes are biased wide-swing. Each mirror has a VB diode of the cascodes' type and length that carries one unit current in a fraction of a unit cascode's width (1/8 for the NMOS bank, 0.133 for the PMOS mirror), so the bottom devices sit a little above VDSAT at every corner. Each reference branch is a wide-swing cascode diode with a level shift in its gate path, so the bottom reference device sees the drain voltage of the outputs. The NMOS shift is a follower. The PMOS shift is the difference of two NMOS VGS on one source node, which no process corner moves, because the iop_ref feed needs a small shift where the PMOS threshold is high and the reference cascode a large one where it is low. The cascodes that define a current (both reference cascodes, the iop_ref feed and the core's feeds) are four units wide, each on a gate line one VB current times an rppd away from the units' line, so their sources sit where the units' do with less VDSAT. Replica devices in the testbenches print the VDS above VDSAT of each of these cascodes from the macro's node voltages. Every gate line passes an RC filter whose capacitor ties NMOS lines to ground and PMOS lines to VDD.

The bank (wavmir_nbank) is drawn by layout/wavmir_nbank.tcl on the kit's Magic generators. Its twenty bottoms lie in one row of one orientation, each sink's two units point-symmetric about the reference at the centre, with single-finger dummies at the ends. Each sink's two cascodes sit side by side at its own pin, and every bottom's source climbs to a topmetal1 plate through an identical via stack, which holds the worst source difference between a sink unit and the reference to 29 uV at slow_hot and fast_hot (arithmetic in the script's comments). The bank covers 21424 um2 (doc/wavmir_nbank.png).

The four gate-line filters are two drawn cells of fixed sizes, wavmir_filter_n on vgn and vbn (capacitor to vss) and wavmir_filter_p on vgp and vbp (capacitor to vdd), both drawn by layout/wavmir_filters.tcl. Each rppd is split into straight kit resistors joined on metal2, three of 31.82 um in wavmir_filter_n and four of 61.05 um in wavmir_filter_p, which come within 0.02% of one 96 um or 245 um resistor once the heads of the joins are counted. The resistors run under the cap_cmim (36 um and 72 um square), whose Metal5 bottom plate lies on the rail and shields them.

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

## Results

The figures below come from `signoff run signoff/wavmir.toml` at commit b3f2bfe, at the four locked corners (tt, slow_cold, slow_hot, fast_hot), with every output on its next-stage load. wavmir_nbank is simulated from its extracted layout (capacitance only) and the other blocks from their schematics, so each figure is extracted for the bank and schematic for the rest. Each figure is the worst over the corners unless a corner is named.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Output error against 20 uA | at most 2% | 0.263% | tt |
| Output error against twice its reference branch | at most 1% | 0.282% | fast_hot |
| Sink error, outputs 0.4 to 1.0 V | at most 1% | 0.400% | tt |
| Settled output shift after a 100 mV step | at most 1% | 0.474% | slow_cold |
| Source ripple, 50 mV at 20 MHz on VDD | at most 1% | 0.495% | slow_cold |
| Settling after a 1 us or 100 us ramp | at most 20 us | 11.4 us | slow_cold, 1 us ramp |
| Settling after en rises | at most 20 us | 11.9 us | slow_cold |
| Least output current at the end of a run | at least 10 uA | 12.3 uA | slow_cold, 1 us ramp |
| Gate line distance from its off rail, en low | at most 20 mV | 3.3 mV | fast_hot |
| Sink-to-sink sigma, 50 samples | at most 1% | 0.508% | tt |
| Quiescent current | at most 140 uA | 122 uA | tt |
| Reference loop phase margin | at least 60 deg | 69.9 deg | fast_hot |
| Core loop gain peak | at most -2 dB | -4.97 dB | slow_hot |
| Source error, 0.2 V to VDD - 0.4 V (stretch) | at most 1% | 0.439% | slow_hot |
| Sink output impedance at 10 MHz, least of eight sinks (stretch) | at least 200 kohm | 249 kohm | slow_hot |
| Verilog-A model against transistors, sinks 0.4 to 1.0 V | at most 2% | 0.132% | fast_hot |

The same run prints these measured figures, with limits of the project's own where one is given.

| Figure | Limit | Least | Greatest |
|---|---|---|---|
| Sink mismatch sigma at slow_cold, 50 samples | at most 1% | | 0.737% (slow_cold) |
| Supply current with en low | at most 1 uA | | 0.876 uA (fast_hot) |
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
| Verilog-A model against transistors, sources 0.4 to 1.0 V below VDD (%) | at most 2% | 0.032 (tt) | 0.202 (slow_hot) |
| Verilog-A model against transistors, quiescent current (%) | none | 0.18 (fast_hot) | 1.82 (slow_hot) |

`signoff run signoff/wavmir_nbank.toml` at the same commit judges the drawn bank alone: zero DRC errors in the kit's deck, an LVS match, the sink row at 0.400% worst (tt) on the extracted bank, and the planted layout fault caught by LVS. One resistance extraction of the bank outside CI (`make rcx`) gives a sink error of 0.384% at slow_hot and 0.398% at fast_hot, against 0.391% and 0.381% from the capacitance-only extraction (doc/rc_extraction.rst). The short benches were also run at 60 crossings of process, temperature, supply and resistor corner outside CI (`make crossings`), where every row that holds at every corner holds at every crossing; the record and its figures are in doc/crossings.rst.

The filter cells are judged alone by their own configurations, each with its one row on the extracted cell and the rest of the macro as schematics. At commit dc5e316 both have zero DRC errors and an LVS match (`signoff run signoff/wavmir_filter_n.toml --only drc,lvs` and the same for wavmir_filter_p), and `signoff sim` of each row at each corner gives the figures below. With the schematic of wavmir_filter_p in place of its extraction, the ripple at slow_cold is 0.484%. The extraction adds 11.4 fF from b to vss, which matches the fringe that Magic's tables give the topmetal1 edge of the top plate, and 5.6 fF from b to the rail.

| Row | Extracted cell | Limit | tt | slow_cold | slow_hot | fast_hot |
|---|---|---|---|---|---|---|
| Source ripple, 50 mV at 20 MHz on VDD | wavmir_filter_p | at most 1% | 0.341% | 0.534% | 0.278% | 0.247% |
| Settling after en rises | wavmir_filter_n | at most 20 us | 9.58 us | 11.8 us | 8.50 us | 7.75 us |

The Verilog-A model (model/wavmir.va) is fitted at each corner by the model testbench from runs of the blocks alone and held to the whole macro on transistors. Through the model, `make model-record` sweeps every output over the supply and temperature ranges at each corner, with transistor checks at three points of each (worst 0.48%, doc/model_record.rst). On transistors, `make psrr` records the sources' response to VDD from 1 kHz to 100 MHz beside the ripple row (doc/psrr.rst), and `make core-spread` the core current over 200 mismatch samples at tt, 1.19% sigma (doc/core_spread.rst). The model record ran at commit 1c56d5a and the other two at commit 92d0950.

The datasheet, doc/datasheet.rst, gives the electrical characteristics with minimum, typical and maximum over the corners, the absolute core current spread, the bias of the cascodes, area, timing and what is not covered. Its plots (doc/sink_iv.png, doc/source_ripple.png, doc/startup_enable.png) are drawn by `make plots` from the raw files of the last signoff run, and doc/psrr.png by `make psrr`.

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

`make setup` makes a Python virtual environment in .venv with numpy, scipy, pytest, matplotlib and klayout. `make netlists` writes build/netlists/ from the xschem schematics, `make layout` draws the bank and the two filter cells into build/layout/, `make layout-rules` measures LU.b and the wide-metal spacing on each, `make fingers` compares their extracted finger counts and resistor pieces with the schematic's, and `make signoff` runs `signoff run` on each configuration. `make model` compiles the Verilog-A model with OpenVAF into build/model/. `make crossings`, `make rcx`, `make model-record`, `make psrr` and `make core-spread` run outside CI and rewrite their pages in doc/, and `make plots` redraws the datasheet's plots. signoff/pending lists the items not met yet, with their reasons, and is empty.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem 3.4 | schematics and their netlists |
| Magic 8.3, netgen 1.5, KLayout 0.30 | the drawn bank, its extraction and LVS (through signoff), the GDS fix-up and picture |
| IHP SG13G2 PDK under PDK_ROOT | devices, models and corners |
| OpenVAF | compiles the Verilog-A model for ngspice |
| signoff | the project's sign-off. Only SIGNOFF PASS is signed off |
| Python 3 with venv, GNU make | measurements, tests and the build |

## Design files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols. The schematics and symbols of wavmir_core and wavmir_psrc, and the schematic of wavmir_sinks, are written by the scripts beside them (wavmir_core_gen.py, wavmir_psrc_gen.py, wavmir_sinks_gen.py) and say so. The others are drawn by hand |
| spice/wavmir.spice | the macro, hand-written |
| model/wavmir.va | the Verilog-A model, hand-written |
| layout/ | the Magic scripts of wavmir_nbank and of the two filter cells, the shared drawing procedures, the EXTBlock fix-up of their GDS and the picture script |
| benches/ | ngspice decks, the next-stage loads and a copy of the macro with ammeters in the two reference feeds and replica devices for the margins |
| scripts/ | ngspice batch runs and raw-file reader, the reader of what signoff sim prints, measurements, bench post-processing, the loop-gain bench, the model testbench and its fitter, the finger-count check, the LU.b and wide-metal measure, the area estimate, the plots, and the crossings, resistance-extraction, model, supply-rejection and core-spread records |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet, the design review table, the design failures, the sink error budget, the generated records and the pictures |
