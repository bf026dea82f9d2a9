Controller power deck too slow for the finished controller
==========================================================

With the decimator, the offset store and the arithmetic, the controller's kit-cell netlist grew
from 671 cells (154 flops) to 1849 cells (330 flops). Its transistor-level power deck, one cycle of
37 half-periods after reset, had run for 70 CPU-minutes without a result when it was stopped, and
the power bench ran out of its 30 minutes. That cycle also lay inside the start-up wait, where the
datapath is idle, so it could not have shown the arithmetic's share.

The power bench now takes the controller's power from the kit's typical Liberty (25 C, 1.8 V) with
the switching activity of a gate-level run of the same netlist in Icarus, over one whole conversion
period from the end of the first corrected conversion, so the arithmetic after a conversion and
the decimation of the next are both in it. The analog blocks stay at transistor level. The run
takes seconds. The figure is a library estimate and not a transistor-level one, as the README and the
datasheet say beside it.
