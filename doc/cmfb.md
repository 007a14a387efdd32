# Common-mode feedback

The CMFB compares (ta_p + ta_n)/2 with vref, a divider at 0.3 VDD that no switch
loads, in a low-Vt PMOS pair with diode loads. The reference side's diode (MDN)
drives the gates of Mt, eight units that sink the trim current from the PMOS
cascode nodes of both halves, so the loop's transconductance is four times that of
the reference device.

## Loop gain with the LO static

The loop bench breaks the loop at the trim gates with 1 H and 1 F and reads
T = -v(trim_d)/v(trim_g) with the LO held in each of its states. In the
`signoff run` of commit 2f01d42 the smaller phase margin is 95.9 deg (ff_cold) to
106.3 deg, read with the loop broken between trim_d and trim_g, which takes Mt's
gate capacitance off trim_d, so the figure reads high, and at tt the DC loop gain
is 20.2 dB with a 55 MHz crossing.

## Step with the LO running

benches/blocks/cm_step.sp injects 30 uA, 3% of a half's current, into both amplifier
outputs at 400 ns while the core runs from pulse-source phases, and reads the output
common mode against vref. It was run with `signoff sim signoff/holsa.toml cm_step --corner C
--samples 0` at tt and ss_cold on commit 705ff69, on the schematic.

| Corner | Error before the step | Shift by the step | Settled after 10 ns | after 50 ns |
|---|---|---|---|---|
| tt | 21.3 mV | 32.0 mV | 97% | 99% |
| ss_cold | 16.1 mV | 35.5 mV | 95% | 98% |

With the drawn amplifier extracted (commit bbff7c3, same command):

| Corner | Error before the step | Shift by the step | Settled after 10 ns | after 50 ns |
|---|---|---|---|---|
| tt | 23.4 mV | 35.2 mV | 96% | 99% |
| ss_cold | 18.3 mV | 38.4 mV | 94% | 98% |

The extracted amplifier first read a standing error of 52.5 mV at tt, because its
transistors carried the model's default source and drain squares rather than the
schematic's, which its replica in the bias block keeps
(doc/failures/ta_layout_source_drain_squares.md).

The step settles within a few ns, as the .ac crossing predicts, so the static-LO
loop bench represents the running loop's speed. The shift of 32 to 36 mV is larger
than the plan's 20 mV for a 3% imbalance: with the rotating capacitors' 50 uS and an
output conductance near 85 uS per side, the DC loop gain with the LO running is only
about 6. The shift costs headroom on the switches, not gain, and it is listed in
signoff/pending.
