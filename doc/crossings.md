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

The noise bench runs with `--schematic`, because the specification defines the noise
estimate on the schematic.

The configuration also holds the probe benches that were used to find the causes of the
first failures (ta_op, conversion_long, conversion_phases and conversion_ideal_phases).
benches/crossings_probe.toml adds copies of the locked corners tt, ss_cold and ff_hot to it,
so that a probe can be compared with them.

## Results

The crossing set was run at commit 705ff69 by `make crossings` (build/crossings/crossings.md
holds every figure of that run). The core is extracted in every run except noise, which is
schematic. The tt column comes from signoff/holsa.toml.

| Bench | Figure | Limit | tt | ff_low_hot | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| conversion | conversion gain (dB) | at least 24 (specification) | 30.36 | 26.62 | 30.45 | 30.27 |
| conversion | common-mode drift over the window (mV) | at most 1 (post) | 0.16 | 0.24 | 0.15 | 0.40 |
| conversion | differential offset (mV) | | 0.28 | 0.01 | 0.20 | 0.32 |
| conversion | active supply power (mW) | at most 10 at tt (specification) | 8.57 | 9.80 | 6.93 | 9.29 |
| powerdown | supply current, LO high or low (uA) | at most 2 (specification) | 0.068 | 0.256 | 0.056 | 0.434 |
| noise | DSB noise figure, estimate (dB) | at most 13 (specification) | 7.41 | 9.78 | 6.63 | 8.24 |
| noise | stretch, gates nothing (dB) | at most 9 (specification) | 7.41 | 9.78, missed | 6.63 | 8.24 |
| noise | G, C0 per amplifier output (uS, fF) | | 85, 148 | 426, 264 | 88, 156 | 77, 135 |
| loop | CMFB phase margin (deg) | at least 45 (specification) | 98.6 | 116.7 | 101.1 | 95.6 |
| startup | reference current after ramps and release (uA) | at least 2 (specification) | 29.5 | 40.8 | 28.8 | 27.9 |
| switches | on-resistance LO, SA, DUMP, RES (ohm) | | 285, 286, 596, 287 | 345, 346, 716, 349 | 330, 331, 709, 335 | 256, 257, 528, 257 |
| sf_buffer | follower gain (dB) | | -0.59 | -0.70 | -0.49 | -0.68 |
| sf_buffer | current source VSD (V) | | 0.87 | 0.87 | 0.48 | 1.23 |
| lo_buffer | lo_p and lo_n crossing skew (ps) | at most 25 (plan) | 11.6 | 4.6 | 8.5 | 10.5 |
| lo_buffer | power-down current (uA) | at most 0.4 (plan) | 0.001 | 0.121 | 0.00003 | 0.246 |
| phase_gen | events not found, DUMP_A and RES_A overlap | 0 (bench) | 0, 0 ns | 0, 0 ns | 0, 0 ns | 0, 0 ns |
| phase_gen | DUMP_A fall to RES_A rise, 30 fF loads (ps) | above 0 (bench) | 284 | 301 | 482 | 226 |

Every binding row of the specification is met at the three crossings, and every block's own bench
meets its limits there. The noise estimate misses the stretch goal, which gates nothing, at
ff_low_hot.

## Thin margin at ff_low_hot

The conversion gain at ff_low_hot is 26.62 dB, 2.62 dB above the limit, against at least
3.27 dB at the locked corners, and it is also the one corner where the noise estimate misses the
stretch goal. The amplifier runs short of headroom there: the constant-gm bias sets the most
current per half at the lowest supply, and G rises to 426 uS and C0 to 264 fF per output. At
commit 51e1bee, before Mn_in was widened (doc/failures/noise_figure_stretch.md), the gain was
24.66 dB and the noise estimate 10.69 dB. The failure note *Amplifier headroom at ff, 1.62 V,
85 C* holds the analysis of that state.

Before the phase generator's line drivers (commit 8e26de9), the extracted core's DUMP_A line
never reached the switch threshold at ss and -40 C, and the conversion post failed its
settling check at ss_cold_rc_low (9.25 mV) and at the locked ss_cold corner (10.68 mV); at
ff_low_hot the gain settled at 23.69 dB. The failure note *Phase generator decodes too weak
for the drawn core's phase lines* holds those runs.

## CPU time

The crossing set of commit 705ff69 took 14.8 CPU-min (36 runs, with the tt comparison) and
8.5 minutes of wall time with two runs at once, beside other runs. The crossing sets of commits
99d783f and 8e26de9, with the longer conversion and power-down runs, took 18.0 and 19.9
CPU-min, and the probe runs of the second about 56 CPU-min.
