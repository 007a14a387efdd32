# Amplifier layout

The transconductance amplifier with its CMFB (holsa_ta) is drawn by one Magic script,
`layout/holsa_ta.tcl`, in the same way as the core (doc/sc_core.md). The kit's generators
draw the devices, and the script places them by hand and wires them on metal1 to metal4.
The cell is 145.4 um x 123.3 um, so signoff's `holsa_ta.area_um2` is 17,928 um2 (lvs check of
`signoff run signoff/holsa_ta.toml --only drc,lvs,pex`). It passes the kit's KLayout deck and
Magic's full rules with no error, and LVS matches the schematic.

## Floorplan

The P half (rfp in, ta_p out) is left of the centre line x = 0 and the M half is its mirror
image on the right. From the top edge, which faces the core, down:

| Row | Devices | Arrangement |
|---|---|---|
| Cascodes | Mp_cas, Mn_cas of both halves | PMOS cascodes of both halves share one well at the centre, with the NMOS cascodes outside them |
| CMFB | MSP, MSN, MR, MTL, MDL, MDN, Mt | sense pair and reference at the centre, MTL in two halves beside them, the diode loads and the trim sinks outside |
| Mp_in | MPp, MPn | 16 units and two dummies in one well |
| Mn_in | MNp, MNn | 16 units and two dummies |
| Bias resistors | RBPp, RBNp, RBNn, RBPn | mirrored, with a dummy at each end |
| Coupling capacitors | CCPp, CCNp, CCNn, CCPn | 2 x 4 MIM units, 28.5 um x 30 um pitch |

Every transistor sits in its own guard ring from the generator (a substrate ring for NMOS, a
well ring for PMOS). The ring sides are tied on metal1 and via1 to the vss or vdd track of
their row, so the input devices are guarded and the substrate is tapped across the whole
block. There is one vss.

Every source and drain strip drops through a via1 to a metal2 track of its net that crosses
the row. The gate pads are joined by a metal1 bar and taken up over the ring to gate tracks
above the row, and the Mn_in units, whose generator alternates gate contacts top and bottom
at L = 0.25 um, have gate tracks below the row too. Vertical metal3 buses beyond the rows join
the rows' tracks: vdd, vss, pc, nc and the two gate nets of the P half on the left, and those
of the M half mirrored on the right. The gate buses run on down to metal3 lines that reach
the capacitor columns through via3.

## Devices as drawn

| Device | Schematic | Drawn |
|---|---|---|
| Mp_in (MPp, MPn) | 8 x W = 16, L = 0.25 | 8 units of one 16 um finger each |
| Mn_in (MNp, MNn) | 8 x W = 36 (nf = 9), L = 0.25 | 8 units of nine 4 um fingers each |
| Mp_cas (MPCp, MPCn) | 8 x W = 8, L = 0.5, low Vt | one device of eight 8 um fingers |
| Mn_cas (MNCp, MNCn) | 8 x W = 12 (nf = 3), L = 0.3 | one device of 24 fingers of 4 um |
| Mt (MTp, MTn) | 8 x W = 2, L = 0.5 | one device of eight 2 um fingers |
| MSP, MSN | W = 6, L = 0.35, low Vt | two units of one 3 um finger each |
| MR | W = 12 (nf = 2), L = 0.35, low Vt | four units of one 3 um finger each |
| MTL | W = 16 (nf = 4), L = 0.5 | two devices of two 4 um fingers |
| MDL, MDN | W = 2, L = 0.5 | one 2 um finger each |
| RB* | res_high_po 0.69 x 5.3 um | one generator resistor each |
| CC* | cap_mim_m3_1, 2 x (25 x 28 um) | two units each |

LVS adds the widths of parallel fingers. The kit's models are binned by finger width, so
the input devices and the PMOS cascodes are drawn with the schematic's own finger widths
(doc/failures/ta_layout_finger_bins.md). The CMFB units are 3 um fingers where the schematic
has 6 um, because the common centroid needs two units of each sense device.

## Matching

- Mp_in and Mn_in each fill one row, with the units of both halves in the order
  D P N N P N P P N P N N P N P P N D. The P units and the N units both have their centroid on
  the centre line, and the mirror about it turns every P unit into an N unit.
- The CMFB's sense pair and reference are in the order D R A B R R B A R D, where A is MSP,
  B is MSN and R is MR, with a common centroid for all three.
- The dummies (D) have gate, source and drain on the ring's rail, so LVS drops them as shorted
  devices, and the schematic has none.
- The bias resistors are in the order D RBPp RBNp RBNn RBPn D. Each dummy resistor has both
  ends tied to its own substrate ring in local interconnect, so LVS drops it as well.
- CCPp takes the outer column of the P half and CCNp the inner one, two units each. The M half
  is the flipped image. The bottom plates (rfp, rfn) are one metal3 sheet per half, and the top
  plates of a column are joined by metal4.

The generator stops at 30 um per MIM side, so each coupling capacitor is two 25 x 28 um units.
The schematic says the same (`W=25 L=28 MF=2`). From the kit's area and perimeter figures
(2 fF/um2, 0.19 fF/um) the pair is 2.84 pF, 0.4% more than the single 35 x 40 um unit before.

## Outputs

ta_p and ta_n leave the top edge at x = -8 um and +8 um on metal3. Each is one metal2 track
(about 22 um) over its half's cascode drains and one metal3 line (about 12 um) from the CMFB
gate track up to the edge. The two are mirror images except the last 0.6 um to the CMFB gate
tracks, which lie one above the other. The capacitors and the buses are far from them. The
capacitance-only extraction (build/extracted/holsa_ta.spice, from `signoff run
signoff/holsa_ta.toml --only drc,lvs,pex`) puts 37.7 fF of wiring and coupling on ta_p and
38.0 fF on ta_n. About 14 fF of it is to nc and 9.5 fF to pc, between the interleaved fingers
of the cascodes.

The schematic no longer has the cw_ta_p and cw_ta_n wire estimates (15 fF each), because the
extraction replaces them.

## Simulated netlist

Magic's extraction gives every finger a transistor of its own: 276 in the amplifier and 118 in
the followers, against 20 devices in their schematics. That more than doubled the CPU time of
a whole-macro transient. `make extracted` runs `signoff extract` on the drawn block and merges
the parallel fingers with scripts/merge_fingers.py into build/extracted/NAME_merged.spice,
which the `extracted` key of every configuration names. A group of fingers that the schematic
describes with the same nets, model, length, finger width and total width takes that device's
name, units and fingers, so the wake-up bench probes the input devices by their schematic
names. Other groups (the CMFB's 3 um fingers) become one finger repeated by m. Every wiring
capacitance is kept, and signoff's LVS compares the merged netlist with the schematic. The
merge also gives every transistor the schematics' source and drain squares (0.29 um / W),
which Magic's own netlist lacks. A conversion run at tt took 84 CPU-s on the merged netlist
against 158 CPU-s on Magic's own (doc/failures/extracted_fingers_cpu_time.md).

## Ports

| Port | Layer | Where |
|---|---|---|
| ta_p, ta_n | metal3 | top edge, x = -8 and +8 um |
| vbp_cas, vbn_cas | metal2 | gate tracks above the cascode row |
| vref, vbp, trim_g | metal2 | gate tracks above the CMFB row |
| trim_d | metal2 | drain track of the CMFB row |
| vbp_in, vbn_in | metal2 | tracks under the bias resistors |
| rfp, rfn | metal3 | bottom-plate sheets of the left and right capacitor halves |
| vdd, vss | metal3 | left buses (the right ones are the same nets) |

## Rebuilding and checking

    make netlists layout
    signoff extract signoff/holsa_ta.toml holsa_ta                # LVS and the extracted netlist, seconds
    signoff run signoff/holsa_ta.toml --only drc,lvs,pex          # both DRC decks, about 15 s
    signoff sim signoff/holsa_ta.toml noise --corner tt --samples 0

`make layout_png` renders doc/plots/holsa_ta_layout.png with KLayout.

A planted layout fault (tests/faults/ta_cascode_bias_swapped.patch, the rfp half's Mn_cas gate
on vbp_cas) is caught by LVS in `signoff run signoff/holsa_ta.toml --only faults`, which was
run in a copy of the project.

## Extracted amplifier against the schematic

The noise bench was run on the schematic first, with the cw estimates still in it
(`signoff sim signoff/holsa.toml noise --corner C --samples 0`), and then on the extracted
amplifier (`signoff sim signoff/holsa_ta.toml noise --corner C --samples 0`). In both, the
bias block and the followers come from their schematics. The core, which is the amplifier's
load, comes from its layout in the first run and from its schematic in the second, which is
why the CH, CR and CB figures of the two runs differ.

| Corner | Source | gm_ms | c0_ff | g_us | nf_db |
|---|---|---|---|---|---|
| tt | schematic | 21.78 | 151.05 | 85.25 | 7.40 |
| tt | extracted | 21.69 | 140.09 | 84.89 | 7.44 |
| ss_hot | schematic | 17.26 | 199.67 | 143.66 | 8.82 |
| ss_hot | extracted | 16.73 | 189.26 | 140.48 | 8.91 |

C0 is about 11 fF lower in the extracted amplifier than the schematic with its 15 fF estimate.
The noise figure of the extracted amplifier meets the 13 dB row (noise_figure_extracted) at
both corners, and stays within the 9 dB stretch goal at ss_hot. gm falls 3% at ss_hot,
which may come from the CMFB's narrower fingers. That has not been checked. ss_cold and ff_hot,
the mismatch samples and the conversion bench with the extracted amplifier were not run.

## C0, G and gain over the corners

C0 and G are the noise bench's figures of the amplifier's output admittance at 400 MHz, with
the core's LO switches open, and gm its transconductance. Before is the schematic amplifier
with its 15 fF wire estimates, loaded by the extracted core (`signoff sim signoff/holsa.toml
noise --corner C --samples 0` at commit 35bc75f). After is the CI run of 30a72ef, with the
amplifier, the core and the followers extracted. The gains are whole-macro conversion runs:
before, the model bench's own run in the CI run of af5ddd1 (schematic amplifier and
followers, the kit's cell netlists); after, the conversion bench of the CI run of 30a72ef,
which also has the phase generator's stronger RES drivers and its kit cells extracted.

| Corner | gm before (mS) | gm after | C0 before (fF) | C0 after | G before (uS) | G after | Gain before (dB) | Gain after |
|---|---|---|---|---|---|---|---|---|
| tt | 21.78 | 21.49 | 151.1 | 143.9 | 85.3 | 83.9 | 30.34 | 30.63 |
| ss_cold | 17.58 | 17.41 | 144.4 | 133.8 | 44.9 | 41.3 | 29.60 | 30.39 |
| ss_hot | 17.26 | 17.05 | 199.7 | 194.5 | 143.7 | 144.8 | 27.28 | 27.81 |
| ff_cold | 24.10 | 23.78 | 126.9 | 120.4 | 66.5 | 64.3 | 32.37 | 32.66 |
| ff_hot | 24.85 | 24.38 | 187.1 | 188.4 | 242.6 | 246.2 | 28.80 | 28.57 |

The drawn outputs carry 5 to 11 fF less than the schematic's estimate except at ff_hot, and
gm is 1 to 2% lower. The gain rises by 0.3 to 0.8 dB
except at ff_hot, where G is highest, and the worst corner, ss_hot, keeps 3.81 dB of margin.

