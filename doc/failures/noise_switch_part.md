# Switch part of the noise-figure estimate

## Symptom

The noise bench gave a switch part of 3.39 at ss_hot and 2.31 at ff_hot, so the
estimate reached 10.47 dB at ss_hot. The sampled densities of *A Study on Design of
Low Noise Direct Sampling Mixer*, section 3, with the core's capacitors, give about
half of that against the source noise that the amplifier part is referred to.

## Cause

The amplifier part divides folded noise by the source noise at the fundamental,
which in a double-sideband figure stands for both sidebands. The switch and
follower densities on CB were divided by the source noise of one sideband (4 kT
50 ohm times the square of the tone gain to CB), so they counted twice. The bench
also took CH, CR and CB from the MIM sizes in the netlist at 2 fF/um^2 at every
corner, without the switches and wiring on each node. The sampled densities go as
1/C, so the part read low where the capacitance is high and high where it is low.

## Fix

Every part is now referred to the source noise of both sidebands (twice 4 kT 50 ohm
times the tone gain squared). CH, CR and CB of each side come from an .ac run of the
core in the corner's own deck, with the phases held static and every port at VCM.
CB is read at cb_p or cb_n with every switch open, CR as the rise at that port when
one bank's DUMP closes, and CH as the rise at ta_p or ta_n when the LO switch to X
closes. Only the ports are used, so the extracted core is measured the same way.

With `signoff sim signoff/holsa.toml noise --corner C --samples 0` on the schematic
netlists at commit e8e8a56, the measured CR is 455 fF (ff) to 588 fF (ss) per bank
and CB 887 to 1147 fF. The switch part is now 1.50 at ss_hot (was 3.39) and 1.26 at
ff_hot (was 2.31), and the estimate is 6.86 to 9.66 dB over the five corners, worst
at ss_hot, where it was 7.05 to 10.47 dB.
