Model script run past its end
=============================

Every model run ended in "the script ended without 'end'" after its last step had been done.
The 'end' step set a flag declared inside the testbench's initial block, and under Verilator with
timing the flag read 0 again after the loop; calling $finish there did not stop the loop either.

The flag is now a module variable, and the loop stops on it.
