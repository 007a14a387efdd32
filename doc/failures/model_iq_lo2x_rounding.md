# I/Q model frame drifting at a lo2x duty other than 50%

## Symptom

With lo2x at 55% duty, the ideal I/Q model (G and C0 at zero) put 2.22 dB between its I and
Q gains, against 1.37 dB from the fundamentals of 27.5% and 22.5% windows, and an input at
exactly the LO frequency did not give constant outputs. The samples were 10.008 ns apart.

## Cause

The testbench made lo2x with two relative delays, 0.6875 ns high and 0.5625 ns low. Delays
round to the testbench's 1 ps precision, so each lo2x period was 1.251 ns, and the LO ran
slower than the 400 MHz that the RF tone was placed against.

## Fix

Each lo2x edge is scheduled from the count of lo2x periods (the next rise is k times 1.25 ns),
so a rounding error stays under half a picosecond and does not add up. The duty test of
tests/test_model_iq.py now reads 1.375 dB against 1.370 dB.
