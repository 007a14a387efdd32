# Model gain shifted by the switch timing

## Symptom

With the amplifier parameters taken at the running level, the model read 1.2 to 1.6 dB above
the transistors at all five corners (`signoff sim signoff/holsa.toml model --samples 0`, before
the model landed). The only change from the run before, which read -0.17 dB at tt, was that the
model took switch edges of one time step together instead of in Icarus's order of updates.

## Cause

At every LO edge C0 brings the other side's charge onto X, so X carries a ripple of some 15% of
its level at the LO rate. A bank samples that ripple at the instant its switch opens. With the
LO and the bank switches moving in one step the bank left just before the drop, and with
Icarus's order (LO first, phases in a later delta cycle) just after it. An input at the LO
frequency gave 14.7 mV and 17.3 mV at CB for the two orders. In the transistors SA and SB open
about 0.41 ns after the LO edge at tt and close 0.35 ns later.

## Fix

The model bench measures both delays in its transistor run (the mean over every SA and SB
handover in the sampling window, from lo_p rising to SA or SB falling and to the other rising,
at half the supply) and the model testbench delays the switch lines by them. The top level's
wire loads on the amplifier outputs and CB (10 fF each) and the followers' input capacitance
are added to C0 and CB, because the conversion run has them too. At tt the model then read
28.53 dB against 28.51 dB for the transistors.
