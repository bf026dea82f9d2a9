Comparator decisions on sub-millivolt inputs
============================================

A first comparator check gave wrong or history-dependent decisions for inputs of 1 mV and 0.3 mV
at some corners. The transient ran at ngspice's default reltol of 1e-3 with a 20 ns step limit,
which is too coarse for a latch that regenerates in about a nanosecond from a 1 mV imbalance.
At reltol 1e-5 with a 5 ns step limit every decision was right at all five corner crossings.

In the same change the SR latch moved behind two inverters, so both latch outputs see the same
load whatever bs holds. Before, the NAND latch fed the output that had to fall back through its
gate-drain capacitance. The runs did not separate the two causes, and we kept both changes.
Loop benches that must resolve such small inputs need the tighter tolerances as well.
