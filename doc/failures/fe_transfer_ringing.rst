Top-plate spread from trapezoidal ringing
=========================================

A settling check that compared the four top plates at the end of the transfer read 19 uV at the
slow corner. The small nodes inside the closed switches (the switch middles and the short's
centre) ring from step to step under the trapezoidal method when the step is 0.5 us, and the
nonlinear channels turn that ringing into a small offset. With a 20 ns step limit the same run
reads 3.7 uV, and the held samples before the transfer agree within 30 uV between the two runs.

The slope bench no longer reports the spread. The settling of the precharge, the top-plate short
and the transfer is shown by the switch time constants at slow, which the sizing script prints
(under 50 ns against a 15.26 us half-period).
