Design review
=============

The plan was reviewed twice before any circuit was simulated: a first round that hunted ordinary
operation, limits and budgets, and a second reading that worked concrete cases through the loop and its
controller. Each later change of the architecture, and release 0.1 as built, got the same kind of
review. The tables below keep every finding that held, with what was done about it and the test or
run that now shows it. "Not yet" means the part that would show it is not built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With roles fixed to units, calibration sees only half of the B-pair mismatch, leaving 0.5 to 0.76 °C (3σ)
       against the 0.2 °C allowed for the residual offset.
     - serious
     - Four identical units rotate through the four roles every cycle in both modes.
     - Not yet. The sequencer's Icarus testbench checks equal role shares over a conversion, but the
       model runs that would show the residual (model_cal, model_acc) are not built.
   * - 2
     - An offset appears as os/VBE(t), and VBE(t) falls from 0.61 V at 0 °C to 0.45 V at 70 °C, so a stored
       offset is right only at the calibration temperature (2.3 to 2.8 °C left).
     - serious
     - Rescale the stored offset by VBE(t) at calibration over VBE(t) now.
     - Not yet. The offset store and rescaling belong to the unfinished part of the controller.
   * - 3
     - With the S window on one clock phase, a 45/55 duty gives a −3.5 % ΔVBE slope error.
     - serious
     - 37 half-periods a cycle, so the S window alternates between the high and the low phase.
     - fe_slope at 45 % duty (``make duty45``): −0.29 %, recorded in CPU time and recorded runs.
   * - 4
     - Precharging the emitter with the base near VBE forward-biases every PNP.
     - serious
     - Base at VDD during precharge, at ground in the window, at VB after it, and the top plates shorted
       at the transfer.
     - fe_slope prints the largest forward emitter-base voltage of any unit outside its window
       (off_veb_max_mv).
   * - 5
     - Thin-oxide switch leakage swamps the L window and sum1± at the fast corner.
     - serious
     - Low-leakage switches on every emitter node and on sum1±.
     - fe_leak at the fast corner (``make leakage``): at most 51 fA into an emitter node, recorded in CPU time and recorded runs. loop_corners and dvbe_slope at fast.
   * - 6
     - Calibration first means 182 calibration cycles before any normal one, so the whole-loop bench never
       reaches normal mode.
     - serious
     - After reset: start-up wait, one normal conversion, then calibration.
     - loop64 decodes 64 normal cycles after the start-up wait.
   * - 7
     - Calibration on the first cycle after reset, where an error weighs most, before the CMFB has settled.
     - serious
     - rst_n is synchronised and the integrators stay in reset for a start-up wait.
     - The power-up deck at the slow corner, 0 °C (``make powerup``), recorded in CPU time and recorded
       runs. The calibration retry and err are not yet built.
   * - 8
     - CI time does not close.
     - serious
     - CPU ledger, split power deck, loop64 sized from a measured count.
     - CPU time of every bench at every corner, recorded in CPU time and recorded runs.
   * - 9
     - One-pole settling budget with too small a step.
     - serious
     - GBW of at least 330 kHz at slow, and at least 60° of phase margin in the integrate and the hold
       state alike; settling checked on the real steps. Release 0.1 reached only 56 to 62° in hold,
       which the fourth table takes up.
     - int1_settle runs normal and calibration steps at reltol 1e-5 and again at half the time step;
       ota1_pm_min holds the smaller of the two margins to 60°.
   * - 10
     - The controller's power was half its flops' clock energy.
     - moderate
     - Budget 0.45 µW for the controller.
     - Not yet in full. The power bench includes the synthesised sequencer only.
   * - 11
     - The trim word must be signed, and the corner mean was missing from the budget.
     - moderate
     - Trim in two's complement, and a budget line for the corner mean.
     - Not yet. The trim path is not built.
   * - 12
     - Sensitivities were the raw PTAT slope.
     - minor
     - Restated as 0.71 mV of ΔVBE or 3.9 mV of VBE(t) per °C.
     - Not yet. It matters first to the model's budget.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Decoding 64 cycles with steps measured in the same run cancels the bitstream, so a loop whose second
       integrator never integrates still decodes to the right μ.
     - serious
     - loop64 decodes the bits with the CoI weights and adds the second integrator's final state, scaled by
       the capacitor ratios and by VBE(t) from a separate front-end run.
     - loop64, and the decoder's unit tests.
   * - 2
     - In calibration bs can lock to the clock phase, so a duty error is stored as a false offset.
     - serious
     - In calibration the S window moves one half-period earlier where needed, so that the windows of
       bs = 0 cycles alternate clock phase, and those of bs = 1 cycles too.
     - The sequencer's Icarus testbench. model_cal at 45 and 55 % duty is not yet built.
   * - 3
     - The rotation can lock to the bit pattern, so unit mismatch enters the stored offset.
     - serious
     - In calibration, one rotation pointer for bs = 0 cycles and one for bs = 1 cycles. In normal mode,
       the four rotations are visited in pseudo-random order within each four cycles.
     - The sequencer's Icarus testbench. model_cal with unit mismatch is not yet built.
   * - 4
     - loop64 predicted μ from its own unit voltages, which carry the same vcm disturbance as the loop.
     - serious
     - loop64 compares its decoded μ with a front-end run at the same supply and temperature, and the
       front-end benches take vcm and VB's current from the transistor-level bias.
     - loop64, fe_slope, fe_pss.

Review of ground-referenced sampling
------------------------------------

Moving the Cs bottom plates and the first integrator's input to ground changed the architecture, so
the change was reviewed the same way, by a reader who had only the requirements, the plan and the
design note. The reader worked the cases with hand calculations and short ngspice runs of the kit's
models, mismatch included (fixed seeds), and found three faults.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At fast, a window start pulls the unit's bottom plate to −0.48 V for about 1 ns, which turns on its
       two off transfer switches, and they draw 0.52 fC from each summing node. With mismatch the
       difference between tp and tn spreads by 1.07 fC, and a Z unit has no such event, so the error
       depends on bs: 3σ is 4.2·10⁻³ in μ, about 1.5 °C at fast.
     - serious
     - Stacked transfer switches whose middle node is grounded while they are off, so the dip draws from
       ground.
     - Fixed. The middle of each stacked transfer switch is grounded while bcm is high. The reviewer's
       decks then read +0.00002 fC per window start at fast (3σ in μ 5·10⁻⁷ over 6 seeds). Recorded in
       the failure note "Summing-node charge at window starts and transfers".
   * - 2
     - The summing nodes' common mode is not regulated between resets and settles at +9 to +12 mV at
       fast and +24 to +27 mV at slow, because the top-plate short closes after the transfer switches.
       At fast the eight transfer switches then leak about 0.84 pA a node, and with mismatch the net
       leakage has σ = 1.16 pA against the 0.1 pA budget.
     - serious
     - Close the top-plate short before the bottom plates join the summing nodes, so that the transfer
       causes no common-mode step.
     - Partly fixed in release 0.1. A dummy device on the short's centre gives the channel charge back,
       and the 40-cycle runs end at −2.5 mV (fast) and +2.9 mV (slow), which is only about two thirds of
       where the common mode settles (its time constant is about 40 cycles). Closing the short first does
       not help, as the failure note explains. The leakage itself is fixed in release 0.2 (fourth table).
   * - 3
     - The first OTA's input offset has σ = 3.3 mV with the kit's mismatch, and 9 mV between the summing
       nodes makes the transfer switches leak 0.48 pA net at fast, 70 °C. The calibration cancels this
       only at its own temperature.
     - moderate
     - Store the offset (auto-zero, or the chopping of the first OTA that a later release may add), or
       make the switch leakage independent of the input voltage.
     - Release 0.2 makes the summing-node leakage nearly independent of the node voltages (fourth table),
       and the row sum1_leak applies each seed's own offset.

The cases that held: the first OTA's input pair keeps 0.25 V or more at ff, 1.62 V, 70 °C, and its
sinks 0.23 V; summing-node excursions at a transfer (−155 mV at slow) forward-bias no junction
measurably; the charge injection of the reset and transfer switches is common-mode; the mean of the
shorted top plates stays 130 mV or more below VB.

Review of release 0.1 as built
------------------------------

A reader who had the specification and the project as it landed, with the logs of a clean-clone CI
run, hunted faults that corners, crossings, mismatch, extraction and the model would expose.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The stacked transfer switches leak about 41 fA per mV of summing-node voltage at fast. The
       summing nodes' common mode differs by about 3 mV between calibration and normal conversions,
       and the first OTA's offset (σ 3.3 mV) splits them, so with the kit's mismatch 0.3 to 0.4 °C
       (3σ) is left that the calibration cannot remove.
     - serious
     - Each summing node now sees a single thick-oxide switch (w = 0.42, l = 8, 0.7 fA per mV at fast)
       from a transfer bus that collects the four units' bottom-plate switches and is grounded outside
       the transfer, and the integrator's reset switches are thick oxide with l = 8 too.
     - The row sum1_leak (20 seeds at fast, with each seed's own OTA offset) and the recorded run
       ``make sum1-cm`` (120-cycle normal and calibration conversions at fast).
   * - 2
     - The first OTA's phase margin in hold is 56.2° at fast, and nothing judges it.
     - moderate
     - The OTA was resized so that the smaller of the hold and integrate margins holds 60°.
     - The rows ota1_pm_min (saat.toml) and ota_pm_min (saat_ota.toml, extracted).
   * - 3
     - With the typical μ(T) as the map, an additive or an absolute-temperature trim leaves ±0.59 or
       ±0.37 °C at the corners.
     - moderate
     - Trim as an additive term on 2/μ before the map to °C, which leaves ±0.12 °C.
     - Not built yet: the controller's trim and model_acc come with the model.
   * - 4
     - Capacitor plates are the wrong way round: the CMFB capacitors' comments disagree with the
       netlist, and Cint1, Cint2, Cff and Cs2 have their bottom plates on summing nodes.
     - moderate
     - Every bottom plate is on the driven side (the OTA outputs, x1, vcm), and the comments say so.
     - LVS of the drawn cells, which compares plates; ota1_ac and int1_settle on the extracted layout.
   * - 5
     - Four claims that the netlists do not bear out: no common-mode charge at a transfer, a 65°
       margin, a fixture with single transfer switches, and a 40-cycle common-mode figure taken as final.
     - minor
     - Each corrected: the design note gives the common-mode charge, the first table the margin that
       holds, ota1_ac's fixture the real switches, and the third table the figure's share of its final value.
     - Reading; ota1_ac.
   * - 6
     - CI would not fit once the core is extracted and the model runs per seed: loop64 took 31
       CPU-minutes a corner against 20 planned.
     - moderate
     - One kit buffer per distinct control net (smaller buffers), two CMFB refreshes a cycle instead
       of five, configurations side by side.
     - CPU time of every bench from the final CI run, in CPU time and recorded runs.

Review of the revised plan
--------------------------

The revision changed the trim, the calibration's offset rescaling, the drawn partition and the CPU
budget, so one more reader, given the specification and the revised plan, hunted faults in the changes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The CPU budget for the model was spent before it began: about 300 CPU-minutes in all, 150 minutes
       on two cores.
     - serious
     - This release lands within 120 CPU-minutes (loop64 within 25 a corner on the extracted core), and
       the model adds at most 60, with short transistor benches per seed.
     - CPU time of every bench from the final CI run; the mismatch benches each take a few seconds.
   * - 2
     - Rescaling the stored offset by T/μ is 1.2 % wrong between 0 and 70 °C, because ΔVBE sits about
       5 mV above (kT/q)·ln 32.
     - serious
     - VBE(t) = 2ΔVBE/μ with ΔVBE ∝ (T + T0) from the linearisation's fit, both from corrected readings.
     - Not built yet: model_cal across the range.
   * - 3
     - "bs toggling sets err" cannot be met, since alternating bs gives μ_cal = 0.4972.
     - serious
     - err for bs stuck at 0 or 1 only; toggling gives a defined reading.
     - Not built yet: ctrl_bench.
   * - 4
     - The abutted core was never checked: each cell alone can be clean while a cell placed 0.1 µm off
       opens sum1p, and coupling across the seams is in no netlist.
     - serious
     - saat_core is drawn as the three cells placed by reference, with its own analog configuration, and
       int1_settle and loop64 simulate the extracted core.
     - saat_core's DRC, LVS and int1_settle; the planted layout fault; loop64.
   * - 5
     - The example model fault (a unit capacitor a size off) moves no figure, because the rotation
       cancels it.
     - moderate
     - A slip that changes an offset or leakage handed to the model instead.
     - Not built yet: the model fault comes with the model.
   * - 6
     - An offset row set to the calibration window catches nothing that matters, since the summing-node
       leakage broke at about 2 mV of node difference.
     - moderate
     - The OTA offset's limit is what the leakage budget and the calibration allow, whichever binds;
       after the leakage repair the calibration window binds.
     - The rows ota1_offset and sum1_leak, derived in the design note (Mismatch).
