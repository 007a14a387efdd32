# LO quad release from power-down

## Symptom

Three versions of the reset synchroniser failed to start the divider cleanly, each in the quadrature bench with pd released at 2.3 ns.
- With the first latch's storage node driving the second latch's pass gate directly, the first latch lost its state each time the second opened, and the divider never started at ff_hot (idd_ma = 0.035, no lo_0 window).
- With the last latch's minimum-size NOR driving the six enable gates directly, its output rose too slowly and the latch's own feedback set it back when lo2x rose, so rst never fell at any corner.
- With the latch clocks gated by rst_b, three gates after the synchroniser, rst_b rose about 600 ps after the fall of lo2x at ss_cold. The first latch clock rose late, and clk_i started with a 969 ps pulse against the 1000 ps that the bench accepts.

## Cause

A latch's storage node can't drive a further pass gate, and a release path built from minimum-size and hvt devices is too slow at ss_cold for the 625 ps between the fall of lo2x and the next rise.

## Fix

Each of the four latches drives the next from its NAND or NOR output, and the last latch's output (run) enables the latch clock directly. rst and rst_b are buffered from run on vdd. At every corner the first pulse of each line is now a whole one (690 to 733 ps at a tenth of the supply for the phases, 1327 to 1394 ps for the clocks).
