Design review
=============

The findings below come from two readings of the wavmir architecture against the specification, the first before any design work and the second later, from the architecture and the specification alone. Each is a failing case of the architecture, with its severity, the fix that the architecture and the schematics now carry, and the bench or test that covers it. The figures in the last column come from ``signoff run signoff/wavmir.toml`` on the schematic netlists of commit 84acf0e, at the four locked corners, unless another run is named.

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

Checks left to the project
--------------------------

A configuration of kind models does not check that the corners are present, that the blocks are transistors, or that a script's figure comes from a simulation. These were checked as follows.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - How it was checked
   * - Corners
     - The run decks of the function bench (build/signoff/wavmir/spec/function/CORNER/run.sp) of the run at commit 84acf0e were read: they load mos_tt, mos_ss and mos_ff with res_typ, res_wcs and res_bcs, at 27, -40 and 85 C and at 1.2, 1.08 and 1.32 V, as the locked corners state. Every bench prints core_ua beside its figures, and it differs between corners (6.17 uA at slow_cold to 15.15 uA at fast_hot), so the corner models act.
   * - Transistors
     - tests/test_netlists.py builds the netlists and holds every element of the four listed cells to the kit's sg13_lv MOS, rppd and cap_cmim, the project's own subcircuits, and wire-load capacitors of 50 fF or less. No instance carries a multiplier, and every unit bottom of the bank is its own instance.
   * - Script figures
     - Every post script reads the binary raw file that its deck wrote in the run folder and fails on a missing, truncated or garbled file (tests/test_ngraw.py). The loop-gain command bench runs ngspice itself on $SIGNOFF_NETLIST and $SIGNOFF_HEADER and fails when ngspice reports an error.
