# LO quad handovers overlapping through slow decode pull-ups

## Symptom

The first schematic of holsa_lo_quad overlapped every handover above the switch threshold. The quadrature bench (`signoff sim signoff/holsa_iq.toml quadrature --corner tt,ss_cold,ss_hot,ff_hot --samples 0`) read overlap_worst_ps = 131 at tt, 170 at ss_cold, 168 at ss_hot and 108 at ff_hot, and the windows at the threshold were 703 to 857 ps wide instead of about 625 ps.

## Cause

Each phase is a NAND3 decode followed by the output inverter of holsa_lo_buffer. The end of a window travels through one NAND3 pull-up, which was 1.0 um wide and had to charge the 20 fF gate of the output stage, while the start travels through the 3 um stack. Every line therefore fell about 130 ps later than the next line rose.

## Fix

The decode pull-ups are 4.0 um wide and the stack stays at 3.0 um. With the literal inverters at 4.0/2.0 um, the four handovers are gaps of 6 to 9 ps at ff_hot, 14 to 17 ps at tt, 30 to 36 ps at ss_hot and 43 to 48 ps at ss_cold. The gap grows at ss_cold because the threshold there is 78% of the supply.
