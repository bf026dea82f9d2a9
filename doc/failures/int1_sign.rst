First integrator wired with the wrong sign
==========================================

In the first int1_settle run the normal cycle with bs = 0 moved x1 by -0.118 V instead of a
positive step. With Cint1 from x1n to sum1p, the charge that the S units leave on the sum1p bottom
plates pulls x1n up, so x1 falls. The loop was still negative, since x1n also fed the OTA's
positive input, and the AC benches could not tell.

Cint1 now runs from x1p to sum1p and from x1n to sum1n, and saat_int1 puts sum1p on the OTA's
negative input. The same cycle then gave +0.117 V, and with ground-referenced sampling it gives
+0.097 V at typical. The second integrator was checked the same way. Cs2 on sum2p samples x1n,
so x2 gains 0.5 x1 on int2, and Cff from x1p into sum2p makes x2 follow x1.
