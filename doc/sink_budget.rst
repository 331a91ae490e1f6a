Sink error budget
=================

Each sink must stay within 1% of twice its reference branch for outputs from 0.4 to 1.0 V. The table below splits that error into its parts for the drawn bank. The measured line is the sink row itself, ``signoff run signoff/wavmir.toml`` at commit 5266c66 on the extracted bank, which holds the knee and output resistance of the sinks, the reference's drain voltage against the sinks', and the gate and switch leakage of the models at each corner. Capacitance-only extraction is the schematic again at DC, so the drops on the bank's wiring are budgeted apart and checked once with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Worst
     - Source
   * - Knee, output resistance, reference drain voltage, leakage
     - 0.400% (tt)
     - sink_compliance, extracted, at the four locked corners
   * - Source potential of a sink unit against the reference on vss
     - 0.07% (29 uV, slow_hot and fast_hot)
     - arithmetic in the comments of layout/wavmir_nbank.tcl, with 9 to 22 ohm a cut and each corner's current, at the 2.4% per mV that a 0.5 mV source drop gave at slow_hot in the review of the first macro
   * - Gate potential of the sinks against the reference on vgn_raw
     - under 0.001% (under 0.1 uV)
     - the same comments; the follower's current flows on one wide wire with every tap from one point
   * - Sum
     - 0.47%
     - against the limit of 1%

The resistance extraction of the bank (``make rcx`` at commit 5266c66) gives a sink error of 0.384% at slow_hot and 0.398% at fast_hot, against 0.391% and 0.381% from the capacitance-only extraction, so the wiring moves the row by under 0.02%, well inside its line above. Sink-to-sink mismatch is held by its own rows (sigma at most 1% at tt and at slow_cold) and is not part of this budget.
