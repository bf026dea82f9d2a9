CPU time and recorded runs
==========================

CPU time of the benches
-----------------------

Each ngspice run uses one thread, so its wall time is its CPU time. The table gives the wall time of
every run in the ``signoff run`` inside ``.ci/run`` on a clean clone of commit aa1b713 (2026-12-21),
with all runs sharing 8 cores. loop64 and power run two decks side by side, and the CPU time that
they print (cpu_s) is given in brackets. The whole spec check took 1,950 s (33 minutes), and the
build before it about two minutes.

=============  ==============  ==============  ==============  ====================================
bench          tt (s)          slow (s)        fast (s)        note
=============  ==============  ==============  ==============  ====================================
fe_slope       28              28              33              0 and 70 °C in one run
fe_pss         30              30              40              four supply and temperature points
ota1_ac        1               5               3
ota2_ac        1               1               2
int1_settle    135             127             136             two transients at reltol 1e-5
bias_start     1               1               1               per temperature, 0 and 70 °C
power          515 (596)       not run         not run         analog and controller decks
loop64         1,859 (1,862)   1,817 (1,823)   1,915 (1,921)   loop deck and front-end deck
=============  ==============  ==============  ==============  ====================================

loop64 dominates. It simulates 72 cycles (40.8 ms) of about 680 devices, of which 216 are the kit
buffers that drive the controller's outputs, and takes about 4,000 time points per cycle at about
7 ms each. A scratch profile of one cycle spent two thirds of its time loading device equations.
The planted fault reruns ota1_ac only, in 5 s.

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
   normal conversion and a calibration conversion (248 cycles, about 80 minutes). It read the
   summing nodes' common mode at the end of each: 88.3 mV above ground after the normal conversion
   and 70.1 mV after the calibration. That run read the nodes just as the last transfer began, so
   its split between sum1+ and sum1− (−26 mV and −5 mV) caught the transfer's first nanosecond and
   is not used. The bench now reads them at the end of the transfer half-period.
   sum1_leak holds the common mode at the normal conversion's 88 mV.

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
