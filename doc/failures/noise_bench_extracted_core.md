# Noise bench on the extracted core

## Symptom

Since the core's layout key is set in signoff/holsa.toml, the noise bench stops before it
prints a figure, at every corner: `noise: no capacitor xch_p in holsa_sc_core`
(`signoff sim signoff/holsa.toml noise --corner tt --samples 0`, commit 8e26de9). The rows
noise_figure and noise_figure_stretch are then not measured.

## Cause

The bench reads CH, CR and CB from the netlist by the schematic's instance names (xch_p,
xcr_a_p, xcb_p). The extracted netlist that signoff hands to a command bench for a cell with
a layout key names its devices X0, X1 and so on, and holds one 0.25 pF unit a device.

## Fix

The bench no longer reads the netlist. CH, CR and CB of each side come from an .ac run of the
core in the corner's own deck, through its ports, with the phases held static (the fix of
RV-3 in doc/design_review.rst), so the schematic and the extracted core are measured the same
way. `signoff sim signoff/holsa.toml noise --corner ss_hot --samples 0` at commit 3733d1d, with
the extracted core, gives CH = 1243 fF, CR = 649 fF and CB = 1212 fF per side and 9.60 dB. The
crossing set still runs this bench with `--schematic`, because the specification defines the
noise estimate on the schematic.
