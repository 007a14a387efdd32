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

## Second look

The 230 ns start cost a quarter of every conversion run, and CI still ran over its CPU budget.
Runs of the conversion deck with the bias block's and the filter's nodes saved (tt, ss_cold,
ss_hot, ff_cold, ff_hot and samples 11 and 18, to 560 ns) showed two more causes behind the
tail, and neither is the VCM divider's own time constant. The pd pulse that resets the phase
generator let the bias block's power-down clamps lift vbp by about 80 mV at tt, and the bias
took some 80 ns to return. The buffer capacitors float in the operating point and start near
ground, so they fill through the dumps with the filter's own pole, CB / (CB + CR) = 2/3 for each
half frame (about 25 ns), and the output common mode followed them. A VCM divider of a quarter of
the resistance did not shorten the tail: with a window from 80 ns the post saw 0.61 and
0.83 mV of drift at ss_cold and ss_hot, against 0.63 and 0.88 mV with the divider as drawn.

The differential output has the same slow mode. From zero RF phase the first samples miss
their steady-state values by about the tone's amplitude, and the error falls by about 0.65 a
sample, so the IF bin read up to 0.045 dB high from 100 ns and 0.011 dB from 140 ns. With the
RF started 73 degrees into its period the slow mode starts about six times smaller. The gain
of a settled window still moves by up to 0.016 dB with the RF phase, so the conversion gain
carries that much uncertainty whatever the start.

## Second fix

The clamps other than the one on vbp_in are long and narrow (see
bias_clamp_powerdown_settling.md), the conversion deck starts the buffer capacitors at
0.33 VDD with `.ic`, and the RF starts at 73 degrees. The window starts at 100 ns and the run
ends at 425 ns. In the CI run of commit 51e1bee the post saw at most 0.46 mV of drift in the 38
conversion runs, and the gains at the five corners lie within 0.022 dB of the CI run of
8b6b4a4.
