# Replica mirror ratio

## Symptom

The amplifier's PMOS half carried 8.47 times the replica's current where the
geometry said 8, and its NMOS half 7.92 times, so the CMFB had to trim 80 uA per
side and left 84 mV of common-mode error.

## Cause

The amplifier's devices were drawn with eight fingers (nf = 8) and the replica's
with one, and ngspice's BSIM4 treats the shared diffusions of a multi-finger device
differently from a single finger.

## Fix

Mp_in, Mn_in, Mt and Mp_cas are eight copies (m = 8) of the replica's own device.
The open-loop imbalance at the operating point is now 28 uA per side (1.8%).
