# LO buffer power-down leakage at ff_hot

## Symptom

With standard-Vt output PMOS (W = 5 to 7 um), benches/blocks/lo_buffer.sp read 0.42 to 0.83 uA of supply current in power-down at ff_hot, against the 0.4 uA budget. At tt it was below 3 nA.

## Cause

In power-down both outputs are held low, so both output PMOS are off with the full supply across them. At 85 C on the fast corner a standard-Vt PMOS leaks about 50 nA per um of width, judging from the bench current, and the two output devices carry most of the block's width.

## Fix

The output PMOS are pfet_01v8_hvt (W = 8 um). The leakage at ff_hot is now 0.20 uA with lo stopped high and 0.25 uA with lo stopped low. The slower hvt pull-up gives a 150 ps rise at tt and 234 ps at ss_cold, which the four-stage arms keep out of the crossing skew.
