# HOLSA-IQ: design of the divider and the Q register bank

This note gives the design of the two parts that HOLSA-IQ adds to the single path:
holsa_lo_quad, which makes the four 25% LO phases and the two clocks, and the Q
core's register bank in the phase generator. Both were reviewed as a design before
they were built, and both changed with the review.

## holsa_lo_quad

Ports: lo2x, pd (inputs); lo_0, lo_90, lo_180, lo_270, clk_i, clk_q (outputs); vdd, vss.
doc/lo_quad.md describes the block as built and gives its figures at each corner.

A master-slave pair of differential static latches divides lo2x by two: I changes on
rises of lo2x and Q on falls, so (I, Q) runs (1,0), (1,1), (0,1), (0,0), each state a
quarter LO period. Both latches open alike, from equal clock inverters with equal
loads, so the four windows come from lo2x edges and not from gate delays. Each phase
is a NAND3 of one I literal, one Q literal and an enable, followed by the output stage
of holsa_lo_buffer; the four decode paths are identical and the four literals are
equal inverters with equal loads. The wide NAND pull-ups make the outgoing line cross
the LO switch threshold before the incoming one, so each handover is a short gap.

pd is retimed by two flip-flops clocked by lo2x, which release the divider on a fall of
lo2x; every decode has an enable, lo_270's waits for the first rise of clk_i, and the
divider's own supply is cut by a high-Vt header in power-down. No phase or clock is
high in power-down, whatever lo2x does, and no line starts with a runt.

The first design, as reviewed, decoded each phase from one latch output and one
latch storage node with NOR gates, gated only lo_270 with the reset, and took the reset
from one flop. The review showed an overlap of two handovers, lo_0 high in power-down,
and 2.2 degrees of quadrature error from unequal decode paths (IQR-2 to IQR-4 of
doc/design_review.rst); the design above is the fix.

## The Q register bank

The phase generator for HOLSA-IQ is a module of its own, holsa_phase_gen_iq, with
ports clk_i, clk_q, pd, the twelve lines of the I core, the twelve lines of the Q
core (the same names with _q) and sclk. The single path keeps holsa_phase_gen.

1. The I side is the single path's generator unchanged: pd synchroniser (two flops),
   four-bit self-correcting Johnson ring, decodes, break-before-make gates, one line
   driver per line, sclk = ring[0] xor ring[2], all on the rising edge of clk_i.
2. Shadow ring. Five flops, clocked on the falling edge of clk_q (the rise of
   lo_270, a quarter LO period before each rise of clk_i) and reset by pd, hold the
   state that the I ring takes a quarter LO period later: run_q <= sync[0], and
   ring_q <= {ring[2:0], next(ring_q, run_q)}, where next is the ring's feedback
   applied to the shadow's own outputs. Only flop outputs cross from clk_i to clk_q,
   with 1.875 ns from a rise of clk_i to the next fall of clk_q, and the shadow's
   entering bit has a whole period on its own clock. A shadow flop taking the I
   ring's ring_next instead missed setup at ss_n40C_1v60 and ss_100C_1v60 (IQR-1 of
   the design review).
3. Q decodes. The Q lines are decoded from ring_q and run_q by the same gates as
   the I lines, with the same break-before-make structure, and each interlock senses
   the Q core's own lines (SA_Q blocked by SB_Q, SB_Q by SA_Q, RES_A_Q by DUMP_A_Q,
   RES_B_Q by DUMP_B_Q). Every Q line and complement has its own driver, sized as
   the I line's, because each line carries one core.
4. Timing of the cores. The Q core switches its banks a quarter LO period before the
   I core, at the rise of lo_270, which is the start of its lo_n window as the rise
   of lo_0 is the start of the I core's lo_p window. Both openings therefore fall on
   a phase edge of their own core (an opening fraction f = 0 in the plan's IQ-1
   arithmetic); which of a core's two windows starts a frame only moves that core's
   window by half an LO period and does not change the sign of its output. The Q
   outputs settle 625 ps before the I outputs, and both hold at the rise of sclk,
   which the I ring makes. The lead costs little: in one I/Q conversion run at tt
   each (reltol 1e-4, a 50 ps maximum step) with ideal LO phases and clocks in place
   of holsa_lo_quad, a Q side a quarter period ahead of the I side read 0.23 degrees
   of phase error and 47.3 dB of image rejection, and one a quarter period behind
   read 0.02 degrees and 58.5 dB. A Q side behind the I side needs four more flops,
   on the fall of clk_i, to give its crossing more than 625 ps, so the lead is kept.
5. Start. pd resets every flop. The divider's first clk_i rise follows pd's fall by
   two to two and a half lo2x periods, and the synchroniser starts the I ring as in
   the single path. run_q rises at the fall of clk_q between the two clk_i rises that
   raise sync[0] and run, so SB_Q rises a quarter LO period before SB.
6. Checks. The logic bench runs on the RTL and the gate netlist with clk_q a quarter
   period after clk_i, and checks both banks' sequences, the order at every rise in
   both cores, and that each Q line changes a quarter LO period before its I line.
   The flow times the clk_i to clk_q paths with clk_q defined a quarter period after
   clk_i.

## Image rejection under mismatch

The image rejection of two paths with an amplitude ratio g and a phase of Q against I that
departs from 90 degrees by an angle e is

    IRR = (1 + g^2 + 2 g cos e) / (1 + g^2 - 2 g cos e)

so 30 dB holds while e stays below a limit that depends only on g. The conversion run gives g
and e at each corner, with holsa_lo_quad's nominal quadrature error already inside e. Mismatch
in holsa_lo_quad and in the LO switches that load it adds a quadrature error that the
quadrature bench measures. The bound takes the bench's whole figure, nominal part included, as
adding to e in the same direction, which counts the nominal part twice and errs on the safe
side. Figures from the CI run of c121d18:

| Corner | Gain I - Q (dB) | e, conversion run (deg) | IRR from g and e (dB) | IRR measured (dB) | Largest e for 30 dB (deg) | Room for quadrature error (deg) | IRR with 1.4 deg more (dB) |
|---|---|---|---|---|---|---|---|
| tt | 0.10 | 1.56 | 36.56 | 36.56 | 3.56 | 2.00 | 31.53 |
| ss_cold | 0.10 | 2.10 | 34.34 | 34.34 | 3.57 | 1.46 | 30.15 |
| ss_hot | -0.06 | 0.48 | 45.06 | 45.10 | 3.60 | 3.12 | 35.50 |
| ff_hot | 0.15 | 1.90 | 34.59 | 34.59 | 3.49 | 1.59 | 30.44 |

The formula reproduces the measured image rejection within 0.05 dB, so the phase and the gain
difference are all that the conversion run's image holds. The tightest room is 1.46 degrees at
ss_cold, so the row iq_quadrature_mismatch of signoff/holsa_iq.toml bounds the quadrature
error of every one of 30 mismatch samples at ss_cold to within 1.4 degrees, and
iq_lo_handover_mismatch requires every handover of every sample to be a gap. (The bound was
set at 1.4 degrees from the CI run of ffc7aa5, whose conversion window opened 50 ns earlier and
left 1.48 degrees of room at ff_hot.)

In the same CI run the quadrature error of the 30 samples spans -0.67 to +0.98 degrees
(sigma 0.42), and the worst handover is a gap of 27.5 ps (sample 7); the cores are extracted and
holsa_lo_quad is simulated from its schematic. The worst sample, added to each corner's
conversion run, leaves at least 31.2 dB.

The bound does not hold the two cores' and the four followers' own mismatch, which moves g and
e of the conversion run. Their gain is held over 30 samples in the single path's
configuration (mismatch_gain), but CI runs no I/Q conversion over mismatch, because one run
costs about 6 CPU-min. Six samples of the whole macro were run once outside CI at ss_cold
(`signoff sim` of the I/Q conversion bench with a scratch row of 30 samples, `--samples 6`,
the first six of the fixed draw, on the working tree of 1f01cb4):

| Sample | Gain I (dB) | Gain Q (dB) | Image rejection (dB) | Q against I (deg) |
|---|---|---|---|---|
| nominal | 29.17 | 29.07 | 34.34 | 87.90 |
| 1 | 29.06 | 28.98 | 33.66 | 87.68 |
| 2 | 29.37 | 29.37 | 43.52 | 89.24 |
| 3 | 28.87 | 28.72 | 31.62 | 87.15 |
| 4 | 29.66 | 29.58 | 35.84 | 88.23 |
| 5 | 29.03 | 29.12 | 44.50 | 90.26 |
| 6 | 28.03 | 28.05 | 41.85 | 89.08 |

The phase of Q against I spreads by 1.1 degrees (sigma of the six samples) around a mean
1.4 degrees short of 90, more than the 0.43 degrees that holsa_lo_quad's mismatch alone gives,
and the gain difference stays within 0.15 dB. The worst sample keeps 31.6 dB. Six samples do
not bound the tail: with a normal spread of that sigma, about one sample in 35 would fall
short of the 3.57 degrees that 30 dB allows at ss_cold. The image rejection over the whole
macro's mismatch is therefore not signed off, and stands in signoff/pending.
