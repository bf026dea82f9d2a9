OTA gain lost on the sinks
==========================

The first OTA gave 65.3 dB at typical in ota1_ac, too close to the specification's 65 dB with the
fast corner still to come. The n cascode gate came from a regular-threshold diode and the
cascodes were regular devices too, so in weak inversion the long diode only raised the gate by
about 0.15 V over the cascode's own gate-source voltage. The sinks sat at 0.15 V, where their
output conductance was three times that at 0.6 V, and the input pair at L=2 added as much again.

The cascodes are now nfet_01v8_lvt (16/4) under the same kind of diode (nfet_01v8 0.42/20), which
leaves 0.24 V on the sinks, and the input fingers are 2.55/4. ota1_ac then read 73.9 dB at
typical and 71.6 dB at slow, the lowest of the three corners.

Since the samples are taken against ground, the first OTA's inputs sit at 0 V, and the pair
rather than the sinks sets the headroom at the folding nodes. That case is covered in the note
on the OTA input pair at ground.
