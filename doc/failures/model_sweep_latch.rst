Emitter sweep through a flipped state Z latch
=============================================

The first emitter sweeps for the model read 20 to 45 µA at every voltage above the first point. The
operating point started with each unit's state Z latch clear, as its nodeset asks, but the sweep
carries its solution from point to point and the latches flipped to Z at the second point, so each
unit was emptied into its own ammeter through the empty switch.

The front-end deck now holds each latch output at ground through 1 Ω during the sweep and the AC
run. The source carries nothing while the latch agrees, and the transients raise the resistor to
1e15 Ω so that the emptying still works. A first fix closed the top-plate short instead, which
clears the latches too, but the short's centre node then added its own leakage to the four ammeters
and moved ΔVBE at 70 C by 0.3 mV against fe_slope.
