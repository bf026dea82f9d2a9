Whole-loop μ below the front-end's on the extracted core
=========================================================

loop64 compares the μ that the whole modulator decodes from 64 cycles with 2ΔVBE/VBE(t) from a run
of the front-end alone. Release 0.1 read −0.000024 at tt and −0.000067 at fast on the schematic.
With the transfer buses, on the schematic of the core, tt read −0.00043, and on the extracted core
tt read −0.0012, slow −0.00077 and fast −0.00187, against a limit of ±0.002 (``signoff sim
signoff/saat.toml loop64`` at each corner, 2026-12-22). The model follows its own front-end to
0.00001, so model_agree read 0.0012 at tt against its ±0.001.

The x1 steps separate two parts. On bs = 0 cycles the step is the loop's ΔVBE, and it fell short of
the front-end run's by 0.34 mV at slow, 0.46 mV at tt and 0.62 mV at fast on the extracted core,
while on the schematic it matched to 0.01 mV. The rest sat on bs = 1 cycles.

Cause
-----

We first took the shortfall for the transfer's own charge errors and measured them in isolation: a
deck on the extracted core held the emitters at the S and L levels through a fixture, opened it 1 µs
before a transfer, and compared the x1 step with the held charge and the summing nodes' split. At tt
and 35 °C the step came out 0.25 mV above the charge balance (0.44 mV more with an emptied unit),
which would have moved the model away from the transistors, not towards them. The windows on the
core are not the cause either: the emitter sweep, the node capacitance and the step at the window's
end read the same on the core as on the front-end alone, to 0.0002 mV.

A 30-cycle run of loop64 at tt with the emitters, the summing nodes and the transfer controls saved
then showed that the held samples match the front-end run to 0.05 mV, and that the error of each
bs = 0 step grows with the summing nodes' common mode: −0.22 mV in the first cycle, at 4 mV, and
−0.53 mV once the common mode had risen to about 57 mV. Between transfers the stacked switches
ground both buses, and each transfer charges them to that common mode. The extracted bus_p carried
34.9 fF and bus_n 39.6 fF, because bus_n runs 18 µm further, to the far switch of the transfer
column, so every transfer drew about 4.7 fF times the common mode more from sum1n than from sum1p.

Fix
---

bus_p now runs as far as bus_n, plus 6.8 µm for bus_n's longer drops and its closer coupling to the
bottom plates, which brings the extracted buses to 39.61 and 39.63 fF. With it loop64 reads
−0.00058 at tt, −0.00040 at slow and −0.00087 at fast, and model_agree 0.00059 at tt (the
clean-clone CI run of bbcd024, 2026-12-22). About 0.2 mV of the step
error does not follow the common mode and is still not modelled. Since 6.8 µm is tuned from one
extraction, the row bus_balance now reads both buses from int1_settle's extracted netlist and holds
them within 1 fF of each other.

Two earlier remedies were tried and dropped. A half-size thick dummy on each transfer bus, clocked
against tsh, brought the emptied unit's charge error from −0.64 to −0.15 mV on the schematic of
release 0.1 but left the extracted front-end at −1.00 mV. Making the extracted coupling between
sum1± and x1± symmetric (the seam order puts sum1− beside x1+, 2.3 fF against 0.5 fF) moved the
fast figure from −0.00187 to −0.00188.
