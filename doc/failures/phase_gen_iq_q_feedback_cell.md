# Q ring feedback on a2111oi_0

## Symptom

The first routed I/Q generator missed setup at ss_n40C_1v60 by 0.16 ns
(`python3 benches/flow.py --iq`, slack -0.1636 ns). The failing path ran from a Q ring
flop through nor2_1 and a2111oi_0 into ring_q[0], and the a2111oi_0 alone took 1.25 ns
to rise. Every other figure passed, and the same cell meets 0.15 ns of slack at
ss_100C_1v60, the corner at which the flow repairs timing, so the flow left it in place.

## Cause

The Q ring's feedback is the same function as the I ring's, but ABC maps the whole top
module at once and chose a different cover for it: an a2111oi_0, whose output rises
through four series PMOS of the smallest size. The I ring's copy of the function came
out as o21ai_0 and a211oi_1, as in holsa_phase_gen. A first attempt that excluded only
a2111oi gave nor2_1, a21oi_1 and nor3_1, three cells that the single path does not use.

## Fix

The top-level ABC call in synth/holsa_phase_gen_iq.ys excludes a2111oi and the NOR
cells. The Q feedback is now o21ai_0 and and3_1, and the generator uses one kit cell
more than holsa_phase_gen besides the Q ring's dfrtn_1. After routing, the Q ring's
own path has 0.35 ns of setup slack at ss_n40C_1v60 and the worst setup slack of the
block is 0.29 ns, on the I ring, as in the single path (`python3 benches/flow.py --iq` at the
first cut; 0.37 and 0.20 ns in the CI run of ffc7aa5, after the two generators came to share
their ring and lines).
