# Corner crossings

The locked sign-off corners pair the slow process with 1.62 V and high resistance and
capacitance, and the fast process with 1.98 V and low resistance and capacitance. The
specification's ranges (1.62 to 1.98 V, -40 to 85 C) also allow combinations that none of
those corners holds. Three of them are run outside CI, once, with each block's shortest bench
and with the whole-macro conversion and power-down benches:

| Corner | Process | Supply | Temperature | Resistors and capacitors | What it stresses |
|---|---|---|---|---|---|
| ff_low_hot | ff | 1.62 V | 85 C | low | highest bias current against the lowest supply |
| ss_cold_rc_low | ss | 1.62 V | -40 C | low | slow transistors with fast passives |
| ff_hot_rc_high | ff | 1.98 V | 85 C | high | fast transistors with slow passives |

The configuration is benches/crossings.toml. It copies the cells and benches of
signoff/holsa.toml, including the core's layout key, so the core is the extracted one, and it
names only these three corners. It leaves out the locked limits, because it judges no row,
and it stays outside signoff/ so that CI does not run it.

## Running the crossings

Build the netlists, the layout and the Python environment, then run the whole set:

    make crossings

This runs scripts/run_crossings.py with `--tt`, which calls `signoff sim CONFIG BENCH --corner
CORNER --samples 0` for every bench at the three crossings and, for comparison, at tt with
signoff/holsa.toml. Two different benches run at once. Each run's output and ngspice logs
are copied to build/crossings/logs/, and the figures go to build/crossings/crossings.md and
figures.csv. To run one bench at one crossing:

    signoff sim benches/crossings.toml loop --corner ff_low_hot --samples 0

The noise bench runs with `--schematic`, because it cannot read the capacitors of the extracted
core (see the failure note *Noise bench on the extracted core*), and because the
specification defines the noise row on the schematic.

The configuration also holds the probe benches that were used to find the causes below (ta_op,
conversion_long, conversion_phases and conversion_ideal_phases). benches/crossings_probe.toml
adds copies of the locked corners tt, ss_cold and ff_hot to it, so that a probe can be compared
with them.

## Results

The crossing set was run at commit 8e26de9 with `python3 scripts/run_crossings.py --tt`. No
design file differs from commit c125f0d. The core is extracted in every run except noise, which
is schematic. The tt column comes from signoff/holsa.toml. Rows marked probe come from the
probe benches of commit 14d9618 with benches/crossings_probe.toml (tt there is the copy of the
locked corner). They were run from the working tree just before that commit, whose decks differ
only in a line of ta_op that printed nothing and, for the conversion_long runs at ff_low_hot,
ss_cold_rc_low and ss_cold, in writing 7 digits instead of 10.

| Bench | Figure | Limit | tt | ff_low_hot | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| conversion | gain, window from 140 ns (dB) | at least 24 (specification) | 28.62 | none, post failed | none, post failed | 28.43 |
| conversion | common-mode drift over the window (mV) | at most 1 (post) | 0.27 | 3.50 | 9.25 | 0.20 |
| conversion | active supply power (mW) | at most 10 at tt (specification) | 8.56 | 9.76 | 6.89 | 9.29 |
| conversion | differential offset (mV) | | 0.33 | none | none | 0.35 |
| conversion_long (probe) | gain, window from 460 ns (dB) | at least 24 (specification) | 28.60 | **23.69** | 27.29 | not run |
| conversion_ideal_phases (probe) | gain with ideal phases, from 460 ns (dB) | | 29.48 | 25.36 | 29.97 | not run |
| powerdown | supply current, LO high or low (uA) | at most 2 (specification) | 0.069 | 0.258 | 0.057 | 0.432 |
| noise | DSB noise figure, estimate (dB) | at most 13 (specification) | 8.43 | 11.89 | 7.52 | 9.32 |
| noise | stretch, gates nothing (dB) | at most 9 (specification) | 8.43 | 11.89, missed | 7.52 | 9.32, missed |
| noise | G, C0 per output at VCM (uS, fF) | | 84, 143 | 377, 240 | 81, 151 | 79, 131 |
| loop | CMFB phase margin (deg) | at least 45 (specification) | 99.3 | 118.7 | 101.5 | 96.4 |
| loop | CMFB DC loop gain, LO static (dB) | | 20.2 | 5.7 | 22.9 | 18.0 |
| ta_op (probe) | amplifier common mode above vref (mV) | | 33 | 184 | 33 | 27 |
| startup | reference current after ramps and release (uA) | at least 2 (specification) | 29.5 | 40.8 | 28.8 | 27.9 |
| switches | on-resistance LO, SA, DUMP, RES (ohm) | | 285, 286, 596, 287 | 345, 346, 716, 349 | 330, 331, 709, 335 | 256, 257, 528, 257 |
| switches | core transimpedance (ohm) | | 3941 | 4148 | 4116 | 3783 |
| sf_buffer | follower gain (dB) | | -0.59 | -0.70 | -0.49 | -0.68 |
| sf_buffer | current source VSD (V) | | 0.87 | 0.87 | 0.48 | 1.23 |
| lo_buffer | lo_p and lo_n crossing skew (ps) | at most 25 (plan) | 11.6 | 4.6 | 8.5 | 10.5 |
| lo_buffer | power-down current (uA) | at most 0.4 (plan) | 0.001 | 0.121 | 0.00003 | 0.246 |
| phase_gen | events not found, DUMP_A and RES_A overlap | 0 (bench) | 0, 0 ns | 0, 0 ns | 0, 0 ns | 0, 0 ns |
| phase_gen | DUMP_A fall to RES_A rise, 30 fF loads (ps) | above 0 (bench) | 344 | 336 | 777 | 234 |
| conversion_phases (probe) | DUMP_A peak in the macro (V) | | 1.50 | 1.35 | 0.72 | 1.88 |
| conversion_phases (probe) | DUMP_A time above mid-rail (ns) | | 1.59 | 1.61 | 0 | 1.96 |

The powerdown, startup, switches, sf_buffer and lo_buffer benches meet their limits at every
crossing. ff_hot_rc_high meets every row, and its noise figure misses only the stretch goal,
which gates nothing.

## Cases that miss or stop working

**Conversion gain at ff_low_hot: 23.69 dB, against at least 24 dB.** The conversion post gives
no gain figure because the output common mode still drifts 3.50 mV over its window. Run on to
1.1 us, the gain settles at 23.69 dB. Two causes add up. The amplifier's four-device stack needs
1.41 V of saturation voltage at the 2.15 mA per half that the constant-gm bias sets there,
so one cascode leaves saturation whatever the common mode does. The amplifier's PMOS half
also carries 4% more than its replica sets, which asks the CMFB for 1.28 times its scaled trim
current. The CMFB's reference device leaves saturation, its loop gain falls to 1.9, and the
common mode sits 184 mV above vref. With ideal phases the gain is 25.36 dB, 4.1 dB below tt. The
phase generator's DUMP_A then reaches only 1.35 V, so bank A shares only part of its charge
with CB, which costs another 1.7 dB. The loop bench still reports 118.7 deg, but of a loop that
does not hold the common mode. See the failure notes *Amplifier headroom at ff, 1.62 V, 85 C*
and *Phase generator decodes too weak for the drawn core's phase lines*.

**Conversion at ss_cold_rc_low: no gain figure, the settling check fails (9.25 mV).** DUMP_A
never rises above 0.72 V at ss and -40 C, so bank A is never dumped and CB is updated once a
frame instead of twice. The output common mode then settles with a 45 ns time constant from
the operating point, and the gain settles at 27.29 dB against 29.97 dB with ideal phases. The
same happens at the locked ss_cold corner: `signoff sim signoff/holsa.toml conversion --corner
ss_cold --samples 0` at commit 8e26de9 fails its settling check with 10.68 mV, and the long
run settles at 26.58 dB against 28.74 dB with ideal phases. The conversion_gain row at ss_cold
is therefore not measured in a `signoff run` of this commit. The cause is in the failure note
*Phase generator decodes too weak for the drawn core's phase lines*. The phase generator's
own bench loads each output with 30 fF instead of the 65 fF of the drawn core's lines, so it
passes at every crossing.

**Noise bench on the extracted core.** With the core's layout key set, the noise bench stops at
every corner, in signoff/holsa.toml too, because it looks for the schematic's capacitor names.
The figures above come from `--schematic` runs.

## CPU time

The crossing set took 19.9 CPU-min (36 runs: 15.0 min at the three crossings and 4.9 min
at tt), timed by the runner from each run's resource use, and 10.6 minutes of wall time with
two runs at once. The probe runs took 43.0 CPU-min timed with /usr/bin/time, plus an
operating point of a diagnostic variant that did not converge and was stopped after about
10 CPU-min, and about 3 CPU-min of short untimed probe runs.
