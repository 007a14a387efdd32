# DUMP lines that do not swing with the drawn core

## Symptom

With the extracted core, the conversion run at ss_cold (`signoff sim
signoff/holsa.toml conversion --corner ss_cold --samples 0`, commit 1931055)
failed its settling check, with the output common mode moving 21.64 mV across
the window. The switch overlap deck at ss_cold (same commit) found no crossing of
the switch level (1.226 V) on DUMP_A or DUMP_B at all.

The swing of each line in its window, in percent of the supply, was taken with
the deck of commit 0d56a72 run by ngspice directly on the gate netlist of commit
1931055, with the extracted core and the kit's cell netlists as signoff writes
them:

| Line | tt | ss_cold | ff_hot |
|---|---|---|---|
| DUMP_A | 83.7 | 61.2 | 94.5 |
| DUMP_B | 82.5 | 58.2 | 93.1 |
| DUMP_A_B (depth) | 99.5 | 5.7 | 104.9 |
| DUMP_B_B (depth) | 95.2 | 4.2 | 104.6 |
| RES_A | 100.7 | 97.9 | 100.7 |
| RES_A_B, rest a period after its window | 0.1 | 21.9 | 0.0 |

So bank A and bank B were never dumped at ss_cold, and only partly at tt.

## Cause

Each DUMP line was driven straight from its decode, a nor2b_1 whose pull-up is
two 1 um high-Vt PMOS in series, and each complement from a clkinv_1 with a
0.42 um NMOS. The drawn core puts 37 to 41 fF on every phase line, 13 fF of it to
each neighbour, and one neighbour of each phase is its own complement, which an
inverter from the phase swings the other way at the same moment. With the top
level's 20 fF of wire and the switch gates, such a gate cannot charge the line
within one LO period at 1.62 V and -40 C.

## Fix

Every line now comes from an inverter that does nothing else: inv_4 for SA and
SB, clkinv_2 for the complements of DUMP, inv_2 for the others. The decode or
break-before-make gate ahead of it is a NAND, whose blocking line enters through
an inv_1 of its own. At commit 0d56a72 (`signoff sim signoff/holsa.toml
switch_overlap`, extracted core) every phase swings to at least 99.7% of the
supply in its window and every complement to at least 104.8%, at tt, ss_cold and
ff_hot, and every line is within 3.4% of its rail one LO period after its window.
The deck now fails a run whose swing is below 90% or whose rest is above 10%.

The conversion runs with the extracted core at commit 0d56a72 give 28.528 dB at
tt (27.354 dB at commit 1931055) and 28.020 dB at ss_cold, with the common mode
moving 0.144 mV and 0.353 mV across the window.
