d_cosim output bits above 31
============================

Through d_cosim, the outputs int2, cmpclk, cm_a, cm_b, mode, run and temp (bits 32 to 55 of the
controller's output vector) came out wrong, while Icarus ran the same RTL correctly. The Verilator
shim that vlnggen compiles tests each output bit with ``(1 << i)``, an int, so bits 32 and up
alias the low bits.

The build script compiles a copy of the shim in which the shift is 64 bits wide. vlnggen looks in
its working directory first, so the copy is picked up without other changes. With it, all 56
output bits match Icarus over the first ten cycles.
