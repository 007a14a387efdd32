# Phase generator decodes too weak for the drawn core's phase lines

## Symptom

With the extracted core, the conversion post fails its settling check at ss_cold (10.68 mV of
common-mode drift over the window, `signoff sim signoff/holsa.toml conversion --corner ss_cold
--samples 0`, commit 8e26de9) and at the crossing ss_cold_rc_low (9.25 mV). The output common
mode rises from the operating point with a time constant of about 45 ns instead of the 25 ns
that CB and CR give when both banks dump. Run on to 1.1 us (probe bench conversion_long), the
gain settles at 26.58 dB at ss_cold and 27.29 dB at ss_cold_rc_low, against 28.74 dB and
29.97 dB with ideal phases (probe bench conversion_ideal_phases). The probe benches are in
benches/crossings.toml (commit 14d9618) and every figure here is from the extracted core.

## Cause

DUMP_A, RES_A and RES_B come straight from nor2b_1 gates, and each drives about 65 fF: 40 fF
of extracted phase line in the core (13 fF of it to the neighbouring line, which switches the
other way), the 20 fF wire estimate of the top level and the switch gates. The two series
PMOS of a nor2b_1 cannot charge that within the one LO period that the phase lasts. The
probe bench conversion_phases saved the phases in the running macro:

| Corner | DUMP_A peak | DUMP_A above mid-rail | RES_A, RES_B peak | DUMP_B peak |
|---|---|---|---|---|
| tt | 1.50 V | 1.59 ns | 1.49 V, 1.47 V | 1.89 V |
| ss_cold, ss_cold_rc_low | 0.72 V | never | 0.97 V, 0.92 V | 1.73 V |
| ff_low_hot | 1.35 V | 1.61 ns | 1.34 V, 1.32 V | 1.70 V |
| ff_hot_rc_high | 1.88 V | 1.96 ns | 1.85 V, 1.83 V | 2.05 V |

At ss and -40 C the DUMP_A switch never conducts, so bank A is never dumped. CB is updated once
a frame by bank B alone, which halves the IIR2 step rate and costs 2.2 dB (ss_cold) to 2.7 dB (ss_cold_rc_low) of gain. At tt
bank A's dump moves CB only 0.21 of the way to the bank's voltage, against 0.44 to 0.55 for
bank B, and the gain is 0.9 dB below the ideal-phase figure. DUMP_B comes from a nand2b_1
followed by a clkinv_1 and reaches the rail at every corner.

The phase generator's own bench loads each output with 30 fF and finds every event at every
crossing, so it does not show this.

## Fix

Every phase and complement now has its own inverter driver (inv_4 for SA and SB, inv_2 or
clkinv_2 for the others), and the switch overlap deck, which loads the generator with the
extracted core, fails a run in which any line swings less than 90% of VDD in its window (see
*DUMP lines that do not swing with the drawn core*). With commit 0d56a72 DUMP_A reaches 100.9% of VDD at tt,
ss_cold and ff_hot. The crossing set of commit 99d783f (`make crossings`) gives a conversion
gain of 29.00 dB at ss_cold_rc_low and 28.53 dB at tt, with the post's common-mode drift at
most 0.21 mV at every crossing.
