OTA phase margin in hold
========================

In release 0.1 the first integrator's loop in hold (Cs2 off x1, the lightest load and the highest
feedback factor) had 59.2 degrees of phase margin at typical, 56.2 at fast and 61.5 at slow in
ota1_ac on the schematic, while the integrate margin was above 87 degrees. The integrator is in
hold for 35 of 37 half-periods, and the layout's wiring would take a few degrees more. The hold
loop crosses unity near 1.8 MHz at fast, close to the pole at the folding nodes. The n cascodes
were nfet_01v8_lvt 16/4, and their 64 um2 of gate was most of the capacitance on fp and fn.

The cascodes are now 10/2.5 at the same gm/ID, with 25 um2 of gate. In the same bench the 12/3
and 8/2 sizes gave 73.6 and 84.6 degrees in hold at fast, and 66.6 and 65.8 dB of gain for the
second OTA at slow, so 10/2.5 sits between margin and gain. The p cascodes went from 10/0.5 to
20/0.5 so that their lower source-gate voltage leaves the long top sources more headroom, which
wins back about 0.5 dB at slow. The bench also prints the smaller of the two margins as
pm_min_deg.

With the switches of saat_fe in the fixture, `signoff sim signoff/saat.toml ota1_ac` on the
schematic read a hold margin of 81.9 degrees at typical, 83.3 at slow and 80.4 at fast, and a
gain of 72.9, 71.6 and 73.1 dB. ota2_ac read 68.8, 66.9 and 70.4 dB, against 69.6, 67.0 and
71.3 dB before. On the extracted layout (`signoff run signoff/saat_ota.toml`) the smaller margin
was 75.3 degrees at typical, 76.9 at slow and 74.0 at fast.

The CMFB now refreshes twice a cycle instead of five times, so the benches' continuous stand-in for
the refresh capacitors became 11 Gohm instead of 4.5 Gohm. It loads the outputs less at DC, and the
same schematic runs then read a gain of 75.5, 74.1 and 75.3 dB for the first OTA and 73.0, 71.0 and
74.4 dB for the second, with the margins unchanged to a tenth of a degree.
