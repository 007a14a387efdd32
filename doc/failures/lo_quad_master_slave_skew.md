# LO quad quadrature error from the latch clocks

## Symptom

With the master opened on the rise of ck and the slave on its fall (ckb one inverter later), the two handovers at the master's edges (lo_90 to lo_180 and lo_270 to lo_0) overlapped 11 to 15 ps more than the two at the slave's edges, and quad_error_deg was 0.55 at tt, 0.93 at ss_cold and 1.05 at ss_hot with an ideal 50% lo2x.

## Cause

The master's pass gates opened NMOS first on a slow NOR edge, and the slave's opened PMOS first. The rising and falling storage nodes then crossed with a different skew in the two latches, which moves the rising literal against its complement differently at I edges and at Q edges. The window centres of the I and Q paths differ by half that skew.

## Fix

Both latches open NMOS first, from equal inverters with equal loads. ck opens the master, ckb opens the slave and ck2 the slave's PMOS, and dummy gates on ck and ck2 match the load of ckb. ck is made from lo2x by a NAND with run, whose ratio (PMOS 2.0 um, NMOS 0.6 um) sets the I edges against the Q edges. quad_error_deg is now 0.14 to 0.22 degrees at the four corners, and the four handovers of a corner are within 5.2 ps of each other.
