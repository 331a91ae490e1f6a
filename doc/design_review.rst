Design review
=============

The findings below come from two readings of the wavmir architecture against the specification, the first before any design work and the second later, from the architecture and the specification alone. Each is a failing case of the architecture, with its severity, the fix that the architecture and the schematics now carry, and the bench or test that covers it. The figures in the last column of the first two tables come from ``signoff run signoff/wavmir.toml`` on the schematic netlists of commit 84acf0e, the first macro, at the four locked corners, unless another run is named, and their fixes are stated as that macro had them. The review of that macro, further below, replaced the PMOS level shift of DR3, moved the PMOS VB ratio of DR2 to 0.133 and the bottoms of DR1 to 25/5 um, and its table gives the figures of the mended design.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it shows now
   * - DR1
     - serious
     - At 0.10 to 0.12 V of overdrive, slow_hot raises every overdrive about 1.7 times, so the sink knee lands near 0.42 V, above the 0.4 V start of the compliance range.
     - Bottom overdrive about 0.08 V at tt (gm/ID near 15) with 80 um2 unit bottoms, knee target 0.36 V at slow_hot.
     - sink_compliance at every corner (worst 0.52%, slow_hot). sink_edge_v is printed at every corner (worst 0.354 V, slow_hot).
   * - DR2
     - serious
     - A VB diode just under a quarter width leaves the bottoms at or under VDSAT in moderate inversion.
     - VB diodes set by simulation with their real feed: NMOS 2.5/4 um against a 20/4 um cascode (1/8), PMOS 0.7/0.3 um against 6/0.3 um (0.117). The ratios are stated in the schematics.
     - sink_compliance at every corner. The planted fault vb_full_width draws the NMOS VB diode at the cascode's full width and fails sink_compliance.
   * - DR3
     - serious
     - The long-channel NMOS threshold is 0.11 to 0.13 V at fast_hot, so a plain wide-swing reference diode leaves its cascode in triode.
     - NMOS reference bottom gate through a follower level shift biased by one unit. The PMOS reference got a shift too (NMOS follower into PMOS follower), because its plain margin was -24 mV at fast_hot.
     - ref_n_margin_mv and ref_p_margin_mv printed at every corner (least 85 mV NMOS and 52 mV PMOS, fast_hot). ref_loop_margin includes both shifts (least 72 deg, slow_hot).
   * - DR4
     - serious
     - Sources behind two filters and reference cascodes on filtered VB lines settle too slowly at slow_cold.
     - Reference branches and the NMOS feeds take the raw lines, so every output sits behind exactly one filter.
     - startup_ramp (worst 11.5 us) and enable_settle (worst 11.7 us), both at slow_cold.
   * - DR5
     - serious
     - A cascoded core at its first overdrive needs 1.19 to 1.30 V at slow_hot.
     - Low-overdrive core (gm/ID near 16, K = 4 as four units), stack spare target 100 mV at both slow corners.
     - core_spare_mv printed at every corner (least 129 mV, slow_hot). function_corners and supply_step at slow_hot are met.
   * - DR6
     - serious
     - The core current follows VDD through two drains, multiplied by 1/(1 - T).
     - Cascodes on the PMOS that mirrors into the 1x side and on the K-side NMOS, the latter biased from a ground-referenced NMOS VB diode.
     - supply_step at every corner (worst 0.75%). core_shift_pct, the core current's own shift, is printed (worst 0.18%).
   * - DR7
     - serious
     - With en low the core ran on and the feeds pushed into held nodes, and an enable bench starting with en low had two DC solutions.
     - Pull switches on every core gate line. The enable bench starts running, drops en at 40 us, reads the rails and the supply current at 70 us and raises en.
     - powerdown_rails (worst 2.6 mV), enable_settle and enable_alive. The supply current with en low has a limit of the project's own of 1 uA at every corner (worst 0.89 uA, fast_hot).
   * - DR8
     - serious
     - The core's feeds had no cascode bias, and a stacked two-diode bias does not fit 1.08 V at slow_cold.
     - A PMOS VB diode inside the core for its own cascodes and the feed cascodes.
     - function_corners and supply_step at slow_cold are met.
   * - DR9
     - medium
     - Gate leakage of the sink bottoms through a large vgn filter resistor shifts every sink.
     - NMOS filters 96 um of rppd (about 50 kohm) into a 36 um square cap_cmim. The PMOS filters are held to about 124 kohm for the same reason.
     - sink_compliance and function_corners at fast_hot are met.
   * - DR10
     - medium
     - The plain iop_vb feed runs 9 to 23% high, which moves vbp.
     - The PMOS VB diode was sized with a plain NMOS feed in its branch.
     - source_swing (worst 0.25%) and function_corners on the sources.
   * - DR11
     - minor
     - Read literally, the architecture ran the VB diode at a quarter of the unit current.
     - Each VB diode carries one unit current.
     - The schematics of wavmir_vbgen and wavmir_psrc, read for this table.
   * - DR12
     - minor
     - The block table and the text of the architecture disagreed on the iop_vb feed.
     - The iop_vb feed is a bottom device alone.
     - The schematic of wavmir_sinks (XMbottom_vbfeed), read for this table.
   * - DR13
     - low
     - A bench of the bank with a fixed 10 uA feed misstates its corner error, and a device probe of the reference current does not survive extraction.
     - The benches run the whole macro at the corner's own core current and read the reference currents at ammeters in a bench copy of the macro.
     - tests/test_wiring.py holds benches/wavmir_probed.spice equal to spice/wavmir.spice once its two ammeters are removed.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 30 26

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it shows now
   * - R2.1
     - serious
     - In power-down nothing pulls the follower's gate (iref), so the follower conducts from VDD into the vgn_raw pull switch.
     - A pd-driven pull-down on iref (XMpull_ref) and a pull-up on the PMOS reference drain (Mpull_ref), with the supply current with en low given a limit of 1 uA at every corner.
     - powerdown_supply at every corner (worst 0.89 uA, fast_hot). The case held for the architecture: the enable bench on a copy of the project without XMpull_ref gave 11 uA with en low and 122 mV on the gate lines at slow_cold.
   * - R2.2
     - serious
     - A K-side NMOS cascode biased from a VDD-referenced line moves the core by about 3% per 100 mV.
     - The K-side cascode takes a ground-referenced NMOS VB diode (XMNNB) with its own cascoded feed and pull-down.
     - core_shift_pct at every corner (worst 0.18%). The case held for the architecture: the step bench on a copy with the K-side cascode on the core's PMOS VB line gave a core shift of 4.5% at tt and 16.7% at slow_hot.
   * - R2.3
     - serious
     - The bank has no VDD for its follower, and the source block no VSS for a level shift.
     - vdd is a port of wavmir_sinks and wavmir_nbank, vss a port of wavmir_psrc.
     - The netlists, read for this table.

Review of the first transistor-level macro
------------------------------------------

The first macro that met every locked row was reviewed by reading its netlists, decks and scripts and by short runs. Each finding below was run again on the design at commit 245d254 (the before column), mended at its cause, and run on the mended design. The after figures come from ``signoff run signoff/wavmir.toml`` at commit 5266c66, with the bank extracted, at the four locked corners. VDSAT is the PSP model's vdss. The margins of the old design were read from device probes in an operating-point dump, because its function bench had no replicas.

.. list-table::
   :header-rows: 1
   :widths: 5 7 27 33 28

   * - Id
     - Severity
     - Failing case, before
     - Fix
     - After
   * - L1
     - serious
     - The iop_ref feed cascode sat 86 mV below VDSAT at slow_hot and 76 mV below at fs, 85 C, 1.08 V, and the core's ion_ref feed cascode 3 mV above. ``signoff sim signoff/wavmir.toml step --corner slow_hot`` gave 0.75%, from the step up from 1.08 V.
     - The PMOS level shift is now the difference of two NMOS VGS on one source node, which no process corner moves (the old shift of a PMOS VSG less an NMOS VGS shrank from 0.22 V at slow_hot to 0.11 V at fast_hot, the wrong way for both needs). The reference and feed cascodes of both mirrors and the core's feed cascodes are four units wide, each on a gate line one VB current times a resistor away from the units' line, so their sources sit where the units' do with less VDSAT. The VDS above VDSAT of every current-defining cascode is printed from replica devices biased from the macro's node voltages, with a limit of the project's own of 50 mV.
     - Least margins at the locked corners: iop_ref feed 71.0, NMOS reference 79.6, PMOS reference 73.8, core ion_ref feed 79.7, ion_vb feed 61.3, vbn feed 64.0 mV. Over the 60 crossings none falls under 61 mV (crossings record at the same commit). supply_step 0.377% at slow_hot, 0.474% worst (slow_cold).
   * - L2
     - serious
     - 0.5 mV in series with the reference bottom's source moved every sink by 1.2% at slow_hot, and capacitance-only extraction cannot see such a drop.
     - Every bottom's source is fed vertically from a topmetal1 plate through an identical via stack. The layout script computes the worst source-potential difference between a sink unit and the reference, with each corner's current and 9 to 22 ohm a cut.
     - 29 uV on vss and under 0.1 uV on vgn_raw, worst at slow_hot and fast_hot (layout script comments). ``make rcx``: sink error 0.384% at slow_hot and 0.398% at fast_hot with wire resistance, against 0.391% and 0.381% with capacitance only.
   * - L3
     - serious
     - The ripple deck measured about the rippled mean 3 us after the onset. The new measurement on the old design gave 0.687% at slow_cold, where the old deck printed 0.401%.
     - The ripple now starts at 25 us and runs to 40 us. The peak is taken against the settled current before the onset, over a window from five PMOS filter time constants at slow_cold (9 us) to the end, and en is driven from the rippled supply through its 1 kohm.
     - supply_ripple 0.495% at slow_cold. One extracted run takes 88 s at slow_cold.
   * - L4
     - serious
     - The sink mismatch was held at tt only. 50 samples at slow_cold gave 0.795% on the old design, and 200 samples gave 0.940%.
     - A row of the project's own at slow_cold, 50 samples, sigma at most 1%. The bottoms grew from 20/4 to 25/5 um at the same overdrive, 1.56 times the area.
     - sink_mismatch_cold 0.737% (50 samples), sink_mismatch 0.509% at tt. 200 samples at slow_cold give 0.711% on the extracted bank (``signoff sim signoff/wavmir.toml mismatch --corner slow_cold --samples 200`` at commit 2d1040b).
   * - L5
     - serious
     - At fast_hot the NMOS shift unit's cascode sat 177 mV below VDSAT and its bottom 6 mV above, the PMOS shift unit's cascode 52 mV below, the PMOS shift's sink (gated by pd_b) deep in triode, and the core's K-side PMOS cascode 17 mV below.
     - The NMOS shift unit is a diode-connected bottom, and the PMOS shift is rebuilt from a follower, a diode and a sink biased from a copy of the VB diode, each in saturation. The core's K-side cascode is four units wide on its own gate line, one resistor drop above the feed cascodes'.
     - The PMOS shift's sink sits 73.7 mV and its bias 386 mV above VDSAT at least. The NMOS shift unit is a diode, so its margin is about its threshold, 55 mV at fast_hot and 43 mV at ff, 85 C with wcs resistors in the crossings record, and it is printed without a limit. The K-side cascode sits 11 to 16 mV above VDSAT at fast_hot in an operating-point dump; it belongs to the core's wide-swing diode, so it has no 50 mV limit.
   * - minor
     - minor
     - The PMOS reference cascode had 41 mV at sf, 85 C, 1.32 V with wcs passives. zout was read at sink 0 only.
     - The PMOS reference cascode change of L1. The zout bench drives each sink in turn and prints the least.
     - 96 mV at that crossing (the crossings record). sink_zout 249 kohm, the least of eight sinks at slow_hot.

Review of the layout plan
-------------------------

The layout plan was reviewed against the bank's netlist and the kit's Magic generators. The drawn bank is layout/wavmir_nbank.tcl, and ``signoff run signoff/wavmir_nbank.toml`` at commit 5266c66 gives SIGNOFF PASS: zero DRC errors in the kit's deck, an LVS match and the sink row met on the extracted bank.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it shows
   * - P1
     - serious
     - The follower's 10 to 15 uA flows on vgn_raw, so one via cut between the reference gate and the sink gates' filter would move every sink by about 0.5%.
     - The follower-to-shift path is one wide wire, and every vgn_raw tap (reference, shift and feed gates, the filter port, Ccomp, the pull-down) leaves from one point on it.
     - Under 0.1 uV between the reference gate and the filter input (layout script comments); the resistance extraction of L2.
   * - P2
     - serious
     - A mesh fed from its sides puts a parabolic drop on the reference at the centre, and via cuts were left out of the budget.
     - Every bottom's source, the reference's included, climbs through the same via stack to a topmetal1 plate.
     - 29 uV worst on vss, under the 0.05 mV budget; the resistance extraction of L2.
   * - P3
     - serious
     - A capacitance-only extraction gives the schematic's DC figures, so no drop can fail the sink row in CI.
     - One resistance extraction outside CI, ``make rcx``, which writes its figures or its failure to a generated page.
     - The resistance-extraction page in doc/, generated at commit 5266c66.
   * - P4
     - serious
     - The generators take w per finger, ignore ng, clip cap_cmim at 30 um and leave each finger's gate apart, and the kit's netgen set-up drops ng, so a wrong finger count passes LVS.
     - The script passes w/ng and ng, raises the capacitor's limits and straps every finger. ``make fingers`` compares each extracted device's finger count with the schematic's ng.
     - ``make fingers`` in ``make check``: every device agrees. LVS matches.
   * - P5
     - serious
     - Cascodes in a symmetric array of their own would stretch each sink's output across it, about 98 fF against the 80 fF that the stretch zout row allows.
     - Common centroid on the bottoms alone. Each sink's two cascodes sit side by side at its own pin.
     - About 13.3 fF of wiring on each sink; sink_zout 249 kohm at slow_hot on the extracted bank, the least of eight sinks.
   * - minor
     - minor
     - Magic writes rppd without EXTBlock; an odd column count puts the reference alone at the centre; Magic writes one device per finger, so benches grow.
     - The build adds EXTBlock to the GDS and draws rppd with bar 0. The feed sits beside the reference. The extracted macro benches were timed.
     - One extracted ripple run 88 s and one mismatch sample about 4 s at slow_cold, against the plan's 90 s.

Review of the model and the datasheet's figures
-----------------------------------------------

The model testbench, the fitter and the figures that the datasheet takes from sign-off were read against the runs that made them. The after figures come from ``signoff run signoff/wavmir.toml`` at commit b3f2bfe, with the bank extracted, at the four locked corners.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it shows
   * - M1
     - moderate
     - The quiescent testbench reads the supply current of the probed macro, and the PMOS replica of the level shift's bias ran from vdd, so its few uA counted as quiescent current. The row read 129.1 uA at tt at commit 5266c66, and a PMOS bottom replica added in the same way read 139.1 uA at commit 92d0950, against 140 uA.
     - Every PMOS replica runs from rep_vdd, a copy of vdd made by a behavioural source, so no replica draws on the macro's supply. tests/test_wiring.py holds every replica terminal to a sensed node or ground.
     - quiescent 122.3 uA at tt, which the model testbench's DC run of the plain macro (122.3 uA less the sources at 0.7 V) agrees with. The supply current with en low fell from 0.883 to 0.876 uA at fast_hot.
   * - M2
     - moderate
     - Block runs alone cannot see a wiring slip in the macro netlist, so a model fitted from them could match the blocks and miss the macro.
     - The model testbench runs the whole macro on transistors (spice/wavmir.spice itself) on the same sweep as the fitted model and prints the error between them.
     - model_sink 0.042 to 0.132%. The planted fault filters_exchanged swaps the outputs of the two NMOS gate-line filters in the macro and gives 60.4 to 109.7%, so it fails model_sink at every corner.

Checks left to the project
--------------------------

A configuration of kind models does not check that the corners are present, that the blocks are transistors, or that a script's figure comes from a simulation. These were checked as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - How it was checked
   * - Corners
     - The run decks of the function bench (build/signoff/wavmir/spec/function/CORNER/run.sp) of the run at commit 5266c66 were read: they load mos_tt, mos_ss and mos_ff with res_typ, res_wcs and res_bcs, at 27, -40 and 85 C and at 1.2, 1.08 and 1.32 V, as the locked corners state. Every bench prints core_ua beside its figures, and it differs between corners (6.17 uA at slow_cold to 15.18 uA at fast_hot), so the corner models act.
   * - Transistors
     - tests/test_netlists.py builds the netlists and holds every element of the four listed cells to the kit's sg13_lv MOS, rppd and cap_cmim, the project's own subcircuits, and wire-load capacitors of 50 fF or less. No instance carries a multiplier, and every unit bottom of the bank is its own instance. The cell netlist of the same run (cells.spice) holds wavmir_nbank as extracted by Magic, 171 MOS with one device a finger, and the other three cells from their schematics.
   * - Script figures
     - Every post script reads the binary raw file that its deck wrote in the run folder and fails on a missing, truncated or garbled file (tests/test_ngraw.py). The loop-gain command bench runs ngspice itself on $SIGNOFF_NETLIST and $SIGNOFF_HEADER, breaks the loops in the extracted bank by its nets, and fails when ngspice reports an error. The model command bench also runs ngspice itself on those two files, fits from the raw files that its own decks wrote in the run folder, and fails on a missing, truncated or garbled run, a dead core or macro, or a fit that does not settle (tests/test_modelfit.py).
   * - Drawn bank
     - DRC and LVS come from ``signoff run signoff/wavmir_nbank.toml``. The finger count of every extracted device against the schematic's ng, which the kit's netgen set-up leaves out, comes from ``make fingers``, and LU.b and the wide-metal spacing from the project's own measure, ``make layout-rules`` (worst LU.b distance 12.3 um, no spacing violation). Both run in ``make check``.

Review of the signed-off macro
------------------------------

The macro signed off with the bank drawn and the model fitted was reviewed by reading its netlists, layout script, datasheet, records and plots, by the README's two commands on a fresh clone with an empty HOME, and by short runs. Each finding below was run again on the design as it stood (the before column), mended at its cause and run again. The source mirror and both filter cells were drawn in the same change, so the after figures hold them extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it shows
   * - N1
     - serious
     - ``make setup sim``, the README's first command, fails on a fresh clone because the sim target does not draw the bank, and CI ran only the second command. On a clean clone of commit d90d547 with an empty HOME it exits 2 with 'layout of wavmir_nbank: there is no file build/layout/wavmir_nbank.gds', and every row of the function testbench is not measured.
     - The sim target depends on the layout of every drawn cell, and .ci/run runs ``make setup sim`` before ``make setup check``.
     - On a clean clone of commit 5bd74e3 with an empty HOME, ``make setup sim`` exits 0 with function_typ at 0.263% (tt). .ci/run runs both commands on every landing.
   * - N2
     - medium
     - The sources' response to VDD rises about 19 dB a decade above 10 MHz and was recorded only to 100 MHz, where it still rose, with no path named and no frequency limit given. At commit 5bd74e3, with the source mirror as a schematic, the worst source at slow_cold gives -21.5 dB/V at 20 MHz, -16.1 dB/V at 40 MHz and -8.5 dB/V at 100 MHz, and 50 mV leaves 1% from 51.8 MHz (``make psrr`` at commit f4044db).
     - The path is named by AC runs that remove one capacitance at a time (the supply rejection page). It is each output's capacitance to nets that follow VDD inside the source mirror, mostly the cascodes' gate-drain overlap to vbp (5 fF a source, 8 to 10 dB of the response at 100 MHz) and the rest their drain junction in the n-well (2 fF, 2 to 3 dB). The gate lines and the load supply move it by under 1 dB. The drawn source mirror keeps every output's wiring off vdd, vgp, vbp and the n-well. The record gives each corner's highest ripple frequency for 1%, the datasheet states it, and a row of the project's own holds the ripple at 40 MHz.
     - ``make psrr`` at commit f7deafe, with the source mirror and filters drawn: the worst source at slow_cold gives -23.9 dB/V at 20 MHz, -20.9 dB/V at 40 MHz and -14.0 dB/V at 100 MHz, and 50 mV leaves 1% from 100 MHz (slow_cold) to 260 MHz (fast_hot). The row ripple_40mhz holds the ripple testbench at 40 MHz to 1% at every corner in sign-off.
   * - N3
     - minor
     - The sinks' supply rejection was not recorded, though their loads run from the rippled supply.
     - The supply rejection record covers the sinks. Their response is their own output admittance, because each sink pin follows its load's supply.
     - ``make psrr``: 50 mV leaves 1% on a sink from 7.2 MHz (slow_cold) to 17.7 MHz (fast_hot), below the ripple row's 20 MHz, which holds the sources only. With the load supply held still the sinks' response at 20 MHz is -40.5 to -33.7 dB/V. The datasheet states both.
   * - N4
     - medium
     - The sink-error budget lumped output conductance with the knee, and the datasheet did not say what limits the sinks' output resistance.
     - The budget splits the sink row of the extracted bank into output-conductance span, knee and reference offset at each corner (``make sink-split``), and the datasheet states the limit and the lever.
     - The sink budget page: span 0.373 to 0.545%, knee -0.092 to -0.299%, offset -0.078 to +0.052%, fitted output resistance 5.1 to 8.9 Mohm. One unit at tt gives 11.6 Mohm with the 4 um cascode and at most 15.4 Mohm at any cascode length from 1 to 12 um (benches/records/unit_sink_rout.sp at commit 99a31c6).
   * - N5
     - minor
     - The bank's vss plate is pinned at its left end, and the drop budget assumes that feed point, which the macro level did not know.
     - The sink budget and the datasheet state where the bank's vss plate and the source mirror's vdd plate are fed (left and right end, at their pins), and the bank and source mirror scripts' comments give the drop for that feed.
     - The sink and source budget pages and the datasheet's integration notes.
   * - N6
     - minor
     - The follower's note in the bank's schematic said it is 4 um long like the bottoms, where both are 5 um.
     - The note reads 5 um (xschem/wavmir_sinks_gen.py and the schematic it writes).
     - tests/test_generated.py holds the schematic equal to its script's output.

Review of the drawn source mirror and filters
---------------------------------------------

The macro with the bank, the source mirror and both filter cells drawn was reviewed by reading its layout scripts, extracted netlists, records and datasheet, by both README commands on a fresh clone and by short runs. M1, M2 and M3 concern the outputs and the records of the whole macro. M1 is closed by the assembly of the whole macro, and M2 and M3 by the renewal of the records on it, which has not been run yet, so those rows name the run that will show them and what stands today.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it shows
   * - M1
     - serious
     - The extracted bank alone gives a sink about 64 fF of output capacitance at slow_hot (250 kohm at 10 MHz). The stretch row fails at 80 fF, so the route from the bank's pin to the macro's edge has about 16 fF, and a 190 um Metal3 run is about 47 fF. No run judges the outputs with their wiring between blocks.
     - A sink's route adds at most 8 fF, on one straight track from the bank's pin to the macro's edge, off the supply straps and the gate lines, and zout is read on the whole extracted macro at every sink.
     - sink_zout of ``signoff run signoff/wavmir_macro.toml`` on the whole macro extracted flat, in the CI run at commit 108789f: 248.3 kohm at slow_hot, the worst of the eight sinks (248.3 to 250.1 kohm there) and of the corners (up to 305.8 kohm at slow_cold). Each output is its block's own pin carried to the north edge, so the assembly adds no route to it, and the figure equals the one with the bank extracted alone (248.3 kohm). The assembly script finds no inner route crossing an output's track.
   * - M2
     - medium
     - With their loads on the rippled supply, the sinks move 2.6% for 50 mV at 20 MHz at slow_cold and pass 1% from 7.2 to 17.7 MHz. No row covers the sinks' supply response, and the output capacitance that sets it is the one that M1 bounds.
     - The datasheet states the sinks' response per corner with the load on the supply, the route must not raise it, and the supply rejection record runs again on the whole extracted macro.
     - Open until the whole macro is assembled. The run that will show it is ``make psrr`` on the whole extracted macro. Today the datasheet states each corner's response from ``make psrr`` at commit f7deafe.
   * - M3
     - medium
     - The crossings (60 cases), the absolute core current spread and the model record predate the drawn blocks, so the datasheet's figures for them come from schematic runs.
     - Each record is renewed on the whole drawn macro once it is assembled, failures too.
     - Open until the whole macro is assembled. The runs that will show it are ``make crossings``, ``make core-spread`` and ``make model-record`` on the whole extracted macro. Today their pages name commits 5266c66, 92d0950 and 1c56d5a, and the datasheet says which blocks each ran drawn.
   * - M4
     - minor
     - The extraction puts each rppd body on a floating net in the bank, the source mirror and the filters (2 to 9 fF to vss each), and the drawn core adds R1's at 14.8 fF. It moves no row, but a reader of the netlist cannot tell it from a wiring fault.
     - The datasheet's parasitic notes say why Magic gives each body a node of its own and what each loads.
     - ``signoff extract`` of each block's configuration at commit 2d910d8: the largest coupling from a body to a live net is 1.19 fF (R1 to nres in the core), and the datasheet lists every body.

Review of the plan for the drawn core and the whole macro
---------------------------------------------------------

The plan's sections for the core, the absence of trim and the whole macro's assembly were reviewed against the specification, the netlists, the drawn cells and the sign-off command, with short runs. No core or macro layout existed then. R1, R2 and R3 concern the assembly and are closed by it, with the figures of the CI run at commit 108789f on the whole macro drawn and extracted flat. The core was drawn before the assembly, so the other rows' after figures hold all five blocks extracted alone.

.. list-table::
   :header-rows: 1
   :widths: 5 7 30 30 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by, and what it shows
   * - R1
     - serious
     - Every testbench reads the reference current at a 0 V source that only the bench copy of the macro (wavmir_probed) has. A configuration whose one cell is wavmir is never reached by those decks, and the flat extraction has no place for the source, so the sink row, zout and step on the whole macro cannot be measured.
     - The whole macro's decks instantiate wavmir itself. Rows that need the reference current run as a command bench that inserts the 0 V source into ion_ref of the extracted netlist at the drains of the core's ion_ref feed cascode, found by their other terminal on xcore_pref, and a test holds the cut and uncut sink currents equal.
     - ``signoff run signoff/wavmir_macro.toml`` in the CI run at commit 108789f, on the whole macro extracted flat: the command bench (scripts/ion_ref_cut.py) finds the feed cascode's fingers by their terminals on xcore_pref and ion_ref and prints the sink error (0.381 to 0.400%), the step (0.304 to 0.475%), zout and a live core current (6.169 to 15.18 uA) at every corner. tests/test_ion_ref_cut.py holds the sink currents of the cut and uncut netlists equal within 1 ppm on the schematic and on the flat extraction, and fails the cut where it finds no such device, more than one ion_ref net, or fingers on pieces of xcore_pref.
   * - R2
     - serious
     - The proposed locked row on the whole macro was the DC sink row, which a capacitance-only extraction holds at the bank's own figure whatever the wiring. What the wiring can break is the ripple: about 12 fF from a line that follows VDD to a source output takes slow_cold from 0.40% to 1%.
     - The whole macro's locked row is supply_ripple. The sink row, zout and step are rows of the project's own there, and the resistance extraction record covers the whole macro's feed points.
     - supply_ripple on the whole macro extracted flat, in the CI run at commit 108789f: 0.267% (tt), 0.417% (slow_cold), 0.225% (slow_hot) and 0.195% (fast_hot), against 0.410% at slow_cold with the blocks extracted alone, and SIGNOFF PASS with signoff/pending empty. The assembly's planted fault (tests/faults/macro_gate_lines_exchanged.patch, the filtered ends of vgn and vbn exchanged at the filters) is caught by LVS. ``make rcx`` at commit 108789f extracts the whole macro with resistance: the sink row gives 0.383 to 0.395% and the core current moves by -0.063 to -0.110%, 0.014% more than with the core alone so extracted, which was not traced.
   * - R3
     - medium
     - The bank and the source mirror hold gate lines, feeds, pd, pd_b and a supply pin among their outputs, so with the output edges on the macro's north edge every filter path crosses an output group.
     - Each block's script moves every pin other than its outputs to the edges facing the core, the filters or a channel before assembly, and passes its own configuration again.
     - The bank now holds its gate lines, feeds, vdd and pd on its east edge and ion_ref and ion_vb on its south edge, and the source mirror holds iop_ref, iop_vb and pd_b on its west edge and its gate-line pairs and vdd on its south edge. Both passed their own configurations again in the CI run at commit 108789f (0.399% and 0.324% at their worst corners). layout/wavmir.tcl prints fifteen inner routes of 3.9 to 102.9 um and no crossing of an output track.
   * - R4
     - minor
     - A matched client on the core's gate line gives 174.6, 171.5 and 168.0 uS at -40, 27 and 85 C at tt, a span of 3.9%, where the plan said about 1%. A diode client fed by a source output moves by under 1%, so the spread depends on how the client is biased.
     - The plan states 1 to 4% over temperature at one resistor corner, by the client's bias, and a record gives both clients' gm at three temperatures for each resistor corner (``make client-gm``).
     - ``make client-gm`` at commit 4f51131, all five blocks extracted: the client on the gate line with its drain at 0.6 V gives 174.6, 171.5 and 168.0 uS at typ, as the review found, and spreads 3.78 to 3.95% per resistor corner, and the diode client on isrc0 spreads 0.62 to 0.64%. A third client on the gate line at MN1's own drain voltage spreads 0.59 to 0.61%, so the 0.6 V client's spread comes from its drain voltage. The datasheet states all three.
   * - R5
     - minor
     - A source offset on the 1x device moves the core current 2.29% per mV at tt and 3.32% at slow_cold, so the 0.05 mV sense budget is 0.17% there, and no run checked it.
     - The layout script budgets the 1x source path at 1.7 to 3.3% per mV at every corner, joins the 1x source and R1's low end at one sense point, and the resistance extraction record grows to the core.
     - layout/wavmir_core.tcl puts 11 to 27 uV on the 1x source (at most 0.05%) and about 2.5 ohm in series with R1. ``make rcx`` at commit cc162a6 gives the core current -0.056% (slow_cold), -0.096% (slow_hot) and -0.093% (fast_hot) against the capacitance-only run, within the 0.1% that the script budgets for both. The first draw gave -0.21 to -0.30% through its nres route (design failures).
   * - R6
     - minor
     - The slow_cold ripple testbench took 84 s with the core as its schematic and 119 s with the core split one device per finger, against a 90 s budget.
     - The budget is 120 s a run, and the extracted ripple runs are timed once the core is drawn.
     - With all five blocks extracted, the ripple testbench's ngspice run (its deck written to its raw file) took 87 s at slow_cold and 96 s at fast_hot, the longest corner, in the CI run at commit b53d23e, with other runs of that sign-off beside it. ``signoff sim signoff/wavmir.toml ripple --corner slow_cold`` alone took 82 s with the first draw of the core, before commit 2d910d8, and 102 s at commit b53d23e, both within the 120 s budget, at 0.406% both times.
