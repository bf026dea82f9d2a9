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

The comparator's mismatch bench of release 0.2 met the same effect. With its step limited to 1 ns,
an input 0.75 mV below the turning point was decided the wrong way while 0.5 mV and 1 mV were right,
and the bisection then found a false offset of 0.25 mV. At a 0.05 ns limit every decision was right.
The bench now clocks the comparator twice within 200 ns and steps at 0.1 ns at most, which costs
about 9 s for the whole search.
