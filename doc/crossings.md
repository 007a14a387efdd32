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
| loop | CMFB phase margin (deg), read with the loop broken between trim_d and trim_g, which takes Mt's gate capacitance off trim_d, so the figure reads high | at least 45 (specification) | 98.6 | 116.7 | 101.1 | 95.6 |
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

## HOLSA-IQ

HOLSA-IQ was run at the same three crossings with the shortest bench of holsa_lo_quad
(benches/iq/quadrature.sp) and the I/Q macro's two shortest benches, conversion
(benches/iq/conversion.sp with the post `python3 -m holsa_meas.conversion --iq`) and
power-down (benches/iq/powerdown.sp). The configuration is benches/crossings_iq.toml. It copies
the cells of signoff/holsa_iq.toml with the same layout and extracted keys, so the amplifier,
both cores and the four followers are extracted as in CI. The phase generator's kit cells are
simulated from their extracted layouts, and holsa_bias and holsa_lo_quad are schematics. It
names only the three crossings and leaves out the locked limits, as benches/crossings.toml
does.

### Running the I/Q crossings

Build the netlists, the layouts and the Python environment (`make all venv`). Each run was made
with the following command, for BENCH in quadrature, conversion and powerdown and CORNER in the
three crossings, at most three at once:

    export PATH=$PWD/build/venv/bin:$PATH
    signoff sim benches/crossings_iq.toml BENCH --corner CORNER --samples 0 -j 1 --out build/C/BENCH_CORNER

The runner makes the same runs, two different benches at once, and writes
build/crossings_iq/crossings.md, figures.csv and the logs. Add `--tt` to run each bench at tt
with signoff/holsa_iq.toml too:

    PATH=$PWD/build/venv/bin:$PATH python3 scripts/run_crossings.py --iq

### Results

The quadrature and power-down runs were made on the working tree of commit 75d6f8e, in which
no file that they read differs from the commit. The first conversion runs, on the same tree,
opened their window at 100 ns, and at ff_low_hot the post stopped at its settling check: the
output common mode moved by 0.99 mV (I) and 1.14 mV (Q) across the window, against 1 mV. The
deck now opens the window at 150 ns (*I/Q conversion run not settled at ff_low_hot*), and the
conversion column below comes from a second run of the three crossings with that deck, on the
working tree of dc0f7a1. The tt column is the CI run of c121d18, with the same decks.

| Bench | Figure | Limit | tt | ff_low_hot | ss_cold_rc_low | ff_hot_rc_high |
|---|---|---|---|---|---|---|
| conversion | conversion gain of the weaker path (dB) | at least 24 (specification) | 30.76 | 27.90 | 30.81 | 30.05 |
| conversion | gain of the I and Q paths (dB) | | 30.87, 30.76 | 28.00, 27.90 | 30.84, 30.81 | 30.18, 30.05 |
| conversion | image rejection (dB) | at least 30 (project) | 36.56 | 35.17 | 36.25 | 36.62 |
| conversion | phase of Q against I (deg) | | 88.44 | 88.10 | 88.25 | 88.56 |
| conversion | output common-mode drift over the window, I and Q (mV) | at most 1 (post) | 0.01, 0.02 | 0.15, 0.16 | 0.04, 0.06 | 0.19, 0.23 |
| conversion | the same, window at 100 ns (mV) | at most 1 (post) | not run | 0.99, 1.14, missed | 0.12, 0.12 | 0.67, 0.73 |
| conversion | active supply power (mW) | at most 10 at tt (specification) | 9.88 | 11.05 | 8.00 | 10.86 |
| powerdown | supply current, lo2x stopped high or low (uA) | at most 2 (specification) | 0.109 | 0.220 | 0.090 | 0.303 |
| quadrature | worst overlap of adjacent LO phases (ps) | at most 0 (project) | -13.5 | -20.4 | -42.9 | -6.2 |
| quadrature | quadrature error (deg) | | 0.14 | 0.17 | 0.16 | 0.14 |
| quadrature | window gain error, Q against I (dB) | | -0.10 | -0.14 | -0.33 | -0.08 |
| quadrature | supply current, running (mA) | | 0.441 | 0.401 | 0.383 | 0.508 |

Every row is met at the three crossings with the window at 150 ns. The miss at 100 ns came from
the start of the run, not from the circuit's operation: the floating X and bank nodes start far
below their running level, and VCM is lifted by the two cores' reset charge where the
amplifier's output common mode sits high. The active power exceeds 10 mW at ff_low_hot and
ff_hot_rc_high, but that limit holds at tt only, and the locked ff_hot corner draws 16.50 mW.
The shortest LO handover gap is at ff_hot_rc_high (6.2 ps), as at the locked ff_hot corner
(6.1 ps). The Q windows are 0.33 dB narrower than the I windows at ss_cold_rc_low, as at
ss_cold, so the low passives do not move the window balance.

### CPU time

CPU time is that of the whole `signoff sim` command (extraction, ngspice and post), measured
with /usr/bin/time while other runs shared the machine.

| Bench | ff_low_hot (s) | ss_cold_rc_low (s) | ff_hot_rc_high (s) |
|---|---|---|---|
| conversion | 280 | 277 | 315 |
| powerdown | 34 | 47 | 48 |
| quadrature | 8 | 8 | 9 |

The nine runs took 17.1 CPU-min. The probe runs of the miss (two 120 ns start-up runs and one
conversion run with the later window, all at one ngspice process each) took 7.3 CPU-min.
