Undecided state latch loading vcm
=================================

At the operating point of fe_slope, vcm sat at 0.556 V instead of 0.72 V and took microseconds
to recover in the transient. Each unit has a latch that remembers an empty (state Z) until the
transfer or the next precharge, and it selects whether the middle node of the empty switch is
held at ground or at vcm. With no input asserted the operating point left every latch at its
metastable level, near 0.8 V on both outputs, and the two holding NMOS devices were half on at
once. That joined vcm to ground through four units.

The vcm holder is now an LVT PMOS gated by the latch output itself. At the metastable level its
gate is above vcm, so it stays off, and the middle node simply goes to ground. The operating
point now has vcm at the bias block's own level (0.714 V at 0 C, 0.697 V at 70 C).
