Charge left on an emptied unit
==============================

An emptied unit (state Z) must hold exactly 0 V against its bottom plate when the transfer
starts. The empty switch first opened when emp fell, on the same edge that starts the S window.
With a slow gate fall (about 60 ns) an emptied unit held +3.1 mV, because the S units pulled
vcm down while the switch was still closed. With a fast fall it held -1.0 mV, nearly all of it
the channel and overlap charge of the thick-oxide switch.

Sampling against ground removed the vcm dip but not the switch's own charge. With the fast
empty drive put back into the emptied unit, fe_slope at tt reads z_hold_mv = -1.14 mV and
z_transfer_mv = -1.13 mV. A slower
gate fall does not cure it either. A single switch on 490 fF at tt and 35 C still holds
-0.41 mV with a 1 us ramp, because the overlap charge coupled below threshold stays on the node.

The empty switch is now driven by the unit's state latch, which emp sets and which the top-plate
short or the next precharge clears. An emptied unit therefore stays at ground through h32 and h33
and is let go only once the four top plates are joined and every bottom plate has left ground.
Its channel charge then raises the common level of all four top plates and cancels between sum1p
and sum1n. fe_slope now reads z_hold_mv below 0.00001 mV and z_transfer_mv of -0.045 mV at tt,
-0.044 mV at slow and -0.063 mV at fast. z_transfer_mv is the emptied unit's charge error at the
transfer, in millivolts of held voltage. One cycle resolves it to about 0.3 mV, so we checked it
once with a 1 ns step and ideal summing nodes, which gives -0.055 mV at tt and 35 C.
