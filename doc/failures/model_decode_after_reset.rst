Model decode read after the conversion's reset
==============================================

The model's decode step read both integrators one clock period after the last transfer, the way
loop64 reads the transistor loop at h36 of its 64th cycle. A 177-cycle conversion ends there, so the
integrators had already been reset and the decode used the bits alone. The first linearisation fit
took that μ, which is quantised to about 0.015 C.

The step now reads the integrators just after the last transfer, before the reset, and the fit was
made again from the full μ.
