# Well notches and capacitor spacing in the amplifier layout

## Symptom

The first full DRC of holsa_ta (`signoff run signoff/holsa_ta.toml --only drc,lvs,pex`)
found 26 nwell.2a errors in the kit's KLayout deck (34 in Magic's rules), six capm.2b_a
errors, ten capm.11 errors and two hvi.5 errors.

## Cause

The well painted over each PMOS row was lower than the generator's own wells, so the
generator wells stood up above it in separate notches less than 1.27 um apart. Magic
reported two of these notches, between the PMOS cascodes at the centre, as hvi.5. The
metal3 lines that take the gate nets to the capacitor columns ran 0.5 um from the
bottom-plate sheet and 1.2 um from the MIM edge, where 1.2 um and 1.34 um are needed.

## Fix

Each row's well now covers the generator wells entirely (from w/2 + 0.75 um below the
diffusion centre to w/2 + 1.1 um above it). The CMFB well stops short enough that it
stays 1.55 um from the input row's well. The capacitor array was moved 1.5 um further from the gate lines.
Both decks then report no error.
