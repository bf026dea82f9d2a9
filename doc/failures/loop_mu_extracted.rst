Whole-loop μ below the front-end's on the extracted core
=========================================================

loop64 compares the μ that the whole modulator decodes from 64 cycles with 2ΔVBE/VBE(t) from a run
of the front-end alone. Release 0.1 read −0.000024 at tt and −0.000067 at fast on the schematic.
With the transfer buses, on the schematic of the core, tt read −0.00043, and on the extracted core
tt read −0.0012, slow −0.00077 and fast −0.00187, against a limit of ±0.002 (``signoff sim
signoff/saat.toml loop64`` at each corner, 2026-12-22).

The x1 steps separate two parts. On bs = 0 cycles the step is the loop's ΔVBE, and it falls short
of the front-end run's by 0.34 mV at slow, 0.46 mV at tt and 0.62 mV at fast on the extracted core,
while on the schematic it matched to 0.01 mV. That part acts as an offset charge of every cycle,
which the start-up calibration removes. The rest sits on bs = 1 cycles, where a unit is emptied, and
is the emptied unit's charge at the transfer (fe_slope's z_transfer_mv reads −0.9 to −1.3 mV on the
extracted front-end, −0.13 mV in release 0.1).

Two remedies were tried and dropped. A half-size thick dummy on each transfer bus, clocked against
tsh, brought z_transfer_mv from −0.64 to −0.15 mV on the schematic of release 0.1 but left the
extracted front-end at −1.00 mV. Making the extracted coupling between sum1± and x1± symmetric (the
seam order puts sum1− beside x1+, 2.3 fF against 0.5 fF) moved the fast figure from −0.00187 to
−0.00188. The cause of the ΔVBE shortfall in the extracted loop is not found yet, and the row at fast
keeps only 6 % of its limit.
