First integrator settling read with too coarse a step
=====================================================

int1_settle compares x1 at the end of the first half-period of a transfer with its value two
half-periods later, on the extracted core with the second integrator's load. The bench ran twice,
with step limits of 0.5 µs and 0.25 µs, and the row took the first. At slow the two read 23.7 µV and
24.8 µV against the row's 25 µV, so the figure had not settled with the step. A rerun of the slow
deck with 0.125 µs and 0.0625 µs read 25.09 µV and 25.06 µV, and the core alone read 20.39 µV and
20.40 µV (``signoff sim signoff/saat.toml int1_settle`` and the same on saat_core.toml, 2026-12-22).
tt and fast stay below 1 µV.

Attempt 1 ran the bench at 0.125 µs and 0.0625 µs, which cost about as much as before, and the row
was missed at slow by 0.09 µV with the second integrator's load. The note said then that a single
pole at the first OTA's unity-gain frequency would leave far below a microvolt, so that a slow tail
had to set the error. The error is in fact proportional to the step: 4.8 µV for the 87 mV normal
step and 23.6 and 25.1 µV for the 0.31 V calibration steps at slow, so the step does not settle for
the 14 to 18 time constants that the configurations' comments claimed.

Attempt 2 raised the first OTA's bias from 100 to 110 nA (``xmo1`` in saat_bias, 2.5 to 2.75 times
the core's unit), which raises its tail and branch currents by as much. At slow with the second
integrator's load the error fell from 25.09 to 12.66 µV (``signoff sim signoff/saat.toml
int1_settle --corner slow``, 2026-12-23), so 10 % more current halves it, and the row is met. The
first OTA drew 0.74 instead of 0.67 µA in ota1_ac at tt, about 0.12 µW more at 1.8 V; its gain
rose from 74.7 to 75.0 dB and its smaller phase margin fell from 78.3 to 77.5° there.

The step study at 110 nA read 12.66 µV at 0.125 µs and 12.52 µV at 0.25 µs at slow, and a tighter
truncation tolerance (trtol 1) with a 1 µs limit cost as much as the 0.125 µs limit and read
10.7 µV, so the bench now runs once, at 0.125 µs, and drops its run at a second step, which saves
CPU time. It and loop64, fe_slope and fe_pss use ngspice's KLU solver, which read the same
figures as Sparse (x1 to seven digits at slow, the slope to ten at tt) in a sixth to a third less
time; KLU stays out of decks with ``.noise``.
