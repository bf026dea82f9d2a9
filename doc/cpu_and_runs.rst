CPU time and recorded runs
==========================

CPU time of the benches
-----------------------

The table gives the CPU seconds that the command benches printed (cpu_s, their own ngspice, model,
logic and flow runs together) in the ``signoff run`` inside ``.ci/run`` on a clean clone of commit
869d612 (2026-12-23), with the four configurations side by side on 8 cores (``make cputime`` sums
them). The whole of ``.ci/run`` took 33 minutes 43 s of wall time and 211 CPU-minutes (user and
system time of its process tree, from ``/usr/bin/time``). The command benches printed 144
CPU-minutes of it. The rest went to the decks, of which int1_settle on the extracted core took about
58 minutes of analysis time over its six runs (three in saat.toml and three in saat_core.toml), and
to the build and the unit tests. The run of 8467238 is set beside it.

===========  =====  ============  ============  ==================================================
bench        runs   CPU-seconds   8467238       note
===========  =====  ============  ============  ==================================================
loop64       3      4,880         5,295         tt, slow, fast; transistor loop, front-end and model
model_acc    240    2,361         7,145         20 seeds, 4 temperatures, 3 corners; 10 s a run
model_cal    60     588           1,294         20 seeds, 3 corners; 10 s a run
ctrl_flow    1      741           642           stock flow, routing takes most of it
power        1      79            98            analog deck at tt and the controller's activity run
model_res    1      5             8             tt
ctrl_bench   1      not printed   not printed   Verilator, 13 cases, a few seconds
ctrl_reset   1      not printed   not printed   Icarus, about a second
===========  =====  ============  ============  ==================================================

The model runs fell from 30 to 10 CPU-seconds. Each measures its parameters in three ngspice
sessions, and ngspice in HSPICE mode solves every point of a DC sweep from scratch, so starting
guesses on a few nodes, a coarser sweep away from the window levels, one operating point for the
offset and the AC run, and the emptied level at the first temperature only took most of the time
away. The sessions now run one after another and niced, since three of them side by side in every
model run kept loop64 from its core until it ran out of its 40 minutes on a clean clone of 1aff331.
Under the load of the other benches a loop64 run still takes 27 to 33 CPU-minutes instead of 26 on a
quiet machine, so its time-out is now 60 minutes.

This still misses the budget of 180 CPU-minutes by about 31, although the wall time is within the 40
minutes. The clean-clone runs of the commits before it took 214 CPU-minutes (bbcd024, int1_settle
at its former 0.5 µs step and the model runs side by side with loop64) and 197 (fb4cac6, the step
unchanged). loop64 is the largest share, then int1_settle and the model runs.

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
   ``model/cal_drift.py`` on the model_cal runs of the clean-clone CI run of bbcd024 read, at 3σ of
   20 seeds, 0.95 °C at tt, 0.98 °C at slow and 0.85 °C at fast with eight readings averaged on each
   side, and 0.60, 0.64 and 0.53 °C with the best drift correction. The failure note "Offset left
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
