loop64 ended before its last sample
===================================

The first whole-loop run ended 40.80 ms after the start, 20 us before the half-period in which the
decoder reads the second integrator's state after the 64th cycle, and the post script stopped with
"a sample time lies outside the run". The run length had been counted from the reset, but the
synchroniser and the start-up wait start the first conversion two half-periods later than that count.

The deck now runs six half-periods past the 72 cycles. A sample outside the run still stops the
decoder rather than reading the last point, so a short run can never pass unnoticed.
