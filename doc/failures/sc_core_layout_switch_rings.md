# Switch rings shared between generator cells (core layout DRC)

## Symptom

The first drawing of holsa_sc_core had 1,078 errors in Magic's full rules: 600 of mcon.2 (mcon
spacing), 128 of "this layer can't abut or partially overlap between subcells", and about 800
metal1 or metal2 overlaps of via1 under 0.03 um.

## Cause

The switches were placed at a 1.58 um pitch so that neighbouring substrate rings shared a side.
The generator puts its tap contacts and mcons on a pitch that depends on the device width, so a
shared side between a W = 4 and a W = 2 switch held two rows of contacts that partly overlapped.
The via1s were drawn as bare 0.26 um contacts on 0.23 um metal1 strips, with no pads.

## Fix

Each switch keeps its own ring, at a 2.1 um pitch (0.35 um between rings, pwells still touching),
and every via1 is drawn with a metal1 pad 0.06 um longer in y and a metal2 pad 0.06 um longer in
x. Magic's full rules and the kit's KLayout deck then find no error.
