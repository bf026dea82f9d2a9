Window transients stopped by the integrator fixture
===================================================

In the first model deck the emitter transients (the step at the window's end and the emptied level)
ran in the same circuit as the first integrator's hold fixture, whose feedback uses 1e15 H
inductors. Every transient stopped with "timestep too small" at a PNP, first where the fixture switch
opened and, with a smooth switch, at the window's end. Without the integrator fixture the same
transient ran in under a second.

The front-end's sweeps and transients moved to a deck of their own (model_fe), which holds only the
front-end and the bias, so the integrator deck has no transient. Loading is per device, so the split
costs little. Merging the comparator's bisection into the front-end deck was tried as well, to save
one session, and took 50 CPU-seconds instead of 5, since every 20 ps step then solved the front-end.
