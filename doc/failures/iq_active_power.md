# HOLSA-IQ active power over its limit

## Symptom

The first whole HOLSA-IQ at tt drew 10.28 mW in the I/Q conversion run
(`signoff sim signoff/holsa_iq.toml conversion --corner tt`, followers extracted with
eight units a current source), against the specification's 10 mW.

## Cause

The I/Q pair adds the second follower pair (about 0.86 mW), holsa_lo_quad (0.79 mW in the
quadrature bench, against the 0.4 mW of the LO buffer that it replaces) and the Q side of the
phase generator to the single path's 8.66 mW. The plan's budget had the followers trimmed to
about 200 uA each and the CMFB's standing trim current reduced, and neither had been done.

A trial that halved the CMFB's standing current in the bias block's replica (one Mt unit at
half width, and vbp_in from 5.5 units instead of 6) moved the amplifier's output common mode
from 0.56 V to 0.40 V at tt: the standing current is the loop's margin against the replica's
error, and it was left as it is.

## Fix

Each follower's current source is six units of the bias block's PMOS unit instead of eight
(about 180 uA instead of 240 uA), in the schematic and in the drawn block, whose current-source
strip keeps its 34 fingers with the outer four drain columns turned into dummies
(doc/sf_layout.md). The I/Q conversion run at tt then drew 9.88 mW. The single path's gain at
ss_cold moved from 30.53 dB to 30.41 dB and its power at ss_hot from 7.10 mW to 6.93 mW.
