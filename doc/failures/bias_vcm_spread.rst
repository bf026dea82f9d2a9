vcm spread over the corners
===========================

The first vcm reference stacked an NMOS and a PMOS gate-source voltage on the 30 nA string.
Both fall with temperature and both move with the process, so vcm ran from 0.52 V (fast, 70 C)
to 0.90 V (slow, 0 C). At slow that leaves no headroom for a PMOS input pair at 1.62 V.

We now set the reference with a long NMOS stack (six nfet_01v8, 0.55/8 each) biased near its
zero-tempco point, and the class-AB level shifters only copy it. vcm now stays between 0.66 V
and 0.75 V over the five corner and temperature crossings, and reads 0.71 V at typical.
