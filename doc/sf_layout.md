# Output follower layout

The output buffer holds two PMOS source followers and their PMOS current sources. Each
follower reads one buffer capacitor (CB) and drives a 1 pF ADC input outside the macro.

| Device | Model | W (um) | nf | L (um) | Gate | Source, body |
|---|---|---|---|---|---|---|
| Mfol_p, Mfol_n | pfet_01v8_lvt | 160 | 40 | 0.35 | inp, inn | outp, outn (own n-well) |
| Msrc_p, Msrc_n | pfet_01v8 | 48 | 12 | 0.5 | vb_sf | vdd |

The block is drawn by one Magic script, `layout/holsa_sf_buffer.tcl`, with the PDK's device
generators (`sky130::sky130_fd_pr__pfet_01v8_lvt` and `sky130::sky130_fd_pr__pfet_01v8`) and
hand-drawn wires. Every finger is 4 um wide, as in the schematic, so the current sources keep
the finger of the bias block's mirror unit. Each current source is six of those units (about
180 uA at tt), which keeps the four followers of HOLSA-IQ within its 10 mW limit. The schematic
keeps one device per transistor because LVS merges the parallel fingers.

## Building and checking

`make layout` writes `build/layout/holsa_sf_buffer.gds` in about a second (log in
`build/layout/holsa_sf_buffer.log`). To check it:

    make netlists layout
    signoff extract signoff/holsa_sf_buffer.toml holsa_sf_buffer    # LVS and build/extracted/holsa_sf_buffer.spice, seconds
    signoff run signoff/holsa_sf_buffer.toml --only drc,lvs,pex     # KLayout deck and Magic full rules, about 8 s
    signoff sim signoff/holsa_sf_buffer.toml powerdown --corner tt --samples 0   # about 35 s

The full sign-off of the block is `signoff run signoff/holsa_sf_buffer.toml` (about 30 s),
which adds the power-down row at tt, ss_cold and ff_hot. Its last run ended SIGNOFF PASS with
zero DRC errors in both decks, "4 devices and 7 ports match" in LVS, and 238 fF of wiring in
the capacitance-only extraction. `make layout_png` renders a picture of the cell.

The simulations use Magic's extraction with the parallel fingers merged, as described for
the amplifier in doc/ta_layout.md.

## Floorplan

The cell is 88.25 um x 24.15 um in the GDS, and signoff's `holsa_sf_buffer.area_um2` is
2,131 um2. From bottom to top it holds:

- a substrate tap strip on vss, with the inp and inn tracks (metal2) above it
- the follower row, eight follower parts in their own n-well islands with a dummy island at
  each end
- a channel of six metal2 tracks, three for the follower row (vss, outn, outp) and three for
  the current-source strip (outn, outp, vdd)
- the current-source strip in one vdd well, with the vb_sf track above it
- a second substrate tap strip on vss

Two metal3 straps at the left and right ends join both tap strips to the vss track.

## Matching

Each follower is split into four parts of nf = 10 (W = 40 um). A follower's n-well is its own
source, so every part sits in its own well island, with the island's guard ring tied to the
part's source. The eight islands are placed at a 9.5 um pitch in the order

    dummy  P N N P P N N P  dummy

where P is Mfol_p and N is Mfol_n. Both followers have their centroid on the row's centre, and
every part sees the same neighbour at the same distance except the end parts, which face the
dummies. The dummies are two-finger parts of the same device with gate, source, drain and well
on vss. LVS drops them as shorted devices.

The two current sources share one strip of 34 fingers in the vdd well, at a 0.79 um finger
pitch. Fingers 5 to 28 are active. Their source columns are on vdd, and their 12 drain columns
alternate between outp and outn in the order

    N P P N  N P P N  N P P N

so each current source has six drains and both have their centroid on the strip's centre.
The five fingers at each end (0 to 4 and 29 to 33) are dummies with source, drain and gate on
vdd, which LVS drops as shorted devices. The strip keeps the length it had with eight units a
current source, so the cell's size and its channel wiring did not change when the current
sources were cut to six units.

## Wiring

Every source and drain column leaves its row on metal1 towards the channel and drops a via1 on
its own track, so no wire crosses another on the same layer. The gate contacts are on the far
side of each row: below the follower parts (joined on metal1, two stubs to inp or inn) and
above the current-source strip (joined on metal1 over fingers 5 to 28, four stubs to vb_sf).
The dummy gates at each end of the strip are joined on their own metal1 bar and tied to the
outermost vdd column.

Each output has a track from the follower row (75 um) and one from the current-source strip
(26 um), 0.8 um wide, joined by two 1.2 um metal3 straps with two via2 at each end. The
straps of outp and outn are placed symmetrically about the centre, so both outputs get the
same track and strap lengths. An output carries up to 0.5 mA while it charges the ADC load.
That current is spread over the 0.8 um tracks, the 1.2 um straps, and a via1 on each of the
output's 24 follower source columns and 6 current-source drain columns.

| Port | Layer | Where |
|---|---|---|
| inp, inn | metal2 | input tracks, left end |
| outp, outn | metal3 | left output straps |
| vb_sf | metal2 | bias track above the current sources |
| vdd | metal2 | top channel track |
| vss | metal3 | left vss strap |

## Extracted capacitance

The table gives the wiring capacitance from `signoff extract signoff/holsa_sf_buffer.toml
holsa_sf_buffer` (capacitance only, nominal). The same values are used at every corner of the
power-down runs below.

| Net | Extracted layout, total (fF) | To vss (fF) | Schematic estimate before (fF) |
|---|---|---|---|
| outp | 97.5 | 58.0 | 10 (cw_outp) |
| outn | 98.4 | 61.3 | 10 (cw_outn) |
| vb_sf | 16.2 | 3.1 | 5 (cw_vb_sf) |
| inp | 25.8 | 9.9 | none |
| inn | 28.3 | 13.3 | none |

About 23 fF of each output's capacitance to vss is its n-well islands over the substrate
(188 um2 per follower at Magic's 120 aF/um2). Of the rest, 16.9 fF is between outp and outn,
7 to 9 fF to vdd and about 11 fF to the follower's own input, which the follower bootstraps.
The 98 fF per output is about 10% of the 1 pF ADC load. The inputs load CB with 10 to 13 fF to
vss and 4.0 fF between each other, which the schematic did not carry. The cw_outp, cw_outn and
cw_vb_sf estimates were removed from `xschem/holsa_sf_buffer.sch`, because the extraction
replaces them.

## Power-down current

The power-down bench (`benches/powerdown.sp`) runs the whole macro with the followers from
their extracted layout and the other blocks from their schematics, and reads the supply
current with the LO stopped high and low. The same bench with `--schematic` takes the
followers' schematic instead, with everything else unchanged. Both were run with `signoff sim
signoff/holsa_sf_buffer.toml powerdown --corner CORNER --samples 0`.

| Corner | Extracted followers (uA) | Schematic followers (uA) | Limit (uA) |
|---|---|---|---|
| tt | 0.070 | 0.068 | at most 2 |
| ss_cold | 0.061 | 0.059 | at most 2 |
| ff_hot | 0.434 | 0.434 | at most 2 |

The extracted layout adds 2 nA at tt and ss_cold and less than 1 nA at ff_hot.

## Follower bench

`signoff/holsa.toml` gives the followers their layout, so its block bench and the whole-macro
benches take the merged extraction. `signoff sim signoff/holsa.toml sf_buffer --corner tt
--samples 0` gave, with and without `--schematic`:

| Figure | Extracted, tt | Schematic, tt |
|---|---|---|
| sf_gain_db | -0.576 dB | -0.576 dB |
| sf_out_cm_v | 0.908 V | 0.908 V |
| idd_ma | 0.349 mA | 0.349 mA |
| sf_vsd_src_v | 0.892 V | 0.892 V |
| sf_cin_ff | 29.6 fF | 14.3 fF |
| sf_noise_nv | 6.05 | 6.05 |

The extra 15 fF of extracted input capacitance comes mostly from the inputs' wiring to vss and
to each other. Their wiring to the follower's own output is bootstrapped.

The conversion bench of the single path at its slowest corner (`signoff sim signoff/holsa.toml
conversion --corner ss_cold --samples 0`, with the drawn blocks from their layout) gave:

| Figure | ss_cold |
|---|---|
| gain_db | 30.41 dB |
| offset_mv | 0.298 mV |
| cm_drift_mv | 0.425 mV |
| active_mw | 4.67 mW |
