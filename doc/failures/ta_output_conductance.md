# Amplifier output conductance

## Symptom

The CMFB loop bench showed a DC loop gain of only 2.2 with the LO static, and an
.ac run of the amplifier alone gave 290 uS of output conductance per output, against
the 20 uS of the gain budget. The gain would have fallen by about 4 dB.

## Cause

Every device of the cascoded inverter had L = 0.15 um. The PMOS input sat in triode
(0.29 V across it for a 0.34 V saturation voltage), because the PMOS cascode needed
1.16 V of gate drive at 1.2 mA, and the NMOS input had only 1 kohm of output
resistance. A cascode over a triode or short-channel device multiplies little.

## Fix

Mp_in is now L = 0.25 um, Mn_in L = 0.25 um and Mn_cas L = 0.3 um, and Mp_cas is a
low-Vt PMOS at L = 0.5 um, which needs less gate drive. vbp_cas comes from a low-Vt
diode at eight times the cascode's current density, which leaves Mp_in 0.45 V at tt.
The output conductance is now about 85 uS per output at tt (noise bench, g_us), and
the DC loop gain with the LO static is 20 dB.
