int1_settle read the extracted core's tail at half its size
===========================================================

int1_settle compares x1 one half-period after each transfer with its value two half-periods
later, in two runs whose step limits were 2 µs and 1 µs. On the extracted saat_core at the slow
corner they read 8.9 µV and 16.4 µV, so halving the step moved the figure by 7.4 µV, where the
schematic had moved it by less than 1 µV. A copy of the same deck at reltol 1e-6 read 11.1 µV
and 16.5 µV, so the tolerance was not the cause. With step limits of 0.5 µs and 0.25 µs it read
19.4 µV and 20.3 µV. The calibration step's tail decays with a time constant of a little over
1 µs at slow, and with a 2 µs limit the solver's steps were too long to follow it.

The bench now runs at 0.5 µs and 0.25 µs, and settle_uv is the first of them. The runs
(`signoff sim signoff/saat_core.toml int1_settle --corner slow`, extracted and with
`--schematic`) gave:

=========================================  ==========  ===========  =========
netlist at slow                            0.5 µs      0.25 µs      change
=========================================  ==========  ===========  =========
schematic                                  1.41 µV     4.18 µV      2.77 µV
extracted core                             19.37 µV    20.28 µV     0.91 µV
=========================================  ==========  ===========  =========

The wiring is what slows the extracted core. Copies of the slow deck at 0.5 µs, each with one
group of extracted capacitors removed, read 6.6 µV without the front-end's own capacitors,
9.4 µV without those on sum1p, sum1n, x1p and x1n (Cint1's plates kept), and 17.2 µV without
the OTA's own.
