# Model gain low at the hot corners

## Symptom

The first model bench took gm, G and C0 with the amplifier outputs held at vcm. Against the
transistor conversion run it read -1.75 dB at ss_hot (`signoff sim signoff/holsa.toml model
--corner ss_hot --samples 0`, before the model landed), against the 1 dB limit. At tt it read
-0.17 dB. The noise bench's own gain equation, which takes the same parameters, was 1.7 dB low
at ss_hot and 1.1 dB low at ff_hot in the CI run of 51e1bee as well.

## Cause

In the running macro the CMFB holds the amplifier outputs 12 to 45 mV above vcm, with the most
at the hot corners. At ss_hot the NMOS stack is then close to the edge of saturation, and the
output conductance is steep in the output level: an .ac of the amplifier with its outputs held
at vcm + 50 mV gave 130 uS against 170 uS at vcm, and C0 fell from 198 to 175 fF.

## Fix

The model bench runs the transistor conversion first, takes the mean common mode of ta_p and
ta_n against vcm over the sampling window, and holds the amplifier outputs at that level for
the admittance and transconductance decks. At ss_hot the outputs sat 41 mV above vcm, G read
111 uS instead of 138 uS, and the error became -0.62 dB, before the timing fix of
model_switch_timing.md.
