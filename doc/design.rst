Design of saat
==============

saat digitises the ratio μ = 2ΔVBE/VBE(t) of a capacitively-biased PNP front-end with a
second-order incremental ΔΣ modulator. This note describes the circuit as it is built, and the
places where it departs from the plan that it started from.

Front-end
---------

``saat_fe`` holds four identical units. Each unit is a 490 fF ``cap_mim_m3_1`` (Cs) whose top plate
is the emitter of a ``pnp_05v5_W0p68L0p68``. The base (the n-well) is at VDD while the emitter is
precharged to VDD, at ground during the discharge window and at VB after it, so no junction conducts
outside its own window. VB is a PNP on about 10 nA from ``saat_bias`` with a 2 pF reservoir. A window
lasts one half-period (S) or 32 (L), and both kinds end on the same edge (h33), so the held voltages
are VBE(t) and VBE(32t) and their difference is ΔVBE ≈ (kT/q)·ln 32.

The bottom plates sample against ground, and the first integrator's summing nodes sum1± sit at
ground too. At the transfer (h34) the four top plates are shorted together and each bottom plate
moves from ground to sum1+ or sum1−, so the integrator receives
Cs·[(V_AP − V_AN) + (V_BP − V_BN)] and no common-mode charge. Closing the short draws channel
charge from the top plates, which would lift the common mode of sum1± by a few millivolts at every
transfer, because nothing regulates it between integrator resets. A dummy device on the short's
centre, as large as the eight short devices together, gives that charge back just after the short
has closed. A unit in state Z is emptied to ground
and holds 0 V. Its empty switch stays closed until the top plates are shorted, so the switch's
channel charge spreads over all four units and cancels between sum1+ and sum1−.

The switches on the emitters are thick-oxide or stacked with a held middle node, because 0.2 pA
into an L node at the fast corner already costs 0.15 °C. The switches on sum1± are pairs of thin
NMOS devices in series with both sides near 0 V, so they see almost no channel or junction voltage.
Their middle node is grounded while bcm is high, because a window start drags the bottom plate
about 0.5 V below ground for a nanosecond and would otherwise draw charge out of sum1±.

============  ==================  ======================  ==================
mode          bs                  A pair (P, N)           B pair (P, N)
============  ==================  ======================  ==================
normal        0                   S, L                    S, L
normal        1                   S, L                    Z, L
calibration   0                   S, S                    S, Z
calibration   1                   S, S                    Z, S
============  ==================  ======================  ==================

Loop
----

Both integrators use ``saat_ota``, a fully differential folded cascode with a PMOS (lvt) input pair
and a switched-capacitor CMFB, whose input common mode may sit anywhere from ground to vcm. The
first integrator (``saat_int1``) has Cint1 = 2·Cs, its input at ground and its output common mode at
vcm (about 0.7 V). Its reset connects sum1± to ground and shorts x1+ to x1−, so each Cint1 is left
holding vcm. The second integrator (``saat_int2``) samples x1 on Cs2 = 100 fF against vcm at h0,
integrates it into Cint2 = 200 fF at h2, and carries a feed-forward capacitor Cff = Cint2 from x1, so
its output is the second integrator's state plus x1. The StrongARM comparator ``saat_cmp`` reads it
at h4, and an SR latch holds bs.

Per cycle, with x1 and x2 in volts of differential output,

* x2 ← x2 + 0.5·x1 (h2), bs = [x2 + x1 > 0] (h4),
* x1 ← x1 + 0.5·(charge/Cs) (h34).

Decoding a conversion
---------------------

After N cycles from reset, x2 = 0.25·(2ΔVBE·N(N−1)/2 − VBE·Σ (N−1−j)·b_j), so

    μ = (Σ (N−1−j)·b_j + 4·x2/VBE(t)) / (N(N−1)/2).

loop64 decodes its 64 normal cycles this way, reading the second integrator's state after the last
cycle and taking VBE(t) from a separate front-end run at the same supply and temperature. The bits
then count with the CoI weights, so a loop whose second integrator stopped working no longer decodes
to the right μ (the decoder's unit tests have that case). The μ that loop64 compares with,
2ΔVBE/VBE(t), comes from the same front-end run, fed by ``saat_bias``.

Controller
----------

``saat_ctrl`` counts 37 half-periods a cycle on both clock edges, with every state bit and output in
a pair of registers, one on each edge. After the synchronised reset it holds both integrators in
reset for eight cycles while the front-end and the CMFB run, then runs one normal conversion and one
calibration conversion of 177 cycles each. The units rotate through the roles every cycle: in normal
mode the four rotations are visited in a pseudo-random order within each group of four cycles, and in
calibration the bs = 0 and bs = 1 cycles keep rotation pointers of their own and move their S window
one half-period earlier where needed, so that the windows of each bs value alternate between the two
clock phases. The decimator, the offset store and the trim are not built yet, so ``temp``, ``ready``
and ``err`` stay at 0.

Departures from the plan
------------------------

* The Cs bottom plates sample against ground, not vcm, and the first integrator's input sits at
  ground. Sampling against vcm let every precharge and window start kick vcm by hundreds of
  millivolts through the bias block's 130 nA driver, and the ΔVBE slope error reached −41 % (see
  the failure note "Front-end samples disturbed by vcm").
* ``saat_sc1`` and ``saat_sc2`` have supply ports (and ``saat_sc2`` a vcm port), which their switches
  need for their bodies and for the sampling reference.
* loop64 decodes with the CoI weights and the second integrator's residue instead of the mean steps
  of its own run, which cancel the bitstream.
* ``ib_ota2`` is 45 nA rather than 100 nA, so the second OTA keeps within its 0.3 µA budget.
