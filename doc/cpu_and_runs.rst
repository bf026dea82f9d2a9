CPU time and recorded runs
==========================

CPU time of the benches
-----------------------

The table gives each bench's CPU seconds, summed over its runs, in the ``signoff run`` inside
``.ci/run`` on clean clones of four commits of 2026-12-23, with the four configurations side by side
on 8 cores (``make cputime`` prints it). 7c18942 differs from 8a4c811 in docs only, and 8a4c811 is
the last commit of release 0.3 that changes code; 6622cf7 differs from 62aaeea in docs and comments
only, and 8a4c811 from 6622cf7 in where the bus capacitance reader lives and its tests. 6622cf7,
8a4c811 and 7c18942 wrote the same ``spec/values.csv`` (compared line by line), and the datasheet
made from 8a4c811's run differs from the one made from 62aaeea's only in the run that it names. A
command bench prints its own figure (cpu_s: its ngspice, model, logic and flow runs together); a
deck's figure is ngspice's total analysis time, which leaves out the reading of the models. The
whole of ``.ci/run`` took, as user and system time of its process tree from ``/usr/bin/time``:

* 7c18942: 177 CPU-minutes and 30 minutes 8 s of wall time;
* 8a4c811: 157 CPU-minutes and 29 minutes 7 s;
* 6622cf7: 149 CPU-minutes and 28 minutes 0 s;
* 62aaeea: 167 CPU-minutes and 29 minutes 24 s.

===============  ============  =====  =======  =======  =======  =======  ========================================
bench            config        runs   7c18942  8a4c811  6622cf7  62aaeea  note
===============  ============  =====  =======  =======  =======  =======  ========================================
loop64           saat          3      4,057    3,352    3,228    3,653    transistor loop, front-end and model
model_acc        saat          240    2,774    2,456    2,375    2,541    20 seeds, 4 temperatures, 3 corners
int1_settle      saat_core     3      825      770      655      861      extracted core
int1_settle      saat          3      865      752      679      881      extracted core, second integrator's load
ctrl_flow        saat          1      686      730      737      678      stock flow, routing takes most of it
model_cal        saat          60     560      533      467      530      20 seeds, 3 corners
fe_slope         saat_fe       3      345      293      319      376      extracted front-end
fe_slope         saat          3      307      284      235      347      extracted front-end
fe_pss           saat          3      278      256      219      268      extracted front-end, two supplies
power            saat          1      118      101      84       120      analog deck and the controller's activity
fe_units         saat          20     77       88       83       70       mismatch seeds
ota1_ac          saat_ota      3      27       36       32       38       extracted OTA
ctrl_bench       saat          1      16       20       15       16       Verilator, 13 cases
ota1_ac          saat          3      22       18       18       23
sum1_leak        saat          40     12       13       11       11       mismatch seeds at tt and fast
cmp              saat          23     11       10       11       10       corners and mismatch seeds
ota2_ac          saat          3      6        5        6        6
model_res        saat          1      7        5        6        5
bias_start       saat          6      2        2        2        1        two temperatures at each corner
ctrl_reset       saat          1      0        0        0        0        Icarus, about a second
===============  ============  =====  =======  =======  =======  =======  ========================================

The benches sum to 183 CPU-minutes in the run of 7c18942, 162 in that of 8a4c811, 153 in that of
6622cf7 and 174 in that of 62aaeea. In each of the four runs that sum is 4 to 7 CPU-minutes more
than /usr/bin/time's figure for the whole process tree, and why is not known. The same code took 149
to 177 CPU-minutes in all, so the whole of .ci/run stays within about 180 but with little margin.
The figures of one bench move between runs of the same deck with the load that the other benches put
on the machine: by 26 % for loop64 (3,228 to 4,057 CPU-s) and by up to 43 % for the short ones
(power, 84 to 120 CPU-s).

What brought the run from 211 CPU-minutes (869d612) to within the budget of 180:

* ngspice's KLU solver in the transient decks on extracted cells (loop64, int1_settle, fe_slope and
  fe_pss). On the same decks it read the same figures as Sparse, x1 to seven digits at slow in
  int1_settle and the slope to ten at tt in fe_slope, in a sixth (loop64) to a third less time; at
  slow the slope moved from −0.5231 to −0.5214 % between the sign-off runs of c991f05 and feff68b.
  KLU stays out of decks with ``.noise``, which it breaks.
* int1_settle at one step limit (0.125 µs) instead of two; the failure note "First integrator
  settling read with too coarse a step" gives the step study.
* xtrtol for the decks with XSPICE devices, where ngspice otherwise cuts trtol to 1. loop64 takes
  2: at tt trtol 1 read mu_err −0.000580, 2 −0.000597 and 7 −0.000842, and at fast the sign-off runs
  read −0.000877 at 1 and −0.000977 at 2 (limit ±0.002). The model's front-end bench takes 7, at
  which its hold shifts moved by under 4 µV of about 2 mV and its run fell from 7.7 to 5.4 s.
* The stock flow on one thread: 734 CPU-seconds for the same routed result on its own, against 809
  and 877 with two threads in the sign-off runs.

Recorded runs
-------------

These runs are too long or too special for CI and are make targets. Each was run on 2026-12-22 on
the working tree of release 0.2, with saat_fe and saat_ota from their extracted layouts and the
other blocks as schematics, unless it says otherwise.

ΔVBE slope at 45 % clock duty (``make duty45``)
   ``signoff sim signoff/saat.toml fe_slope --corner tt --at duty=0.45`` read a slope error of
   −0.08 %, against −0.31 % at 50 % duty on the same extracted front-end. The S window falls once in
   each clock phase over the two measured cycles.

Switch leakage at the fast corner (``make leakage``)
   ``signoff sim signoff/saat.toml fe_leak --corner fast`` read at most 51 fA into an emitter node
   (an S unit), 35 fA into an L node and 47 fA into the shorted top plates, against a budget of
   200 fA. With sum1+ and sum1− at 0 V the net leakage into them is 0. With the nodes 1 mV apart it
   is −0.73 fA (release 0.1: −50 fA), and with both 20 mV above ground each node loses 11 fA.

Power-up at the slow corner (``make powerup``)
   ``signoff sim signoff/saat.toml powerup --corner slow`` (ss, 1.62 V, 0 °C) starts the whole
   modulator from its operating point, where both OTAs are railed, and runs the synchronised reset
   and the eight-cycle start-up wait. At the release of the integrators (4.70 ms) the output common
   mode of the first integrator sits 10.8 mV above vcm and that of the second 11.3 mV above, both
   outputs are balanced, and the first integrator's common mode moved by −2.2 mV over the last
   cycle of the wait. With two CMFB refreshes a cycle instead of five (release 0.1 moved −0.033 mV)
   the common mode is still settling at the release, by a factor of about 0.44 a cycle, which puts
   it within a microvolt ten cycles into the first normal conversion, which the controller does not
   report.

Summing nodes after 120-cycle conversions at fast (``make sum1-cm``)
   ``signoff sim signoff/saat.toml sum1_cm --corner fast`` runs the whole modulator, with the core
   extracted and the controller built for 120-cycle conversions, through the start-up wait, a
   normal conversion and a calibration conversion (248 cycles, about 80 minutes). A first run read
   the summing nodes just as the last transfer began: common mode 88.3 mV above ground after the
   normal conversion and 70.1 mV after the calibration, and a split between sum1+ and sum1− (−26 mV
   and −5 mV) that caught the transfer's first nanosecond. The bench now reads them at the end of the
   transfer half-period, and its second run read a common mode of 78.7 mV (normal) and 67.0 mV
   (calibration), with the nodes 0.003 and 0.008 mV apart (no mismatch in this run). sum1_leak holds
   the common mode at the first run's 88 mV, where the net leakage is 5.3 fA at 3σ; at +50 mV it
   read 5.6 fA.

Calibration residue with averaged readings (``make cal-drift``)
   ``model/cal_drift.py`` on the model_cal runs of the clean-clone CI run of 62aaeea (run on
   2026-12-23) read, at 3σ of 20 seeds, 0.90 °C at tt, 0.95 °C at slow and 0.78 °C at fast with
   eight readings averaged on each side, and 0.55, 0.62 and 0.49 °C with the best drift correction
   (on the run of bbcd024: 0.95, 0.98 and 0.85 °C, and 0.60, 0.64 and 0.53 °C). The failure note "Offset left
   after the start-up calibration" explains both. It takes about two minutes of one core.

Corner crossings (``make crossings``)
   ``signoff sim signoff/crossings/saat.toml fe_slope ota1_ac ota2_ac int1_settle bias_start cmp
   --corner C --samples 0`` ran each block's shortest bench at four corners that the specification's
   ranges allow beside tt, slow and fast, with the cells and benches of feff68b (2026-12-23), the first
   OTA at 110 nA and int1_settle at its 0.125 µs step. Every row held at every crossing.

   =================  ==========  =========  ==========  ===========
   row                slow_hv     fast_lv    slow_lowrc  fast_highrc
   =================  ==========  =========  ==========  ===========
   dvbe_slope (%)     −0.60       −0.12      −0.01       −0.59
   int1_settle (µV)   2.04        0.30       0.40        2.10
   ota1_gain (dB)     74.4        73.6       74.7        74.3
   ota1_pm_min (°)    77.8        77.0       75.8        78.8
   ota1_cm_pm (°)     90.5        89.8       90.5        90.5
   ota2_gain (dB)     71.1        73.2       71.5        72.5
   ota2_pm (°)        82.9        81.5       83.2        82.3
   ota2_cm_pm (°)     78.0        79.0       79.6        77.9
   bias_start         1.00        1.00       1.00        1.00
   cmp_resolve (µV)   100         100        100         100
   bus_balance (fF)   −0.015      −0.015     −0.015      −0.015
   =================  ==========  =========  ==========  ===========

   slow_hv is ss at 1.98 V and 0 °C, fast_lv ff at 1.62 V and 70 °C, slow_lowrc ss at 1.62 V and 0 °C
   with low resistors and capacitors, and fast_highrc ff at 1.98 V and 70 °C with high ones. bias_start
   ran at 0 and 70 °C at each of them. saat_fe and the core were simulated from their extracted
   layouts, the other blocks as schematics.

Checks run by hand
------------------

Comparator decisions at a tighter tolerance
   The model's comparator deck decided sub-millivolt inputs unreliably at a reltol of 1e-4, so the
   cmp decks of the sign-off run of 35ca181 at tt, slow and fast were run again with ngspice on
   2026-12-23, with reltol 1e-5 in place of the run's 1e-4 and nothing else changed. Each read
   resolve_uv = 100 µV, as at 1e-4, and a turning point of −0.005 mV (at 1e-4: −0.044, −0.005 and
   +0.005 mV at tt, slow and fast), so cmp_resolve does not depend on the tolerance. The comparator
   deck has not changed since that run.
