Design failures
===============

Each entry is a failure met while wavmir was designed, drawn and characterised, with its cause and the fix that now stands in the schematics, the layout scripts or the records.

Sink bottoms at VDSAT after fingering
-------------------------------------

The first bank sizing held the sink bottoms about 50 mV above VDSAT with single wide fingers. Once the cascodes were split into 4 um fingers, the margin fell to almost nothing, because the threshold of this kit rises by about 50 mV between 30 um and 4 um finger width and the narrow VB diode had been profiting from the lower one. The cascodes were fixed at 4 um fingers and the VB diode width was set again by simulation, to 1/8 of a unit cascode (2.5 um against 20 um), which gives 45 to 60 mV of bottom margin over the corners.

NMOS reference loop oscillating
-------------------------------

With the follower level shift in place the NMOS wide-swing reference loop had a phase margin of -11 to -40 degrees. The follower leaves the reference drain (iref) a high-impedance node with little capacitance, and the gate load on vgn_raw forms a second pole close to the crossover. A 2 pF cap_cmim from iref to vgn_raw (Ccomp, 36 um square) makes iref the dominant pole, which gives 74 to 93 degrees in the stability bench.

PMOS reference cascode in triode at fast_hot
--------------------------------------------

A plain PMOS wide-swing reference diode left its cascode -24 mV below VDSAT at fast_hot. The plain PMOS follower of the NMOS side does not fit either, because its VSG of 0.44 V at slow_cold would pull iop_ref to about 0.14 V, where the NMOS feed cannot work. The shift is an NMOS follower driving a PMOS follower in its own n-well, so the net shift is the PMOS VSG less the NMOS VGS (0.09 to 0.18 V). The shifted loop then oscillated (-78 degrees), and a 2 pF cap_cmim from iop_ref to vdd was added as its dominant pole.

Self-biased PMOS level shift waking late
----------------------------------------

In the first macro run the sources settled 23.3 us after en rose at tt, against the specification's 20 us. The sink of the NMOS follower in wavmir_psrc took its gate from the diode that carries the PMOS follower's current, so after power-down each waited for the other and the loop started only from leakage, about 15 us later. The sink now takes its gate from pd_b (0.3/30 um, about 1 uA), so it is on as soon as en is high and off in power-down. Settling after en rises is now 7.6 to 11.7 us.

PMOS reference cascode margin at fast_hot
-----------------------------------------

With the follower sink at 0.3/12 um its current grew to about 3 uA at tt and more at fast_hot, which raised the NMOS follower's VGS and cut the net level shift, so the PMOS reference cascode had 33 mV above VDSAT at fast_hot in the function bench. The sink was lengthened to 30 um, which restores 75 mV.

Source output capacitance and ripple
------------------------------------

The first PMOS cascodes (20/1 um) gave 23 fF per source to the VDD-following nets, mostly gate-drain overlap to vbp, and 0.92% source ripple at 20 MHz. Narrow short cascodes (6/0.3 um in two fingers) bring it to about 6 fF and the ripple to 0.15 to 0.39%.

Wide PMOS fingers
-----------------

A single PMOS finger wider than about 10 um raises VTH in this kit (0.35 V to 0.51 V at 40 um), which spoiled the headroom of the source bottoms. Every PMOS of the source mirror is split into fingers of 10 um or less.

Gate leakage through the PMOS filter resistor
---------------------------------------------

The eight source bottoms leak 0.34 nA at tt and 0.86 nA at fast_hot into vgp. Through a 500 kohm filter resistor that shifts the sources by -0.25% to -0.5%. The PMOS filters are 245 um of rppd (about 124 kohm) with a 72 um square cap_cmim, which keeps the offset near 0.1 mV.

Feed and VB lines locking each other in the core
------------------------------------------------

A cascoded sink for the core's PMOS VB line had -122 mV of margin at slow_hot, and together with the cascoded feed of the NMOS VB line it formed a start-up deadlock in which each VB line waited for the other. The vbp sink is a plain NMOS on ngate, so vbp comes up with the core gate line alone.

Core current following VDD
--------------------------

The first core moved 0.17 to 0.23% per 100 mV, because the K-side cascode was short and the feed of the NMOS VB diode was not cascoded, so the K-side drain still moved about 3 mV per 100 mV. The K-side cascode is 4 um long and the vbn feed is cascoded, which gives 0.10 to 0.15% in the core alone.

Pull-down leakage at fast_hot
-----------------------------

The bank's pull-down switches drawn 1/1 um leaked 8 nA each at fast_hot, against a budget of 10 nA for each switch at fast_hot. They are 0.5/2 um, which leaks 3.7 nA.

Source step at slow_hot through the iop_ref feed
------------------------------------------------

The first whole-macro run moved the sources by 1.06% for the step from 1.08 V to 1.18 V at slow_hot, against the specification's 1%. The core runs at 15 uA there, so the PMOS follower of the level shift had a VSG of 0.41 V and held iop_ref at 0.35 V, which put the cascode of the bank's iop_ref feed 109 mV into triode, and the feed then lost 1% of its current at 1.08 V only. A process-independent shift would suit both ends, but the shift is a PMOS VSG less an NMOS VGS, and only the PMOS threshold moves much between ss and ff. Widening the PMOS follower from 40 um to 60 um lowers the shift to 0.22 V at slow_hot and 0.11 V at fast_hot, which brings the step to 0.75% while the PMOS reference cascode keeps 52 mV at fast_hot. An 80 um follower gave 0.60%, but only 36 mV of cascode margin and 63 degrees of phase margin at slow_hot.

Level shift moving the wrong way between process corners
---------------------------------------------------------

The PMOS reference took its bottom gate through an NMOS follower and a PMOS follower, so vgp_raw sat a PMOS VSG less an NMOS VGS above iop_ref. That shift was 0.223 V at slow_hot and 0.157 V at ff, 85 C, 1.08 V in an operating-point dump of the design at commit 245d254, because the PMOS threshold falls more than the NMOS one from ss to ff. The iop_ref feed needs a small shift where the PMOS threshold is high, and the reference cascode a large one where it is low, so no width of either follower served both, and the feed cascode sat 86 mV below VDSAT at slow_hot. The shift is now an NMOS follower and an NMOS diode on one source node (Nfollower, Nshift), whose difference no process corner moves, with the reference and feed cascodes widened to give the window room (see the design review, L1).

Positive loop in the first NMOS shift
-------------------------------------

The first NMOS shift biased its sink from a PMOS unit on vgp_raw. A rise of vgp_raw then cut the sink, which raised shift_low and vgp_raw further, and the stability bench found the return ratio of the PMOS reference loop negative at its lowest frequency at tt. The sink is now biased from a copy of the PMOS VB diode (Mshift_bias on vbp_raw), which does not follow vgp_raw, and the loop shows 84 to 85 degrees.

Shift that did not start
------------------------

With a 0.15/30 um kicker on shift_low, the source mirror was still off 40 us after power-up at fs, 85 C, 1.08 V: vgp_raw had to discharge the 124 kohm filter resistor, and the kicker's 0.5 uA could not pull it down against that. A 0.3/30 um kicker, about 1 to 2 uA, starts it at every crossing run.

Supply current with en low from the wide devices
------------------------------------------------

The sink of the new PMOS level shift (40/4 um at that time) and the core's vbp sink each leaked 0.26 to 0.39 uA at fast_hot with their drains pulled to VDD, which brought the supply current with en low to 1.48 uA against the limit of 1 uA. Each now has a minimum-length switch in its source, open with en low (Nsink_off, MNPBOFF), and the figure is back to 0.88 uA at fast_hot.

Core supply sensitivity without the K-side cascode
--------------------------------------------------

Removing the K-side PMOS cascode of the core, which sat 17 mV below VDSAT at fast_hot, doubled the core's own step figure at tt from 0.14% to 0.32%. The cascode stays, four units wide on a gate line one more resistor drop above the feed cascodes' (R3), which puts it 11 to 16 mV above VDSAT at fast_hot and the step figure at 0.19%.

Sink mismatch at slow_cold
--------------------------

The sink pair sigma at slow_cold read 0.80% in the 50 fixed samples of the row, but 200 samples of the design at commit 245d254 gave 0.94%, so the 50-sample figure sat close to the limit by luck of the draw. The bottoms were raised from 20/4 um to 25/5 um, the same overdrive at 1.56 times the area, and 200 samples of the drawn bank, extracted, now give 0.71% (``signoff sim signoff/wavmir.toml mismatch --corner slow_cold --samples 200`` at commit 2d1040b).

Model output resistance fitted below zero
-----------------------------------------

The first fit of an output took its saturated current, output conductance, knee and knee sharpness together, with a knee x/(1+x^s)^(1/s). The flat part of a real cascode output bends slightly (its slope at 0.4 V is about twice that at 1.2 V), and a soft knee's power-law tail took up that bend, so the fitted conductance of the sources at tt came out at -4.6e-8 S. The knee is now tanh(x^s)^(1/s), whose tail dies out exponentially, the line is fitted to the sweep above 0.4 V alone and the knee to the sweep below it, in turns, and every fitted conductance at the four locked corners is positive (``signoff sim signoff/wavmir.toml model`` at commit 5c45351).

Finger check on the filter cells
--------------------------------

Once the filter cells were drawn, ``make fingers`` stopped at wavmir_filter_n, because the finger check refused a cell with no MOS. LVS does not compare resistor bodies, so a filter resistor drawn in fewer pieces or at another length would also pass it unseen. The check now pairs every resistor piece of the schematic with an extracted one of the same length, width and nets, and passes on both filter cells with three and four pieces.

shift_low on vdd in the first drawn source mirror
-------------------------------------------------

The first LVS run of the drawn wavmir_psrc found shift_low merged with vdd. The metal3 line that takes the shift_low pull-up's drain to the follower's source crossed the stack that ties the pull-ups' n-well to the topmetal1 patch, and that stack carries a pad on every metal. The tie strip and its stack were moved 0.9 um up, clear of the line.

Kicker contacts under the metal1 minimum area
---------------------------------------------

The kit's generator draws the 0.3 um wide kicker (Nkick) with source and drain contacts whose metal1 is about 0.06 um2, under the 0.09 um2 minimum (M1.d), and the unused upper gate contact of the single-finger sink switch is short of it too. Magic's check found both. The script pads them with metal1, outwards from the gate.

Cascode bulk held still to find the junction
--------------------------------------------

To set the output cascodes' drain junction apart in the sources' supply response, their bulk was first moved to a node held still at AC. The response then rose at every frequency, by 6 dB at 1 kHz at slow_cold, because the body effect carries the supply into the cascode once its bulk no longer moves with its source. The junction is now removed by a capacitor of minus the model's cjd from each output to the cascodes' bulk, and the overlap by minus cgdol to vbp (benches/records/psrr_paths.sp).

Ripple row at 40 MHz as a parameter of the ripple testbench
-----------------------------------------------------------

The first 40 MHz row ran the ripple testbench with the row's at = {ripple_mhz = 40}. The 20 MHz runs of supply_ripple stayed bit-identical, but signoff then runs the 40 MHz case on every run of the ripple bench and prints its line with the parameter after the corner, which the project's reader of ``signoff sim`` output refuses, so ``make psrr`` failed at every corner. The row now has a bench of its own, a short deck that shares the ripple testbench's setup (benches/ripple_setup.sp) and halves its time step.

Start-up pull-up gate contact beside its own contacts
-----------------------------------------------------

The first DRC run of the drawn core failed M1.b eight times at the ends of the start-up pull-up (MPSU, 0.15/20 um). At 0.15 um width the kit's generator draws the gate contact strips along the full 20 um gate, and their metal1 comes 0.15 um diagonally from the source and drain contacts, under the 0.18 um space. The device is now drawn with the gate contacts covering 80% of the gate (``polycov 80``), which leaves the same device with its gate contacted away from its ends.

Metal1 area and a topmetal1 sliver in the first drawn core
-----------------------------------------------------------

The same run found seventeen M1.d errors and twelve TM1.a errors. The 0.3 um wide start-up, pull-down and injector devices, the end contacts of MPSU and the unused gate contacts of the turned inverter devices carry metal1 of about 0.06 um2, and the well-tie stacks under the vdd plate put topmetal1 pads 0.06 um past the plate's edge. The script pads each contact outwards from its gate, and the plate was grown to cover the pads.

Core current lowered by the first nres route
--------------------------------------------

The first resistance extraction of the drawn core gave a core current 0.21% (slow_cold) to 0.30% (slow_hot) below the capacitance-only figure, where the script's comments had put the k side's wiring under 0.1%. Shorting the extracted wire resistors one net at a time showed about 16 ohm in series with r1 on nres: each k unit's source reached the track through a single via2, and the track met r1's high head through a two-cut via2 landing (11.6 ohm). Each k column now carries a metal3 strap with a via2 on every site, nres runs on metal3 and metal4 in parallel, and a field of via2 lands it on r1. The record then gives -0.056 to -0.096%, within the 0.1% that the script budgets for the sense offset and the series wiring together (``make rcx`` at commit cc162a6).

Device cells moved by half a grid step in the first assembled macro
-------------------------------------------------------------------

The first whole macro read the blocks from the .mag files that their own scripts leave, and the kit's DRC deck found Gat.a and V1.c errors inside the core and the source mirror, where no block alone had any. A KLayout XOR of each placed block against its own GDS showed 5 nm slivers at devices whose generated cell two blocks share by name (the core's and the source mirror's sg13_lv_nmos_CR4HGS among them). One block had saved that cell without its finer scale line, so the copy that the macro loaded put its half-grid edges 5 nm off. Saving every cell of the session had also renamed the shared cells inside the blocks' own folders. layout/wavmir.tcl now reads each block from its own GDS with ``gds readonly true`` and writes it back unchanged, so the XOR of every placed block against its GDS is empty, and every cell that it saves goes to the macro's own build folder.

Gate-line stacks on the filters' own top via
--------------------------------------------

The first routes of vgn and vbn ended in a stack to topmetal1 on the filter's b strip at 1.4 um from the filter's own via stack, and the deck found M4.b, M5.b and TV1.b between the two. The stacks now land at the cell's edge, where the topmetal1 pad bridges onto the strip, 1.4 um further out. A topmetal2 patch of 1.9 um on the bank's vdd stack failed TM2.a and is 2 um tall now.

Symbol testbench with an undriven net
-------------------------------------

The first schematic that places the macro's symbol held its sources and loads in a code block, so en had no driver in xschem's view, and xschem exited 10 with nothing on its output (the reason, "undriven node: en", is written only to a log given with -l). The sources are now drawn as vsource and res devices and the next-stage loads as a symbol of their own (tests/cases/loaded_outputs.sym).
