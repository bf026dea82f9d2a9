OTA mirrors scaled by width
===========================

The first OTA set its branch currents with one PMOS of each width (2 um for the 100 nA ib diode,
5 um for the tail, 2.5 um for the top sources). At typical the tail carried 161 nA instead of
250 nA and the top sources 110 nA instead of 125 nA. The kit bins its MOSFET models by width
(0.55 to 1, 1 to 3, 3 to 5 um and so on), so devices of different widths do not scale with each
other even at the same length. The narrow sink replica had the same fault and put the output
common mode 62 mV below vcm.

Every mirror in saat_ota is now built from identical 25 nA units (pfet_01v8 1/8 and nfet_01v8
0.5/8), repeated as separate instances. The tail and the top sources now carry 249 nA and 123 nA
from 100 nA, and the output common mode sits within 3 mV of vcm in ota1_ac.
