Reset release stepped x1 on the extracted core
==============================================

The first extracted run of int1_settle on saat_core at the slow corner showed x1 at 0.69 mV
instead of zero just after rst1 fell, long before the first transfer. The schematic showed
0.02 nV there. In the first cut of saat_sc1 the rst1 wire ran from the right edge along the
whole switch row, so it crossed the sum1p drops twice and the sum1n drop once. The extraction gave
0.65 fF from rst1 to sum1p and 0.18 fF to sum1n, and the 1.62 V falling edge put the difference
of about 0.8 fC onto Cint1 as a differential step.

The switch row is now mirrored about the array's centre line: the sum1p switch on the left, the
sum1n switch mirrored on the right and the output short in the middle. rst1 comes down that
line from the top edge, between the capacitor columns, and only spans the gates. The extraction of
saat_sc1 now gives 0.33 fF from rst1 to each summing node, and the same run
(`signoff sim signoff/saat_core.toml int1_settle --corner slow`, extracted) reads x1 at 29 µV
after the reset.
