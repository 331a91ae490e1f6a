wavmir datasheet
================

wavmir is a constant-gm bias macro for the 1.2 V analog section of a transceiver on IHP SG13G2. A beta-multiplier core with its own start-up sets a 10 uA current whose transconductance is fixed by one rppd resistor. An NMOS bank turns that current into eight cascoded 20 uA sinks and a PMOS mirror turns it into four cascoded 20 uA sources. Every output is a ratio of the core current and holds within 1% of that ratio across its output swing, while a digital baseband shares the supply. There is no trim, so the absolute current follows the core over process, temperature and mismatch.

The cascodes are biased wide-swing. Each mirror takes its cascode gate line from a VB diode of the cascodes' own type and length, narrower than a quarter of a unit cascode, so the bottom devices sit a little above VDSAT at every corner. Each reference branch is a wide-swing cascode diode with a level shift in its gate path, so the bottom reference device sees the drain voltage of the outputs. Every gate line leaves its block through an RC filter of rppd and cap_cmim, with the capacitor to ground on NMOS lines and to VDD on PMOS lines. An enable pin powers the macro down and pulls every gate line to its off rail.

Block diagram
-------------

::

    en ─┐          ion_ref, ion_vb                 iop_ref, iop_vb
        ▼          (core current, from vdd)        (feed currents, to vss)
    ┌────────┐ ─────────────▶ ┌───────────────────┐ ─────────────▶ ┌─────────────┐
    │  core  │                │ nbank: vbgen and  │                │    psrc     │
    │  beta  │   pd, pd_b     │ sinks (reference, │   pd_b         │ vb diode,   │
    │  mult. │ ─────────────▶ │ 8 x 2 units,      │ ─────────────▶ │ reference,  │
    └────────┘                │ 2 feeds)          │                │ 4 x 2 units │
                              └───────────────────┘                └─────────────┘
                        vgn_raw ─[filter]─ vgn               vgp_raw ─[filter]─ vgp
                        vbn_raw ─[filter]─ vbn               vbp_raw ─[filter]─ vbp
                                (C to vss)                           (C to vdd)
                            isnk0 .. isnk7                       isrc0 .. isrc3

The core (wavmir_core) delivers its current twice to the bank, once into the reference branch (ion_ref) and once into the VB diode (ion_vb). The bank (wavmir_nbank, drawn) holds the VB generator and the sink array, and sinks two feed currents from the source mirror (wavmir_psrc), which builds its own reference and VB line from them. The four filters sit in the macro netlist, spice/wavmir.spice, as two drawn cells of fixed sizes: wavmir_filter_n on vgn and vbn with its capacitor to vss, and wavmir_filter_p on vgp and vbp with its capacitor to vdd.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V, shared with the digital baseband
   * - vss
     - supply
     - ground and substrate
   * - en
     - input
     - CMOS enable on the vdd domain, active high. Low powers the macro down and pulls every gate line to its off rail
   * - isnk0 .. isnk7
     - output
     - 20 uA sinks, into the pin, for pin voltages of 0.4 to 1.0 V
   * - isrc0 .. isrc3
     - output
     - 20 uA sources, out of the pin, for pin voltages of 0.2 V to VDD less 0.4 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Max
     - Unit
   * - Supply VDD
     - 1.08
     - 1.32
     - V
   * - Supply ripple from the digital baseband, 20 MHz sine, peak
     -
     - 50
     - mV
   * - Temperature
     - -40
     - 85
     - C
   * - Sink pin voltage
     - 0.4
     - 1.0
     - V
   * - Source pin voltage
     - 0.2
     - VDD - 0.4
     - V

Electrical characteristics
--------------------------

Unless a figure names another run, every figure below comes from ``signoff run signoff/wavmir.toml`` (``make signoff``) at commit b3f2bfe, at the four locked corners: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), slow_hot (ss, 1.08 V, 85 C, bcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Typical is tt, and minimum and maximum are taken over the four corners. In the source column, *extracted* means the whole macro on transistors with wavmir_nbank simulated from its extracted layout (capacitance only) and the other blocks from their schematics, *schematic* means schematics alone, and *model* means the Verilog-A model. Every output sits on its next-stage load (see below) unless a pin voltage is given. A dash marks a figure taken at one corner only.

.. list-table::
   :header-rows: 1
   :widths: 34 16 8 8 8 7 9 10

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Limit
     - Source
   * - Core current (ion_ref)
     -
     - 6.17
     - 10.01
     - 15.18
     - uA
     -
     - extracted
   * - Sink current
     -
     - 12.31
     - 20.05
     - 30.44
     - uA
     -
     - extracted
   * - Source current
     -
     - 12.30
     - 20.02
     - 30.40
     - uA
     -
     - extracted
   * - Output error against 20 uA
     - tt
     - \-
     - 0.263
     - \-
     - %
     - 2
     - extracted
   * - Output error against twice its reference branch
     -
     - 0.152
     - 0.152
     - 0.282
     - %
     - 1
     - extracted
   * - Sink error over the pin range
     - 0.4 to 1.0 V
     - 0.381
     - 0.400
     - 0.400
     - %
     - 1
     - extracted
   * - Sink compliance edge (1%)
     -
     - 0.200 [#edge]_
     - 0.249
     - 0.343
     - V
     -
     - extracted
   * - Source error over the pin range
     - 0.2 V to VDD - 0.4 V
     - 0.342
     - 0.342
     - 0.439
     - %
     - 1 (stretch)
     - extracted
   * - Sink output impedance, least of eight
     - 10 MHz
     - 248.6
     - 279.1
     - 306.2
     - kohm
     - 200 (stretch)
     - extracted
   * - Sink output resistance (DC), least of eight
     - fit over 0.4 V to VDD
     - 6.34
     - 6.34
     - 7.91
     - Mohm
     -
     - extracted, fitted [#fit]_
   * - Source output resistance (DC), least of four
     - fit over 0.4 V to VDD below VDD
     - 14.07
     - 16.11
     - 18.72
     - Mohm
     -
     - schematic, fitted [#fit]_
   * - Settled output shift after a 100 mV VDD step
     -
     - 0.304
     - 0.374
     - 0.474
     - %
     - 1
     - extracted
   * - Source ripple, peak against the settled current
     - 50 mV, 20 MHz on VDD
     - 0.203
     - 0.300
     - 0.495
     - %
     - 1
     - extracted
   * - Source current response to VDD
     - 1 kHz
     - -32.5
     - -29.4
     - -25.8
     - dB/V
     -
     - extracted [#psrr]_
   * - Source current response to VDD
     - 20 MHz
     - -28.7
     - -25.5
     - -21.5
     - dB/V
     -
     - extracted [#psrr]_
   * - Sink-to-sink error sigma, 50 fixed samples
     - tt
     - \-
     - 0.508
     - \-
     - %
     - 1
     - extracted
   * - Sink-to-sink error sigma, 50 fixed samples
     - slow_cold
     - \-
     - \-
     - 0.737
     - %
     - 1
     - extracted
   * - Quiescent current, supply less the delivered source currents
     - tt
     - \-
     - 122.3
     - \-
     - uA
     - 140
     - extracted
   * - Supply current with en low
     -
     - 0.001
     - 0.044
     - 0.876
     - uA
     - 1
     - extracted
   * - Gate line distance from its off rail, en low
     -
     - 0.015
     - 0.166
     - 3.30
     - mV
     - 20
     - extracted
   * - Settling to 1% after a 1 us supply ramp
     -
     - 7.21
     - 9.08
     - 11.36
     - us
     - 20
     - extracted
   * - Settling to 1% after en rises
     -
     - 7.76
     - 9.59
     - 11.85
     - us
     - 20
     - extracted
   * - Phase margin of the wide-swing reference loops, least of two
     -
     - 69.9
     - 75.0
     - 80.0
     - deg
     - 60
     - extracted
   * - Peak gain around the core's positive-feedback loop
     -
     - -5.19
     - -5.19
     - -4.97
     - dB
     - -2
     - extracted
   * - Model against transistors, sink current
     - pins 0.4 to 1.0 V
     - 0.042
     - 0.042
     - 0.132
     - %
     - 2
     - model
   * - Model against transistors, source current
     - 0.4 to 1.0 V below VDD
     - 0.032
     - 0.032
     - 0.202
     - %
     - 2
     - model

.. [#edge] slow_cold meets 1% from the start of the sweep at 0.2 V, so its edge is 0.2 V or lower.
.. [#fit] The model testbench's fit of the bank alone (extracted) and of the source mirror alone (schematic) at each corner, printed by it as sink_ro_mohm and source_ro_mohm.
.. [#psrr] The AC response of the worst source, as its AC current over its DC current per volt of AC on VDD, from ``make psrr`` at commit 92d0950 (the page on supply rejection of the sources). Its prediction of the ripple row at 20 MHz (0.05 V times the response) lies within 3% of the 20 MHz part of the ripple testbench's current at every corner, and the ripple figure is 0.02 to 0.07 points higher because the testbench also counts a small rectified shift of the mean. The response rises above 20 MHz and is highest at 100 MHz, the top of the sweep (-8.5 dB/V at slow_cold).

.. figure:: sink_iv.png

   The eight sinks against their pin voltage at each locked corner on the extracted bank, from the compliance testbench of ``make signoff`` at commit b3f2bfe (drawn by ``make plots``). The lower row is each sink's error against twice the core current. The curves of the eight sinks lie on top of each other.

.. figure:: source_ripple.png

   The four sources under 50 mV of 20 MHz ripple on VDD at slow_cold, the worst corner, from the ripple testbench of the same run.

.. figure:: psrr.png

   Response of the worst source to VDD at each corner, from ``make psrr`` at commit 92d0950.

Absolute core current
---------------------

The core follows the constant-gm law, so its current varies as one over the rppd resistance squared and over the mobility, and rises with temperature. Over the locked corners it spans 6.17 uA (slow_cold) to 15.18 uA (fast_hot), and every output follows it as a ratio.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Corner
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Core current (uA)
     - 10.01
     - 6.17
     - 15.14
     - 15.18
   * - Temperature coefficient at the corner's temperature (ppm/K), model fit
     - 4761
     - 5365
     - 4452
     - 4317
   * - Supply coefficient (%/V), model fit
     - 1.76
     - 2.72
     - 2.18
     - 1.23

Over mismatch, 200 fixed samples of the core alone on its schematic at tt (``make core-spread`` at commit 92d0950) give a mean of 10.004 uA with a sigma of 0.119 uA (1.19%), and mean plus and minus three sigma spans 9.647 to 10.362 uA. The least sample was 9.648 uA and the greatest 10.344 uA. Mismatch at the other corners was not run for the core current. The coefficients in the table come from the model testbench's fit at each corner (the core alone from -40 to 85 C in 25 C steps, and over VDD plus and minus 60 mV).

Bias of the cascodes
--------------------

The VB diodes set the cascode gate lines. The NMOS diode is 2.5/4 um against a 20/4 um unit cascode, a ratio of 1/8, and the PMOS diode is 0.8/0.3 um against a 6/0.3 um unit cascode, a ratio of 0.133. Both carry one VB current. The table gives VDS above VDSAT (the PSP model's vdss) of the bottoms, read on replica devices biased from the macro's node voltages. The NMOS figure is the bank's reference bottom, whose drain sits where the sink units' do, and the PMOS figure is the bottom of source unit 0a.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - VDS above VDSAT (mV)
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - NMOS bottom
     - 48.9
     - 31.8
     - 86.6
     - 75.4
   * - PMOS bottom
     - 51.7
     - 38.2
     - 53.4
     - 64.2

The bottoms sit about 50 mV above VDSAT at tt and about 32 to 38 mV above it at slow_cold, where the thresholds are highest. The current-defining cascodes (both reference cascodes, the iop_ref feed and the core's three feeds) are held to at least 50 mV above VDSAT by rows of the project's own, and the least of them is 61.3 mV (the core's ion_vb feed at slow_hot).

Start-up and enable
-------------------

The core starts from its own injector as the supply ramps, and the outputs settle to 1% of their final value within 11.4 us of the end of a 1 us ramp at slow_cold, the slowest corner. A 100 us ramp settles before its end at every corner. With en low every gate line sits within 3.3 mV of its off rail and the macro draws at most 0.88 uA (fast_hot). After en rises the outputs settle within 11.9 us (slow_cold).

.. figure:: startup_enable.png

   Start-up after a 1 us supply ramp, and en falling at 40 us and rising at 70 us, at slow_cold and fast_hot, from the startup and enable testbenches of ``make signoff`` at commit b3f2bfe.

Next-stage loads
----------------

Every testbench loads each output with a model of its next stage (benches/loads.spice). A sink drives a diode-connected sg13_lv_pmos of 20/1 um from its own supply with 100 fF to ground, and a source drives a diode-connected sg13_lv_nmos of 10/1 um with 100 fF to ground. The compliance, impedance and model testbenches drive the pins from voltage sources instead, as their conditions state.

Area
----

The drawn bank measures 21424 um2, the area that ``signoff run signoff/wavmir_nbank.toml`` reports for its layout at commit b3f2bfe (doc/wavmir_nbank.png). The filter cells are drawn too, and ``signoff run signoff/wavmir_filter_n.toml --only drc,lvs`` and its wavmir_filter_p counterpart report 1688 um2 and 5746 um2 at commit dc5e316. The core and the source mirror are not drawn yet, so their areas are estimates by ``scripts/area.py``, which reads the drawn areas from those reports. It sums each block's device area (W times L of every MOS and rppd) and multiplies it by the layout density of the drawn bank, 4.34 um2 of layout for each um2 of device, and adds each MIM capacitor's plate with a 1.5 um ring.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Device area (um2)
     - Area (um2)
     - How
   * - wavmir_nbank
     - 4591
     - 21424
     - drawn, measured
   * - wavmir_core
     - 2274
     - 9860
     - estimated
   * - wavmir_psrc
     - 958
     - 6178
     - estimated
   * - Filters of vgn and vbn, two wavmir_filter_n
     - 96
     - 3375
     - drawn, measured
   * - Filters of vgp and vbp, two wavmir_filter_p
     - 244
     - 11491
     - drawn, measured
   * - Total
     -
     - 52328
     - estimated

Behavioural model
-----------------

model/wavmir.va is a Verilog-A model of the macro for system simulation, compiled by ``make model`` with OpenVAF into build/model/wavmir.osdi and loaded in ngspice with ``pre_osdi``. The core current is

  I_core = I_0 (1 + TC1 dT + TC2 dT^2) (1 + K_s (VDD - V_nom)) s(en)

with dT the temperature less tnom and s(en) a smooth switch at half the supply. Each sink draws, and each source delivers,

  I = (r I_core + (V - V_pin) I_core / (I_0 R_o)) k(V / V_k)

where V is the pin voltage (for a source, its drop from VDD), r the output's ratio to the core current, R_o its output resistance at I_0 and pin voltage V_pin, and k(x) = tanh(x^s)^(1/s) its knee, with a knee voltage V_k that moves with temperature. The supply carries the quiescent current as a multiple of the core current, besides the sources' currents.

The model testbench (``model`` in signoff/wavmir.toml) fits every parameter at each corner from runs of the blocks alone at that corner: the core on the bank's input voltages over temperature and supply, the bank (extracted) on ideal core currents with every sink pin swept, and the source mirror on the bank's feed currents with every source pin swept, each at the corner's temperature and at the far end of the temperature range for the knees' drift. It then runs the fitted model and the whole macro on transistors on the same sweep and prints the worst error between them. The fit holds the transistors within 0.13% on the sinks and 0.21% on the sources from 0.4 to 1.0 V (``make signoff`` at commit b3f2bfe). A wiring slip of the macro that no block run sees, the outputs of the two NMOS gate-line filters exchanged, gives 60 to 110% and is caught (tests/faults/filters_exchanged.patch).

Away from the corner it was fitted at, the model was swept over VDD from 1.08 to 1.32 V and over -40 to 85 C in 5 C steps at each corner, and checked against the transistors at -40 C and 1.08 V, 27 C and 1.2 V, and 85 C and 1.32 V (``make model-record`` at commit 1c56d5a, the model record page). The worst sink error of those checks is 0.48% and the worst source error 0.53%, both at fast_hot, -40 C, 1.08 V.

The model is static. It holds no start-up or enable timing, no output capacitance or impedance at frequency, no supply rejection at frequency, no noise and no mismatch, and it is valid over the operating conditions above only.

What is not covered
-------------------

- Noise was not simulated.
- The core and the source mirror are not drawn, so their figures are schematic with estimated wire loads and their areas are estimates. The filters were schematics too in the run that made the figures of this datasheet. The bank's figures come from its capacitance-only extraction, and its wire and via resistance was checked once outside CI (the resistance extraction page, 0.384% and 0.398% on the sink row at slow_hot and fast_hot).
- Mismatch was run for the sink pair (50 samples at tt and at slow_cold in sign-off, and 200 samples of the extracted bank at slow_cold give 0.711%, ``signoff sim signoff/wavmir.toml mismatch --corner slow_cold --samples 200`` at commit 2d1040b) and for the core current at tt. The sources' mismatch and the core spread at other corners were not run.
- The supply rejection of the sinks was not recorded, and the sources' was recorded to 100 MHz only, where it is still rising.
- The short testbenches were also run at 60 crossings of process, temperature, supply and resistor corner outside CI (the crossings page). No other crossing was run.
- There is no trim of the core resistor, so the absolute current is untrimmed, and no ESD or pad structure is part of the macro.
