# Drawn amplifier off its replica

## Symptom

With the amplifier simulated from its extraction, the CMFB's standing error rose from
21.3 mV (schematic) to 52.5 mV at tt (`signoff sim signoff/holsa.toml cm_step --corner tt
--samples 0`, commit 35def9c). In the CI run of c090062, mismatch sample 11 of the conversion
run at ss_cold held its output common mode about 100 mV above the other samples and still
crept by 1.22 mV across the window, so the post failed it as unsettled and the two mismatch
rows were not measured.

## Cause

Magic's extraction gives a transistor no source and drain squares (nrd, nrs), so the kit's
models take their default of 0.14 um / W. The schematics take 0.29 um / W, as the kit's
symbols do, and the bias block, still a schematic, sets the amplifier's NMOS current from a
replica of one half. The same run with the schematic's device lines put into the extraction,
its capacitances kept, read 21.3 mV, and 47.8 mV with only nrd and nrs taken out of those
lines. Giving the extracted Mp_in the schematic's squares alone brought it to 11.6 mV. The
PMOS inputs' source resistance in these models is large enough that the default ran them
about 3% off the replica, which the CMFB, with a loop gain of about 6 with the LO running,
leaves mostly in place.

## Fix

scripts/merge_fingers.py gives every merged transistor nrd = nrs = 0.29 um / W, the
convention of the schematics, so the drawn amplifier and its schematic replica carry the same
source and drain resistance. The standing error is then 23.4 mV at tt and 18.3 mV at ss_cold
(cm_step at bbff7c3), and sample 11, rerun with the new netlist from the CI run's own deck,
settles within 0.53 mV across the window at 28.76 dB.
