# RES gating removed by synthesis

## Symptom

The RTL gated each RES against its own DUMP (res_b = ring[2] & ~ring[3] & ~dump_b),
but the gate netlist drove RES_B from a NOR of ring[3] and ring[2] alone, with no
input from DUMP_B. DUMP_B and RES_B then changed on one clk edge through
unrelated gates, and at ff_hot the switch overlap deck found them only 72 ps
apart (commit 1836eac). The logic bench's check at each rise of RES, run on that
netlist, reports "RES_B rose while DUMP_B was high".

## Cause

DUMP_B is ring[1] & ~ring[2], so it is low whenever ring[2] is high, and ~dump_b
adds nothing to the Boolean function of RES_B. Yosys removed it as redundant.
Logic that exists only to order two edges is invisible to a synthesis tool,
which sees functions and not delays. read_slang also inlines every module by
default, so a keep_hierarchy attribute in the source alone does not protect it.

## Fix

Each ordering gate (RES_A, RES_B, SA and SB) is an instance of holsa_phase_gate,
a module with keep_hierarchy that computes enable and not block. The synthesis
script reads the source with `read_slang --keep-hierarchy`, maps each gate on its
own, and flattens only after mapping, when the kit cells are black boxes that no
pass can simplify. In the netlist RES_B is now and2b_2 with DUMP_B on its
inverted input. At commit 026ef65 RES_B rises 371 ps (tt), 691 ps (ss_cold) and
257 ps (ff_hot) after DUMP_B stops conducting, and the logic benches report 0
failures on the RTL and on the gate netlist.

The gates were later rebuilt to drive the drawn core (see phase_gen_line_drive.md).
RES_B now comes from a nand3_1 whose DUMP_B input enters through an inv_1, and an
inv_2 drives the line. At commit 0d56a72 RES_B rises 606 ps (tt), 1213 ps
(ss_cold) and 431 ps (ff_hot) after DUMP_B stops conducting, with the extracted
core.
