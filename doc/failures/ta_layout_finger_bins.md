# Amplifier layout with narrower fingers than the schematic

## Symptom

The first drawing of holsa_ta passed DRC and LVS, but the noise bench on its extraction
(`signoff sim signoff/holsa_ta.toml noise --corner ss_hot --samples 0`) gave gm_ms = 15.22
against 17.26 on the schematic (`signoff sim signoff/holsa.toml noise --corner ss_hot
--samples 0`), 12% less, and the noise figure rose from 8.82 to 9.08 dB. At tt the loss was
only 1.8% (21.39 against 21.78 mS).

## Cause

Every transistor was drawn with 4 um fingers for one row height. Mp_in is a single 16 um
finger in the schematic and Mp_cas a single 8 um finger. LVS adds the widths of parallel
fingers, so it matched, but the kit's models are binned by finger width (the bin above 7 um
is not the one from 5 to 7 um or below 5 um). The drawn PMOS inputs therefore ran on
another model than the schematic's, which differs most at the slow hot corner.

## Fix

Mp_in is drawn as 16 um single-finger units and Mp_cas as eight 8 um fingers per half,
as in the schematic. With that layout the same bench gives gm_ms = 16.73 at ss_hot and
21.69 at tt, within 3% of the schematic. The CMFB units are still 3 um fingers (the
schematic's are 6 um), because a common-centroid sense pair needs at least two units per
device.
