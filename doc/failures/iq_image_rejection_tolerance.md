# Image rejection that moved with the simulator's tolerances

## Symptom

The first I/Q conversion runs gave an image rejection that changed by several dB with
settings that should not matter. Each row below is one `signoff sim signoff/holsa_iq.toml
conversion` run of the I/Q conversion deck with the option named added to it (the followers at
eight units in the first four rows, at six in the others):

| Deck options | tt | ss_cold | ff_hot |
|---|---|---|---|
| reltol 1e-3, maximum step 200 ps (the single path's) | 37.9 dB, 88.8 deg | 26.7 dB, 85.1 deg | |
| reltol 1e-3, trtol 15 | 43.3 dB, 89.4 deg | 41.0 dB, 90.7 deg | |
| reltol 1e-3, Gear integration | | 31.0 dB, 87.0 deg | |
| reltol 1e-3, trtol 1 | | 33.9 dB, 87.9 deg | |
| reltol 1e-3, maximum step 50 ps | 39.5 dB, 89.0 deg | 34.2 dB, 87.9 deg | 29.3 dB, 86.4 deg |
| reltol 1e-4, maximum step 50 ps (reference) | 35.2 dB, 88.3 deg | 34.5 dB, 88.0 deg (200 ps) | 34.8 dB, 88.2 deg |
| reltol 3e-4, maximum step 200 ps | 35.8 dB, 88.4 deg | 35.0 dB, 88.2 deg | 34.2 dB, 88.2 deg |

The second figure of each cell is the phase of the Q output against the I output at the IF.
The gains of the two paths moved by less than 0.1 dB between the rows.

## Cause

Image rejection compares the two paths to about 1% in amplitude and half a degree in phase.
ngspice accepts a Newton iteration when each node moves by less than reltol times the node's
voltage. With reltol 1e-3 that is about 0.5 mV on an X node near 0.5 V, while the node's signal
for the 1 mV input is some 20 mV, so the error at each switch event is a few percent of the
signal, and it differs between the I and Q events because they fall at different points of the
time steps. The single path's gain, an average over both halves of the same path, is not
sensitive to it.

## Fix

The I/Q conversion deck sets reltol to 3e-4, which reads within 0.6 dB of a run at 1e-4 at tt,
ss_cold and ff_hot and costs about 1.3 times the run at 1e-3. A run at 1e-4 costs about 2.5 times.

## Cost

The I/Q conversion run costs several times a single-path one, and three attempts to make it
cheaper failed. trtol 15 ran in 0.6 of the time at reltol 1e-3 and moved the image rejection by
5 to 8 dB from the reference (table above). abstol 1e-10, vntol 10 uV and chgtol 1e-15 at
reltol 1e-3 had not finished after 9 CPU-min at tt, against 5.6 for the default, and was
stopped. A 50 ps maximum step cost about the same as the default and missed the reference by
4.2 dB at tt and 5.5 dB at ff_hot. The deck keeps reltol 3e-4; in the CI run of ffc7aa5 one
I/Q conversion run took 427 s against 51 s for a single-path one.
