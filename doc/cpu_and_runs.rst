CPU time and recorded runs
==========================

CPU time of the benches
-----------------------

The table gives each run of the ``signoff run`` inside ``.ci/run`` on a clean clone of commit
085b175 (2026-12-22), with the four configurations side by side on 8 cores and a recorded run of
sum1_cm on one more core. For loop64 and power it is the CPU time that they print (cpu_s, their
two decks together). For the decks it is the wall time of the run, which is longer than its CPU time
while the cores are shared, so the column totals are upper bounds. The whole of ``.ci/run`` took
31 minutes 52 s of wall time and 141 CPU-minutes (user and system time of its process tree, from
``/usr/bin/time``), the build and unit tests about 7 minutes of it.

This misses the plan's budget for the release, 120 CPU-minutes, and loop64 takes 25.5 to 25.7
CPU-minutes a corner against 25. In runs outside CI on the same circuit, with fewer runs beside it,
loop64 took 24.0 to 26.0 CPU-minutes a corner. int1_settle runs twice a corner, in saat.toml and in
saat_core.toml, at the halved step limits that the extracted core needs.

=============  ===========  ==========  ==========  ================  ==========================
configuration  bench        tt (s)      slow (s)    fast (s)          note
=============  ===========  ==========  ==========  ================  ==========================
saat           loop64       1,532       1,544       1,538             cpu_s, loop and front-end
saat           power        841         not run     not run           cpu_s, analog and controller
saat           int1_settle  531         502         522               two transients
saat           fe_slope     149         179         109               0 and 70 °C in one run
saat           fe_pss       105         119         108
saat           cmp          11          11          9                 211 s for 20 seeds at tt
saat           fe_units     not run     not run     not run           130 s for 20 seeds at tt
saat           sum1_leak    not run     not run     not run           35 s (tt), 25 s (fast), 20 seeds
saat           ota1_ac      4           10          6
saat           ota2_ac      3           8           5
saat           bias_start   1           1           1                 per temperature
saat_core      int1_settle  500         516         503               with DRC, LVS, pex: 31 s
saat_fe        fe_slope     168         181         153               with DRC, LVS, pex: 24 s
saat_ota       ota1_ac      12          19          8                 with DRC, LVS, pex: 17 s
=============  ===========  ==========  ==========  ================  ==========================

The planted faults reran ota1_ac at three corners (10 s) and LVS of the core (3 s).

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

Corner crossings (``make crossings``)
   ``signoff sim signoff/crossings/saat.toml fe_slope ota1_ac ota2_ac int1_settle bias_start cmp
   --corner C --samples 0`` ran each block's shortest bench at four corners that the specification's
   ranges allow beside tt, slow and fast. Every row held at every crossing. Two of the int1_settle
   runs used the bench's earlier step limits (2 and 1 µs) and were run again at 0.5 and 0.25 µs; the
   table gives the rerun.

   =================  ==========  =========  ==========  ===========
   row                slow_hv     fast_lv    slow_lowrc  fast_highrc
   =================  ==========  =========  ==========  ===========
   dvbe_slope (%)     −0.60       −0.12      −0.02       −0.59
   int1_settle (µV)   4.76        0.70       0.95        4.3
   ota1_gain (dB)     74.1        73.4       74.4        74.0
   ota1_pm_min (°)    78.8        77.7       76.7        79.8
   ota1_cm_pm (°)     90.7        90.0       90.6        90.7
   ota2_gain (dB)     71.1        73.2       71.5        72.5
   ota2_pm (°)        82.9        81.5       83.2        82.3
   ota2_cm_pm (°)     78.0        79.0       79.6        77.9
   bias_start         1.00        1.00       1.00        1.00
   cmp_resolve (µV)   100         100        100         100
   =================  ==========  =========  ==========  ===========

   slow_hv is ss at 1.98 V and 0 °C, fast_lv ff at 1.62 V and 70 °C, slow_lowrc ss at 1.62 V and 0 °C
   with low resistors and capacitors, and fast_highrc ff at 1.98 V and 70 °C with high ones. bias_start
   ran at 0 and 70 °C at each of them. saat_fe and the core were simulated from their extracted
   layouts, the other blocks as schematics.
