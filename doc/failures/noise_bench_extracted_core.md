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

## Proposed fix

Sum the MIM devices by the net on their top plate (x_p, bank_a_p, cb_p), which the extracted
netlist keeps, so that the same code reads both netlists. The specification defines the noise
row on the schematic, so running the bench with `--schematic` is the other way, but a
`signoff run` has no such switch for one bench. The crossings were run with `--schematic`
for this bench.
