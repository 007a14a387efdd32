# Johnson ring caught outside its sequence

## Symptom

Two mismatch samples of the conversion run at ss_cold (`signoff sim signoff/holsa.toml
conversion --corner ss_cold --samples 2`, commit 35def9c, kit cells extracted) read 30.5 and
23.8 dB, against 30.6 dB without mismatch and at least 27.8 dB in every sample of the
earlier releases. A run of the same samples with the amplifier's schematic device lines
put into its extraction read 22.4 and 23.2 dB, and its first sample, saved and read
again, had SA high for 2 ns and then 4.4 ns of each 10 ns half frame, and DUMP and RES high
for twice their period.

## Cause

The conversion deck starts from an operating point that leaves the flops undefined, and
resets them with a 0.2 ns pd pulse within the first LO low phase, so that the bias is not
disturbed. With the cells extracted, the inverter that takes pd to the seven flops'
RESET_B did not reset every flop at ss_cold in these samples. The ring then started in one
of the eight states outside its sequence (for example 0101), and the plain Johnson
feedback (ring_next = run and not ring[3]) keeps such a state cycling until the next pd.
A pd pulse of 1.3 ns reset the ring in the same sample, but moved the bias enough that the
output common mode drifted 2.37 mV across the window.

## Fix

The ring's feedback also needs ring[0] or not ring[1], and ring[1] or not ring[2]. Both
hold in every state of the sequence, and together they clear the entering bit of any other
state, so the ring is back in its sequence within three edges (rtl/holsa_phase_gen.sv).
The logic bench sets the RTL ring to each of the eight stray states and fails if it is not
back within three edges. The plain feedback fails that check in all eight. The same two
samples of the first run now read 30.5 and 30.8 dB (commit f86c229). The generator is 310 transistors, and the setup slack
at ss_n40C_1v60 falls from 1.11 to 0.29 ns (bench flow), since the feedback is now an
a211oi and an o21ai deep.
