# Late RES and slow complements with the kit cells extracted

## Symptom

With the phase generator's kit cells simulated from their extracted layouts (the `[[cell]]`
entries with `parasitics = "c"` in signoff/holsa.toml), the switch overlap deck at ss_cold
(`signoff sim signoff/holsa.toml switch_overlap --corner ss_cold --samples 0`, commit
b0311f9's netlists before the driver change) voided its run. RES_A and RES_B rose 2.8 ns
after the LO edge that launches them, past the next edge, so the deck found no RES crossing
in its window. The complements of SA, SB and RES were still 10 to 24% of the supply below
VDD one LO period after their windows, against the deck's 10%. The same deck with the kit's
own cell netlists gave a 1209 ps DUMP to RES gap and a highest rest of 3.4%.

## Cause

Each RES waits for its own DUMP line to fall, and then rises through an inverter sense, a
NAND and its line driver. With the cells' junction areas and wiring, every stage is slower
at 1.62 V and -40 C: DUMP fell 1.45 ns after its LO edge, and the inv_2 driver took RES up
through the threshold 1.3 ns after that. The complements of SA, SB and RES come from an
inv_2 on their own loaded line, whose high-Vt PMOS is weakest at ss_cold.

## Fix

RES takes an inv_4 driver, and the complements of SA, SB and RES take clkinv_2, as those of
DUMP already did (synth/holsa_phase_gen.ys). The generator grows from 290 to 302
transistors. The same deck, kit cells extracted, then gives every pair a gap at every
corner, with the worst handover at -787 ps (ss_cold), -428 ps (tt), -667 ps (ss_hot),
-316 ps (ff_cold) and -308 ps (ff_hot), and a highest rest of 8.2% (DUMP_B_B, ss_cold).
