# CMFB static offset and tail headroom

## Symptom

With the first CMFB, the amplifier's output common mode sat 100 to 130 mV above
VCM at tt, although the trim current was well inside its range.

## Cause

Two faults. The tail PMOS was a bias unit of W = 4 um at L = 0.5 um, which needs
0.43 V of overdrive, so it sat in triode and the pair's sources followed the sensed
level instead of splitting a fixed current. The sense devices also drained straight
to vss while the reference device drained into the trim diode, so their 1.2 V and
0.35 V of drain voltage gave a 70 mV offset through DIBL at L = 0.35 um.

## Fix

The bias unit is W = 8 um (nf = 2) at L = 0.5 um, and the sense pair drains into a
diode (MDL) that matches the trim diode (MDN), so both sides see the same drain
voltage. The trim gain is 8 (Mt is eight MDN units), which gives a DC loop gain of
20 dB with the LO static.
