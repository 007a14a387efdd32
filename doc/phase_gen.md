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
flops remain, and the whole generator is 290 transistors.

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
| SA, SB | inv_4 | 4.0, 2.6 |
| DUMP_A, DUMP_B, RES_A, RES_B | inv_2 | 2.0, 1.3 |
| SA_B, SB_B, RES_A_B, RES_B_B | inv_2 | 2.0, 1.3 |
| DUMP_A_B, DUMP_B_B | clkinv_2 | 3.0, 0.84 |

The rise of SA and SB sets most of the gap in which CH integrates alone, hence
x4. The complements of DUMP take clkinv_2 for its wider pull-up. With inv_2
(commit c704aca), DUMP_B_B was still 9.6% of the supply below VDD one LO period
after its window, in the ss_cold deck run by ngspice directly with the cells of
gates_to_spice.py, which carry junction areas. The PMOS of these cells is
high-Vt, so every line is slowest to rise at ss_cold.

| Cells | Count | Transistors |
|---|---|---|
| dfrtp_1 | 6 | 168 |
| inv_1 | 10 | 20 |
| inv_2, inv_4, clkinv_2 | 8, 2, 2 | 58 |
| nand2_1, nand3_1, nor2_1, xor2_1 | 3, 3, 1, 1 | 44 |
| Total | 36 | 290 |

gates_to_spice.py prints the count when it writes the netlist, and a unit test
holds it at 290 or fewer, because the generator's transistors take most of the
CPU time of every whole-macro transient.

## Verification

The logic benches (benches/logic.py with the testbenches in tests/logic/) run on
the RTL and on the gate netlist in Icarus. They release pd at five offsets within
an LO period and check the phase sequence, sclk against the phases, the reset
state, the outputs before the first frame (all at reset, except SB in the period
before it), the guard between RES and the switch to X, and at every rise of SA,
SB, DUMP or RES that the other switch of its pair is low. That last check runs
in the time step of the rise, so an overlap of zero width between two zero-delay
gate outputs also fails it.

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

Figures of commit 0d56a72, extracted core, schematic LO buffer and the gate
netlist with the kit's cell netlists (which signoff supplies without junction
areas). Gaps are in ps, swing and rest in percent of the supply:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Switch threshold at VSB = VCM (mV) | 646 | 740 | 555 |
| SA to SB, t = 4 | -397 | -713 | -288 |
| SB to SA, t = 0 | -371 | -691 | -268 |
| SA to DUMP_A | -2776 | -3153 | -2687 |
| DUMP_A to RES_A | -606 | -1209 | -431 |
| RES_A to SA | -2919 | -3294 | -2809 |
| SB to DUMP_B | -2718 | -3049 | -2639 |
| DUMP_B to RES_B | -606 | -1213 | -431 |
| RES_B to SB | -2914 | -3279 | -2787 |
| Lowest swing of a phase | 100.8 | 99.7 | 100.7 |
| Lowest swing of a complement | 107.7 | 111.9 | 104.8 |
| Highest rest | 0.0 | 3.4 | 0.0 |

Every pair breaks before it makes, and every line swings fully in its window.
The same deck at ss_cold, run by ngspice directly with the cells of
gates_to_spice.py (junction areas included) in place of the kit's, gives gaps of
770 ps (SA to SB) and 1266 ps (DUMP_A to RES_A), a lowest swing of 99.2% and a
highest rest of 6.2%.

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
| Setup slack (ns) | 1.22 | 2.10 | 1.12 |
| Hold slack (ns) | 0.64 | 0.19 | 0.65 |

The detailed router left 0 violations (bench flow in the CI runs of ca8458d and af5ddd1, which route the same netlist). Every path starts
on a rising clock edge, so the half-period path of DR-5 does not exist. The stock flow's
`make lvs` is not run, because it fails as installed. With the flow's own synthesis every line
was driven by inv_1 and each port had a delay cell. With 60 fF on sclk, as on the switch lines,
its XOR was 9 ps over the Liberty slew limit at ss_n40C_1v60.
