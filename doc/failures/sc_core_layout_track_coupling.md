# Coupling between the core's capacitor nets and phase lines

## Symptom

The first extraction of holsa_sc_core that passed LVS coupled the bank nets to one another by
14 to 17 fF per pair (bank_a_m to bank_b_p 17.2 fF) and each phase line to the next by 21 fF;
once the bank couplings were mended, cb_p to cb_n still had 14 fF. The bank couplings are 3% of
CR and mix the banks' charge.

## Cause

Each MIM unit had metal4 over its whole top plate (the generator's contact over half of it, and
a landing pad for the via4 over the other half), so every metal5 track crossed 10.6 um of another
net's metal4 at each unit of its row. The CH and CB tracks ran at the minimum 1.6 um spacing, and
the twelve phase lines at 0.18 um spacing over 188 um.

## Fix

The top-plate contact now covers 30% of the plate (`ccov +30`) and the via4 sits on a small pad
beside it, so a foreign track crosses only 3.2 um of metal4. The CH and CB tracks are 4.8 um apart
and the phase lines 0.48 um apart. The largest bank coupling is now 10.5 fF, cb_p to cb_n
9.8 fF, x_p to x_m 9.1 fF, and the phase lines 13 fF to the next. The conversion gain at tt with the
extracted core is 28.66 dB, against 28.55 dB on the schematic.
