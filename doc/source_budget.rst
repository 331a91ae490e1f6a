Source error budget
===================

Each source must stay within 1% of twice its reference branch for outputs from 0.2 V to VDD - 0.4 V (the stretch row source_swing). The table below splits that error into its parts for the drawn source mirror. The measured line is the source row on the capacitance-only extraction of the drawn source mirror at slow_hot and fast_hot, from ``make rcx`` at commit b19b55d, with the rest of the macro as schematics. It holds the knee and output resistance of the sources, the reference's drain voltage against the outputs', and the gate and switch leakage of the models. slow_hot is the binding corner, because the sign-off run of the macro at commit b3f2bfe, with the source mirror as a schematic, gave its worst figure of the four corners there (0.439%). Capacitance-only extraction is the schematic again at DC, so the drops on the source mirror's wiring are budgeted apart and checked once with wire resistance.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Part
     - Worst
     - Source
   * - Knee, output resistance, reference drain voltage, leakage
     - 0.437% (slow_hot)
     - source_swing, capacitance-only extraction, 0.347% at fast_hot
   * - Source potential of a source unit against the reference on vdd
     - 0.008% (6.5 uV, slow_hot)
     - arithmetic in the comments of layout/wavmir_psrc.tcl, with 9 to 22 ohm a cut and each corner's current, at the gm/ID of the bottoms (11.7 /V at slow_hot, 15.4 /V at tt, 21.5 /V at slow_cold)
   * - Gate potential of the reference bottom against the filter input on vgp_raw
     - under 0.001% (under 0.1 uV)
     - the same comments; the shift current flows on one wide wire, and every other tap leaves a gate bar that meets it at one point
   * - Sum
     - 0.45%
     - against the limit of 1%

The vdd figure holds for a plate fed at its right end, where the vdd pin is. Fed elsewhere at the macro level, the drop pattern changes and the line must be worked out again. The resistance extraction of the source mirror (``make rcx`` at commit b19b55d) gives a source error of 0.440% at slow_hot and 0.350% at fast_hot, against 0.437% and 0.347% from the capacitance-only extraction, so the wiring moves the row by under 0.003%, well inside its lines above. Source-to-source mismatch is not part of this budget.
