# Output follower layout

The output buffer holds two PMOS source followers and their PMOS current sources. Each
follower reads one buffer capacitor (CB) and drives a 1 pF ADC input outside the macro.

| Device | Model | W (um) | nf | L (um) | Gate | Source, body |
|---|---|---|---|---|---|---|
| Mfol_p, Mfol_n | pfet_01v8_lvt | 160 | 40 | 0.35 | inp, inn | outp, outn (own n-well) |
| Msrc_p, Msrc_n | pfet_01v8 | 64 | 16 | 0.5 | vb_sf | vdd |

The block is drawn by one Magic script, `layout/holsa_sf_buffer.tcl`, with the PDK's device
generators (`sky130::sky130_fd_pr__pfet_01v8_lvt` and `sky130::sky130_fd_pr__pfet_01v8`) and
hand-drawn wires. Every finger is 4 um wide, as in the schematic, so the current sources keep
the finger of the bias block's mirror unit. The schematic keeps one device per transistor
because LVS merges the parallel fingers.

## Building and checking

`make layout` writes `build/layout/holsa_sf_buffer.gds` in about a second (log in
`build/layout/holsa_sf_buffer.log`). To check it:

    make netlists layout
    signoff extract signoff/holsa_sf_buffer.toml holsa_sf_buffer    # LVS and build/extracted/holsa_sf_buffer.spice, seconds
    signoff run signoff/holsa_sf_buffer.toml --only drc,lvs,pex     # KLayout deck and Magic full rules, about 8 s
    signoff sim signoff/holsa_sf_buffer.toml powerdown --corner tt --samples 0   # about 35 s

The last `signoff run signoff/holsa_sf_buffer.toml --only drc,lvs,pex` passed with zero DRC
errors in both decks, "4 devices and 7 ports match" in LVS, and 247 fF of wiring in the
capacitance-only extraction. `make layout_png` renders a picture of the cell.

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

The two current sources share one strip of 34 fingers in the vdd well. Fingers 0 and 33 are
dummies with their gates on vdd. Between them, the source columns are on vdd and the 16 drain
columns alternate between outp and outn in the order P N N P four times, so both current
sources have eight drains and the same centroid.

## Wiring

Every source and drain column leaves its row on metal1 towards the channel and drops a via1 on
its own track, so no wire crosses another on the same layer. The gate contacts are on the far
side of each row: below the follower parts (joined on metal1, two stubs to inp or inn) and
above the current-source strip (joined on metal1, four stubs to vb_sf).

Each output has a track from the follower row (75 um) and one from the current-source strip
(26 um), 0.8 um wide, joined by two 1.2 um metal3 straps with two via2 at each end. The
straps of outp and outn are placed symmetrically about the centre, so both outputs get the
same track and strap lengths. An output carries up to 0.5 mA while it charges the ADC load.
That current is spread over the 0.8 um tracks, the 1.2 um straps, and a via1 on each of the
output's 24 follower source columns and 8 current-source drain columns.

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
| outp | 100.8 | 58.1 | 10 (cw_outp) |
| outn | 101.7 | 61.4 | 10 (cw_outn) |
| vb_sf | 20.5 | 3.6 | 5 (cw_vb_sf) |
| inp | 25.8 | 9.9 | none |
| inn | 28.3 | 13.3 | none |

About 23 fF of each output's capacitance to vss is its n-well islands over the substrate
(188 um2 per follower at Magic's 120 aF/um2). Of the rest, 17.1 fF is between outp and outn,
9 to 12 fF to vdd and about 11 fF to the follower's own input, which the follower bootstraps. The 100 fF per output
is about 10% of the 1 pF ADC load. The inputs load CB with 10 to 13 fF to vss and 4.0 fF
between each other, which the schematic did not carry. The cw_outp, cw_outn and cw_vb_sf
estimates were removed from `xschem/holsa_sf_buffer.sch`, because the extraction replaces them.

## Power-down current

The power-down bench (`benches/powerdown.sp`) runs the whole macro with the followers from
their extracted layout and the other blocks from their schematics, and reads the supply
current with the LO stopped high and low. The same bench with `--schematic` takes the
followers' schematic instead, with everything else unchanged. Both were run with `signoff sim
signoff/holsa_sf_buffer.toml powerdown --corner CORNER --samples 0`.

| Corner | Extracted followers (uA) | Schematic followers (uA) | Limit (uA) |
|---|---|---|---|
| tt | 0.070 | 0.068 | at most 2 |
| ff_hot | 0.434 | 0.433 | at most 2 |

The extracted layout adds 2 nA at tt and less than 1 nA at ff_hot. The ss_cold corner of the configuration was not run.

## Follower bench

The block bench of the macro's configuration runs on the schematic only, because
`signoff/holsa.toml` gives the followers no layout. `signoff sim signoff/holsa.toml sf_buffer
--corner tt --samples 0` printed the same figures before and after the cw_* capacitors were
removed:

| Figure | Schematic, tt |
|---|---|
| sf_gain_db | -0.586 dB |
| sf_out_cm_v | 0.932 V |
| idd_ma | 0.464 mA |
| sf_vsd_src_v | 0.868 V |
| sf_cin_ff | 15.3 fF |
| sf_noise_nv | 5.75 |

The follower bench and the whole-macro benches have not been run with the extracted
followers.
