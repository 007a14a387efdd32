# Common-mode tail in the conversion run's mismatch samples

## Symptom

The first clean-clone CI run with the conversion window starting at 170 ns (commit 70b0f91)
failed two of the 30 mismatch samples at ss_cold. The conversion post found the output common
mode moving 1.26 mV (sample 11) and 1.35 mV (sample 18) across its window, against the 1 mV
that it allows, so mismatch_gain and mismatch_offset had no figure for them. The other samples
drifted 0.04 to 0.74 mV, and the nominal ss_cold run 0.35 mV.

## Cause

The conversion run starts from an operating point with pd low, so the bias and the amplifier
start settled, but with the LO static and every phase low. Once the LO runs, the rotating
capacitors load VCM through RES and the amplifier's common mode through the LO switches, and a
0.2 ns pd pulse, which resets the phase generator, also moves the bias block's cascode nodes
for a moment. The deck of sample 18, rerun with the bias nodes saved, showed the output common
mode 10 mV above its final value at 150 ns, following VCM (3 mV high) and the CMFB's trim node
(3 mV high), both of which decay with a time constant of about 30 ns. At 170 ns the tail was
still 7 mV, and a tail of that size fills the first half of the window more than the second.

## Fix

The window now starts at 230 ns and the run ends at 560 ns. In the rerun of sample 18 the tail
is 1.1 mV at 230 ns and 0.4 mV at 250 ns. In the CI run of commit 8b6b4a4 the post saw
0.17 mV of drift in samples 11 and 18 and at most 0.43 mV in any of the 38 conversion runs.
The cost is 60 ns of simulation in each of them.
