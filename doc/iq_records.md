# HOLSA-IQ model records

These records come from `make iq_records` (scripts/iq_records.py), which runs the I/Q model bench at tt for its parameters and timing, sweeps the real-number model of the pair in Icarus, and runs the I/Q conversion deck at tt with lo2x at two other duties. The model takes the bench's gm, G, C0 with its branch, switch resistances, capacitances, dead time, each core's bank timing and its lo2x duty. The input is 1 mV at 3.125 MHz above the LO unless a table says otherwise. The model's figures are read from 32 samples from 300 ns, and the transistors' as the I/Q conversion post reads them.

## The bench run

Made by the I/Q model bench at tt, on the working tree on top of 1f01cb4.

| Figure | Model | Transistors |
|---|---|---|
| Gain of the I path (dB) | 30.81 | 30.87 |
| Gain of the Q path (dB) | 30.74 | 30.76 |
| Image rejection (dB) | 36.39 | 36.56 |
| Phase of Q against I (deg) | 88.33 | 88.44 |

The bench read a dead time of 12.6 ps, the I core's bank switches opening 743 ps and closing 1199 ps after lo_0 rises, the Q core's 611 and 1066 ps after lo_270 rises, and I windows wider than the Q windows by as much as a lo2x duty of 50.33% gives. The model's lo2x duty below is the input's plus 0.33 points, the divider's own share.

## Image rejection against lo2x duty

Made by the model, on the working tree on top of 1f01cb4, with the tt parameters and timing of the I/Q model bench's run at tt (`make iq_records`, on the working tree on top of 1f01cb4); transistor points by the I/Q conversion deck at tt with the lo2x pulse changed, on the working tree on top of 1f01cb4. A duty error of lo2x moves the Q edges against the I edges, which widens one core's windows and narrows the other's with their centres still a quarter period apart. In the ideal pair that only unbalances the gains (tests/test_model_iq.py). With the tt parameters Q also turns against I, by 1.44 degrees a point of duty, mostly because C0 carries charge between the cores at the edges that move. With C0 and its branch at zero, 55% against 50% turns Q by 1.01 degrees.

| lo2x duty (%) | Gain I (dB) | Gain Q (dB) | Image rejection (dB) | Q against I (deg) | Transistors: gain I, gain Q (dB), image rejection (dB), Q against I (deg) |
|---|---|---|---|---|---|
| 45 | 30.56 | 30.95 | 25.57 | 95.48 | 30.62, 30.96, 25.76, 95.46 |
| 46 | 30.61 | 30.91 | 28.06 | 94.09 |  |
| 47 | 30.67 | 30.87 | 31.92 | 92.58 |  |
| 48 | 30.71 | 30.83 | 38.14 | 91.21 |  |
| 49 | 30.76 | 30.78 | 51.54 | 89.72 |  |
| 50 | 30.81 | 30.73 | 36.52 | 88.36 | 30.87, 30.76, 36.56, 88.44 |
| 51 | 30.85 | 30.69 | 30.75 | 86.87 |  |
| 52 | 30.90 | 30.64 | 27.51 | 85.49 |  |
| 53 | 30.94 | 30.58 | 24.97 | 83.98 |  |
| 54 | 30.98 | 30.53 | 23.13 | 82.58 |  |
| 55 | 31.02 | 30.48 | 21.50 | 81.06 | 31.08, 30.51, 21.47, 81.10 |

## Image rejection against a quadrature error of the phases

Made by the model, on the working tree on top of 1f01cb4, with the tt parameters and timing of the I/Q model bench's run at tt (`make iq_records`, on the working tree on top of 1f01cb4). Both edges of the Q core's phases are delayed (a negative delay delays the I core's), which is a quadrature error of 360 degrees times the delay over the LO period. The sweep stays within the dead time of 12.6 ps, because a longer delay overlaps two phases, which the model joins with no switch resistance. With no delay Q stands 1.64 degrees short of 90, of which 0.70 degrees is the Q core's frame leading the I core's by a quarter LO period, so the image rejection is highest near 12 ps.

| Delay of the Q phases (ps) | Quadrature error added (deg) | Image rejection (dB) | Q against I (deg) | Gain I (dB) | Gain Q (dB) |
|---|---|---|---|---|---|
| -12 | -1.73 | 29.74 | 86.47 | 30.86 | 30.68 |
| -9 | -1.30 | 31.01 | 86.94 | 30.85 | 30.69 |
| -6 | -0.86 | 32.49 | 87.41 | 30.83 | 30.71 |
| -3 | -0.43 | 34.27 | 87.88 | 30.82 | 30.72 |
| 0 | 0.00 | 36.52 | 88.36 | 30.81 | 30.73 |
| 3 | 0.43 | 39.36 | 88.80 | 30.79 | 30.75 |
| 6 | 0.86 | 43.56 | 89.25 | 30.78 | 30.76 |
| 9 | 1.30 | 51.47 | 89.70 | 30.77 | 30.77 |
| 12 | 1.73 | 52.83 | 90.15 | 30.75 | 30.79 |

![image rejection](plots/iq_image_rejection.png)

## Sideband gains against IF

Made by the model, on the working tree on top of 1f01cb4, with the tt parameters and timing of the I/Q model bench's run at tt (`make iq_records`, on the working tree on top of 1f01cb4). A tone above the LO (upper sideband) and one below it (lower) at the same IF, read on the I path. The estimate is the conductance estimate of doc/model.md, with the followers' gain and the dump into CB. C0 moves the pair's baseband response up by 12.3 MHz here, so the lower sideband sees the higher gain.

| IF (MHz) | Upper, model (dB) | Lower, model (dB) | Upper, estimate (dB) | Lower, estimate (dB) |
|---|---|---|---|---|
| 3.125 | 30.81 | 31.87 | 30.22 | 31.30 |
| 6.25 | 28.35 | 30.42 | 27.76 | 29.85 |
| 9.375 | 25.79 | 28.73 | 25.19 | 28.17 |
| 12.5 | 23.44 | 27.11 | 22.85 | 26.54 |
| 15.625 | 21.37 | 25.58 | 20.78 | 24.98 |
| 18.75 | 19.53 | 24.11 | 18.96 | 23.50 |
| 21.875 | 17.91 | 22.71 | 17.35 | 22.06 |
| 25 | 16.47 | 21.36 | 15.94 | 20.69 |
| 28.125 | 15.20 | 20.11 | 14.69 | 19.40 |
| 31.25 | 14.06 | 18.93 | 13.58 | 18.19 |
| 34.375 | 13.04 | 17.85 | 12.61 | 17.08 |
| 37.5 | 12.14 | 16.86 | 11.76 | 16.06 |
| 40.625 | 11.35 | 15.97 | 11.02 | 15.16 |
| 43.75 | 10.65 | 15.18 | 10.38 | 14.35 |
| 46.875 | 10.04 | 14.49 | 9.85 | 13.66 |

## Sideband gains against C0

Made by the model, on the working tree on top of 1f01cb4, with the tt parameters and timing of the I/Q model bench's run at tt (`make iq_records`, on the working tree on top of 1f01cb4), with C0 scaled and every other parameter kept. The bench's C0 is 163.8 fF.

| C0 (fF) | Upper, model (dB) | Lower, model (dB) | Lower over upper, model (dB) | Lower over upper, estimate (dB) |
|---|---|---|---|---|
| 0.0 | 39.45 | 39.47 | 0.02 | 0.00 |
| 40.9 | 36.08 | 37.04 | 0.97 | 1.00 |
| 81.9 | 34.01 | 35.13 | 1.11 | 1.19 |
| 163.8 | 30.81 | 31.87 | 1.06 | 1.08 |
| 245.7 | 28.35 | 29.30 | 0.95 | 0.90 |
| 327.6 | 26.36 | 27.20 | 0.85 | 0.76 |
| 491.4 | 23.23 | 23.93 | 0.71 | 0.57 |

![sideband gains](plots/iq_sidebands.png)
