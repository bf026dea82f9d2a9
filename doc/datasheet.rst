saat temperature sensor
=======================

saat is a temperature-sensor IP on SKY130 for a wearable patch SoC. It reads the die temperature
from 0 to 70 °C as a 16-bit word in steps of 1/256 °C, with a new reading every 99.9 ms, and runs
from one 1.62 to 1.98 V supply and a 32.768 kHz clock. A capacitively-biased PNP front-end produces
VBE(t) and a PTAT ΔVBE with no bias current source, and a second-order switched-capacitor ΔΣ
modulator balances 2ΔVBE against VBE(t), so its bitstream density is μ = 2ΔVBE/VBE(t), from
about 0.28 at 0 °C to 0.48 at 70 °C. The controller decimates the bitstream, cancels the loop's own
offset with a calibration after every reset and maps μ to °C after a one-point trim, which the
tester finds at 35 °C.

The IP has two parts that are wired together net by net: ``saat_analog``, the analog blocks as
SPICE subcircuits, and ``saat_ctrl``, the controller in SystemVerilog, hardened in
``sky130_fd_sc_hd``. The front-end and the first integrator are drawn and assembled into
``saat_core`` (see Layout).

.. generated run

Every table and figure below comes from one run of ``signoff run signoff/saat.toml`` on commit
8a4c811 (2026-12-23), unless it says otherwise.

.. end generated run

Pins
----

The SoC sees these pins.

.. list-table::
   :header-rows: 1
   :widths: 12 10 40 38

   * - Pin
     - Direction
     - Function
     - Timing
   * - vdd, vss
     - supply
     - Supply and ground of the analog blocks and the controller.
     - 1.62 to 1.98 V.
   * - clk
     - input
     - 32.768 kHz clock. Both edges are used, and a conversion cycle is 37 half-periods.
     - Duty cycle 45 to 55 %.
   * - rst_n
     - input
     - Reset, active low. Hold it low until vdd is in range and clk runs.
     - Asserted asynchronously. The controller leaves reset on the second rising clk edge after
       rst_n rises.
   * - trim[7:0]
     - input
     - Trim word, two's complement, one LSB is 2⁻¹⁰ on 2/μ (see Trim).
     - Static. It is read once for every reading, after the conversion.
   * - temp[15:0]
     - output
     - Temperature in °C, two's complement in steps of 1/256 °C, saturated. 25.5 °C reads 0x1980.
     - Changes on one rising clk edge a few cycles after each conversion ends, and holds until the
       next. It is 0 until the first reading.
   * - ready
     - output
     - The first reading corrected by the calibration is in temp.
     - Low from reset, rises with the first reading and stays high until the next reset.
   * - err
     - output
     - Three calibrations in a row failed, and no reading will follow.
     - Set at the end of the third failed calibration and held until reset.

The nets between the two parts are listed below for integration and debug. A cycle runs from h0 to
h36, and since 37 half-periods are an odd number, h0 begins on a rising and a falling clk edge in
turn. Every phase is registered and changes on the clk edge that begins its half-period. S, L and Z
are a front-end unit's roles in the cycle: a window of one half-period, a window of 32, or emptied.

.. list-table::
   :header-rows: 1
   :widths: 14 12 34 40

   * - Net
     - Direction
     - Asserted in
     - Function
   * - pre[3:0]
     - to analog
     - h0 for L units, h31 for S units
     - Precharge the unit's Cs to vdd.
   * - bhi[3:0]
     - to analog
     - h36 for the coming cycle's L units, h0 for L units, h30 and h31 for S units
     - Base (n-well) of the unit's PNP to vdd.
   * - blo[3:0]
     - to analog
     - h1 to h32 for L units, h32 for S units
     - Base to ground, the discharge window. With neither bhi nor blo the base is at VB.
   * - emp[3:0]
     - to analog
     - h31 for a Z unit
     - Empty the unit's Cs to ground.
   * - bcm[3:0]
     - to analog
     - every half-period but h34 and h35
     - Bottom plate of Cs to ground. All four bits are equal.
   * - tp[3:0], tn[3:0]
     - to analog
     - h34
     - Bottom plate to the sum1+ (tp) or sum1− (tn) transfer bus.
   * - tsh
     - to analog
     - h34
     - Short the four top plates and close the transfer buses onto sum1±.
   * - rst1, rst2
     - to analog
     - the start-up wait, and h35 and h36 of the last cycle of every conversion
     - Reset the first and second integrators.
   * - smp2
     - to analog
     - h0
     - Cs2 samples x1.
   * - int2
     - to analog
     - h2
     - The second integrator integrates.
   * - cmpclk
     - to analog
     - h4
     - The comparator evaluates.
   * - cm_a, cm_b
     - to analog
     - cm_a in h8 and h16, cm_b in h10 and h18
     - Refresh the OTAs' switched-capacitor common-mode feedback.
   * - bs
     - from analog
     - sampled on the rising clk edge that ends h4 or h5, and in calibration also at the end of h5
     - Comparator decision, held by its SR latch until the next evaluation.
   * - mode, run
     - from saat_ctrl
     - mode during calibration conversions, run from the end of the start-up wait
     - Status for test. The analog blocks do not use them.

In calibration conversions an S window may come a half-period early, so that each bs value
alternates clock phase. Then pre and emp are asserted in h30, bhi in h29 and h30, and blo in h31.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage (vdd)
     - 1.62
     - 1.8
     - 1.98
     - V
   * - Clock frequency (clk)
     -
     - 32.768
     -
     - kHz
   * - Clock duty cycle
     - 45
     -
     - 55
     - %
   * - Die temperature
     - 0
     - 35
     - 70
     - °C
   * - Trim word (trim)
     - −128
     -
     - 127
     - LSB

The characteristics are given at three corners of process, supply and temperature. Rows that
name temperatures are run at each of them with the corner's process and supply.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 18 34

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors and capacitors
   * - tt
     - tt
     - 1.8 V
     - 35 °C
     - typical
   * - slow
     - ss
     - 1.62 V
     - 0 °C
     - high
   * - fast
     - ff
     - 1.98 V
     - 70 °C
     - low

Characteristics
---------------

Each cell gives the run's figure at that corner. Where the specification asks for mismatch, the
benches run 20 fixed seeds and the cell spans the mean less 3σ to the mean plus 3σ, from the lowest
to the highest over the row's temperatures. "Extracted" means that the drawn cells in the bench
(``saat_fe``, ``saat_ota``, ``saat_sc1`` and ``saat_core``) came from their extracted layouts and
the other blocks from their schematics, and "schematic" means that the bench has no drawn cell. A
model row names the netlists of the transistor benches that gave the model its parameters for that
corner and seed. A dash marks a corner at which the specification does not set the row.

.. generated characteristics

.. list-table::
   :header-rows: 1
   :widths: 24 14 9 9 9 9 13 13

   * - Characteristic
     - Conditions
     - tt
     - slow
     - fast
     - Limit
     - From
     - Status
   * - Error after a one-point trim at 35 °C
     - at 0, 20, 50 and 70 °C, 3σ of 20 seeds
     - −0.634 to 0.924 °C
     - −0.619 to 1.02 °C
     - −0.662 to 0.675 °C
     - ±1.5 °C
     - model, extracted blocks
     - met on the schematic
   * - Error after trim, stretch limit
     - at 0, 20, 50 and 70 °C, 3σ of 20 seeds, stretch row
     - −0.634 to 0.924 °C
     - −0.619 to 1.02 °C
     - −0.662 to 0.675 °C
     - ±1 °C
     - model, extracted blocks
     - missed on the schematic (stretch)
   * - Offset left after the start-up calibration
     - 3σ of 20 seeds
     - −1.07 to 0.926 °C
     - −1.04 to 1.06 °C
     - −1.10 to 0.969 °C
     - ±0.2 °C
     - model, extracted blocks
     - missed on the schematic
   * - Shift of the reading from 1.62 to 1.98 V
     - at 35 °C
     - 0.0118 °C
     - 0.00500 °C
     - 0.00195 °C
     - ±0.25 °C
     - transistors, extracted
     - met on the schematic
   * - Resolution of one conversion, rms (estimate)
     - stretch row
     - 29.6 mK
     - –
     - –
     - ≤ 50 mK
     - model, extracted blocks
     - met on the schematic (stretch)
   * - Supply power, controller included
     - at the corner
     - 2.39 µW
     - –
     - –
     - ≤ 4 µW
     - transistors, extracted
     - met on the schematic

.. end generated characteristics

.. generated missed

These rows are not met in the run, each with its worst figure as signoff printed it:

* Offset left after the start-up calibration (``cal_residual``): worst -1.1044 °C at fast, 3sigma of
  20 samples, against at least -0.2, at most 0.2 (missed on the schematic).
* Error after trim, stretch limit (``inaccuracy_1c``): worst 1.0231 °C at slow temp=0, 3sigma of 20
  samples, against at least -1, at most 1 (missed on the schematic (stretch)).

.. end generated missed

The resolution is an estimate. ngspice's devices are silent in a transient, so the model adds
seeded noise sized from ``.noise`` runs and from kT/C.

.. figure:: datasheet_accuracy.png
   :alt: μ and the error after trim against temperature at each corner

   μ (left) and the error after a trim at 35 °C (right) from the model at each corner. The line is
   the mean over the seeds and the band spans mean ± 3σ. The model's μ is decoded from the first
   conversion after reset, so it still holds the loop's own offset, while the squares give the
   front-end's own 2ΔVBE/VBE(t) at 0 and 70 °C from transistors.

The power bench runs every analog block in transistors with the controller in ``d_cosim``, and the
controller's kit-cell netlist alone, each from reset into the start-up wait. There the sequencer and
the front-end switch as in a conversion, while the integrators are held in reset and the decimator
and the arithmetic are idle. The analog figure is one supply current, so it does not separate the
first OTA, the second OTA, the bias block with its start-up branch, VB generator and vcm buffer, the
comparator, and the front-end's switches and local logic.

.. figure:: datasheet_power.png
   :alt: supply power of the analog blocks and of the controller

   Supply power at 1.8 V, 35 °C and tt, from transistors.

Conversion
----------

In every cycle the four front-end units sample, and at h34 their charge goes into the first
integrator: 2ΔVBE·Cs when the cycle's decision bs is 0, and (2ΔVBE − VBE(t))·Cs when it is 1. The
second integrator follows the first, and the comparator decides bs at h4. The units rotate through
the roles in a pseudo-random order within each group of four cycles, so their mismatch averages out
within a conversion.

A conversion is 177 cycles of 564.6 µs, 99.9 ms in all. Conversions are incremental, so both
integrators are reset after the last cycle of each. The controller counts the bits with the CoI
weights (bit j of N weighs N − 1 − j), which gives μ. It subtracts the stored offset, rescaled to
the present temperature, forms 2/μ, adds the trim and maps the result to °C with constants fitted to
the model at typical. The new reading then appears on temp.

Start-up and calibration
------------------------

After reset the controller runs this sequence, counted in cycles from the release of the reset.

.. list-table::
   :header-rows: 1
   :widths: 22 14 64

   * - Step
     - From cycle
     - What happens
   * - Start-up wait
     - 0
     - Both integrators are held in reset for 8 cycles while the front-end and the common-mode
       feedback run.
   * - First conversion
     - 8
     - A normal conversion, whose result is not used.
   * - Calibration
     - 185
     - ΔVBE is zeroed and VBE(t) is integrated with both signs, so the ideal density is one half.
   * - First reading
     - 362
     - A normal conversion, corrected by the calibration. ready rises at its end.

So the first reading arrives about 0.30 s after reset (539 cycles and the arithmetic's few cycles),
and after that one follows every 99.9 ms.

In a calibration conversion the units' roles change so that the integrator receives +VBE(t)·Cs for
bs = 0 and −VBE(t)·Cs for bs = 1. The bs = 0 and bs = 1 cycles keep rotation pointers of their own,
and their S windows alternate clock phase, so the calibration sees only the loop's own offset. An
offset charge os·Cs moves the density to μ_cal = ½ + os/(2VBE(t)) and a normal reading by
os/VBE(t). The controller stores 2(μ_cal − ½) and subtracts it from every later reading, scaled by
VBE(t) at the calibration over VBE(t) now. Both come from corrected readings, the first from the
first reading after the calibration and the second from the previous reading, with VBE(t) = 2ΔVBE/μ
and ΔVBE taken as proportional to the temperature plus a constant from the same fit as the map to
°C.

A calibration counts as failed when 2(μ_cal − ½) lies outside ±0.25, which is far outside any
working loop and far inside a stuck one. A failed calibration is run again, up to three attempts,
and each adds one conversion, so the first reading can take up to about 0.50 s (893 cycles). After
the third failure (cycle 716, about 0.40 s) err is set, ready stays low and temp stays 0 until the
next reset. A bs stuck at 0 or at 1 ends this way. A bs that toggles every cycle cannot be told
from a healthy calibration, and it gives a defined reading with no unknown bit.

Trim
----

The trim corrects an error of VBE(t) that is proportional to absolute temperature. Such an error is
a constant times ΔVBE, so it is an additive term on 2/μ = VBE(t)/ΔVBE, and the controller adds
trim·2⁻¹⁰ to 2/μ before it maps the result to °C. The word spans −128 to 127, which is ±0.125 on
2/μ or about ±3 °C. One LSB moves the reading by about 0.024 °C at 35 °C, and a larger word gives a
lower reading.

The tester finds the word at a known temperature T_ref near 35 °C. The accuracy given above holds
for a trim at 35 °C.

#. Hold the die at T_ref, power up and wait for ready.
#. Set low = −128 and high = 127.
#. While high − low > 1, apply the word middle = (low + high)/2, rounded down. Let one reading pass
   and take the next. If it is above T_ref, set low = middle, otherwise high = middle.
#. Read low and then high in the same way, and keep the word whose reading lies nearer T_ref.
#. Store the word in the SoC's non-volatile memory and drive trim with it from every power-up on.

The first reading after the word changes must be dropped, because the offset rescaling takes VBE(t)
from the previous reading, which must be made with the same word. The search takes 8 steps and 20
conversions, about 2 s at T_ref after the power-up. Every model_acc run makes this search on the
model (task ``trim_search`` in ``model/model_tb.sv``) before it reads its temperature, and these are
the words that it found in the run.

.. generated trim

.. list-table::
   :header-rows: 1
   :widths: 10 12 12 12 12

   * - Corner
     - Trim searches
     - Least word
     - Greatest word
     - Mean word
   * - tt
     - 80
     - −13
     - 5
     - −3.45
   * - slow
     - 80
     - −80
     - −62
     - −71.7
   * - fast
     - 80
     - 65
     - 83
     - 73.5

.. end generated trim

Layout
------

.. figure:: layout_saat_core.png
   :alt: layout of saat_core

   ``saat_core`` (438.3 by 89.0 µm) with, from left to right, the front-end ``saat_fe``, the
   integrating capacitors ``saat_sc1`` and the first OTA ``saat_ota``. Plotted from the drawn GDS by
   ``make plots``, not by the sign-off run.

The second integrator, the comparator and the bias block are not drawn yet and are simulated from
their schematics with estimated wire loads, so the area of the whole IP is not known yet. The
controller is placed and routed by the kit's stock OpenROAD flow in the ctrl_flow bench.

Sign-off rows
-------------

The other rows of the sign-off check the blocks, the loop, the model and the controller. They are
listed here for reviews and for work on the IP.

.. generated signoff

.. list-table::
   :header-rows: 1
   :widths: 24 14 9 9 9 9 13 13

   * - Characteristic
     - Conditions
     - tt
     - slow
     - fast
     - Limit
     - From
     - Status
   * - ΔVBE slope from 0 to 70 °C against (k/q)·ln 32
     - at the corner
     - −0.230 %
     - −0.521 %
     - −0.119 %
     - ±3 %
     - transistors, extracted
     - met on the schematic
   * - First integrator settling error in a half-period
     - at the corner
     - 0.360 µV
     - 12.7 µV
     - 0.100 µV
     - ≤ 25 µV
     - transistors, extracted
     - met on the schematic
   * - First OTA DC gain, full load
     - at the corner
     - 75.0 dB
     - 73.8 dB
     - 74.9 dB
     - ≥ 65 dB
     - transistors, extracted
     - met on the schematic
   * - First OTA phase margin, integrate
     - at the corner
     - 98.2°
     - 101°
     - 96.9°
     - ≥ 60°
     - transistors, extracted
     - met on the schematic
   * - First OTA common-mode loop phase margin
     - at the corner
     - 90.3°
     - 91.0°
     - 89.9°
     - ≥ 45°
     - transistors, extracted
     - met on the schematic
   * - Second OTA DC gain, full load
     - at the corner
     - 72.3 dB
     - 70.4 dB
     - 73.7 dB
     - ≥ 65 dB
     - transistors, extracted
     - met on the schematic
   * - Second OTA phase margin
     - at the corner
     - 82.2°
     - 83.8°
     - 81.2°
     - ≥ 60°
     - transistors, extracted
     - met on the schematic
   * - Second OTA common-mode loop phase margin
     - at the corner
     - 78.6°
     - 78.4°
     - 79.0°
     - ≥ 45°
     - transistors, extracted
     - met on the schematic
   * - Bias current after a slow supply ramp, share of its operating value
     - at 0 and 70 °C
     - 1.00
     - 1.00
     - 1.00
     - 0.9 to 1.1
     - transistors, schematic
     - met on the schematic
   * - 64-cycle μ less the front-end's μ, typical
     - at the corner
     - −0.000597
     - –
     - –
     - ±0.002
     - transistors, extracted
     - met on the schematic
   * - 64-cycle μ less the front-end's μ
     - at the corner
     - −0.000597
     - −0.000403
     - −0.000977
     - ±0.002
     - transistors, extracted
     - met on the schematic
   * - 64-cycle μ, model less transistors
     - at the corner
     - 0.000604
     - –
     - –
     - ±0.001
     - model against transistors, extracted
     - met on the schematic
   * - Controller bench around the model, failures
     - one run, no corner
     - 0
     - –
     - –
     - ≤ 0
     - RTL around the model
     - met
   * - Unknown output bits after reset
     - one run, no corner
     - 0
     - –
     - –
     - ≤ 0
     - RTL in Icarus
     - met
   * - Controller setup slack, slow, 5 % derate
     - one run, no corner
     - 1000 ns
     - –
     - –
     - ≥ 0 ns
     - routed controller
     - met
   * - Controller hold slack, slow, 5 % derate
     - one run, no corner
     - 0.416 ns
     - –
     - –
     - ≥ 0 ns
     - routed controller
     - met
   * - Controller setup slack, fast, 5 % derate
     - one run, no corner
     - 1000 ns
     - –
     - –
     - ≥ 0 ns
     - routed controller
     - met
   * - Controller hold slack, fast, 5 % derate
     - one run, no corner
     - 0.155 ns
     - –
     - –
     - ≥ 0 ns
     - routed controller
     - met
   * - Controller routing violations
     - one run, no corner
     - 0
     - –
     - –
     - ≤ 0
     - routed controller
     - met
   * - First OTA phase margin, smaller of integrate and hold
     - at the corner
     - 77.5°
     - 78.7°
     - 76.5°
     - ≥ 60°
     - transistors, extracted
     - met on the schematic
   * - First OTA offset
     - 3σ of 20 seeds
     - −12.3 to 9.51 mV
     - –
     - –
     - ±55 mV
     - transistors, extracted
     - met on the schematic
   * - A unit's VBE(t) less the mean of four
     - 3σ of 20 seeds
     - −1.23 to 1.03 mV
     - –
     - –
     - ±2.6 mV
     - transistors, extracted
     - met on the schematic
   * - A unit's ΔVBE less the mean of four
     - 3σ of 20 seeds
     - −0.237 to 0.204 mV
     - –
     - –
     - ±2.6 mV
     - transistors, extracted
     - met on the schematic
   * - A unit's Cs against the mean of four
     - 3σ of 20 seeds
     - −0.0807 to 0.0423 %
     - –
     - –
     - ±0.44 %
     - transistors, extracted
     - met on the schematic
   * - Comparator offset
     - 3σ of 20 seeds
     - −20.8 to 26.6 mV
     - –
     - –
     - ±100 mV
     - transistors, schematic
     - met on the schematic
   * - Smallest comparator input resolved
     - at the corner
     - 100 µV
     - 100 µV
     - 100 µV
     - ≤ 1000 µV
     - transistors, schematic
     - met on the schematic
   * - Net summing-node leakage
     - 3σ of 20 seeds
     - –
     - –
     - −5.19 to 5.25 fA
     - ±100 fA
     - transistors, extracted
     - met on the schematic
   * - wiring capacitance of the sum1p transfer bus less the sum1n bus, extracted core
     - at the corner
     - −0.0148 fF
     - –
     - –
     - ±1 fF
     - transistors, extracted
     - met on the schematic

.. end generated signoff
