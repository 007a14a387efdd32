# LO buffer crossing skew at ss_cold

## Symptom

The first LO buffer split lo_bar into a three-stage arm for lo_p (inverter, NAND, inverter) and a pass gate followed by a NAND and an inverter for lo_n. At tt the two crossings were 19 ps and 25 ps apart, and at ss_cold lo_n rose 61 ps after lo_p fell, far outside the 25 ps limit.

## Cause

With an odd number of inverting stages, the rising output passes through one more pull-up than the falling output. The PMOS is relatively weaker at ss_cold, so that extra pull-up delay grows with the corner and cannot be sized away at tt. The pass gate also passed its rising edge slowly through its small PMOS. A weak cross-coupled pair across the outputs (0.6 um NMOS, 1.2 um PMOS) left the ss_cold skew unchanged.

## Fix

Both arms now start from an in-phase buffered lo (two input inverters) and have four stages each. The lo_p arm is inverter, inverter, NAND and output inverter. The lo_n arm is pass gate, inverter, NAND and output inverter. Every output edge then passes two pull-ups and two pull-downs on both arms, so the crossings track over corners. The skew is now at most 11.6 ps at tt, 8.5 ps at ss_cold and 11.4 ps at ff_hot, with no cross-coupled pair.
