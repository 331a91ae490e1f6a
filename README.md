# wavmir

wavmir is a constant-gm bias macro for the 1.2 V analog section of a transceiver on IHP SG13G2. A beta-multiplier core with its own start-up sets a 10 uA current whose gm is fixed by one rppd resistor. An NMOS bank turns it into eight cascoded 20 uA sinks and a PMOS mirror into four 20 uA sources. Every output is a ratio of the core current and holds within 1% of it across its output swing, while a digital baseband shares the supply. There is no trim.

The cascodes are biased wide-swing. Each mirror has a VB diode of the cascodes' type and length that carries one unit current in about an eighth of a unit cascode's width, so the bottom devices sit about 50 mV above VDSAT at every corner. Each reference branch is a wide-swing cascode diode with a level shift in its gate path, so the bottom reference device sees the drain voltage of the outputs and the reference cascode stays saturated at fast_hot. Every gate line passes an RC filter whose capacitor ties NMOS lines to ground and PMOS lines to VDD.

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

The figures below come from `signoff run signoff/wavmir.toml` on the schematic netlists of commit 84acf0e, at the four locked corners (tt, slow_cold, slow_hot, fast_hot), with every output on its next-stage load. Each figure is the worst over those corners unless a corner is named. They are schematic figures: nothing is extracted yet.

| Row | Limit | Figure | Where |
|---|---|---|---|
| Output error against 20 uA | at most 2% | 0.069% | tt |
| Output error against twice its reference branch | at most 1% | 0.22% | slow_hot |
| Sink error, outputs 0.4 to 1.0 V | at most 1% | 0.52% | slow_hot |
| Settled output shift after a 100 mV step | at most 1% | 0.75% | slow_hot |
| Source ripple, 50 mV at 20 MHz on VDD | at most 1% | 0.40% | slow_cold |
| Settling after a 1 us or 100 us ramp | at most 20 us | 11.5 us | slow_cold |
| Settling after en rises | at most 20 us | 11.7 us | slow_cold |
| Least output current at the end of a run | at least 10 uA | 12.3 uA | slow_cold |
| Gate line distance from its off rail, en low | at most 20 mV | 2.6 mV | fast_hot |
| Supply current with en low | at most 1 uA | 0.89 uA | fast_hot |
| Sink-to-sink sigma, 50 samples | at most 1% | 0.55% | tt |
| Quiescent current | at most 140 uA | 104 uA | tt |
| Reference loop phase margin | at least 60 deg | 72 deg | slow_hot |
| Core loop gain peak | at most -2 dB | -5.1 dB | slow_hot |
| Source error, 0.2 V to VDD - 0.4 V (stretch) | at most 1% | 0.25% | fast_hot |
| Sink output impedance at 10 MHz (stretch) | at least 200 kohm | 259 kohm | slow_hot |
| Verilog-A model against transistors | at most 2% | not built | |

The same run prints these measured figures, which no limit of the specification bounds.

| Figure | Least | Greatest |
|---|---|---|
| Core current (uA) | 6.17 (slow_cold) | 15.15 (fast_hot) |
| Sink compliance edge (V) | at or below 0.20 (slow_cold) | 0.354 (slow_hot) |
| Core supply spare below the corner's VDD (mV) | 129 (slow_hot) | 494 (fast_hot) |
| Core current shift after a 100 mV step (%) | 0.12 | 0.18 |
| Reference cascode VDS above VDSAT (mV) | 52 (fast_hot, PMOS) | 457 (slow_cold, NMOS) |

doc/startup_enable.png shows the start-up after a 1 us ramp and the enable sequence at slow_cold and fast_hot from the same run. `make plots` draws it again from the raw files of the last signoff run.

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
make setup check    # pytest, then signoff run on every configuration in signoff/
```

`make setup` makes a Python virtual environment in .venv with numpy, scipy, pytest and matplotlib. `make netlists` writes build/netlists/ from the xschem schematics, and `make signoff` runs `signoff run` on each configuration. Items not met yet are listed in signoff/pending with their reasons.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | every simulation, with the kit's OSDI models |
| xschem 3.4 | schematics and their netlists |
| IHP SG13G2 PDK under PDK_ROOT | devices, models and corners |
| signoff | the project's sign-off. Only SIGNOFF PASS is signed off |
| Python 3 with venv, GNU make | measurements, tests and the build |

## Design files

| Path | Contents |
|---|---|
| xschem/ | leaf schematics and symbols. The schematics and symbols of wavmir_core and wavmir_psrc, and the schematic of wavmir_sinks, are written by the scripts beside them (wavmir_core_gen.py, wavmir_psrc_gen.py, wavmir_sinks_gen.py) and say so. The others are drawn by hand |
| spice/wavmir.spice | the macro, hand-written |
| benches/ | ngspice decks, the next-stage loads and a copy of the macro with ammeters in the two reference feeds |
| scripts/ | raw-file reader, measurements, bench post-processing and the loop-gain bench |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, with inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the design review table and the design failures |
