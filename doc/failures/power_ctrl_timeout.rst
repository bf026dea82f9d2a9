Controller power deck timed out
===============================

The first power bench stopped at its 20-minute limit. The controller's kit-cell netlist (726 cells)
was run for one cycle with a 2 us step limit and the project's reltol of 1e-4, and every one of the
roughly 2,500 time points solved about 15,000 transistors.

Between clock edges only leakage flows, so the controller deck now has no step limit (the clock
source's edges still place breakpoints) and a reltol of 1e-3, which is ample for an average current.
It then took 8 min 53 s of CPU at tt for a reset and one cycle, and read 0.180 uW (scratch copy of
the bench, 2026-12-21).
