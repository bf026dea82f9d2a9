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

The bottom plates sample against ground, and the first integrator's summing nodes sum1± sit near
ground too. At the transfer (h34) the four top plates are shorted together and each bottom plate
moves from ground to sum1+ or sum1−, so the integrator receives Cs·[(V_AP − V_AN) + (V_BP − V_BN)].
Ideally that is a purely differential charge, but the transfer switches, the top-plate short and the
emptied unit also deliver some common-mode charge, and nothing regulates the common mode of sum1±
between integrator resets. On the extracted core, int1_settle's summing nodes end three transfers
26 to 50 mV above ground (about 10 to 15 fC into each node a transfer), and in the recorded
120-cycle runs at fast they hold about 88 mV above ground after a normal conversion and 70 mV after
a calibration (see CPU time and recorded runs). Below ground the summing-side junctions begin to
conduct: at −50 mV and fast the net leakage with mismatch passes its budget, while at +88 mV it is
5 fA, so the level that the loop reaches is the one that the leakage row holds. Closing the short draws
channel charge from the top plates, and a dummy device on the short's centre, as large as the eight
short devices together, gives that charge back just after the short has closed. A unit in state Z
is emptied to ground and holds 0 V. Its empty switch stays closed until the top plates are shorted,
so the switch's channel charge spreads over all four units and cancels between sum1+ and sum1−.

The switches on the emitters are thick-oxide or stacked with a held middle node, because 0.2 pA
into an L node at the fast corner already costs 0.15 °C. Each bottom plate reaches its summing node
through a minimum thin NMOS switch (tp or tn) onto a transfer bus, one for sum1+ and one for sum1−,
and each bus reaches its summing node through a single thick-oxide NMOS switch (w = 0.42 µm,
l = 8 µm) that closes with tsh. Outside the transfer the buses are grounded, because a window start
drags a bottom plate about 0.5 V below ground for a nanosecond and turns on its off switches, and
that charge must come from ground. The summing node then sees only its bus switch and the
integrator's reset switch, both thick oxide and 8 µm long, which leak about 0.7 fA per mV of node
voltage at fast and 70 °C each. The stacked thin switches of release 0.1 leaked about 41 fA per mV a
node, so the first OTA's offset, which splits the two nodes, and the common mode that they reach
left a leakage offset that the calibration cannot follow over temperature. Both buses carry two
units in every cycle and in both modes, so the bus switches' charge at turn-off is the same every
cycle and part of the loop's own offset. Every transfer charges both buses from ground to the summing
nodes' common mode, which rises to 60 to 90 mV over a conversion, so the two buses must carry the
same wiring capacitance. 4.7 fF between them cost 0.0006 to 0.001 in the loop's μ on the extracted
core (the failure note "Whole-loop μ below the front-end's on the extracted core"). The row
bus_balance holds their extracted capacitors within 1 fF of each other, read from int1_settle's
netlist after each run.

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
at h4, and an SR latch holds bs. Every capacitor has its bottom plate, the one with the larger
parasitic to the substrate, on the driven side: Cint1, Cint2 and Cff on the OTA outputs and x1, Cs2
on the side that meets x1 and vcm, and the CMFB's capacitors on the outputs and on vcm.
``saat_bias`` feeds the first OTA 110 nA (a 275 nA tail) and the second 45 nA. At 100 nA the first
integrator settled the 0.31 V calibration step to 25.1 µV at slow, past the row's 25 µV, and 10 %
more current halves that (the failure note "First integrator settling read with too coarse a
step").

The CMFB refreshes twice a cycle, in hold (cm_a at h8 and h16, cm_b at h10 and h18). Each refresh
moves the control voltage by a third of its error, so the start-up wait of eight cycles leaves about
0.15 % of the power-up error, and the common mode needs no more. Release 0.1 refreshed five times a
cycle, which cost loop64 about a third of its time points.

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

Mismatch
--------

Four short benches run with the kit's mismatch models at 20 fixed seeds. Each takes a few seconds a
seed, because the model will call them for every seed. Their figures are rows of the project's own
in ``saat.toml``, with these limits.

.. list-table::
   :header-rows: 1

   * - bench
     - figure
     - row
     - limit
     - corners
   * - sum1_leak
     - first OTA's offset, the summing-node split in hold
     - ota1_offset
     - ±55 mV
     - tt, slow, fast
   * - sum1_leak
     - net leakage into sum1+ less sum1−
     - sum1_leak
     - ±100 fA
     - fast
   * - fe_units
     - a unit's VBE(t) less the mean of the four
     - unit_vbe
     - ±2.6 mV
     - tt
   * - fe_units
     - a unit's ΔVBE less the mean of the four
     - unit_dvbe
     - ±2.6 mV
     - tt
   * - fe_units
     - a unit's Cs against the mean of the four
     - unit_cs
     - ±0.44 %
     - tt
   * - cmp
     - comparator offset
     - cmp_offset
     - ±100 mV
     - tt
   * - cmp
     - smallest input resolved, in decades (no mismatch)
     - cmp_resolve
     - 1 mV
     - tt, slow, fast

Every mismatch limit is on 3σ about the mean. They come from the budgets of the architecture, as
follows.

* The first OTA's offset Vos appears in a calibration as 2(μ_cal − ½) = 2·Vos/VBE(t), and the
  controller rejects a calibration beyond 0.25, so a working loop needs Vos within ±0.125·VBE(t), which is
  56 mV at 70 °C (VBE(t) = 445 mV at fast). The summing nodes' two thick switches leak about
  1.4 fA per mV of split together, so the 0.1 pA leakage budget would allow 70 mV. The calibration
  window binds, and the limit is 55 mV.
* sum1_leak holds the architecture's budget of 0.1 pA net at fast and 70 °C. The bench closes a DC
  loop around the first OTA that leaves the summing nodes split by the OTA's own offset, as in hold,
  and sets their common mode to the level that the recorded 120-cycle runs reach.
* The rotation gives every unit every role equally often within each group of four cycles, so a
  unit's error cancels except for what the CoI weights leave, at most about one cycle at the largest
  weight, 2/N. Two units of that cycle may both deviate, so a deviation e of a unit's held voltage
  costs up to 2·(2/N)·e/VBE(t) in μ. Holding that to the budget line for saturation-current spread
  and Cs mismatch (0.05 °C, 1.35·10⁻⁴ in μ) at VBE(t) = 445 mV allows e = 2.6 mV, for VBE(t) and ΔVBE
  alike. A Cs error ε changes a unit's charge by ε·VBE(t), at most 0.61 V at 0 °C, so ε may reach
  0.44 %.
* A comparator error e, offset or an input too small to resolve, moves only the final state of the
  second integrator, which the bit count leaves out, so it changes a reading by
  4e/(VBE(t)·N(N−1)/2) in μ. Half of the quantisation line (0.025 °C) at VBE(t) = 445 mV and N = 177
  allows e = 0.117 V, which the limits of 100 mV (offset) and 1 mV (resolution) share.

fe_units runs an S and then an L window on all four units at once and reads each held voltage, then
measures each unit's Cs in an AC run that drives its bottom plate through the transfer switches while
the precharge switch holds its emitter, less a run with no unit connected. cmp bisects the input where
the decision turns, with each decision preceded by one the other way, and then tries steps of 10 mV
down to 100 µV on both sides of it. It reads bs 100 ns after the clock edge, which is stricter than
the controller's read two half-periods later, and it steps at 0.1 ns at most, because coarser steps
gave wrong decisions on sub-millivolt inputs (the failure note on small comparator inputs).

Layout
------

Each drawn cell is one gdstk script in ``layout/``, which draws its transistors and MIM capacitors
with the small device module ``layout/devices.py`` and places the kit's PNP and standard cells by
reference from the kit's GDS. ``saat_core`` places ``saat_fe``, ``saat_sc1`` and ``saat_ota`` side by
side at y = 0, so that their outlines touch. The nets that cross a seam do so as horizontal met2
stubs that run 2 µm into each cell from its edge, so the two cells' stubs meet end to end.

=========  =================  ==========================================
net        y (µm)             seams
=========  =================  ==========================================
vss        0.50 to 1.50       fe | sc1 and sc1 | ota
vdd        2.50 to 3.50       fe | sc1 and sc1 | ota
vcm        4.75 to 5.25       fe | sc1 and sc1 | ota
sum1p      6.75 to 7.25       fe | sc1 and sc1 | ota (the OTA's inn)
sum1n      8.75 to 9.25       fe | sc1 and sc1 | ota (the OTA's inp)
x1p        10.75 to 11.25     sc1 | ota (the OTA's outp)
x1n        12.75 to 13.25     sc1 | ota (the OTA's outn)
=========  =================  ==========================================

Within 1 µm of a seam a cell has nothing but these stubs, and wells, implants and capm keep 1.5 µm
away. Every other port is a met2 stub that ends on the cell's top edge, where the core labels it again.

``saat_fe`` (270.7 by 35.7 µm) is one unit cell drawn once and placed four times at a 38.5 µm pitch.
A unit has its switches in a lower row on the substrate, the kit logic, the thin PMOS devices, the
thick precharge switch and the PNP in an upper row, two channels of met1 tracks with met2 drops
between the rows, and its Cs above both. A reservoir unit of the VB capacitor sits at the same
pitch on each side of the four units, so every unit has the same neighbours, and the other two
reservoir units sit at the ends. The shared logic and the tsh delay are on the left, and the
transfer buses with their thick switches and holds are on the right, beside the seam, drawn
mirror-symmetric for sum1+ and sum1−. bus_n reaches the far switch of that column, so bus_p's track
is drawn on past its last drop to the same length, and 6.8 µm further for bus_n's longer drops,
which brings the extracted buses to 39.61 and 39.63 fF. The quiet nodes (the buses, the summing nodes, the short's
centre, VB, vcm, each emitter and each base) run between vss or vdd tracks, because a switched line
beside them moved the slope by 1.7 % and the emptied unit's charge by 52 mV in the first drawings
(the failure notes on base coupling and transfer coupling). The local logic is kit cells
(``inv_1``, ``nor2_1``, ``nor3_1``, ``nor4_1``, ``nand2_1``) between tap cells, and the VB
reservoir is four 15.74 µm units in parallel.

``saat_ota`` (123.6 by 89.0 µm) is drawn in rows from the bottom: the input pair as ABBAABBA with a
dummy at each end, then the cascodes, switches and n bias diode, three rows of sink units with
dummies, the p cascodes, inverters, p switches and p bias diode, and three rows of p mirror units
with dummies. Identical units are one cell each, placed by reference, and the four CMFB capacitors
sit below the first row. On the extracted OTA the integrate loop crosses unity at 182 kHz at typical
(199 kHz on the schematic).

``saat_sc1`` (44.0 by 58.6 µm) holds the four Cint1 units, identical and placed by reference in a
2 by 2 common centroid, with the sum1+ units on one diagonal and the sum1− units on the other, and
mirror-symmetric wiring. The reset switches sit under the array, the sum1+ switch on the left, the
sum1− switch mirrored on the right and the output short on the centre line, where rst1 comes down,
because an rst1 wire that crossed the summing nodes stepped x1 by 0.69 mV at the reset's release
(the failure note on reset coupling). The seam nets cross it as full-width met2 rails.

``saat_core`` (438.3 by 89.0 µm) adds only its outline and labels on patches over the children's
labelled stubs, with the core's port names and, for the benches' probes, sum1p and sum1n. The
children's own cells are renamed apart, since the front-end and the OTA draw cells of the same name.
Extraction puts about 44 fF of wiring in parallel with each Cint1 and, because the seam order puts
sum1− beside x1+, 2.3 fF from sum1− to x1+ against 0.5 fF from sum1+ to x1−.

Controller
----------

``saat_ctrl`` counts 37 half-periods a cycle on both clock edges, with every state bit and output in
a pair of registers, one on each edge. After the synchronised reset it holds both integrators in
reset for eight cycles while the front-end and the CMFB run, then runs one normal conversion and one
calibration conversion of 177 cycles each. The units rotate through the roles every cycle: in normal
mode the four rotations are visited in a pseudo-random order within each group of four cycles, and in
calibration the bs = 0 and bs = 1 cycles keep rotation pointers of their own and move their S window
one half-period earlier where needed, so that the windows of each bs value alternate between the two
clock phases. The cycle count, the rotation state and the captured bit are single-edge registers, and
only the phases that must change on both edges stay in dual-edge pairs.

A single-edge datapath follows. The CoI decimator adds the weight N − 1 − j of each bs = 1 cycle
into a 14-bit sum. After a calibration conversion the offset D = 2C − W is checked (an attempt fails
when 4|D| > W, and the third failure sets ``err``) and stored. After a normal conversion one shared
adder, used bit-serially for a shift-add multiply and a restoring divide, rescales the stored offset
by VBE(t) at calibration over VBE(t) from the previous reading, subtracts it, forms 2/μ, adds the
trim (two's complement, 2⁻¹⁰ a step), maps the result to °C with the constants that
``model/fit_linear.py`` fits to the model at typical, rounds it to 1/256 °C with saturation and
keeps (T + T0)/μ for the next reading's rescaling. The datapath idles for about 97 % of a
conversion, so its registers run on two gated clocks (the kit's ``dlclkp`` cell), one for the
decimator's sum and one for the arithmetic, which brought the controller from 0.50 to 0.24 µW in
the kit's typical Liberty with the switching activity of a gate-level run over a whole conversion.
The controller has 330 flops.

Model
-----

``model/saat_model.sv`` is a real-number model of the front-end and the loop, driven by the
controller's own phases, and ``model/model_tb.sv`` wraps it round ``saat_ctrl`` with a script of
tester steps (power-up, die temperature, clock duty, trim, readings, the trim search). Each unit
holds its own voltage. A precharge sets it to VDD, an empty to the emptied level, and a window
integrates C·dV/dt = −I(V) from the unit's own emitter sweep, which is exponential between grid
points, so the S and L samples come out of the junction rather than from a formula. The step that
the base's move to VB adds at the window's end follows. At the transfer the four top plates are
shorted and each bottom plate moves to its summing node, so the first integrator receives the held
charge, the OTA's offset on every plate and the charge left by finite gain, which makes x1 the
solution of one linear equation, less the part that a single time constant has not settled within
the half-period. The summing nodes' net leakage is integrated between transfers. The second
integrator samples and integrates x1 through Cs2/Cint2 with its own finite gain, Cff adds x1 at
the comparator, and the comparator has its offset. With noise switched on, each transfer adds
kT/C of four samples and the first OTA's integrated noise as a seeded Gaussian charge, which is an
estimate, since ngspice's devices are silent in a transient.

Every parameter comes from block runs made in the same command, at the run's corner and seed and at
each temperature point that the run needs (``saat/params.py``), in three ngspice sessions one after
another. ``model_fe`` sweeps each emitter with the base low and takes its capacitance and the step
at the window's end, and the emptied level at the first point only, since it stays below 0.2 µV
everywhere. ``model_params`` takes the first OTA's offset and the summing nodes' net leakage in
hold, both OTAs' gain and unity-gain frequency and, for model_res only, the noise, and ``model_cmp``
finds the comparator's offset by bisection. At tt the window integration gives VBE(t) and ΔVBE
within 0.1 mV and 0.02 mV of fe_slope at 0 and 70 °C (block_params and fe_slope at tt, 2026-12-22).
The model leaves out the summing nodes' common mode and what the transfer draws with it. With the
buses balanced, that leaves about 0.2 mV on each x1 step, and model_agree reads 0.00060 at tt (the
clean-clone CI run of 62aaeea, 2026-12-23).

The start-up calibration removes an offset charge that is constant over temperature, rescaled by
VBE(t). The first OTA's offset is not quite constant: at tt the seed-1 offset moved from −2.19 mV
at 0 °C to −2.27 mV at 70 °C, and 0.08 mV left in a reading is 0.13 °C. Over 20 seeds the
calibration residue reached about 1.1 °C at 3σ at tt and slow (``signoff sim signoff/saat.toml
model_cal``, 2026-12-22) against the row's 0.2 °C, so cal_residual is open. Averaged readings and
a controller correction that scales the stored offset with the temperature step leave 0.5 to 1.0 °C
(the failure note "Offset left after the start-up calibration"). Following such a drift needs the
first OTA's offset cancelled in the loop itself: by chopping, which the controller could do by
swapping each unit's transfer switches and the sense of bs on alternate conversions (analysed in
that note, not built), or by sampling the bottom plates against the summing nodes, which is a change
to the analog blocks.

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
* The front-end's local logic is kit standard cells, placed in the layout by reference.
* Each summing node is reached through one thick-oxide switch from a transfer bus, not through a
  switch of each unit.
* The CMFB refreshes twice a cycle instead of five times.
