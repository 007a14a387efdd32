# Phase generator

holsa_phase_gen derives the core's six switch phases, their complements and the
sample clock from clk, the LO buffer's 400 MHz clock branch. It is written in
SystemVerilog (rtl/holsa_phase_gen.sv), synthesised by Yosys to sky130_fd_sc_hd
cells (synth/holsa_phase_gen.ys) and simulated as the kit's transistors through
the netlist that scripts/gates_to_spice.py writes (build/logic/holsa_phase_gen.spice).

A four-bit Johnson ring counts the eight LO periods of a frame, and every flop
switches on the rising edge of clk. pd resets every flop asynchronously and is
released through two synchroniser flops, whose output (run) starts the ring. The
phases are decoded from neighbouring bits of the ring, and the sample clock is
ring[0] xor ring[2]. Because the ring moves one bit per edge, no decode can
glitch, and both rising edges of sclk (t = 0 and 4) come from ring[0]. Six
flops remain, and the whole generator is 310 transistors.

The ring's feedback is not ring[3] alone. It also needs ring[0] or not ring[1], and
ring[1] or not ring[2], which hold in every state of the sequence and clear the
entering bit of any other state. A ring that starts outside its sequence, because a
short pd pulse did not reset every flop, is back in it within three clk edges
(doc/failures/phase_gen_ring_stray_state.md).

## Ports

| Port | Direction | Description |
|---|---|---|
| clk | input | 400 MHz clock from holsa_lo_buffer |
| pd | input | power-down, active high, asynchronous; all phases low |
| sa, sb | output | bank A or B to X |
| dump_a, dump_b | output | bank A or B to CB |
| res_a, res_b | output | bank A or B to VCM |
| sa_b, sb_b, dump_a_b, dump_b_b, res_a_b, res_b_b | output | complements for the dummies |
| sclk | output | 100 MHz sample clock, rising at t = 0 and 4 |

## Start of the frame

SB is enabled by run, so it is low in power-down and rises one LO period before
the first frame, on the clk edge that raises run. SA rises on the third clk edge
after pd falls, and that edge is t = 0. Bank B is thus connected to X for one LO
period before bank A starts, which only changes the first frame's output.

## Break before make

SA and SB hand over at t = 0 and 4, and a bank's DUMP and RES at t = 2 and 6,
each pair on one clk edge. The phase that closes its switch waits for the line
of the switch that opens:

| Phase | Logic |
|---|---|
| SA | ring[0] and not SB |
| SB | run and not ring[0] and not SA |
| DUMP_B | ring[1] and not ring[2] |
| DUMP_A | ring[2] and not ring[1] |
| RES_B | ring[2] and not ring[3] and not DUMP_B |
| RES_A | ring[3] and not ring[2] and not DUMP_A |

Every phase comes from a NAND gate followed by an inverter that drives the line.
The line that blocks a gate (SB at SA, SA at SB, DUMP at RES) enters through an
inv_1 of its own, which trips well below the level at which a switch conducts
(VCM plus its threshold, 76% of the supply at ss_cold), so the gap is real at the
switch gates. The kit's cells with an inverted input (nand2b_1, nand3b_1) are not
used here, because their 0.42 um input inverter adds about 50 ps to each
handover at ss_cold (the switch overlap deck run by ngspice directly with either
kind of gate). The other pairs of a bank (SA and DUMP_A, RES_A and SA, and
those of bank B) are a whole LO period apart by the ring's sequence.

Each gate is an instance of holsa_phase_gate and each driver one of
holsa_line_driver, modules with keep_hierarchy. Yosys reads the design with
`read_slang --keep-hierarchy`, maps each instance on its own, and flattens the
netlist only after mapping. Without this the RES gating is removed as redundant,
since DUMP_B is already low whenever ring[2] is high (see
doc/failures/phase_gen_res_gating.md). The dump decodes are gates of the same
kind, so that both banks see the same cells. The loop between the gates of SA
and SB holds no flop and drives only outputs, so a timing tool that breaks it
leaves every flop-to-flop path unchanged.

## Line drivers

Each phase line carries 37 to 41 fF inside the drawn core, 13 fF of it to each
neighbouring line, plus the top level's 20 fF wire estimate and the switch gates.
One neighbour of every phase is its own complement, which swings the other way.
The drivers are chosen in the synthesis script (chtype after mapping):

| Lines | Cell | Pull-up, pull-down (um) |
|---|---|---|
| SA, SB, RES_A, RES_B | inv_4 | 4.0, 2.6 |
| DUMP_A, DUMP_B | inv_2 | 2.0, 1.3 |
| every complement | clkinv_2 | 3.0, 0.84 |

The rise of SA and SB sets most of the gap in which CH integrates alone, hence
x4. RES rises only after its own DUMP has fallen, so its driver is x4 as well,
and the complements take clkinv_2 for its wider pull-up, because each follows its
own loaded line and the PMOS of these cells is high-Vt. With inv_2 in both places,
RES rose past the next LO edge at ss_cold and the complements of SB and RES were
still 18 to 24% of the supply below VDD one LO period after their windows, once the
kit's cells were simulated extracted (doc/failures/phase_gen_extracted_cells.md).

| Cells | Count | Transistors |
|---|---|---|
| dfrtp_1 | 6 | 168 |
| inv_1 | 9 | 18 |
| inv_2, inv_4, clkinv_2 | 2, 4, 6 | 70 |
| nand2_1, nand3_1, a211oi_1, o21ai_0, xor2_1 | 3, 3, 1, 1, 1 | 54 |
| Total | 36 | 310 |

gates_to_spice.py prints the count when it writes the netlist, and a unit test
holds it at 310 or fewer, because the generator's transistors take much of the
CPU time of every whole-macro transient.

## Verification

The logic benches (benches/logic.py with the testbenches in tests/logic/) run on
the RTL and on the gate netlist in Icarus. They release pd at five offsets within
an LO period and check the phase sequence, sclk against the phases, the reset
state, the outputs before the first frame (all at reset, except SB in the period
before it), the guard between RES and the switch to X, and at every rise of SA,
SB, DUMP or RES that the other switch of its pair is low. That last check runs
in the time step of the rise, so an overlap of zero width between two zero-delay
gate outputs also fails it. On the RTL the bench also sets the ring to each of the
eight states outside its sequence and fails if it is not back within three edges.

The switch overlap deck (benches/blocks/switch_overlap.sp, bench switch_overlap)
drives the gate netlist from holsa_lo_buffer, with lo through 50 ohm and 100 ps
edges, and loads it with holsa_sc_core (the extracted layout, since
signoff/holsa.toml gives the core its layout key) and the top level's wire
capacitors. VCM is a source at 0.3 VDD. A switch conducts while its gate is
above VCM plus the threshold of the nfet_01v8_lvt switch (W = 4 um, L = 0.15 um),
which the deck takes at each corner as the gate-source voltage for 100 nA times
W/L with the source at VCM and 50 mV across it. For each pair the deck prints
the longer of two handovers, positive for an overlap and negative for a gap, and
checks that the time both gates spend above the level over two frames equals the
overlaps it timed, so that a glitch fails the run.

The deck also prints each line's swing in its windows, the worse of two frames.
A window runs from the LO edge that opens it to half a period after the edge
that closes it. The swing of a phase is its peak and that of a complement the
depth of its trough, both in percent of the supply. The rest figure is the
line's distance from its resting rail one LO period after the closing edge. The
run fails when a swing is below 90% or a rest figure above 10%. A complement's
trough lies below ground, because its own phase falls through 13 fF of
coupling before the complement's inverter answers, so its swing exceeds 100%.

You can run it with

    signoff sim signoff/holsa.toml switch_overlap --corner ss_cold --samples 0

The deck's worst handover is the row switch_handover of signoff/holsa.toml, at most 0 ps
at every corner, so a change to the generator, its drivers, the LO buffer or the switch
loads that reopens an overlap fails sign-off. The deck voids its run when a crossing is
missing or a swing or rest check fails.

Figures of commit f86c229 (`signoff sim signoff/holsa.toml switch_overlap --corner C
--samples 0`), extracted core, schematic LO buffer, and the gate netlist with the kit's
cells extracted from their layouts. Gaps are in ps, swing and rest in percent of the supply:

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Switch threshold at VSB = VCM (mV) | 646 | 740 | 649 | 651 | 555 |
| SA to SB, t = 4 | -467 | -824 | -744 | -332 | -336 |
| SB to SA, t = 0 | -428 | -787 | -667 | -316 | -308 |
| SA to DUMP_A | -2809 | -3206 | -2979 | -2756 | -2710 |
| DUMP_A to RES_A | -541 | -968 | -864 | -381 | -380 |
| RES_A to SA | -2990 | -3353 | -3250 | -2871 | -2872 |
| SB to DUMP_B | -2714 | -3050 | -2836 | -2687 | -2635 |
| DUMP_B to RES_B | -543 | -973 | -868 | -382 | -382 |
| RES_B to SB | -2985 | -3389 | -3280 | -2837 | -2834 |
| Worst handover (switch_handover) | -428 | -787 | -667 | -316 | -308 |
| Lowest swing of a phase | 100.9 | 100.1 | 100.8 | 100.8 | 100.7 |
| Lowest swing of a complement | 100.9 | 99.8 | 100.0 | 100.8 | 100.7 |
| Highest rest | 0.0 | 8.1 | 1.7 | 0.0 | 0.0 |

Every pair breaks before it makes, and every line swings fully in its window. The thinnest
rest is DUMP_B_B at ss_cold.

## Kit cells extracted

signoff/holsa.toml lists the ten kit cells of the generator as `[[cell]]` entries with
`parasitics = "c"`, so every whole-macro run simulates them from the kit's layouts
extracted by Magic, with their junction areas and wire capacitances, as
signoff/holsa_sc_core.toml already did. The kit's own cell netlists have neither.

| Run at tt, commit 35bc75f's blocks | Kit cell netlists | Cells extracted |
|---|---|---|
| Conversion gain (dB) | 30.359 | 30.472 |
| Active power (mW) | 8.567 | 8.653 |
| Conversion run, CPU (s) | 73 | 79 |
| Worst switch handover (ps) | -371 | -425 |

The two conversion runs and a switch overlap run shared the machine (`signoff sim
signoff/holsa.toml conversion --corner tt --samples 0`, and the same with the cell entries
taken out of a copy of the configuration). The extracted cells cost about 8% of a
conversion run's CPU time. With the drivers of that commit, the switch overlap deck at
ss_cold voided its run with the cells extracted: RES rose past the next LO edge and three
complements rested 18 to 24% of the supply from VDD. That is why RES and the complements
have stronger drivers now (doc/failures/phase_gen_extracted_cells.md). The short pd pulse
with which the conversion deck resets the logic also stopped resetting every flop in some
mismatch samples at ss_cold, which the ring's new feedback repairs
(doc/failures/phase_gen_ring_stray_state.md).

The smoke deck benches/blocks/phase_gen.sp (bench phase_gen, 30 fF on each
output) at tt gives a 20 to 80% edge of 111 ps on SA, RES_A 284 ps after DUMP_A
at mid-rail and 81 uA of supply current, at the same commit.

## In the macro

The conversion bench with the extracted core (`signoff sim signoff/holsa.toml
conversion --corner C --samples 0`, commit 0d56a72) gives:

| Corner | Gain (dB) | Offset (mV) | cm_drift_mv | CPU (s) |
|---|---|---|---|---|
| tt | 28.528 | 0.274 | 0.144 | 122 |
| ss_cold | 28.020 | 0.291 | 0.353 | 100 |

The tt run took 122 CPU-s, against 138 CPU-s for the generator of commit 1931055
run just before it on the same machine (user plus sys, one run at a time). The
ss_cold run shared the machine with a power-down run. The power-down current at
ff_hot, generator included, is 0.433 uA (`signoff sim signoff/holsa.toml
powerdown --corner ff_hot --samples 0`).

sclk now rises through the XOR, 0.85 ns after the LO edge at tt and 1.5 ns at
ss_cold (conversion runs above), against 0.57 ns from the former flop at tt. Its
two rising edges in a frame lie 10 ns apart within 30 ps at tt and 60 ps at
ss_cold. Both lie about one LO period before the next DUMP, while CB holds.

## Place and route

The stock OpenROAD flow for sky130hd places and routes the same gate netlist that the
transistor benches simulate (flow/config.mk takes build/logic/holsa_phase_gen.v in place of the
flow's own synthesis), on a 50 um x 50 um die. flow/run.py runs the stages, then checks that
every cell of the routed netlist is still the project's cell on the same nets, at the same or a
larger drive, so that no break-before-make gate or line driver was rebuffered away. The ports
are left unbuffered for the same reason. OpenSTA then times the routed netlist with its
parasitics at each Liberty corner alone, with the 2.5 ns clock and a 5% derate. pd is a false
path, because it clears every flop at once and reaches the ring only through the synchroniser.
Each switch line is loaded with 60 fF and sclk with 20 fF.

| Figure | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 |
|---|---|---|---|
| Setup slack (ns) | 0.52 | 1.90 | 0.32 |
| Hold slack (ns) | 0.64 | 0.19 | 0.65 |

The detailed router left 0 violations (the flow bench of the CI run of ffc7aa5). The ring's
feedback through an a211oi and an o21ai is the longest path, which took the setup slack at
ss_n40C_1v60 from 1.12 ns (CI run of af5ddd1) to 0.29 ns (commit f86c229); the netlist with
the parts shared with the I/Q generator, the same cells under other net names, routes to the
figures above. Every path starts
on a rising clock edge, so the half-period path of DR-5 does not exist. The stock flow's
`make lvs` is not run, because it fails as installed. With the flow's own synthesis every line
was driven by inv_1 and each port had a delay cell. With 60 fF on sclk, as on the switch lines,
its XOR was 9 ps over the Liberty slew limit at ss_n40C_1v60.

## I/Q generator

holsa_phase_gen_iq drives both cores of HOLSA-IQ from clk_i and clk_q, the two clocks of
holsa_lo_quad. Its I side is holsa_phase_gen on clk_i, with the same synchroniser, ring,
decodes, break-before-make gates, line drivers and sclk. The Q core's lines come from a
second ring of five flops on the fall of clk_q and from a second set of gates and drivers,
so that the Q core runs through the same sequence a quarter LO period (625 ps) ahead of the
I core. Each Q line and complement has its own driver, of the same cell as its I line's,
and each Q interlock senses the Q core's own lines.

The module is in rtl/holsa_phase_gen_iq.sv. It takes its parts from rtl/holsa_phase_gen.sv,
where both generators find them: holsa_phase_ring (the synchroniser, the I ring and sclk),
holsa_ring_feedback (the ring's self-correcting feedback, used again by the Q ring) and
holsa_phase_lines (one core's decodes, gates and drivers, instantiated once per core), so
synthesis (synth/holsa_phase_gen_iq.ys), the benches and the flow read both files. The single
path's generator is the same ring and one holsa_phase_lines, and its gate netlist has the
same cells and connections as before the parts were shared. `make logic` writes
build/logic/holsa_phase_gen_iq.json, .v and .spice. The SPICE subcircuit has the ports in
the order below, then vdd and vss.

| Port | Direction | Description |
|---|---|---|
| clk_i | input | 400 MHz, rising with lo_0 |
| clk_q | input | 400 MHz, rising with lo_90, a quarter period after clk_i |
| pd | input | power-down, active high, asynchronous; all phases of both cores low |
| sa, sa_b, sb, sb_b, dump_a, dump_a_b, dump_b, dump_b_b, res_a, res_a_b, res_b, res_b_b | output | the I core's lines, as in holsa_phase_gen |
| sa_q, sa_q_b, sb_q, sb_q_b, dump_a_q, dump_a_q_b, dump_b_q, dump_b_q_b, res_a_q, res_a_q_b, res_b_q, res_b_q_b | output | the Q core's lines |
| sclk | output | 100 MHz sample clock from the I ring, rising at the I core's t = 0 and 4 |

### Q ring

| Register | Clock | Next state |
|---|---|---|
| sync[1:0] | rise of clk_i | {sync[0], not pd} |
| ring[3:0] | rise of clk_i | {ring[2:0], ring_next} |
| run_q | fall of clk_q | sync[0] |
| ring_q[3:0] | fall of clk_q | {ring[2:0], ring_q_next} |

ring_q_next is the ring's feedback applied to ring_q and run_q. The fall of clk_q comes
1.875 ns after a rise of clk_i and 625 ps before the next one, so at each fall ring_q and
run_q take the state that the I ring and run will take a quarter period later. Each Q line
therefore makes the transition of its I line 625 ps earlier. The Q core opens its banks at
the rise of lo_270, the start of its lo_n window, as the I core does at the rise of lo_0.
Both cores hold their outputs at the rise of sclk.

Only flop outputs cross from clk_i to clk_q. A shadow flop that took ring_next itself, the I
ring's longest path, missed setup by 0.54 ns at ss_n40C_1v60 in 1.875 ns. A missed capture
hands SA_Q and SB_Q over one LO period late, on the edge on which DUMP_Q rises, and shorts
X_Q to CB_Q, because nothing but the ring's sequence separates a bank's switch to X from its
switch to CB. With its own entering bit the Q ring's feedback has a whole period, from one
fall of clk_q to the next. Registering on the rise of clk_q would leave 625 ps for the
crossing.

run_q takes sync[0], the synchroniser's first stage, which can be metastable after a pd
release close to a rise of clk_i, and it has 1.875 ns to settle rather than the 2.5 ns of
sync[1]. It is kept, because it is the only flop output that starts the Q ring a quarter
period before the I ring, and because a late or unsettled run_q only delays the Q core's
first frame. ring_q[3:1] are reloaded from the I ring at every fall of clk_q, so a run_q one
period late leaves SA_Q's first window three periods long instead of four, and the Q ring is
in step from the next period on. SA_Q stays low during that time, since ring_q[0] is low, so
a runt on SB_Q can only join bank B to X before the first frame. A second flop on clk_q
would delay the Q core's start by a period at every release.

pd resets every flop of both rings. The Q ring's flops are dfrtn_1, the kit's flop with a
falling-edge clock.

### Cells

| Cells | Count | Transistors |
|---|---|---|
| dfrtp_1, dfrtn_1 | 6, 5 | 308 |
| inv_1 | 18 | 36 |
| inv_2, inv_4, clkinv_2 | 4, 8, 12 | 140 |
| nand2_1, nand3_1, a211oi_1, o21ai_0, and3_1, xor2_1 | 7, 6, 1, 2, 1, 1 | 102 |
| Total | 71 | 586 |

The I side maps to the cells of holsa_phase_gen. The Q ring's feedback is o21ai_0 and and3_1,
because the synthesis script keeps ABC off a2111oi_0, which missed setup at ss_n40C_1v60
(doc/failures/phase_gen_iq_q_feedback_cell.md), and off the NOR cells. dfrtn_1 and and3_1
are the two kit cells that holsa_phase_gen does not use, and signoff/holsa_iq.toml must list
both among its `[[cell]]` entries, as it lists the other ten. gates_to_spice.py prints the
count, and a unit test holds it at 586 or fewer.

### Verification

`python3 benches/logic.py bench --iq` and `python3 benches/logic.py reset --iq` run
tests/logic/tb_holsa_phase_gen_iq.sv and tb_holsa_phase_gen_iq_reset.sv in Icarus on the
RTL and on the gate netlist, with clk_q rising a quarter period after clk_i. The bench
releases pd at 0.10, 0.62, 1.25, 1.85, 1.90 and 2.40 ns after a rise of clk_i and checks,
for both cores, the reset state, the outputs before the first frame, five frames of the
sequence, the complements, and at every rise of SA, SB, DUMP or RES that the other switch of
its pair is low in the time step of the rise. At every rise of DUMP it also checks that the
bank's switch to X is low and did not fall in the same time step. sclk is checked against
the I core's frame. Every edge of a Q line must find the same edge of its I line 625 ps
later, and every edge of an I line the Q line's edge 625 ps earlier, within 10 ps. After
each rise of clk_i, ring_q and run_q must equal ring and run. On the RTL the bench also sets
the I ring to each state outside its sequence, with ring_q set to another, and fails unless
both rings are back in step within four edges of clk_i (three at most in the current RTL)
and stay so. Both benches report 0 on the RTL and on the gate netlist.

The unit tests in tests/test_logic.py run a copy of the RTL with the Q ring's entering bit
captured one edge late, as a missed setup would leave it (the bench reports DUMP_B_Q rising
while SB_Q falls), with the Q lines driven from the I ring, and with the Q ring's
asynchronous reset removed (the reset test finds the twelve Q lines unknown).

### Place and route

`python3 benches/flow.py --iq` runs the stock flow as for the single path, on
build/logic/holsa_phase_gen_iq.v with flow/holsa_phase_gen_iq.mk and
flow/holsa_phase_gen_iq.sdc, in build/flow_iq, on a 65 um x 65 um die (19% utilisation).
The SDC defines clk_i with a 2.5 ns period and clk_q with the same period and its rise at
0.625 ns, so the paths from the I ring to the Q ring's falling-edge flops are timed in
1.875 ns. flow/slack.tcl writes those paths on their own to timing/CORNER_crossing.rpt.

| Figure | ss_100C_1v60 | ff_n40C_1v95 | ss_n40C_1v60 |
|---|---|---|---|
| Setup slack (ns) | 0.41 | 1.48 | 0.20 |
| Hold slack (ns) | 0.72 | 0.22 | 0.74 |
| Setup slack, clk_q paths (ns) | 0.49 | 1.48 | 0.37 |
| Setup slack, clk_i to clk_q (ns) | 0.49 | 1.48 | 0.51 |
| Hold slack, clk_i to clk_q (ns) | 1.04 | 0.74 | 0.93 |
| Slew slack (ns) | 0.67 | 1.14 | 0.39 |
| Capacitance slack (pF) | 0.020 | 0.063 | 0.010 |

These are the flow bench's figures in the CI run of ffc7aa5. The detailed router left 0
violations, and the routed netlist kept every cell of the project's own on its nets. The worst setup path at ss_n40C_1v60 is the I ring's feedback,
as in the single path. The crossing keeps about 0.5 ns at both slow corners, which is the
margin for a divider whose clk_i rise to clk_q fall is shorter than 1.875 ns.
