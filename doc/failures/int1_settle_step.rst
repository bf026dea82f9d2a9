First integrator settling read with too coarse a step
=====================================================

int1_settle compares x1 at the end of the first half-period of a transfer with its value two
half-periods later, on the extracted core with the second integrator's load. The bench ran twice,
with step limits of 0.5 µs and 0.25 µs, and the row took the first. At slow the two read 23.7 µV and
24.8 µV against the row's 25 µV, so the figure had not settled with the step. A rerun of the slow
deck with 0.125 µs and 0.0625 µs read 25.09 µV and 25.06 µV, and the core alone read 20.39 µV and
20.40 µV (``signoff sim signoff/saat.toml int1_settle`` and the same on saat_core.toml, 2026-12-22).
tt and fast stay below 1 µV.

The bench now runs at 0.125 µs and 0.0625 µs, which costs about as much as before, and the row is
missed at slow by 0.09 µV with the second integrator's load. The error is a slow tail, since a
single pole at the first OTA's unity-gain frequency and the transfer's feedback factor would leave
far below a microvolt, and the second integrator's load adds 4.7 µV to it. Where the tail comes from
is not found yet, and the row stays open in ``signoff/pending`` until it is.
