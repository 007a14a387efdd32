# HOLSA

HOLSA is a double-balanced charge-sharing direct-sampling mixer macro for SKY130. A
pseudo-differential transconductance amplifier turns a 400 MHz RF voltage into
current, LO switches commutate that current onto history and rotating capacitors,
and source followers read the buffer capacitors out at 100 MS/s. Decimation is
N = 4, so the transfer function is IIR1 x FIR x IIR2 as in *A Study on Design of
Low Noise Direct Sampling Mixer*, section 2. The macro has a power-down pin and a
sample-clock output that tells the ADC when the outputs hold.

```
            rfp rfn                                                       outp outn
             |   |                                                          ^    ^
        +----v---v----+ ta_p,ta_n +----------------------+ cb_p,cb_n +------+----+----+
        |  holsa_ta   |---------->|    holsa_sc_core     |---------->| holsa_sf_buffer |
        |  with CMFB  |           | LO sw -> CH, CR A/B  |           +--------^--------+
        +--^-------^--+           | DUMP->CB, RES->VCM   |                    | vbp
           |       |              +--^----------^-----^--+                    |
           | bias, vcm            lo_p,lo_n   phases  vcm                     |
        +--+--------------------+    |          |                             |
 pd --->|      holsa_bias       |----+----------+-----------------------------+
        +-----------------------+  +-+----------+----+   clk   +-----------------+
 lo ------------------------------>| holsa_lo_buffer |-------->| holsa_phase_gen |--> sclk
                                   +-----------------+         +-----------------+
```

## Results

The figures below come from the `.ci/run` on a clean clone of commit ffc7aa5 (empty HOME,
shared documents beside it), which ran `signoff run` on signoff/holsa.toml,
signoff/holsa_sc_core.toml, signoff/holsa_sf_buffer.toml and signoff/holsa_ta.toml at their
locked corners (tt 1.80 V 27 C; ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C; ff_cold 1.98 V
-40 C; ff_hot 1.98 V 85 C), with 30 fixed-seed mismatch samples at ss_cold. All four ended
SIGNOFF PASS. The CI run of c121d18, after HOLSA-IQ's model, mismatch rows and faults were
added, gave every figure of these four configurations again, identical to the last digit, and
signed off HOLSA-IQ (signoff/holsa_iq.toml) as SIGNOFF PASS; its figures are in the section on
HOLSA-IQ below. The followers run at
six current-source units since commit c246795 (doc/failures/iq_active_power.md), which moved the
single path's power at tt from 8.66 to 8.46 mW and its gains by 0.02 dB at most against the CI
run of 30a72ef.

In every whole-macro run of signoff/holsa.toml the amplifier, the switched-capacitor core and
the followers are simulated from their drawn and extracted layouts (capacitance only), and so
are the phase generator's kit cells. Only the bias block and the LO buffer stay schematic,
which is why signoff's own table says "met on the schematic" for these rows. "Drawn blocks
extracted" in the Source column means exactly that. The noise and loop benches take the
extracted amplifier with the extracted core and followers as its load, and the start-up
bench has the bias block and the extracted amplifier alone. The stretch row of the noise
figure, which gates nothing, is met at every corner.

| Row | Limit | Worst | Where | Range over the run | Margin | Source |
|---|---|---|---|---|---|---|
| Conversion gain, typical corner | at least 24 dB | 30.64 dB | tt |  | 6.64 dB | drawn blocks extracted |
| Conversion gain, every corner | at least 24 dB | 27.83 dB | ss_hot | 27.83 to 32.68 dB | 3.83 dB | drawn blocks extracted |
| Conversion gain, the core's own configuration | at least 24 dB | 29.26 dB | ff_hot | 29.26 to 31.16 dB (tt, ss_cold, ff_hot) | 5.26 dB | extracted core and kit cells, other blocks schematic |
| DSB noise figure at 1 MHz IF (estimate) | at most 13 dB | 8.91 dB | ss_hot | 6.35 to 8.91 dB | 4.09 dB | drawn blocks extracted |
| Noise figure, the amplifier's own configuration | at most 13 dB | 8.95 dB | ss_hot | 6.92 to 8.95 dB (tt, ss_cold, ss_hot, ff_hot) | 4.05 dB | extracted amplifier, other blocks schematic |
| Noise figure, stretch (gates nothing) | at most 9 dB | 8.91 dB | ss_hot | 6.35 to 8.91 dB | 0.09 dB | drawn blocks extracted |
| Active supply power | at most 10 mW | 8.46 mW | tt |  | 1.54 mW | drawn blocks extracted |
| Power-down supply current, LO stopped high and low | at most 2 uA | 0.47 uA | ff_hot | 0.08 to 0.47 uA | 1.53 uA | drawn blocks extracted |
| Power-down current, the followers' own configuration | at most 2 uA | 0.43 uA | ff_hot | 0.06 to 0.43 uA (tt, ss_cold, ff_hot) | 1.57 uA | extracted followers, other blocks schematic |
| Wake-up to 1% of final (bias currents and output common mode) | at most 500 ns | 320 ns | ss_cold | 210 to 320 ns | 180 ns | drawn blocks extracted |
| Bias reference current after supply ramps and pd release | at least 2 uA | 18.4 uA | ss_cold | 18.4 to 46.0 uA | 16.4 uA | schematic bias, extracted amplifier |
| CMFB phase margin, LO static in either state, read with the loop broken between trim_d and trim_g, which takes Mt's gate capacitance off trim_d, so the figure reads high (doc/cmfb.md) | at least 45 deg | 92.4 deg | ff_cold | 92.4 to 104.7 deg | 47.4 deg | drawn blocks extracted |
| Gain in every one of 30 mismatch samples | at least 22 dB | 28.67 dB | ss_cold, sample 11 | 28.67 to 31.06 dB | 6.67 dB | drawn blocks extracted |
| Differential output offset, mean and 3 sigma | within 30 mV | 6.10 mV | ss_cold | -5.67 to 6.10 mV | 23.90 mV | drawn blocks extracted |
| Model gain minus transistor gain | within 1 dB | -0.29 dB | ff_hot | -0.29 to 0.14 dB | 0.71 dB | model against drawn blocks extracted |
| Worst switch handover, positive for an overlap (the project's own) | at most 0 ps | -308 ps | ff_hot | -787 to -308 ps | 308 ps | extracted core and kit cells |
| Logic bench failures, RTL and gate netlist, with the model | 0 | 0 | Icarus |  |  | RTL and gate netlist |
| Unknown outputs after reset, RTL and gate netlist | 0 | 0 | Icarus |  |  | RTL and gate netlist |
| Routing violations of the phase generator | 0 | 0 | stock flow |  |  | routed netlist |
| Setup slack, 5% derate | at least 0 ns | 0.52 ns | ss_100C_1v60 | 0.52 to 1.90 ns | 0.52 ns | routed netlist, OpenSTA |
| Hold slack, 5% derate | at least 0 ns | 0.19 ns | ff_n40C_1v95 | 0.19 to 0.65 ns | 0.19 ns | routed netlist, OpenSTA |
| Setup and hold slack at ss_n40C_1v60 (the project's own, printed) | none | 0.32 ns, 0.65 ns | ss_n40C_1v60 |  |  | routed netlist, OpenSTA |
| Areas (gate nothing) | none | core 14,083 um2, amplifier 17,928 um2, followers 2,131 um2 |  |  |  | layout |

The worst gain margin is 3.83 dB, at ss_hot. The gain is the IF bin of 32 samples from 100 ns
into the conversion run. The noise figure is an estimate from .noise at the odd LO harmonics
and the sampled switch densities, not a periodic noise analysis, which ngspice does not have.
The active power grows with the bias current, which the constant-gm bias raises with
temperature and fast process: 4.67 mW at ss_cold, 6.93 mW at ss_hot, 8.46 mW at tt, 9.15 mW at
ff_cold and 14.41 mW at ff_hot in the same conversion runs (the specification holds it at tt).
The real-number model (doc/model.md) agrees with the transistors at every corner of the same
run:

| Corner | Model gain (dB) | Transistor gain (dB) | model_agreement (dB) |
|---|---|---|---|
| tt | 30.76 | 30.64 | 0.12 |
| ss_cold | 30.54 | 30.41 | 0.14 |
| ss_hot | 27.65 | 27.83 | -0.17 |
| ff_cold | 32.77 | 32.68 | 0.09 |
| ff_hot | 28.30 | 28.59 | -0.29 |

The transistor gain here is the model bench's own conversion run, which reads as the conversion
bench does at every corner. Five faults are planted and caught, each in a copy of the project:
- a start-up device left off the bias block's schematic (bias_startup fails);
- the bias block's vbn_cas diode drawn 4 um wide, the width of the device beside it, which
  drops the amplifier's gm and raises its G, figures of the model (noise_figure fails);
- an LO switch gate on the wrong phase in the core's layout (LVS fails);
- one half's NMOS cascode gate on vbp_cas in the amplifier's layout (LVS fails);
- the RES decodes without their DUMP term (the logic bench fails).

The corner crossings were last run outside CI at 705ff69, before the amplifier and the
followers were drawn, and are recorded in doc/crossings.md. Every binding row was met there,
with the thinnest gain margin (26.62 dB) at ff, 1.62 V, 85 C, where the noise estimate also
missed the stretch goal (9.78 dB).

doc/datasheet.md is the user guide, with every row and its plots. Records that take too long for
CI are make targets, whose last results are committed: the model's transfer function and its
gain against CR (`make records`, doc/records.md), the gain against input amplitude with the
1 dB compression point (`make compression`, doc/compression.md) and the corner crossings
(`make crossings`, doc/crossings.md). They were last run before the drawn amplifier and
followers and before the model gained its switch resistances, dead time and branch. HOLSA-IQ's
records (`make iq_records`, doc/iq_records.md) and its crossings (doc/crossings.md) were run on
the drawn blocks, after the pair was built.

![conversion at tt](doc/plots/conversion_tt.png)

### Layout

Three blocks are drawn, each by one Magic script with the kit's own device generators
(`make layout`), and each passes the kit's KLayout DRC deck and Magic's full rules with no
error and matches its schematic in LVS. The areas are signoff's CELL.area_um2 figures.

| Block | Script | Size | Area | Notes |
|---|---|---|---|---|
| holsa_sc_core | layout/holsa_sc_core.tcl | 196.4 um x 71.7 um | 14,083 um2 | doc/sc_core.md |
| holsa_ta | layout/holsa_ta.tcl | 145.4 um x 123.3 um | 17,928 um2 | doc/ta_layout.md |
| holsa_sf_buffer | layout/holsa_sf_buffer.tcl | 88.25 um x 24.15 um | 2,131 um2 | doc/sf_layout.md |

The core is a 10 x 5 array of 0.25 pF MIM units, common-centroid for CH, CR and CB of both
sides with a ring of dummies, the bank switches of each side in a row beside it, mirrored, and
the four LO switches together above its centre. The amplifier's halves are mirrored about its
centre line, its input devices of both halves interdigitated common-centroid in one row each
with dummies at the ends, as are the CMFB's sense pair and reference, and ta_p and ta_n leave
on the edge that faces the core with equal wires. The followers are split into parts in their
own wells, interdigitated common-centroid with dummy parts, and their current sources share
one interdigitated strip. The simulations take each block's extraction (capacitance only),
with the parallel fingers of the amplifier and the followers merged (doc/ta_layout.md).

![holsa_sc_core layout](doc/plots/holsa_sc_core_layout.png)

![holsa_ta layout](doc/plots/holsa_ta_layout.png)

![holsa_sf_buffer layout](doc/plots/holsa_sf_buffer_layout.png)

### CPU time

The whole `.ci/run` of commit 383176c, on a clean clone with an empty HOME, took 97.9 CPU-min
(user plus system, children included, as `.ci/run` prints at its end) and 29 minutes of wall
time on this 8-core machine, with `signoff run -j 4`, within the budget of 150 CPU-min (on a
2-core machine, 49 to 98 minutes of wall time while a core is always busy); 191 tests passed
and all five configurations ended SIGNOFF PASS. That commit changed documents only; the figures
quoted below name the runs that made them. signoff/holsa.toml took 674 s of wall time and
signoff/holsa_iq.toml 806 s. The CI runs of 9f25579 and c121d18 took 88.2 and 83.1 CPU-min.
Earlier CI runs of the same single path took 97.8 (ffc7aa5) and 113.4 CPU-min (75d6f8e) while
other work shared the machine, so allow for about a third more on a loaded machine. A run of
signoff/holsa.toml makes 35 conversion runs (five corners and 30 mismatch samples), five model
runs that each hold a conversion run of their own, five of each other bench, one flow run and
three fault runs, all of them short: the fault that moves the model's gm and G is caught by the
noise bench. signoff/holsa_sc_core.toml makes three more conversion runs and its layout fault,
signoff/holsa_ta.toml four noise runs and its layout fault, and signoff/holsa_sf_buffer.toml
three power-down runs. signoff/holsa_iq.toml makes four runs of each of its benches, one model
run and one wake-up run, 34 quadrature runs (four corners and 30 mismatch samples), one flow
run and the logic benches, and its two faults rerun the quadrature bench at four corners and
the logic bench once.

| Bench | Simulated | Time of one run |
|---|---|---|
| conversion | 425 ns transient of the whole macro | 40 s |
| model | the same conversion run, .ac and .dc decks and the model in Icarus | 47 s |
| wakeup | 520 ns transient of the whole macro | 52 s |
| switch_overlap | 66 ns transient of the LO buffer, phase generator and core | 43 s |
| powerdown | 1.27 us transient of the whole macro, mostly in power-down | 10 s |
| flow | the stock flow and OpenSTA at three Liberty corners | 55 s |
| noise | .ac and .noise decks | 2 s |
| I/Q conversion | 475 ns transient of HOLSA-IQ, reltol 3e-4 | 271 s |
| I/Q model | the I/Q conversion run, the parameter decks and the pair's model in Icarus | 292 s |
| I/Q wakeup | 520 ns transient of HOLSA-IQ, ss_cold | 169 s |
| I/Q switch_overlap | 64 ns transient of holsa_lo_quad, the I/Q phase generator and both cores | 73 s |
| I/Q powerdown | 1.27 us transient of HOLSA-IQ | 29 s |
| I/Q flow | the I/Q phase generator through the stock flow | 73 s |
| quadrature | 15 ns transient of holsa_lo_quad on both cores' LO switches | 7 s |

Each time in the table is the mean wall time of the bench's runs in that CI run, from the
files of each run's folder, where four runs shared eight cores, which is close to their CPU
time. An I/Q conversion run costs 6.8 times a single-path one, against the two times that the
I/Q budget set: HOLSA-IQ has twice the transistors (a phase generator of 586 against 310, two
cores and holsa_lo_quad), 1.6 times the time points, a window that opens 50 ns later, and needs
a relative tolerance of 3e-4, because its image rejection moved by several dB with the time step
at the default 1e-3 (doc/failures/iq_image_rejection_tolerance.md). This stands in
signoff/pending. The drawn amplifier and followers are simulated with their parallel fingers
merged (doc/ta_layout.md). The CI run of 30a72ef, before HOLSA-IQ, took 56.0 CPU-min.

## HOLSA-IQ

HOLSA-IQ is the I/Q pair: one holsa_ta shared between two copies of holsa_sc_core, each
with its own holsa_sf_buffer, so that a low-IF receiver can tell a signal above the LO
from its image below it. holsa_lo_quad divides an 800 MHz lo2x by two in a pair of
latches and decodes four non-overlapping 25% LO phases, so that at every instant each
amplifier output feeds exactly one of the four X nodes. The I core's banks switch on
clk_i, a rise of lo_0. The phase generator's Q side holds a shadow of the I ring clocked
in the clk_q domain, so the Q core switches its banks a quarter LO period earlier, on a
phase edge of its own LO cycle (doc/holsa_iq.md).

```
                         +-- holsa_sc_core (I) --- holsa_sf_buffer (I) --> outp_i, outn_i
 rfp,rfn --> holsa_ta ---+   lo_0 / lo_180, phases of I
                         +-- holsa_sc_core (Q) --- holsa_sf_buffer (Q) --> outp_q, outn_q
                             lo_90 / lo_270, phases of Q
 lo2x --> holsa_lo_quad --> lo_0, lo_90, lo_180, lo_270
                       \--> clk_i, clk_q --> holsa_phase_gen_iq --> both cores' phases, sclk
 pd ----> holsa_bias, holsa_lo_quad, holsa_phase_gen_iq
```

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfp, rfn | input | RF, differential, as holsa |
| lo2x | input | 800 MHz, CMOS square wave, 50% duty |
| pd | input | power-down, active high, asynchronous; every LO phase low |
| outp_i, outn_i, outp_q, outn_q | output | baseband, 1 pF ADC load each, undriven in power-down |
| sclk | output | 100 MHz sample clock; all four outputs hold at its rising edge |

| Phase | High for (LO period) | ta_p to | ta_n to |
|---|---|---|---|
| lo_0 | [0, 1/4) | X_P of I | X_M of I |
| lo_90 | [1/4, 1/2) | X_P of Q | X_M of Q |
| lo_180 | [1/2, 3/4) | X_M of I | X_P of I |
| lo_270 | [3/4, 1) | X_M of Q | X_P of Q |

Read I and Q at the same rising edge of sclk. The Q core's phases follow the I core's by a
quarter LO period, so the Q core mixes with the LO delayed by 90 degrees, and a tone above the
LO (403.125 MHz against 400 MHz) comes out with the Q output leading the I output by 90
degrees at the IF. The wanted sideband is then I - jQ and the image I + jQ of their complex IF
samples. The image rejection
is 20 log10(|I - jQ| / |I + jQ|) at the IF bin; a tone below the LO, or I and Q
exchanged, reads negative.

### Results

The figures below come from the `.ci/run` on a clean clone of commit c121d18, which ran
`signoff run` on signoff/holsa_iq.toml at tt, ss_cold, ss_hot and ff_hot (the wake-up at
ss_cold, the model at tt, the quadrature bench's mismatch rows over 30 fixed-seed samples at
ss_cold, the logic and the flow once). It ended SIGNOFF PASS, and its two planted faults (a
narrow decode pull-up in holsa_lo_quad and a wrong slice in the Q register bank) were caught.
In every transistor run the amplifier, both cores, all four followers and the phase
generator's kit cells are simulated from their drawn and extracted layouts; holsa_bias and
holsa_lo_quad are schematics, which is why signoff's own table says "met on the schematic".

| Row | Limit | Worst | Where | Range over the run | Margin | Source |
|---|---|---|---|---|---|---|
| Gain of the weaker path, typical corner | at least 24 dB | 30.76 dB | tt, Q path |  | 6.76 dB | drawn blocks extracted |
| Gain of the weaker path, every corner | at least 24 dB | 27.51 dB | ss_hot, I path | 27.51 to 30.76 dB | 3.51 dB | drawn blocks extracted |
| Image rejection (the project's own) | at least 30 dB | 34.34 dB | ss_cold | 34.34 to 45.10 dB | 4.34 dB | drawn blocks extracted |
| DSB noise figure of each path at 1 MHz IF (estimate) | at most 13 dB | 8.91 dB | ss_hot | 6.97 to 8.91 dB | 4.09 dB | drawn blocks extracted |
| Active supply power | at most 10 mW | 9.88 mW | tt |  | 0.12 mW | drawn blocks extracted |
| Power-down current, lo2x stopped high and low | at most 2 uA | 0.30 uA | ff_hot | 0.10 to 0.30 uA | 1.70 uA | drawn blocks extracted |
| Wake-up to 1% of final (bias currents, both paths' common mode) | at most 500 ns | 340 ns | ss_cold |  | 160 ns | drawn blocks extracted |
| CMFB phase margin, both cores as the load, each LO phase high, read with the loop broken between trim_d and trim_g, which takes Mt's gate capacitance off trim_d, so the figure reads high (doc/cmfb.md) | at least 45 deg | 95.95 deg | ss_cold | 95.95 to 104.52 deg | 50.95 deg | drawn blocks extracted |
| Model gain of the I path minus the transistors' | within 1 dB | -0.058 dB | tt |  | 0.94 dB | model against drawn blocks extracted |
| Longest overlap of adjacent LO phases, quadrature bench (the project's own) | at most 0 ps | -6.1 ps | ff_hot | -43.3 to -6.1 ps | 6.1 ps | holsa_lo_quad schematic, extracted cores |
| The same, each of 30 mismatch samples (the project's own) | at most 0 ps | -27.5 ps | ss_cold, sample 7 | -48.9 to -27.5 ps | 27.5 ps | holsa_lo_quad schematic, extracted cores |
| Quadrature error, each of 30 mismatch samples (the project's own) | within 1.4 deg | 0.98 deg | ss_cold, sample 17 | -0.67 to 0.98 deg | 0.42 deg | holsa_lo_quad schematic, extracted cores |
| Longest overlap of two switches of one core, or of two LO phases, I/Q phase generator on both cores (the project's own) | at most 0 ps | -2.7 ps | ff_hot | -31.7 to -2.7 ps | 2.7 ps | extracted cores and kit cells, holsa_lo_quad schematic |
| Logic bench failures and unknown outputs after reset, RTL and gate netlist | 0 | 0 | Icarus |  |  | RTL and gate netlist |
| Routing violations of the I/Q phase generator | 0 | 0 | stock flow |  |  | routed netlist |
| Setup slack, 5% derate | at least 0 ns | 0.20 ns | ss_n40C_1v60 | 0.20 to 1.48 ns | 0.20 ns | routed netlist, OpenSTA |
| Hold slack, 5% derate | at least 0 ns | 0.22 ns | ff_n40C_1v95 | 0.22 to 0.72 ns | 0.22 ns | routed netlist, OpenSTA |

| Corner | Gain I (dB) | Gain Q (dB) | Image rejection (dB) | Phase of Q against I (deg) | Active power (mW) |
|---|---|---|---|---|---|
| tt | 30.87 | 30.76 | 36.56 | 88.44 | 9.88 |
| ss_cold | 29.17 | 29.07 | 34.34 | 87.90 | 5.64 |
| ss_hot | 27.51 | 27.58 | 45.10 | 90.48 | 8.11 |
| ff_hot | 30.33 | 30.19 | 34.59 | 88.10 | 16.50 |

What is left of the image is mostly the phase of Q against I, 1.6 to 2.1 degrees from 90 at
three corners. holsa_lo_quad's own quadrature error is 0.14 to 0.22 degrees in the quadrature
bench, and over 30 mismatch samples at ss_cold it spans -0.67 to +0.98 degrees. doc/holsa_iq.md
shows that with each corner's gain difference and phase, any quadrature error within 1.4
degrees keeps 30 dB, which is the bound of the mismatch row. That bound holds holsa_lo_quad's
mismatch only: six mismatch samples of the whole macro at ss_cold, run outside CI, read 31.6 to
44.5 dB, and the tail of that spread is not signed off (iq_image_rejection_mismatch in
signoff/pending). The I/Q conversion run opens its window at 150 ns, because at ff, 1.62 V,
85 C the outputs were still settling at 100 ns (doc/failures/iq_conversion_vcm_settling.md).
The power at tt leaves 0.12 mW of margin, with the followers trimmed to six current-source units
(doc/failures/iq_active_power.md).

The real-number model of the pair (doc/model.md) reads the I path 0.058 dB below the
transistors at tt, and the image rejection at 36.39 dB against their 36.56 dB. Its records
(doc/iq_records.md, `make iq_records`) show what the image rejection needs from lo2x: 30 dB
holds at tt for a duty of about 47% to 51% only, and at 45% and 55% the transistors read
25.8 and 21.5 dB. The lower sideband sees about 1 dB more gain than the upper, because C0 moves
the pair's baseband response by about 12 MHz. The three corner crossings meet every row
(doc/crossings.md).

The datasheet's HOLSA-IQ part (doc/datasheet.md) gives the ports, the phase table and how to
read I and Q, with the plots of this run.

![I and Q outputs at tt](doc/plots/conversion_iq_tt.png)

## Using it

You need the `signoff` command, which is the project's sign-off tool, and the chip
machine's tools (ngspice, xschem, Yosys, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with
its flow scripts under `$FLOW_HOME`) with the SKY130 kit under `$PDK_ROOT`. Only a `signoff run`
whose last line is `SIGNOFF PASS` is signed off. While a row of the specification stands in
`signoff/pending` the verdict is `SIGNOFF OPEN`.

Build everything (netlists, the phase generator's gate netlist, the three layouts and the
merged extractions of the amplifier and the followers) and run the conversion bench at the
typical corner:

    make sim BENCH=conversion CORNER=tt

Run HOLSA-IQ's conversion bench, which prints each path's gain and the image rejection, the
same way:

    make sim CONFIG=signoff/holsa_iq.toml BENCH=conversion CORNER=tt

Run the tests:

    make test

`make signoff` runs the five sign-off configurations and `.ci/run` does what CI does. Outside CI,
`make flow` takes the phase generator through the stock OpenROAD flow, and `make records`,
`make iq_records`, `make compression` and `make crossings` rerun the records
(`python3 scripts/run_crossings.py --iq` for HOLSA-IQ's crossings).

Run the real-number model against the transistors at one corner (doc/model.md), for the single
path or the I/Q pair:

    signoff sim signoff/holsa.toml model --corner tt --samples 0
    signoff sim signoff/holsa_iq.toml model --corner tt --samples 0

## Known limits

- HOLSA-IQ's image rejection is signed off at its four corners and over holsa_lo_quad's
  mismatch, not over the whole macro's: six samples at ss_cold read 31.6 to 44.5 dB, and at
  their spread about one sample in 35 would fall below 30 dB (doc/holsa_iq.md). It needs lo2x
  within about 47% to 51% duty for 30 dB at tt (doc/iq_records.md). An I/Q conversion run costs
  6.8 times a single-path one, against the plan's twice.
- The noise figure is an estimate from .noise, not a periodic noise analysis. Its stretch goal
  is met by only 0.09 dB at ss_hot.
- The CMFB holds the common mode within 35 to 38 mV against a 3% imbalance step, against the
  plan's 20 mV (doc/cmfb.md).
- The bias block and the LO buffer are not drawn. The amplifier's NMOS current comes from a
  replica half in the bias block, and the extracted amplifier and followers carry the
  schematics' convention for the source and drain squares, which Magic does not extract
  (doc/failures/ta_layout_source_drain_squares.md). The signed-off figures take that
  convention. With the models' default squares, the drawn PMOS inputs run about 3% off the
  replica, HOLSA-IQ's active power at tt exceeds 10 mW and a mismatch sample at ss_cold can
  fall below 22 dB.
- The crossings, the compression sweep and the model's records were last run before the
  amplifier and the followers were drawn. At ff, 1.62 V, 85 C the gain was then 26.62 dB and
  the noise estimate 9.78 dB (doc/crossings.md), and the input 1 dB compression point at tt
  14.0 mV peak differential (doc/compression.md).
- Tones near 100, 200 and 300 MHz from the LO fold into the output band only 9 to 17 dB below
  an in-band tone (model, doc/records.md), because the charge that C0 carries at each LO edge
  fills the FIR's notches.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| rfp, rfn | input | RF, differential, AC-coupled inside the amplifier, unterminated |
| lo | input | 400 MHz LO, CMOS square wave, 50% duty |
| pd | input | power-down, active high, asynchronous |
| outp, outn | output | baseband, 1 pF ADC load each, undriven in power-down |
| sclk | output | 100 MHz sample clock; outp and outn hold at its rising edge |

The frame of 8 LO periods starts a fixed number of LO edges after pd falls, so its
phase against any outside clock depends on when pd was released. Clock the ADC from
sclk, on its rising edge.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one block a schematic |
| layout/ | the Magic scripts that draw holsa_sc_core, holsa_ta and holsa_sf_buffer |
| rtl/, synth/, scripts/ | the phase generators of HOLSA and HOLSA-IQ, their Yosys scripts, the gate-netlist writer, the finger merge of the extracted netlists and the plot, render, crossing, compression and record scripts |
| model/ | the real-number model of the macro and its conversion testbench, in SystemVerilog for Icarus |
| flow/ | the phase generators' configurations, constraints and run script for the stock OpenROAD flow |
| spice/ | the hand-written top levels of HOLSA and HOLSA-IQ |
| benches/ | ngspice decks and command benches (the model and the flow among them); benches/iq/ holds HOLSA-IQ's decks, benches/blocks/ each block's own bench, and benches/crossings.toml, compression.toml and transfer.toml the configurations of the records outside CI |
| holsa_meas/ | measurement code of the post scripts and command benches |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, logic benches, planted faults in tests/faults/, and test inputs in tests/cases/ |
| doc/ | the datasheet, the design review table, block notes, the model, the records and crossings outside CI, and the notes on design failures |
