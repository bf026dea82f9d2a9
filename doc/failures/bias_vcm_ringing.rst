vcm buffer ringing after charge pulses
======================================

With L = 4 output devices (12 um and 24 um wide) the class-AB buffer took 21 us to settle within
0.1 mV after a 2.4 pC pulse, and rang below its final level. The pulse coupled through the large
gate capacitance of the output devices into the level-shift nodes va and vb, which are held by
10 nA to 30 nA only.

We made the output devices short (L = 1 and L = 0.5) and put 450 fF on va and vb. The same pulse
now settles in 7 us to 9 us.
