# Switched-capacitor core

The core holds, per side, the history capacitor CH (1 pF), two banks of rotating
capacitor CR (0.5 pF each) and the buffer capacitor CB (1 pF), all built from
0.25 pF cap_mim_m3_1 units with the bottom plate on vss. Every switch is an
nfet_01v8_lvt at L = 0.15 um with a half-size dummy on its capacitor side.

| Switch | W (um) | Dummy on |
|---|---|---|
| LO pairs | 4 | X |
| SA, SB (to X) | 4 | CR |
| DUMP (to CB) | 2 | CB |
| RES (to VCM) | 4 | CR |

## On-resistance

The switches bench (benches/blocks/sc_core.sp) measures each switch with its gate at
VDD and both ends at VCM. The figures below are from `signoff sim signoff/holsa.toml
switches` at tt and at ss_cold (1.62 V, -40 C, VCM = 0.49 V), on the schematic.

| Switch | tt (ohm) | ss_cold (ohm) | Settling at ss_cold |
|---|---|---|---|
| LO | 320 | 365 | into C0, well under the 1.25 ns half period |
| SA, SB | 321 | 367 | Ron CR = 0.21 ns |
| DUMP | 669 | 781 | tau = 0.29 ns into CR in series with CB |
| RES | 323 | 371 | Ron CR = 0.21 ns |

With the source at VCM and the body at vss, the low-Vt switches keep 0.36 V of
overdrive at ss_cold, against 0.26 V for nfet_01v8.
