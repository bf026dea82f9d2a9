Offset left after the start-up calibration
==========================================

model_cal powers the model up at one end of the range, calibrates there and reads at the other end,
once with the loop's offsets and once without, and takes the worse difference over 45, 50 and 55 %
duty. The row asks for 0.2 °C at 3σ of 20 seeds. The clean-clone CI runs of 8467238 and 1aff331 read
−1.15 °C at fast, with tt and slow near 1.1 °C, and that of bbcd024, with the transfer buses
balanced, −1.16 °C at tt. With the first OTA at 110 nA, that of 62aaeea read −1.10 °C at fast and
1.07 and 1.06 °C at tt and slow.

Three remedies have been tried, and none comes near the row.

1. The stored offset is rescaled by VBE(t) at calibration over VBE(t) now, as the architecture
   describes. This is the controller as built, and it gives the figures above.
2. The figure takes one reading on each side, and at 45 and 55 % duty a reading moves by up to
   0.2 °C from one conversion to the next even without offsets, because the rotation order and the
   clock phase of the S window change between conversions. Averaging eight corrected readings on each
   side removes that spread, and what is left is the offset that the calibration did not remove:
   0.95 °C at tt, 0.98 °C at slow and 0.85 °C at fast (``make cal-drift`` on the model parameters of
   the bbcd024 CI run, 2026-12-22), and 0.90, 0.95 and 0.78 °C on those of the 62aaeea CI run
   (2026-12-23). The spread is not the cause.
3. The residue follows the first OTA's offset drift. Over 20 seeds at tt the offset moves by 0.2 to
   0.3 mV between 0 and 70 °C in the worst seeds (seed 8 from −5.09 mV to −4.76 mV), and the residue
   runs at about −1.8 °C per millivolt of drift. A controller could scale the stored offset with the
   temperature step, offset(T) = offset(Tcal)·(1 + k·(T − Tcal)/70 °C). The same study replaces the
   offset at the read point with what such a correction leaves, for k from 0 to −0.05. The best k
   leaves 0.60 °C at tt (k = −0.02), 0.64 °C at slow (k = −0.035) and 0.53 °C at fast (k = −0.02)
   on the bbcd024 parameters, and 0.55, 0.62 and 0.49 °C at the same k on those of 62aaeea,
   because the drift is not proportional to the offset. The ratio of the 70 °C to the 0 °C offset
   runs from 0.93 to 1.04, and seed 6 (0.46 mV at 0 °C) reads 1.44.

We expect the drift to come from the current mismatch of the OTA's sinks and top sources. Referred
to the input through a pair in weak inversion, it scales with the thermal voltage and grows by about
26 % from 0 to 70 °C, while the pair's own threshold mismatch barely moves. The 20 seeds at tt drift
by 0.16 mV rms out of a 4.4 mV rms offset, which fits a load share of about 0.6 mV rms. Bringing the
residue to 0.2 °C needs about a fourth of that drift. Larger sinks alone would need about sixteen
times their area, so the remedy is to cancel the first OTA's offset inside the loop, by chopping it
from cycle to cycle or by sampling the bottom plates against the summing nodes. Both change the
drawn first integrator and the sequencer, and the row stays open until that is built.

A remedy that leaves the analog blocks as drawn is system-level chopping in the controller: every
other conversion swaps each unit's transfer switches (tp with tn) and uses bs inverted, both for the
feedback and for the count. The signal charge then changes sign, while the charge that the offset
leaves, two units on each bus in every cycle, does not, so the offset and its drift enter the two
conversions with opposite signs and cancel in their mean, at half the reading rate. This is analysis
only: it has not been built in the controller or the model, nor simulated, and it changes the
sequence that the architecture sets for the controller, so it is a proposal for the architecture
rather than a change made in this release.
