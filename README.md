# saat

saat is a temperature-sensor IP for a wearable patch SoC on SKY130. A capacitively-biased PNP
front-end produces VBE and a PTAT ΔVBE with no bias current source, and a second-order
switched-capacitor ΔΣ modulator balances 2ΔVBE against VBE, so the bitstream density is
μ = 2ΔVBE/VBE(t), about 0.28 at 0 °C and 0.47 at 70 °C. A SystemVerilog controller sequences the
switches, rotates the four front-end units through their roles and, in a later release, calibrates
the loop offset at power-up and returns °C after a one-point trim. It runs from 1.62 to 1.98 V and a
32.768 kHz clock.

```
        clk ──►┌──────────────────────── saat_ctrl (SystemVerilog) ──────────────────────────┐◄── rst_n, trim[7:0]
               │ sequencer · unit rotation · bs capture · (decimator, calibration, trim, °C)    │──► temp[15:0], ready, err
               └──┬──────────────────────┬───────────────┬───────────────┬───────────▲───────┘
 per-unit phases, tsh            rst1, cm_a/b     smp2, int2, rst2    cmpclk       │ bs
                  ▼                      ▼               ▼                 ▼           │
 ┌──────── saat_core ─────────────────────────────────┐ ┌──── saat_int2 ────┐ ┌───────┴───┐
 │ saat_fe ── sum1± ──► saat_int1 (saat_ota+saat_sc1) │─┤ saat_ota+saat_sc2 ├►│ saat_cmp  │
 │ 4 units (pnp_05v5, Cs 490 fF)      x1± ────────────┼►│ Cs2, Cint2, Cff   │ │ StrongARM │
 └────────────────────────────────────────────────────┘ └───────────────────┘ └───────────┘
              saat_bias (constant-gm, start-up) feeds both OTAs, vcm and the PNPs' off level VB
```

Each front-end unit is a 490 fF MIM capacitor whose top plate is the emitter of a diode-connected
`pnp_05v5`. The capacitor is precharged to VDD and discharged through the junction for one
half-period (S) or 32 (L), and the held voltages give VBE(t) and ΔVBE = (kT/q)·ln 32. The bottom
plates sample against ground and reach the first integrator's summing nodes, which sit near ground,
through one thick-oxide switch a node, so the summing-node leakage barely follows the nodes'
voltages. The loop is a CIFF cascade of two integrators with coefficients 0.5 and 0.5 and a
feed-forward capacitor, and a cycle takes 37 half-periods (564.6 µs). The front-end, the first OTA
and the integrator capacitors are drawn and assembled into `saat_core`, whose extracted netlist the
benches simulate. `doc/` explains the design, its review and the failures met on the way.

## Results

Every figure below comes from the transistor-level schematic (no layout is drawn yet), simulated
by `signoff` at the corners of the specification: tt (1.8 V, 35 °C), slow (ss, 1.62 V, 0 °C) and
fast (ff, 1.98 V, 70 °C).

The table is the `signoff run signoff/saat.toml` inside `.ci/run` on a clean clone of commit
aa1b713 (2026-12-21). Each figure is the worst over the three corners unless a corner is named, and
comes from the schematic (transistors, with estimated wire loads).

| row | limit | worst figure | where |
|---|---|---|---|
| ΔVBE slope against (k/q)·ln 32, 0 to 70 °C | ±3 % | −0.65 % | slow |
| first integrator settling in a half-period | 25 µV | 0.4 µV | fast |
| shift of μ from 1.62 to 1.98 V at 35 °C | ±0.25 °C | −0.022 °C | slow |
| OTA1 DC gain, full load | ≥ 65 dB | 72.0 dB | slow |
| OTA1 phase margin, differential / CMFB loop | ≥ 60° / ≥ 45° | 87.6° / 86.6° | fast |
| OTA2 DC gain, full load | ≥ 65 dB | 67.0 dB | slow |
| OTA2 phase margin, differential / CMFB loop | ≥ 60° / ≥ 45° | 76.6° / 69.8° | fast / tt |
| bias current after a 10 ms supply ramp, share of its operating value | 0.9 to 1.1 | 1.00 | every corner, 0 and 70 °C |
| power at 1.8 V, 35 °C, logic included | ≤ 4 µW | 2.32 µW (analog 2.14, controller 0.18) | tt |
| 64-cycle μ less the front-end's μ, typical | ±0.002 | −0.000024 | tt |
| 64-cycle μ less the front-end's μ, every corner | ±0.002 | −0.000067 | fast |

In the same run the whole modulator decoded μ = 0.36295 at tt (front-end 0.36297), 0.27967 at slow
(0.27971) and 0.48237 at fast (0.48243). The rows of the model, the calibration, the trim and the
controller's flow are not measured yet, since those parts are not built.

Rows that are not met yet, and parts that are not built yet, stand in `signoff/pending`, which
`make test` prints.

## Getting started

The project needs the machine's EDA tools: `signoff` (the sign-off command; only a last line of
`SIGNOFF PASS` is signed off), ngspice 45 with XSPICE, Verilator, Icarus Verilog and Yosys with
`read_slang`, Magic, netgen and KLayout, and the SKY130 PDK (`sky130A`) under `$PDK_ROOT`. The Python
packages (numpy, pytest and gdstk) are installed by `make` into `build/venv`.

```
make sim     # builds everything, then runs one whole-modulator conversion at typical and prints μ
make test    # builds everything, runs the unit tests and signoff run on every configuration
```

`make sim` takes about 25 minutes of one core for the conversion (the start-up wait and 64 normal
cycles of the whole modulator in transistors, with the drawn core extracted) and prints a progress
line every eight cycles. It ends with the decoded μ (`mu_loop`), the front-end's own μ at the same
supply and temperature (`mu_front`) and their difference (`mu_err`), and it succeeds when signoff
finds the row loop_typ met. The row model_agree, on the same run, waits for the model, so the target
reads loop_typ alone. `make test` takes about 40 minutes on 8 cores and ends with the list of open
items.

Runs that are too long for CI are make targets whose results are recorded in the note "CPU time and
recorded runs" in `doc/`: `make duty45` (ΔVBE slope at 45 % clock duty), `make leakage` (switch
leakage at the fast corner), `make powerup` (power-up at the slow corner), `make sum1-cm` (the
summing nodes after 120-cycle conversions at fast) and `make crossings` (each block's shortest bench
at the crossings of the supply, temperature and process ranges).

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and the connection-only levels |
| `layout/` | one gdstk script per drawn cell, the core's assembly, the shared device module and the plot script |
| `benches/` | ngspice testbenches |
| `rtl/` | the controller and its build scripts (d_cosim library, kit-cell netlist) |
| `saat/` | measurements and bench scripts in Python |
| `sizing/` | gm/ID tables swept by ngspice and the sizing scripts |
| `signoff/` | the sign-off configurations, the locked limits, the open items and the crossing corners |
| `tests/` | unit tests, the controller's testbench and the planted faults |
| `doc/` | design notes, the design review, failures, CPU times, layout plots |
