# Power-down current after weakening the bias clamps

## Symptom

With all seven power-down clamps of the bias block cut to 0.42 um wide and 1 um long, the
power-down bench at tt (`signoff sim signoff/holsa.toml powerdown --corner tt`, before commit
51e1bee) read 4.23 uA with the LO stopped high, against the 2 uA limit. With the LO stopped low,
600 ns later, it read 0.45 uA.

## Cause

The clamps were weakened so that the 0.2 ns pd pulse that resets the phase generator at the
start of the conversion run no longer lifts the bias nodes. MC3 lifts vbp_in, which carries the
gates of the amplifier's PMOS input devices and, through the gate resistors, their 2.8 pF input
coupling capacitors. A 0.42 um by 1 um PMOS charges that load with a time constant of some
hundreds of nanoseconds: 510 ns after pd rose, vbp_in was still at 1.61 V, 0.19 V below the
supply, and the input devices conducted in weak inversion. The other clamped nodes were within
0.1 mV of their rails by then.

## Fix

MC3 keeps its 1 um by 0.15 um size, and only the six clamps on small nodes are long and narrow.
At every corner the power-down current is back to 0.05 to 0.43 uA (`signoff sim` of the
power-down bench at the five corners, commit 51e1bee). In the conversion run the pd pulse now
lifts vbp_in by about 17 mV at tt, and it settles within 40 ns.
