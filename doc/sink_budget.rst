Sink error budget
=================

Each sink must stay within 1% of twice its reference branch for outputs from 0.4 to 1.0 V. The table below splits that error into its parts for the drawn bank. The first three lines split the sink row's own testbench (compliance, every sink pin swept from 0.2 to 1.0 V on the extracted bank) at the four locked corners, and the fourth is the row itself, which holds all three together with the gate and switch leakage of the models. Capacitance-only extraction is the schematic again at DC, so the drops on the bank's wiring are budgeted apart and checked once with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Worst
     - Source
   * - Output-conductance span, the change of the fitted saturated line over 0.4 to 1.0 V
     - 0.545% (slow_cold)
     - compliance, extracted, split as described below
   * - Knee, the error at 0.4 V less the fitted line there
     - -0.299% (slow_hot)
     - the same
   * - Reference offset, the error at the reference's drain voltage
     - -0.078% (slow_cold)
     - the same
   * - Sink row, the three parts and leakage together
     - 0.400% (tt)
     - sink_compliance, extracted, at the four locked corners
   * - Source potential of a sink unit against the reference on vss
     - 0.07% (29 uV, slow_hot and fast_hot)
     - arithmetic in the comments of layout/wavmir_nbank.tcl, with 9 to 22 ohm a cut and each corner's current, at the 2.4% per mV that a 0.5 mV source drop gave at slow_hot in the review of the first macro
   * - Gate potential of the sinks against the reference on vgn_raw
     - under 0.001% (under 0.1 uV)
     - the same comments; the follower's current flows on one wide wire with every tap from one point
   * - Sum of the sink row and the wiring
     - 0.47%
     - against the limit of 1%

The three parts do not add up to the row. The error equals the offset at the reference's drain voltage and grows from there along the fitted line in both directions, so at 0.4 V only the share of the span below that voltage adds to the knee, and at 1.0 V the share above it adds to the offset. The largest span is at slow_cold, where the sinks carry the least current, and the largest knee at slow_hot, where the compliance edge is highest.

Split of the sink row
---------------------

Each sink's error is taken against twice the reference branch at every point of the sweep. A straight line is fitted to it from 0.7 to 1.0 V, where every sink is saturated at every corner, and leaves at most 0.0063% at any point of that range. The span is the change of that line over 0.4 to 1.0 V, the knee is the error at 0.4 V less the line there, and the offset is the error at the reference's drain voltage (ion_ref), which an operating point of the macro with every sink pin at 0.7 V gives (benches/records/reference_drain.sp). Each entry is the worst of the eight sinks at its corner, with the sink named, and the output resistance is that of the fitted line.

=========  ===================  =================  ===============  ===============  ===============  ========================
Corner     Reference drain (V)  Sink row (%)       Span (%)         Knee (%)         Offset (%)       Output resistance (Mohm)
=========  ===================  =================  ===============  ===============  ===============  ========================
tt         0.555                0.399 (isnk2)      +0.459 (isnk1)   -0.092 (isnk7)   +0.031 (isnk4)   6.53 (isnk1)
slow_cold  0.644                0.390 (isnk0)      +0.545 (isnk2)   -0.107 (isnk3)   -0.078 (isnk7)   8.92 (isnk2)
slow_hot   0.644                0.391 (isnk3)      +0.386 (isnk4)   -0.299 (isnk7)   +0.052 (isnk7)   5.14 (isnk4)
fast_hot   0.492                0.381 (isnk7)      +0.373 (isnk6)   -0.241 (isnk1)   +0.019 (isnk3)   5.30 (isnk6)
=========  ===================  =================  ===============  ===============  ===============  ========================

The split was made by ``.venv/bin/python scripts/sink_split.py`` (``make sink-split``) at commit 99a31c6, which runs the compliance testbench of signoff/wavmir.toml and the reference drain testbench in one ``signoff sim`` call at the locked corners and reads the compliance raw files. The output resistance of the fitted line is not the datasheet's figure (6.34 Mohm at worst), which comes from the model testbench's fit of the bank alone over 0.4 V to VDD with a knee term of its own.

The vss figure holds for the bank's topmetal1 plate fed at its left end, where the vss pin lies (2 um wide at the bank's left edge), so each pitch of the plate carries the units to its right. The macro must feed vss there. Fed elsewhere, the drop pattern changes and the line must be worked out again.

The resistance extraction of the bank (``make rcx`` at commit 5266c66) gives a sink error of 0.384% at slow_hot and 0.398% at fast_hot, against 0.391% and 0.381% from the capacitance-only extraction, so the wiring moves the row by under 0.02%, well inside its line above. Sink-to-sink mismatch is held by its own rows (sigma at most 1% at tt and at slow_cold) and is not part of this budget.
