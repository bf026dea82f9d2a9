CMFB start from a railed operating point
========================================

The operating point cannot place the SC CMFB, because vctl has no DC path. Junction leakage pulls
it to about 0.1 V, the sinks turn off, and both OTA outputs sit at vdd when a transient starts.
Setting the outputs to 0.7 V with .ic did not help, as they were back at the rail within 2 us.
With the outputs at the rail the CM loop does nothing, and only the charge that each refresh moves
onto vctl brings it back. In a start-up run at typical the outputs left the rail after six
refresh pairs, and each pair after that removed about a third of the common-mode error, so x1 was
within 2 mV of its final common mode after 18 pairs.

The controller's start-up wait of eight cycles gives 40 refresh pairs, which is enough. The
int1_settle bench cannot afford eight cycles, so it gives both integrators 12 pairs of 2 us
refreshes in reset, and cycle 0 adds five more before its transfer.

Since the reset grounds the summing nodes, Cint1 keeps whatever common mode x1 still has to lose
when the reset is released, and the summing nodes follow it down. In int1_settle they end at
-19 mV at typical (sum1_cm_v), which does not affect the steps. In a 30-cycle run that first gave
40 refresh pairs in reset, the summing nodes started within 1 mV of ground. The front-end's
switching then moved them up by less each cycle, to +8.7 mV at fast, +18.5 mV at slow and
+24.3 mV at typical by cycle 29.
