Model parameters from a bias block without current
==================================================

The first model fit stopped with VBE(t) of −0.57 V at 20 C. From the second temperature point on,
the front-end deck's emitter sweeps read a resistive current of 20 to 50 nA instead of a junction's,
because the constant-gm bias had fallen into its state with no current. Each point starts its sweep
at a new temperature from the previous transient's end, and from there the operating point found the
zero state; VB then followed no current and the base switches' paths dominated the emitters.

Both model decks now set the bias nodes with a nodeset, as bias_start does, and the front-end deck
runs every sweep before any transient. The parameter reader also checks that each sweep shows a
junction, with an ideality between 0.95 and 1.2 where the windows end, so a dead bias stops the run
instead of reaching the model.
