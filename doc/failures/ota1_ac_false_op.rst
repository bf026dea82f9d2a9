False operating point in ota1_ac
================================

When ota1_ac was moved to inputs at ground, its DC feedback first returned each output shifted
down by vcm to its own summing node. At slow the operating point came out with the outputs at
-0.63 V and the inputs at -1.37 V, and every loop measurement failed. The shifted return closed a
common-mode loop from the outputs to the inputs alongside the CMFB, and the solver settled on a
false point of that loop.

The feedback now returns only half the differential output to each input (efbp and efbn), so the
inputs' common mode is fixed at ground and the CMFB alone sets the outputs' common mode.
