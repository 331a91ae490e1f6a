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

The core (wavmir_core, drawn) delivers its current twice to the bank, once into the reference branch (ion_ref) and once into the VB diode (ion_vb). The bank (wavmir_nbank, drawn) holds the VB generator and the sink array, and sinks two feed currents from the source mirror (wavmir_psrc, drawn), which builds its own reference and VB line from them. The four filters sit in the macro netlist, spice/wavmir.spice, as two drawn cells of fixed sizes: wavmir_filter_n on vgn and vbn with its capacitor to vss, and wavmir_filter_p on vgp and vbp with its capacitor to vdd.

The macro is delivered as one drawn cell, wavmir, assembled by layout/wavmir.tcl from the drawn blocks, which it places as subcells under the netlist's instance names (doc/wavmir.png). North is up in the floor plan below, 480.4 x 136.0 um.

::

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

.. figure:: wavmir.png

   The whole macro as drawn by layout/wavmir.tcl, topmetal2 straps in blue.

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

Unless a figure names another run, every figure below comes from ``signoff run signoff/wavmir.toml`` (``make signoff``, run by .ci/run on a clean clone) at commit b53d23e, at the four locked corners: tt (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives), slow_hot (ss, 1.08 V, 85 C, bcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Typical is tt, and minimum and maximum are taken over the four corners. In the source column, *extracted* means the whole macro on transistors with all five blocks (the core, the bank, the source mirror and both filter cells) simulated from their extracted layouts (capacitance only) and no wiring between the blocks, *schematic* means schematics alone, and *model* means the Verilog-A model. Every output sits on its next-stage load (see below) unless a pin voltage is given. A dash marks a figure taken at one corner only.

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
     - 20.03
     - 30.41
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
     - 0.399
     - 0.399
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
     - 0.335
     - 0.335
     - 0.437
     - %
     - 1 (stretch)
     - extracted
   * - Sink output impedance, least of eight
     - 10 MHz, pins at 0.7 V [#zout]_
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
     - extracted, fitted [#fit]_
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
     - 0.192
     - 0.258
     - 0.406
     - %
     - 1
     - extracted
   * - Source ripple, peak against the settled current
     - 50 mV, 40 MHz on VDD
     - 0.226
     - 0.331
     - 0.555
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
     - -29.2
     - -27.1
     - -23.9
     - dB/V
     -
     - extracted [#psrr]_
   * - Lowest ripple frequency at which 50 mV on VDD moves a source by 1%
     -
     - 100
     - 171
     - 260
     - MHz
     -
     - extracted [#psrr]_
   * - Sink current response to VDD, loads on the same supply
     - 20 MHz
     - -13.0
     - -9.5
     - -5.5
     - dB/V
     -
     - extracted [#psrr]_
   * - Lowest ripple frequency at which 50 mV on VDD and the loads' supply moves a sink by 1%
     -
     - 7.18
     - 11.8
     - 17.7
     - MHz
     -
     - extracted [#psrr]_
   * - Sink-to-sink error sigma, 50 fixed samples
     - tt
     - \-
     - 0.446
     - \-
     - %
     - 1
     - extracted
   * - Sink-to-sink error sigma, 50 fixed samples
     - slow_cold
     - \-
     - \-
     - 0.641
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
     - 0.873
     - uA
     - 1
     - extracted
   * - Gate line distance from its off rail, en low
     -
     - 0.015
     - 0.163
     - 3.29
     - mV
     - 20
     - extracted
   * - Settling to 1% after a 1 us supply ramp
     -
     - 7.23
     - 9.12
     - 11.42
     - us
     - 20
     - extracted
   * - Settling to 1% after en rises
     -
     - 7.82
     - 9.67
     - 11.97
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
     - 0.025
     - 0.025
     - 0.200
     - %
     - 2
     - model

.. [#edge] slow_cold meets 1% from the start of the sweep at 0.2 V, so its edge is 0.2 V or lower.
.. [#zout] At 85 C the stretch row is missed with the pins at 0.4 V, with them at 0.5 V at slow_hot and fast_hot, and with each sink on its next-stage load at slow_hot, because the unit cascode leaves saturation there.
.. [#fit] The model testbench's fit of the bank alone and of the source mirror alone, both extracted, at each corner, printed by it as sink_ro_mohm and source_ro_mohm.
.. [#psrr] The AC response of the worst output, as its AC current over its DC current per volt of AC on VDD and on the loads' supply, from ``make psrr`` at commit f7deafe with the bank, the source mirror and the filters extracted and the core as its schematic (the page on supply rejection of the outputs), swept from 1 kHz to 1 GHz. Its prediction of the ripple row at 20 MHz (0.05 V times the response) lies within 3% of the 20 MHz part of the ripple testbench's current at every corner, and the ripple figure is 0.02 to 0.08 points higher because the testbench also counts a small rectified shift of the mean. The ripple frequencies are where the AC prediction reaches 1%, so the ripple testbench reaches 1% a little lower.

.. figure:: sink_iv.png

   The eight sinks against their pin voltage at each locked corner on the extracted bank, from the compliance testbench of the sign-off run at commit b53d23e (drawn by ``make plots``). The lower row is each sink's error against twice the core current. The curves of the eight sinks lie on top of each other.

.. figure:: source_ripple.png

   The four sources under 50 mV of 20 MHz ripple on VDD at slow_cold, the worst corner, from the ripple testbench of the same run.

.. figure:: psrr.png

   Response of the worst source and the worst sink to VDD at each corner, from ``make psrr`` at commit f7deafe.

The whole macro
---------------

The whole macro's configuration, signoff/wavmir_macro.toml, simulates the assembled cell extracted flat with capacitance only, the straps and routes between its blocks included. Its testbenches place wavmir itself, and the rows that need the reference current read it at a 0 V source that scripts/ion_ref_cut.py cuts into ion_ref at the drains of the core's ion_ref feed cascode. The figures come from the CI run at commit 108789f.

.. list-table::
   :header-rows: 1
   :widths: 40 14 11 11 12 12

   * - Row
     - Limit
     - tt
     - slow_cold
     - slow_hot
     - fast_hot
   * - Source ripple, 50 mV at 20 MHz on VDD (locked)
     - at most 1%
     - 0.267%
     - 0.417%
     - 0.225%
     - 0.195%
   * - Sink error, outputs 0.4 to 1.0 V
     - at most 1%
     - 0.400%
     - 0.390%
     - 0.391%
     - 0.381%
   * - Settled output shift after a 100 mV step
     - at most 1%
     - 0.374%
     - 0.475%
     - 0.377%
     - 0.304%
   * - Sink output impedance at 10 MHz, pins at 0.7 V, least of eight sinks (stretch)
     - at least 200 kohm
     - 279 kohm
     - 306 kohm
     - 248 kohm
     - 252 kohm

At slow_hot the eight sinks give 248.3 to 250.1 kohm at 10 MHz with the pins at 0.7 V, the same as with the bank extracted alone (248.3 kohm), because each output is its block's own pin. The source ripple of the whole cell is 0.417% at slow_cold against 0.410% with the blocks extracted alone.

Supply rejection
----------------

The sources hold against VDD through their cascodes and through the PMOS gate lines, whose filter capacitors tie vgp and vbp to VDD. Above 10 MHz their response rises steeply (at slow_cold from -23.9 dB/V at 20 MHz to -14.0 dB/V at 100 MHz), because each output carries a few fF of capacitance to nets that follow VDD inside the source mirror: mostly the cascodes' gate-drain overlap to vbp (about 5 fF a source) and the rest their drain junction in the n-well (about 2 fF). The supply rejection page sets each of these apart with AC runs that remove one at a time. 50 mV of ripple leaves 1% on a source from 100 MHz at slow_cold, 171 MHz at tt, 210 MHz at slow_hot and 260 MHz at fast_hot upwards (AC prediction, ``make psrr`` at commit f7deafe), and the ripple testbench holds the sources to 0.406% at 20 MHz and 0.555% at 40 MHz (slow_cold, the worst corner, in the sign-off run at commit b53d23e). Each further fF from an output to VDD in the integrator's wiring adds about 1 dB at 40 MHz.

A sink pin sits on its load, which runs from the rippled supply in every testbench, so above about 1 MHz a sink's current follows its own output capacitance times the load's supply ripple. 50 mV on the loads' supply then leaves 1% on a sink from 7.2 MHz at slow_cold, 10.3 MHz at slow_hot, 11.8 MHz at tt and 17.7 MHz at fast_hot upwards. With the loads on a quiet supply the sinks' response at 20 MHz is -40.5 to -33.7 dB/V. The specification's ripple row covers the sources only.

Output resistance
-----------------

The sinks' DC output resistance is 6.3 Mohm at worst (the model testbench's fit of the extracted bank), so output conductance alone moves a sink by 0.37 to 0.55% over 0.4 to 1.0 V, most at slow_cold, where the sinks carry the least current (the sink error budget). It is the bottom device's output resistance multiplied by the gain of the cascode, and in this PDK the cascode's intrinsic gain grows little with length: at tt, gm/gds is 32 at 1 um, 43 for the bank's 4 um cascode and 50 at 12 um. One unit of the bank (one bottom and one cascode at 10 uA, tt) gives 11.6 Mohm with the 4 um cascode and at most 15.4 Mohm at any cascode length from 1 to 12 um (benches/records/unit_sink_rout.sp at commit 99a31c6). A regulated (gain-boosted) cascode would raise it.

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

A client of the core, a device of MN1's size, takes a transconductance that depends on how it is biased. The client gm record (``make client-gm`` at commit 4f51131, tt and 1.2 V, every block extracted) holds three clients at -40, 27 and 85 C for each resistor corner. Client 1 has its gate and its drain on copies of the core's ngate, so it is biased exactly as MN1 is and carries MN1's current. Client 2 shares the same gate voltage with its drain held at 0.6 V, where it carries about 13% more. Client 3 is two diode-connected devices in parallel on a 20 uA source output, each at MN1's current density. The spread is the greatest gm less the least over the three temperatures, divided by the gm at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Resistor corner
     - Client 1 at 27 C (uS)
     - Its spread (%)
     - Client 2 at 27 C (uS)
     - Its spread (%)
     - Client 3 at 27 C (uS)
     - Its spread (%)
   * - typ
     - 157.4
     - 0.60
     - 171.5
     - 3.88
     - 157.7
     - 0.63
   * - wcs
     - 143.9
     - 0.59
     - 157.9
     - 3.95
     - 144.3
     - 0.62
   * - bcs
     - 173.9
     - 0.61
     - 188.0
     - 3.78
     - 174.1
     - 0.64

A client matched to MN1 in current density, whether it shares the gate line at MN1's drain voltage or is a diode fed by an output, holds its gm within about 0.6% over temperature. On the gate line at a drain voltage other than MN1's it carries a different current, and at 0.6 V its spread grows to about 4%.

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

The core starts from its own injector as the supply ramps, and the outputs settle to 1% of their final value within 11.4 us of the end of a 1 us ramp at slow_cold, the slowest corner. A 100 us ramp settles before its end at every corner. The core's own configuration holds the same row on the drawn core alone (11.37 us at slow_cold, the other blocks as schematics). With en low every gate line sits within 3.3 mV of its off rail and the macro draws at most 0.87 uA (fast_hot). After en rises the outputs settle within 12.0 us (slow_cold).

.. figure:: startup_enable.png

   Start-up after a 1 us supply ramp, and en falling at 40 us and rising at 70 us, at slow_cold and fast_hot, from the startup and enable testbenches of the sign-off run at commit b53d23e.

Next-stage loads
----------------

Every testbench loads each output with a model of its next stage (benches/loads.spice). A sink drives a diode-connected sg13_lv_pmos of 20/1 um from its own supply with 100 fF to ground, and a source drives a diode-connected sg13_lv_nmos of 10/1 um with 100 fF to ground. The compliance, impedance and model testbenches drive the pins from voltage sources instead, as their conditions state.

Area
----

Every block is drawn, and the whole macro is one drawn cell. The areas are those that ``signoff run`` on each cell's configuration reports for its layout in the CI run at commit 108789f, summed by ``scripts/area.py`` (doc/wavmir.png, doc/wavmir_core.png, doc/wavmir_nbank.png and doc/wavmir_psrc.png). The device area is W times L of every MOS and rppd. The whole macro's area is its bounding box, 14.1% over the sum of its cells, against a plan of at most 15%.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Block
     - Device area (um2)
     - Area (um2)
     - Outline (um)
   * - wavmir_nbank
     - 4591
     - 21424
     - 266.9 x 80.3
   * - wavmir_psrc
     - 958
     - 9304
     - 205.6 x 45.3
   * - wavmir_core
     - 2274
     - 11672
     - 241.9 x 48.3
   * - Filters of vgn and vbn, two wavmir_filter_n
     - 96
     - 3375
     - 39.8 x 42.4 each
   * - Filters of vgp and vbp, two wavmir_filter_p
     - 244
     - 11491
     - 75.8 x 75.8 each
   * - Sum of the cells
     -
     - 57266
     -
   * - wavmir, the whole macro
     - 8163
     - 65337
     - 480.4 x 136.0

Parasitics of the drawn blocks
------------------------------

Every block is simulated from Magic's extraction of its layout with capacitance only (``signoff extract`` on each block's configuration). Besides the wiring capacitance of each net, the extracted netlists hold one net per rppd body, named after its position (for example net_0_275_n10 in the core), which no device terminal touches. Magic extracts each rppd as a two-terminal device between its heads and gives the poly under the silicide block a node of its own, to which it assigns the body's capacitance to the substrate and to the wiring above. The kit's rppd model already carries the body's area and perimeter capacitance to its bulk terminal (its a1, a2, p1 and p2 terms), so these nets are not wiring faults and must not be joined to anything. A floating body loads a net only through its small coupling to that net in series with its much larger capacitance to vss.

.. list-table::
   :header-rows: 1
   :widths: 22 18 14 46

   * - Block
     - Resistor
     - Body to vss (fF)
     - Largest coupling to a net (fF)
   * - wavmir_core
     - R1
     - 14.8
     - nres 1.19, ngate 0.17
   * - wavmir_core
     - R2, R3
     - 1.28, 0.32
     - vbp, vbp_high and vbp_k, 0.03 or less
   * - wavmir_nbank
     - rfeed, rlink
     - 2.33, 0.08
     - ion_vb 0.08, vbn_feed 0.07
   * - wavmir_psrc
     - rref, rlink
     - 1.91, 0.08
     - iop_vb 0.05
   * - wavmir_filter_n
     - three pieces of R
     - 4.2 to 4.6 each
     - the next piece 0.34, rail 0.22
   * - wavmir_filter_p
     - four pieces of R
     - 8.1 to 8.9 each
     - the next piece 0.65, rail 0.41

The figures come from ``signoff extract`` of each block's configuration at commit 2d910d8. The largest load that a body puts on a live net is about 1.2 fF (nres in the core), which moves no row.

Integration
-----------

The macro is placed from its LEF abstract, lef/wavmir.lef, which Magic writes from the assembled cell (class BLOCK, 480.42 x 136.00 um, origin at the lower left, every other shape an obstruction). The pins lie on the cell's edges as below, in the macro's own coordinates.

.. list-table::
   :header-rows: 1
   :widths: 16 14 12 58

   * - Pin
     - Layer
     - Edge
     - Position (um)
   * - vdd
     - TopMetal2
     - east
     - x 477.42 to 480.42, y 96.0 to 100.0, on a 4 um band that runs west over the source mirror
   * - vss
     - TopMetal2
     - south, west
     - x 0 to 4.0, y 0 to 4.0, the end of a 4 um strap along the whole south edge
   * - en
     - Metal4
     - south
     - x 255.93 to 256.53
   * - isnk0 .. isnk7
     - Metal3
     - north
     - 6.8 um wide at a 10.8 um pitch, isnk0 at x 65.13 to 71.93, isnk7 at x 140.73 to 147.53
   * - isrc0 .. isrc3
     - Metal3
     - north
     - 0.6 um wide at a 10 um pitch, isrc0 at x 286.99 to 287.59, isrc3 at x 316.99 to 317.59

In a schematic the macro is the symbol xschem/wavmir.sym, whose netlist line places the SPICE subcircuit wavmir with the pins in the order above. The netlist that it needs is included by the integrator: build/netlists/wavmir.spice (the macro and its leaf schematics) or build/extracted/wavmir.spice (the whole cell extracted flat, as signoff makes it).

The drop budgets of the drawn blocks assume the supply feed points of their layouts, and the assembly feeds each block there. The bank's topmetal1 vss plate is fed at its left end, over its vss pin, by a topmetal1 strap from the vss pin. The source mirror's topmetal1 vdd plate is fed over its vdd pin at its right end, and the core's topmetal1 vdd plate at its right end. The core's 1x source and R1 return to its substrate ring through one sense run of their own, and the ring is tapped at its lower left corner alone, so no other block's return flows through it. From each pin to each feed point the drop is 0.35 mV or less at the macro's own currents (layout/wavmir.tcl states the arithmetic), and since every block passes currents, not voltages, these drops move no output. The integrator's supply network must not add a second connection to the macro's straps inside the cell.

Every output is its block's own pin carried to the north edge, so the macro adds no wiring to it. Each output must stay on its next-stage load's side with as little capacitance to VDD as the routing allows, because every fF from a source to VDD adds about 1 dB to its response at 40 MHz, and every fF on a sink lowers its output impedance (248 kohm at 10 MHz at slow_hot with the pins at 0.7 V, against 200 kohm, and less than 200 kohm at 85 C with the pins at 0.4 V). Lines that follow VDD (a supply, a PMOS gate line, a clock or a digital bus of the baseband) must keep clear of the output pins and their routes.

Behavioural model
-----------------

model/wavmir.va is a Verilog-A model of the macro for system simulation, compiled by ``make model`` with OpenVAF into build/model/wavmir.osdi and loaded in ngspice with ``pre_osdi``. The core current is

  I_core = I_0 (1 + TC1 dT + TC2 dT^2) (1 + K_s (VDD - V_nom)) s(en)

with dT the temperature less tnom and s(en) a smooth switch at half the supply. Each sink draws, and each source delivers,

  I = (r I_core + (V - V_pin) I_core / (I_0 R_o)) k(V / V_k)

where V is the pin voltage (for a source, its drop from VDD), r the output's ratio to the core current, R_o its output resistance at I_0 and pin voltage V_pin, and k(x) = tanh(x^s)^(1/s) its knee, with a knee voltage V_k that moves with temperature. The supply carries the quiescent current as a multiple of the core current, besides the sources' currents.

The model testbench (``model`` in signoff/wavmir.toml) fits every parameter at each corner from runs of the blocks alone at that corner: the core on the bank's input voltages over temperature and supply, the bank (extracted) on ideal core currents with every sink pin swept, and the source mirror on the bank's feed currents with every source pin swept, each at the corner's temperature and at the far end of the temperature range for the knees' drift. It then runs the fitted model and the whole macro on transistors on the same sweep and prints the worst error between them. The fit holds the transistors within 0.13% on the sinks and 0.20% on the sources from 0.4 to 1.0 V (the sign-off run at commit b53d23e). A wiring slip of the macro that no block run sees, the outputs of the two NMOS gate-line filters exchanged, gives 60 to 110% and is caught (tests/faults/filters_exchanged.patch).

The parameter defaults in model/wavmir.va are not a fit at any corner. The model testbench writes the card that it fits at each corner, wavmir_fitted.mod, into that corner's run folder (build/signoff/wavmir/spec/model/NAME/ after ``signoff sim signoff/wavmir.toml model --corner NAME``), and the model row holds that card, so a simulation at a corner must use that corner's card. Every run of that configuration empties build/signoff/wavmir/ first, so the card must be copied out before the next one.

Away from the corner it was fitted at, the model was swept over VDD from 1.08 to 1.32 V and over -40 to 85 C in 5 C steps at each corner, and checked against the transistors at -40 C and 1.08 V, 27 C and 1.2 V, and 85 C and 1.32 V (``make model-record`` at commit 1c56d5a with the bank extracted and the other blocks as schematics, the model record page). The worst sink error of those checks is 0.48% and the worst source error 0.53%, both at fast_hot, -40 C, 1.08 V.

The model is static. It holds no start-up or enable timing, no output capacitance or impedance at frequency, no supply rejection at frequency, no noise and no mismatch, and it is valid over the operating conditions above only.

What is not covered
-------------------

- Noise was not simulated.
- Every block's figures come from its capacitance-only extraction. The wire and via resistance of the bank, the source mirror, the core and the whole macro was checked once outside CI (the resistance extraction page at commit 108789f: 0.385% and 0.397% on the sink row with the bank so extracted, 0.440% and 0.350% on the source row with the source mirror so extracted, the core current 0.056 to 0.096% lower with the core so extracted, and 0.063 to 0.110% lower with the whole macro so extracted, where the sink row gives 0.383 to 0.395%). The filters' wiring resistance was extracted only as part of the whole macro.
- The electrical characteristics come from the macro's configuration with every block extracted alone. The whole cell, with the wiring between its blocks, is judged by its own configuration on the supply ripple row, the sink row, the 100 mV step and zout (below), and the records outside CI still come from earlier netlists, as each says.
- Mismatch was run for the sink pair (50 samples at tt and at slow_cold in sign-off, and 200 samples of the extracted bank at slow_cold give 0.711%, ``signoff sim signoff/wavmir.toml mismatch --corner slow_cold --samples 200`` at commit 2d1040b) and for the core current at tt. The core current's mismatch record ran on the core's schematic, before the core was drawn. The sources' mismatch and the core spread at other corners were not run.
- Supply ripple is held to 1% on the sources at 20 and 40 MHz. The sinks are not held to it, and above about 7 MHz their loads' own supply ripple moves them by more than 1% (see Supply rejection).
- The short testbenches were also run at 60 crossings of process, temperature, supply and resistor corner outside CI (the crossings page), at commit 5266c66, before the source mirror, the filters and the core were drawn. No other crossing was run.
- There is no trim of the core resistor, so the absolute current is untrimmed, and no ESD or pad structure is part of the macro.
