# saat

saat is a temperature-sensor IP for a wearable patch SoC on SKY130. A capacitively-biased PNP
front-end produces VBE and a PTAT ΔVBE with no bias current source, and a second-order
switched-capacitor ΔΣ modulator balances 2ΔVBE against VBE, so the bitstream density is
μ = 2ΔVBE/VBE(t), about 0.28 at 0 °C and 0.47 at 70 °C. A SystemVerilog controller sequences the
switches, rotates the four front-end units through their roles, decimates each conversion,
calibrates the loop offset at power-up and returns °C after a one-point trim. `doc/datasheet.rst`
describes the IP as a chip team uses it. It runs from 1.62 to 1.98 V and a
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

Every figure below comes from `signoff run` on each configuration in `signoff/`, inside `.ci/run` on
a clean clone of commit 8a4c811 (2026-12-23), which took 29 minutes and 157 CPU-minutes on 8 cores, at the corners of the specification: tt (1.8 V,
35 °C), slow (ss, 1.62 V, 0 °C, high R and C) and fast (ff, 1.98 V, 70 °C, low R and C). Each is the
worst over the three corners unless a corner is named. "Extracted" means that the drawn cells in the
bench (saat_fe, saat_ota, saat_sc1 and the assembled saat_core) were simulated from their extracted
layouts and the rest (bias, second integrator's capacitors, comparator) from their schematics.

| row | limit | worst figure | where | from | configuration |
|---|---|---|---|---|---|
| ΔVBE slope against (k/q)·ln 32, 0 to 70 °C | ±3 % | −0.52 % | slow | extracted | saat |
| ΔVBE slope, the front-end alone | ±3 % | −0.50 % | slow | extracted | saat_fe |
| first integrator settling in a half-period | 25 µV | 12.7 µV | slow | extracted | saat |
| first integrator settling, the core alone | 25 µV | 9.8 µV | slow | extracted | saat_core |
| transfer buses' extracted capacitance, sum1p less sum1n | ±1 fF | −0.015 fF | tt | extracted | saat |
| shift of μ from 1.62 to 1.98 V at 35 °C | ±0.25 °C | 0.012 °C | tt | extracted | saat |
| OTA1 DC gain, full load | ≥ 65 dB | 73.8 dB | slow | extracted | saat |
| OTA1 phase margin, integrate / smaller of integrate and hold | ≥ 60° | 96.9° / 76.5° | fast | extracted | saat |
| OTA1 CMFB loop phase margin | ≥ 45° | 89.9° | fast | extracted | saat |
| OTA gain / phase margin / smaller margin, the OTA alone in the first integrator | ≥ 65 dB / ≥ 60° / ≥ 60° | 73.8 dB / 97.5° / 73.2° | slow / fast / fast | extracted | saat_ota |
| OTA2 DC gain, full load | ≥ 65 dB | 70.4 dB | slow | extracted | saat |
| OTA2 phase margin, differential / CMFB loop | ≥ 60° / ≥ 45° | 81.2° / 78.4° | fast / slow | extracted | saat |
| bias current after a 10 ms supply ramp, share of its operating value | 0.9 to 1.1 | 1.00 | every corner, 0 and 70 °C | schematic | saat |
| power at 1.8 V, 35 °C, logic included (controller from the kit's Liberty) | ≤ 4 µW | 2.39 µW | tt | extracted | saat |
| 64-cycle μ less the front-end's μ, typical | ±0.002 | −0.00060 | tt | extracted | saat |
| 64-cycle μ less the front-end's μ, every corner | ±0.002 | −0.00098 | fast | extracted | saat |
| first OTA offset, 3σ of 20 seeds | ±55 mV | −12.3 mV | tt | extracted | saat |
| net summing-node leakage, 3σ of 20 seeds | ±100 fA | 5.3 fA | fast | extracted | saat |
| unit VBE(t), ΔVBE and Cs less the mean of four, 3σ of 20 seeds | ±2.6 mV, ±2.6 mV, ±0.44 % | −1.23 mV, −0.24 mV, −0.081 % | tt | extracted | saat |
| comparator offset, 3σ of 20 seeds | ±100 mV | 26.6 mV | tt | schematic | saat |
| smallest comparator input resolved | ≤ 1 mV | 100 µV | every corner | schematic | saat |
| 64-cycle μ, model less transistors | ±0.001 | 0.00060 | tt | model, extracted | saat |
| offset left after the start-up calibration, 3σ of 20 seeds | ±0.2 °C | −1.10 °C (missed) | fast | model | saat |
| error after a trim at 35 °C, 0 to 70 °C, 3σ of 20 seeds | ±1.5 °C (stretch ±1.0 °C) | 1.02 °C | slow, 0 °C | model | saat |
| resolution of a 100 ms conversion (stretch, noise an estimate) | ≤ 50 mK | 29.6 mK | tt | model | saat |
| controller bench failures / unknown bits after reset | 0 / 0 | 0 / 0 | | logic | saat |
| controller setup / hold slack, slow and fast, 5 % derate, routed | ≥ 0 | 999.96 ns / 0.155 ns | fast (hold) | stock flow | saat |
| controller routing violations | 0 | 0 | | stock flow | saat |

The drawn cells are clean in DRC (KLayout and Magic) and LVS, and their own configurations end in
SIGNOFF PASS. The planted faults (a crossed OTA input pair, the core's cells drawn 0.1 µm apart, an
off-by-one in the controller's CoI weight and a low-Vt switch onto a summing node) are caught.
saat.toml ends in SIGNOFF OPEN on one row, listed in `signoff/pending` with its cause. The first
OTA's offset drifts with temperature more than one start-up calibration can follow, and three
attempts recorded in the failure note "Offset left after the start-up calibration" leave 0.5 °C or
more. The stretch limit of ±1.0 °C after trim is missed by 0.02 °C at slow and 0 °C. The
controller's share of the power comes from the kit's Liberty with gate-level activity rather than
from transistors. The CI run takes 167 CPU-minutes against a budget of 180 (see "CPU time and
recorded runs").

## Getting started

The project needs the machine's EDA tools: `signoff` (the sign-off command; only a last line of
`SIGNOFF PASS` is signed off), ngspice 45 with XSPICE, Verilator, Icarus Verilog, Yosys with
`read_slang`, OpenROAD with OpenSTA and the OpenROAD flow scripts in `$FLOW_HOME`, Magic, netgen and
KLayout, and the SKY130 PDK (`sky130A`) under `$PDK_ROOT`. The Python
packages (numpy, pytest, gdstk and matplotlib) are installed by `make` into `build/venv`.

```
make sim     # builds everything, then runs one whole-modulator conversion at typical and prints μ
make test    # builds everything, runs the unit tests and signoff run on every configuration
```

`make sim` takes about 20 minutes of one core for the conversion (the start-up wait and 64 normal
cycles of the whole modulator in transistors, with the drawn core extracted) and prints a progress
line every eight cycles. It ends with the decoded μ (`mu_loop`), the front-end's own μ at the same
supply and temperature (`mu_front`) and their difference (`mu_err`), and it succeeds when signoff
finds the row loop_typ met; the same run prints the model's μ for the row model_agree. `make test` takes about 30 minutes on 8 cores and ends with the list of open
items.

Runs that are too long for CI are make targets whose results are recorded in the note "CPU time and
recorded runs" in `doc/`: `make duty45` (ΔVBE slope at 45 % clock duty), `make leakage` (switch
leakage at the fast corner), `make powerup` (power-up at the slow corner), `make sum1-cm` (the
summing nodes after 120-cycle conversions at fast), `make cal-drift` (the calibration residue of a
sign-off run's model_cal seeds with averaged readings and with a drift correction) and `make
crossings` (each block's shortest bench at the crossings of the supply, temperature and process
ranges).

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
| `model/` | the real-number model of the front-end and loop, its tester script bench and the linearisation fit |
| `flow/` | the controller's configuration and constraints for the stock OpenROAD flow |
| `tests/` | unit tests, the controller's testbenches and the planted faults |
| `doc/` | the datasheet and its plot script, design notes, the design review, failures, CPU times, plots |
