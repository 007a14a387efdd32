# Conversion runs slowed by the extracted fingers

## Symptom

With the drawn amplifier and followers simulated from Magic's extraction, a conversion run at
tt took 223 CPU-s (`signoff sim signoff/holsa.toml conversion --corner tt --samples 0`,
working tree of commit 35bc75f), against 79 CPU-s with their schematics a few minutes before.
At that rate the 35 conversion runs of signoff/holsa.toml alone would have taken some
130 CPU-min, past the CI budget of 140 CPU-min for the whole run.

## Cause

Magic's extraction gives every finger a transistor of its own: 290 in the amplifier and 118
in the followers at the time, where their schematics have 20 devices, each a single
multi-finger or multi-unit instance. ngspice evaluates every one at every time point, so the
whole macro had nearly twice the transistors of the schematic run.

## Fix

`make extracted` runs `signoff extract` on each block and scripts/merge_fingers.py merges
parallel fingers into one device: the schematic's units and fingers where its device has the
same nets, model, length, finger width and total width, otherwise one finger repeated by m.
The configurations name the merged netlist with the `extracted` key, so signoff's LVS
compares it with the schematic and checks that it holds Magic's wiring capacitance. The same
conversion run, rerun from its own deck with Magic's netlist and with the merged one, read
30.907 and 30.905 dB in 158 and 84 CPU-s. The merge now also gives every transistor the
schematics' source and drain squares (0.29 um / W), which Magic's own netlist lacks, so that
gain comparison does not describe the netlist that sign-off simulates
(doc/failures/ta_layout_source_drain_squares.md). The whole `.ci/run` of commit 30a72ef took
56.0 CPU-min.
