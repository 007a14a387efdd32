# Phase generator

holsa_phase_gen derives the core's six switch phases, their complements and the
sample clock from clk, the LO buffer's 400 MHz clock branch. It is written in
SystemVerilog (rtl/holsa_phase_gen.sv), synthesised by Yosys to sky130_fd_sc_hd
cells (synth/holsa_phase_gen.ys) and simulated as the kit's transistors through
the netlist that scripts/gates_to_spice.py writes (build/logic/holsa_phase_gen.spice).

A four-bit Johnson ring counts the eight LO periods of a frame. Neighbouring bits
of the ring decode DUMP_A, DUMP_B and the enables of the other phases, and every
flop switches on the rising edge of clk. pd resets every flop asynchronously and
is released through two synchroniser flops. A flag (started) holds SB low until
bank A has been connected once. The sample clock has its own flop, so its two
rising edges in a frame lie exactly 10 ns apart.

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

## Break before make

SA and SB hand over at t = 0 and 4, and a bank's DUMP and RES at t = 2 and 6,
each pair on one clk edge. The phase that closes its switch waits for the gate of
the switch that opens:

| Phase | Logic |
|---|---|
| SA | ring[0] and not SB |
| SB | started and not ring[0] and not SA |
| RES_B | ring[2] and not ring[3] and not DUMP_B |
| RES_A | ring[3] and not ring[2] and not DUMP_A |

SA and SB form a cross-coupled pair, so neither rises before the other's gate
has fallen below the input threshold of its gate, at every corner. That threshold
lies below the level at which the switch conducts (VCM plus its threshold), so
the gap is real at the switch gates. During the gap CH alone integrates, which
is why the gates of SA and SB are x4 cells (and2b_4): their rise time into two
switch gates and about 45 fF of wire sets most of the gap. The RES gates are
x2 cells, because an x1 RES does not reach the conduction level within its
period at ss_cold. The other pairs of a bank (SA and DUMP_A, RES_A and SA, and
those of bank B) are a whole LO period apart by the ring's sequence.

Each gate is an instance of holsa_phase_gate, a module with keep_hierarchy. Yosys
reads the design with `read_slang --keep-hierarchy`, maps each gate on its own,
and flattens the netlist only after mapping. Without this the RES gating is
removed as redundant, since DUMP_B is already low whenever ring[2] is high (see
doc/failures/phase_gen_res_gating.md). The loop between the gates of SA and SB
holds no flop and drives only outputs, so a timing tool that breaks it leaves
every flop-to-flop path unchanged.

## Verification

The logic benches (benches/logic.py with the testbenches in tests/logic/) run on
the RTL and on the gate netlist in Icarus. Besides the phase sequence, the reset state and the
guard between RES and the switch to X, they check at every rise of SA, SB, DUMP
or RES that the other switch of its pair is low. The check runs in the time step
of the rise, so an overlap of zero width between two zero-delay gate outputs
also fails it.

The switch overlap deck (benches/blocks/switch_overlap.sp, bench switch_overlap)
drives the gate netlist from holsa_lo_buffer, with lo through 50 ohm and 100 ps
edges, and loads it with the schematic of holsa_sc_core and the top level's wire
capacitors. VCM is a source at 0.3 VDD. A switch conducts while its gate is
above VCM plus the threshold of the nfet_01v8_lvt switch (W = 4 um, L = 0.15 um),
which the deck takes at each corner as the gate-source voltage for 100 nA times
W/L with the source at VCM and 50 mV across it. For each pair the deck prints the
longer of two handovers, positive for an overlap and negative for a gap, and
checks that the time both gates spend above the level over two frames equals
the overlaps it timed, so that a glitch fails the run.

You can run it with

    signoff sim signoff/holsa.toml switch_overlap --corner ss_cold --samples 0

Figures of commit 026ef65, schematic core and LO buffer with the gate netlist
(the kit's cell netlists, which signoff supplies without junction areas):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Switch threshold at VSB = VCM (mV) | 646 | 740 | 555 |
| SA to SB, t = 4 (ps) | -284 | -491 | -206 |
| SB to SA, t = 0 (ps) | -284 | -491 | -205 |
| SA to DUMP_A (ps) | -2985 | -3651 | -2785 |
| DUMP_A to RES_A (ps) | -370 | -688 | -256 |
| RES_A to SA (ps) | -2691 | -2834 | -2662 |
| SB to DUMP_B (ps) | -2975 | -3651 | -2772 |
| DUMP_B to RES_B (ps) | -371 | -691 | -257 |
| RES_B to SB (ps) | -2727 | -2922 | -2664 |

Every pair breaks before it makes. The gaps are slightly short, because
signoff replaces the cell netlists of build/logic/holsa_phase_gen.spice with the
kit's, which have no junction areas. Run by ngspice directly on the deck that
signoff wrote for ss_cold, with the cells of gates_to_spice.py in place of the
kit's, the gap between SA and SB is 540 ps and that between DUMP_A and RES_A is
739 ps.

The smoke deck benches/blocks/phase_gen.sp (bench phase_gen) at tt gives a
20 to 80% edge of 121 ps on SA, RES_A 338 ps after DUMP_A at mid-rail and
88 uA of supply current, at the same commit.
