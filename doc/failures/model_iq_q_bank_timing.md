# I/Q model's image rejection with the I core's timing on both cores

## Symptom

The first I/Q model bench at tt (a copy of signoff/holsa_iq.toml with the model bench, on the
working tree on top of 75d6f8e) gave both cores the I core's bank switch delays and a lo2x
duty of exactly 50%. Its I path agreed with the transistors (-0.12 dB), but its image
rejection read 48.5 dB against 35.8 dB for the transistors, and Q stood 89.63 degrees ahead
of I against 88.41.

## Cause

The Q core's lines come from the Q register bank on the fall of clk_q, and they switch 611 ps
and 1066 ps after lo_270 rises, against 743 ps and 1199 ps after lo_0 for the I core. A bank
samples the ripple that C0 leaves on X where its switch opens, so 132 ps of difference moves
the Q output's phase against the I output's. The I windows are also 8 ps wider than the Q
windows at the switch threshold (615.5 and 617.5 ps against 608.2 and 608.4 ps), which
unbalances the two gains.

## Fix

The model bench times the Q core's lines from lo_270 in the same transistor run, and the Q
core's lines in the model follow lo_270 by those delays. It also sets the model's lo2x duty to
1/2 + (wI - wQ) / T from the mean widths of the I and Q windows, 50.33% at tt. Each step was
tried on the same transistor run: the Q core's own delays gave 38.5 dB and 88.65 degrees, and
the duty then 35.9 dB and 88.20 degrees. The I path's gain moved by 0.03 dB, to -0.08 dB from
the transistors.
