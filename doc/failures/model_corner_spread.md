# Model error spread over the corners

## Symptom

In the CI run of af5ddd1 the model read -0.91 dB against the transistors at ff_hot and +0.35 dB
at ss_cold, within 0.1 dB at the other corners. The same spread came back from `signoff sim
signoff/holsa.toml model --corner C --samples 0` at every corner (schematic amplifier, bias and
followers, extracted core): tt 0.00, ss_cold +0.35, ss_hot -0.01, ff_cold -0.07, ff_hot -0.91 dB.
A change to the amplifier's G or C0 of some 60 uS or 20 fF at ff_hot moves the error by 1 dB.

## Cause

The model joined each amplifier output to its X node through an ideal LO switch. In the transistor
run the signal current drops some 6 mV across the switch's 263 ohm at ff_hot, so an output node
has already moved part of the way to the other X when the LO edge comes, and C0 carries less
charge across than in the model. That accounts for 0.29 dB of the error at ff_hot and less than
0.1 dB elsewhere.

The rest was not one piece. Runs with the amplifier replaced by its Norton source (doc/model.md)
put 0.31 dB of the remaining ff_hot error in the core and 0.31 dB in the amplifier. At ss_cold the
core read 0.41 dB below the model. In the core, SA and SB have the same on-resistance as the LO
switches, so a fresh bank fills from X over some 100 ps (230 ps at ss_hot) rather than at once,
and the LO pair is open for 45 to 55 ps at each edge at the slow corners. In the amplifier, the
output conductance rises from 209 uS at 400 MHz to 295 uS at 1.26 GHz at ff_hot, which a constant
G and C0 miss at the edges of the chopped signal.

## Fix

The model first got the LO switch's on-resistance (ron_lo), which the model bench takes at each
corner from an .ac of the core at the amplifier's running level. The errors from the model reruns
on the transistor runs above were then tt +0.08, ss_cold +0.35, ss_hot +0.04, ff_cold -0.02 and
ff_hot -0.62 dB.

Four more pieces closed the spread, each with its parameter taken at the corner inside the bench
(doc/model.md gives the effect of each):

- The bank switches open and close where their gates cross the switch threshold, which a .dc of
  one core switch at the running level finds, instead of at half the supply.
- SA and SB carry their on-resistance (ron_bank) between X and the bank, from the same .ac deck as
  ron_lo with SA closed. Wider SA and SB switches in the transistor runs move the gain as the model
  predicts within 0.08 dB at ss_hot, ss_cold and ff_hot.
- The LO pair hands over with the dead time that the transistor run shows at the threshold (45 to
  55 ps at the slow corners).
- The amplifier's output admittance carries a series RC branch, fitted from 100 MHz to 13 GHz.

The model bench then read tt -0.04, ss_cold +0.16, ss_hot -0.17, ff_cold +0.01 and ff_hot
-0.32 dB with its transistor run on the kit's cell netlists. With that run on the kit cells
extracted, as in every other whole-macro run, the CI run of 30a72ef reads tt +0.13, ss_cold
+0.14, ss_hot -0.17, ff_cold +0.09 and ff_hot -0.29 dB, within 0.5 dB at every corner.
