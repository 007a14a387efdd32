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

The rest is not one piece. Runs with the amplifier replaced by its Norton source (doc/model.md)
put 0.31 dB of the remaining ff_hot error in the core and 0.31 dB in the amplifier, of which the
frequency dependence of the output admittance gives 0.11 dB. At ss_cold the core reads 0.41 dB
below the model, and neither the switch on-resistance, the followers nor the timing of the bank
switches at their conduction threshold explains more than 0.08 dB of it.

## Fix

The model now carries the LO switch's on-resistance (ron_lo), which the model bench takes at each
corner from an .ac of the core at the amplifier's running level. The errors from the model reruns
on the transistor runs above are tt +0.08, ss_cold +0.35, ss_hot +0.04, ff_cold -0.02 and ff_hot
-0.62 dB. ff_hot is still outside 0.5 dB, and the candidates still open are the amplifier's
output admittance across frequency as a network in the model, and the bank switches'
on-resistance, which needs the model's groups to join through resistors.
