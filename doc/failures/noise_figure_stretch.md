# Noise figure stretch goal

## Symptom

The DSB noise estimate at 1 MHz IF met the 9 dB stretch goal at four corners and missed it at
ss_hot with 9.60 dB (noise bench, CI run of ca8458d). At ss_hot the amplifier part of the noise
factor was 6.76, the switch part 1.37 and the follower part 0.005, with gm 13.8 mS, G 138 uS and
C0 188 fF per amplifier output. To reach 9 dB there, the parts must sum to at most 6.94.

## Cause

A per-device breakdown of the noise bench's amplifier deck at ss_hot (`noise` with one point a
summary, outputs at 401 MHz) shows where the amplifier part comes from:

| Device | Share of the output current noise |
|---|---|
| Mn_in, both halves | 69% |
| Mp_in, both halves | 21% |
| Mt, both halves | 9% |
| Rbp and Rbn | 2% |
| Cascodes, LO switches | under 1% |

Mn_in was W = 12 um (nf = 3) per copy at L = 0.25 um. At ss_hot it carried 1.35 mA with
12.2 mS of gm (gm/Id 9) and 0.19 V of effective overdrive, and its channel noise for each
siemens of gm was about 2.4 times that of Mp_in. About a tenth of its noise at 400 MHz is
flicker noise. The amplifier part scales as T/gm between the corners, so the hot corners
with the least gm are the worst. The switch part falls with the square of the gain to CB, so
any gm that is not paid for with C0 and G lowers both parts.

The gate bias resistors add only 2%, so larger Rbp and Rbn were not tried. More amplifier
current was also set aside, because the active power at tt was 8.57 mW and a quarter more
amplifier current would have left less than 0.4 mW of margin.

## Attempts

Before the schematic was changed, Mn_in widths of 24, 36 and 48 um, and 24 um at
L = 0.5 um, were screened with the noise bench's own script on modified copies of the
netlists of that run. At ss_hot they gave 8.99, 8.82, 8.80 and 9.98 dB. The longer device
lost gm and was worse. Beyond 36 um, C0 and G grow as fast as gm.

### Attempt 1: wider Mn_in

Mn_in (MNp, MNn) is now W = 36 um with nf = 9, so each finger stays 4 um wide, and the
replica's NMOS unit (MRN) is changed with it, because each of the eight copies of Mn_in must
be the replica's own device. The current does not change. At ss_hot, Mn_in now runs at
gm/Id 14 with 0.11 V of saturation voltage, which also adds headroom to the NMOS stack.

Noise bench, `signoff sim signoff/holsa.toml noise --samples 0` (all five corners):

| Corner | nf_db | Amplifier part | Switch part | Follower part | gm (mS) | G (uS) | C0 (fF) |
|---|---|---|---|---|---|---|---|
| tt | 7.40 (was 8.08) | 4.197 | 0.302 | 0.001 | 21.8 | 85 | 151 |
| ss_cold | 6.86 (was 7.51) | 3.596 | 0.252 | 0.001 | 17.6 | 45 | 144 |
| ss_hot | 8.82 (was 9.60) | 5.655 | 0.963 | 0.004 | 17.3 | 144 | 200 |
| ff_cold | 6.28 (was 6.85) | 3.099 | 0.150 | 0.000 | 24.1 | 66 | 127 |
| ff_hot | 8.05 (was 8.77) | 4.640 | 0.741 | 0.002 | 24.9 | 243 | 187 |

Other rows:

| Row | Limit | Figure | Run |
|---|---|---|---|
| Conversion gain, tt | at least 24 dB | 30.36 dB (was 28.53) | conversion, `--corner tt,ss_cold` |
| Conversion gain, ss_cold | at least 24 dB | 29.50 dB | conversion, `--corner tt,ss_cold` |
| Conversion gain, ss_hot | at least 24 dB | 27.27 dB (was 25.89) | conversion, `--corner ss_hot` |
| Conversion gain, ff_cold | at least 24 dB | 32.39 dB | conversion, `--corner ff_cold,ff_hot` |
| Conversion gain, ff_hot | at least 24 dB | 28.89 dB | conversion, `--corner ff_cold,ff_hot` |
| Active power, tt | at most 10 mW | 8.57 mW | conversion, `--corner tt,ss_cold` |
| CMFB phase margin | at least 45 deg | 94.2 deg worst, ff_cold | loop, all five corners |
| Power-down current, ff_hot | at most 2 uA | 0.43 uA | powerdown, `--corner ff_hot` |
| Wake-up, ss_cold | at most 500 ns | 310 ns | wakeup, `--corner ss_cold` |
| Model gain minus transistor gain | within 1 dB | -0.908 dB worst, ff_hot | model, each corner (see below) |

Every run was `signoff sim signoff/holsa.toml BENCH --corner C --samples 0` on commit 847258e
with this change, on the schematic netlists, with the switched-capacitor core extracted from
its layout. The model bench gave
-0.001 dB at tt, -0.010 dB at ss_hot, -0.068 dB at ff_cold, -0.908 dB at ff_hot (-0.81 dB in
the CI run of ca8458d) and 0.35 dB at ss_cold.

The first model run at ss_cold gave no figure. Its transistor record held two time points at
310 ns that printed alike with `option numdgt=7`, so the record reader stopped on a time that
does not increase. With `option numdgt=10` in benches/conversion.sp the run passed. The
conversion figures above were taken with numdgt=7.

At the crossings of benches/crossings.toml, the noise estimate (`--schematic`) is 9.78 dB at
ff_low_hot (was 10.69), 6.63 dB at ss_cold_rc_low and 8.24 dB at ff_hot_rc_high. The
conversion gain at ff_low_hot is 26.62 dB (was 24.66) with the core extracted.

Verdict: met. Every row listed holds, and the stretch goal is met at all five corners.

## Result

With attempt 1, the worst noise estimate is 8.82 dB at ss_hot, 0.18 dB inside the stretch
goal, and the conversion gain rises by 1.4 to 1.8 dB at every corner at the same power. The CI
run of af5ddd1, which has this change and numdgt=10, gives the same noise and gain figures and
also holds the rows that were not rerun above: the mismatch gain is at least 27.83 dB, the
offset lies within -6.23 to 5.96 mV (mean and 3 sigma), and the start-up current is at least
18.4 uA. The model agreement at ff_hot is -0.91 dB there, so only 0.09 dB of margin is left.
Only ff_low_hot, which is not a sign-off corner, still misses 9 dB (doc/crossings.md).
