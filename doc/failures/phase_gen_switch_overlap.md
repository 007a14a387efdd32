# Overlap of SA and SB

## Symptom

The switch overlap deck (`signoff sim signoff/holsa.toml switch_overlap`, commit
1836eac, gate netlist driven by the LO buffer and loaded by the core's schematic)
found SA and SB both conducting at t = 0, and SB rising far behind SA's fall at
t = 4. A switch counts as conducting while its gate is above VCM plus the
switch threshold at that corner (646 mV at tt, 740 mV at ss_cold, 555 mV at
ff_hot). Positive figures are overlaps and negative figures gaps, in ps:

| Pair | tt | ss_cold | ff_hot |
|---|---|---|---|
| SB to SA, t = 0 | +112 | +27 | +130 |
| SA to SB, t = 4 | -754 | -1623 | -474 |
| DUMP_A to RES_A | -517 | -1273 | -302 |
| DUMP_B to RES_B | -240 | -773 | -72 |

The design review's figures (219 ps at tt) took a fixed 0.45 V above VCM, and the
deck's threshold, taken with the body effect, puts the level higher and the
overlaps shorter. The other pairs of each bank were at least 2.4 ns apart. In the overlap the fresh
bank, still at VCM, shares charge with CH and the outgoing bank, which then dumps
less than it integrated. In the gap at t = 4, CH alone integrates for up to 1.6 ns.

## Cause

SA was the output of the ring's first flop and SB a NOR of SA and the first-frame
flag, so both changed on one clk edge through different gates and nothing ordered
them. At t = 0 SB fell one gate after SA rose. At t = 4 SB rose through the
series pull-up of an x1 NOR into two switch gates and about 45 fF of wire, which
takes more than a nanosecond at ss_cold to reach the conduction level. The DUMP
and RES pairs were apart only by the race between their gates (see
phase_gen_res_gating.md).

## Fix

SA and SB now come from a cross-coupled pair of gates, SA = ring[0] and not SB,
SB = started and not ring[0] and not SA, so the phase that closes its switch
waits for the gate of the one that opens. Each gate is an x4 cell (and2b_4), to
keep the gap short. Each RES waits for its own DUMP in the same way. With commit
026ef65 every pair is a gap at every corner:

| Pair | tt | ss_cold | ff_hot |
|---|---|---|---|
| SB to SA, t = 0 | -284 | -491 | -205 |
| SA to SB, t = 4 | -284 | -491 | -206 |
| DUMP_A to RES_A | -370 | -688 | -256 |
| DUMP_B to RES_B | -371 | -691 | -257 |

The conversion gain at tt (`signoff sim signoff/holsa.toml conversion --corner tt`,
schematic) moved from 28.552 dB at commit 1836eac to 28.438 dB at commit 026ef65.
The four added cells raise the generator from 299 to 347 transistors, and the
conversion run from 247 to 293 CPU-s (user plus sys, both runs at once on this
machine).

## With the drawn core

The extracted core adds 37 to 41 fF to each phase line, which slowed every
line and left DUMP_A and DUMP_B below the switch level at ss_cold (see
phase_gen_line_drive.md). With line drivers of their own and gates whose
blocking line enters through an inv_1, every pair is again a gap
(`signoff sim signoff/holsa.toml switch_overlap`, extracted core), in ps:

| Pair | tt, 1931055 | tt, 0d56a72 | ss_cold, 1931055 | ss_cold, 0d56a72 | ff_hot, 1931055 | ff_hot, 0d56a72 |
|---|---|---|---|---|---|---|
| SA to SB, t = 4 | -384 | -397 | -696 | -713 | -273 | -288 |
| SB to SA, t = 0 | -400 | -371 | -728 | -691 | -285 | -268 |
| DUMP_A to RES_A | -661 | -606 | no crossing | -1209 | -453 | -431 |
| DUMP_B to RES_B | -662 | -606 | no crossing | -1213 | -455 | -431 |

The gap between SA and SB, in which CH integrates alone, is within 40 ps of
its former length at every corner.
