# Switched-capacitor core

The core holds, per side, the history capacitor CH (1 pF), two banks of rotating
capacitor CR (0.5 pF each) and the buffer capacitor CB (1 pF), all built from
0.25 pF cap_mim_m3_1 units with the bottom plate on vss. Every switch is an
nfet_01v8_lvt at L = 0.15 um with a half-size dummy on its capacitor side.

| Switch | W (um) | Dummy on |
|---|---|---|
| LO pairs | 4 | X |
| SA, SB (to X) | 4 | CR |
| DUMP (to CB) | 2 | CB |
| RES (to VCM) | 4 | CR |

## On-resistance

The switches bench (benches/blocks/sc_core.sp) measures each switch with its gate at
VDD and both ends at VCM. The figures below are from `signoff sim signoff/holsa.toml
switches` at tt and at ss_cold (1.62 V, -40 C, VCM = 0.49 V), on the schematic.

| Switch | tt (ohm) | ss_cold (ohm) | Settling at ss_cold |
|---|---|---|---|
| LO | 320 | 365 | into C0, well under the 1.25 ns half period |
| SA, SB | 321 | 367 | Ron CR = 0.21 ns |
| DUMP | 669 | 781 | tau = 0.29 ns into CR in series with CB |
| RES | 323 | 371 | Ron CR = 0.21 ns |

With the source at VCM and the body at vss, the low-Vt switches keep 0.36 V of
overdrive at ss_cold, against 0.26 V for nfet_01v8.

## Layout

The core is drawn by one Magic script, `layout/holsa_sc_core.tcl`, with the kit's own device
generators (`sky130::sky130_fd_pr__cap_mim_m3_1_draw` and `sky130::sky130_fd_pr__nfet_01v8_lvt_draw`)
and hand-drawn wires. `make layout` writes `build/layout/holsa_sc_core.gds` in about a second;
`make layout_png` renders `doc/plots/holsa_sc_core_layout.png` with KLayout in batch mode.

![holsa_sc_core layout](plots/holsa_sc_core_layout.png)

To check it:

    make netlists layout
    signoff extract signoff/holsa_sc_core.toml holsa_sc_core        # LVS and build/extracted/holsa_sc_core.spice, seconds
    signoff run signoff/holsa_sc_core.toml --only drc,lvs,pex       # kit KLayout deck and Magic full rules, about 15 s
    signoff sim signoff/holsa_sc_core.toml conversion --corner tt   # the macro with the extracted core, about 3 CPU-min

`signoff/holsa.toml` gives the core its `layout` key too, so every run of that configuration
simulates the extracted core; the other blocks stay schematic.

### Floorplan

The core is 196.4 um x 71.7 um (14,083 um2, signoff's `holsa_sc_core.area_um2`):

- in the middle, a 10 x 5 array of 0.25 pF MIM units (11.03 um square, 13.0 um x 12.1 um pitch):
  the 24 working units, with a ring of 26 dummies around the edge;
- left of the array, the twelve P-side bank switches (SA, SB, RES, DUMP and their dummies) in one
  row, and right of it the M-side ones, mirrored about the array's centre line;
- above the array's centre, the four LO switches and their dummies, P side (X_P) left of the
  centre line and M side (X_M) right of it.

Each row of the array holds one capacitor kind of both sides (columns 1 to 8; columns 0 and 9
and rows 0 and 4 are dummies):

| Row | Kind | Columns 1 to 8 |
|---|---|---|
| 3 | CH | x_p x_m x_m x_p x_m x_p x_p x_m |
| 2 | CR | a_p b_m a_m b_p b_p a_m b_m a_p |
| 1 | CB | cb_n cb_p cb_p cb_n cb_p cb_n cb_n cb_p |

Every net's units have their centroid on the array's centre column, and P and M units share
every row, so a gradient along either axis moves P and M alike. In the CH and CB rows the
mirror about the centre line also turns every P unit into an M unit.

### Wiring

- Bottom plates (metal3) are one sheet on vss, which also takes the substrate rings of every
  switch through metal2 and via2. The dummies' top plates are tied to their own bottom plates;
  LVS drops them as shorted devices, so the schematic has none.
- Top plates are reached through a via4 beside each unit's top-plate contact (the generator's
  contact covers 30% of the plate). Each net has one metal5 track over its row (four tracks over
  the CR row, two over the others); P tracks leave to the left and M tracks to the right, each
  spanning the same length, and drop on vertical metal3 lines to the switches' metal2 tracks.
- The twelve phase lines and vcm run on metal2 under the array, from one switch row to the
  other, shielded by the vss sheet. Each switch gate rises to its line and each source or drain
  falls to its net's track.
- ta_p joins Mlo_pp and Mlo_pm, ta_n joins Mlo_np and Mlo_nm: two metal2 tracks of 4.1 um each,
  over the two inner pairs of the LO row, mirror images of each other. X_P and X_M leave the
  LO row on metal2 to the left and right metal3 lines.

Ports are labelled in the top cell: the phase lines, vcm, ta_p, ta_n, lo_p and lo_n on metal2,
cb_p and cb_n on their metal3 lines, vss on the sheet.

### Extracted capacitance

Magic's capacitance-only extraction (build/extracted/holsa_sc_core.spice) adds, beside the
devices' own junctions:

| Net | Wiring, total (fF) | of which to vss (fF) | Schematic estimate before (fF) |
|---|---|---|---|
| ta_p | 3.4 | 1.5 | 4 |
| ta_n | 3.4 | 1.6 | 4 |
| x_p | 77 | 57 | 6 |
| x_m | 79 | 53 | 6 |

ta_p and ta_n, part of C0, are below the estimate. X, the banks and CB carry 60 to 80 fF each,
about 6% of their 0.5 to 1 pF; about 4 fF per unit of it is a plate-to-plate term that Magic
adds beside each MIM device. The phase lines carry 37 to 41 fF each, about 13 fF of it to the
next line, and vcm 43 fF.

Conversion gain at tt, at commit 1a89f13 with the first phase generator and the 850 ns run:
28.66 dB with the extracted core (`signoff sim signoff/holsa_sc_core.toml conversion --corner
tt`), 28.60 dB from `signoff/holsa.toml` with the extracted core (which takes the kit's SPICE
for the phase generator's cells rather than their extraction), against 28.55 dB on the
schematic with its wire estimates. In the CI run of commit 51e1bee, with the current phase
generator and the 425 ns run, signoff/holsa_sc_core.toml gives 28.63 dB at tt, 28.61 dB at
ss_cold and 27.04 dB at ff_hot. In the CI run of af5ddd1, with the amplifier's wider NMOS
inputs, it gives 30.47, 30.12 and 28.74 dB. The specification asks for at least 24 dB.

A planted layout fault (tests/faults/lo_gate_wrong_phase.patch: the inner LO switches' gate vias
on the lo_n line) is caught by LVS in `signoff run signoff/holsa_sc_core.toml --only faults`.
