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

The figures below come from the `.ci/run` on a clean clone of commit af5ddd1 (empty HOME,
shared documents beside it), which ran `signoff run` on signoff/holsa.toml and
signoff/holsa_sc_core.toml at the five locked corners (tt 1.80 V 27 C; ss_cold 1.62 V -40 C;
ss_hot 1.62 V 85 C; ff_cold 1.98 V -40 C; ff_hot 1.98 V 85 C), with 30 fixed-seed mismatch
samples at ss_cold. In every whole-macro run the switched-capacitor core is simulated from its
extracted layout (capacitance only) and the other blocks from their schematics, with the phase
generator as kit transistors, and that is what "extracted core" means below. signoff's own
table says "met on the schematic" for these rows, because the other blocks stay schematic.
The noise and loop benches take the amplifier and the bias block from their schematics with
the extracted core as the load, and the start-up bench has the bias block and the amplifier
alone. Both configurations ended SIGNOFF PASS. The stretch row of the noise figure, which
gates nothing, is met at every corner.

| Row | Limit | Worst | Where | Range over the run | Margin | Source |
|---|---|---|---|---|---|---|
| Conversion gain, typical corner | at least 24 dB | 30.36 dB | tt |  | 6.36 dB | extracted core |
| Conversion gain, every corner | at least 24 dB | 27.27 dB | ss_hot | 27.27 to 32.39 dB | 3.27 dB | extracted core |
| Conversion gain, the core's own configuration | at least 24 dB | 28.74 dB | ff_hot | 28.74 to 30.47 dB (tt, ss_cold, ff_hot) | 4.74 dB | extracted core and extracted logic cells |
| DSB noise figure at 1 MHz IF (estimate) | at most 13 dB | 8.82 dB | ss_hot | 6.28 to 8.82 dB | 4.18 dB | schematic, extracted core as load |
| Noise figure, stretch (gates nothing) | at most 9 dB | 8.82 dB | ss_hot | 6.28 to 8.82 dB | 0.18 dB | schematic, extracted core as load |
| Active supply power | at most 10 mW | 8.57 mW | tt |  | 1.43 mW | extracted core |
| Power-down supply current, LO stopped high and low | at most 2 uA | 0.43 uA | ff_hot | 0.05 to 0.43 uA | 1.57 uA | extracted core |
| Wake-up to 1% of final (bias currents and output common mode) | at most 500 ns | 310 ns | ss_cold | 200 to 310 ns | 190 ns | extracted core |
| Bias reference current after supply ramps and pd release | at least 2 uA | 18.4 uA | ss_cold | 18.4 to 46.0 uA | 16.4 uA | schematic |
| CMFB phase margin, LO static in either state | at least 45 deg | 94.2 deg | ff_cold | 94.2 to 105.1 deg | 49.2 deg | schematic, extracted core as load |
| Gain in every one of 30 mismatch samples | at least 22 dB | 27.83 dB | ss_cold, sample 18 | 27.83 to 30.25 dB | 5.83 dB | extracted core |
| Differential output offset, mean and 3 sigma | within 30 mV | -6.23 mV | ss_cold | -6.23 to 5.96 mV | 23.8 mV | extracted core |
| Model gain minus transistor gain | within 1 dB | -0.91 dB | ff_hot | -0.91 to 0.35 dB | 0.09 dB | model against extracted core |
| Logic bench failures, RTL and gate netlist, with the model | 0 | 0 | Icarus |  |  | RTL and gate netlist |
| Unknown outputs after reset, RTL and gate netlist | 0 | 0 | Icarus |  |  | RTL and gate netlist |
| Routing violations of the phase generator | 0 | 0 | stock flow |  |  | routed netlist |
| Setup slack, 5% derate | at least 0 ns | 1.22 ns | ss_100C_1v60 | 1.22 to 2.10 ns | 1.22 ns | routed netlist, OpenSTA |
| Hold slack, 5% derate | at least 0 ns | 0.19 ns | ff_n40C_1v95 | 0.19 to 0.64 ns | 0.19 ns | routed netlist, OpenSTA |
| Setup and hold slack at ss_n40C_1v60 (the project's own) | none | 1.12 ns, 0.65 ns | ss_n40C_1v60 |  |  | routed netlist, OpenSTA |
| Core area (gates nothing) | none | 14,083 um2 |  |  |  | layout |

The gain is the IF bin of 32 samples from 100 ns into the conversion run. The noise figure is
an estimate from .noise at the odd LO harmonics and the sampled switch densities, not a
periodic noise analysis, which ngspice does not have. The real-number model (doc/model.md)
agrees with the transistors at every corner of the same run:

| Corner | Model gain (dB) | Transistor gain (dB) | model_agreement (dB) |
|---|---|---|---|
| tt | 30.34 | 30.34 | 0.00 |
| ss_cold | 29.95 | 29.60 | 0.35 |
| ss_hot | 27.27 | 27.28 | -0.01 |
| ff_cold | 32.30 | 32.37 | -0.07 |
| ff_hot | 27.89 | 28.80 | -0.91 |

The transistor gain here is the model bench's own conversion run, which reads within 0.1 dB of
the conversion bench. Four faults are planted and caught, each in a copy of the project: a start-up
device left off the bias block's schematic (bias_startup fails), the LO switches at ta_p on each
other's LO line in the core's schematic and layout alike (model_agreement fails, by 48.6 dB
at least), an LO switch gate on the wrong phase in the core's layout alone (LVS fails), and the
RES decodes without their DUMP term (the logic bench fails). The corner crossings are run outside
CI and recorded in doc/crossings.md. Every binding row is met there, with the thinnest gain
margin (26.62 dB) at ff, 1.62 V, 85 C, where the noise estimate also misses the stretch goal
(9.78 dB).

doc/datasheet.md is the user guide, with every row and its plots. Records that take too long for
CI are make targets, whose last results are committed: the model's transfer function and its
gain against CR (`make records`, doc/records.md), the gain against input amplitude with the
1 dB compression point (`make compression`, doc/compression.md) and the corner crossings
(`make crossings`, doc/crossings.md).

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

The whole `.ci/run` of commit af5ddd1 took 127.4 CPU-min (user plus system, children included,
as `.ci/run` prints at its end) and 43 minutes of wall time on this 8-core machine, with
`signoff run -j 4`, within the budget of 150 CPU-min that keeps CI within 120 minutes on a
2-core machine. A run of signoff/holsa.toml makes 35 conversion runs (five corners and 30
mismatch samples), five model runs that each hold a conversion run of their own, five of each
other bench, one flow run and four fault runs, of which the model fault repeats the model bench
at five corners. signoff/holsa_sc_core.toml makes three more conversion runs and its layout
fault.

| Bench | Simulated | Time of one run |
|---|---|---|
| conversion | 425 ns transient of the whole macro | 2.2 min |
| model | the same conversion run, five .ac decks and the model in Icarus | 2.3 min |
| wakeup | 520 ns transient of the whole macro | 2.5 min |
| powerdown | 1.27 us transient of the whole macro, mostly in power-down | 29 s |
| flow | the stock flow and OpenSTA at three Liberty corners | 2.1 min |
| noise | .ac and .noise decks | 5 s |
| logic_bench | two testbenches on the RTL and the gate netlist in Icarus | 3 s |
| startup | three transients of the bias block and amplifier | 3 s |
| loop | two .ac runs | 1 s |

Each time in the table is the mean wall time of the bench's runs in that CI run, from the
files that signoff writes at each run's start and end, where four runs shared eight cores,
which is close to their CPU time. CPU time varies by about a quarter between runs of the same
decks on this machine. The CI run of ca8458d, with the same benches and the amplifier before
its NMOS inputs were widened, took 99.2 CPU-min, with each conversion run at 1.7 min. The
release before this one, which had no model, no flow and two faults fewer, took 108.2 CPU-min.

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

Run the tests:

    make test

`make signoff` runs the four sign-off configurations and `.ci/run` does what CI does. Outside CI,
`make flow` takes the phase generator through the stock OpenROAD flow, and `make records`,
`make compression` and `make crossings` rerun the records.

Run the real-number model against the transistors at one corner (doc/model.md):

    signoff sim signoff/holsa.toml model --corner tt --samples 0

## Known limits

- At ff, 1.62 V, 85 C (a crossing, outside the locked corners) the conversion gain is
  26.62 dB and the noise estimate 9.78 dB, above the stretch goal, because the amplifier runs
  short of headroom there (doc/crossings.md).
- signoff/holsa.toml simulates the phase generator's cells from the kit's own SPICE, without
  the junction areas that scripts/gates_to_spice.py gives them. signoff/holsa_sc_core.toml
  simulates them extracted from the kit's layouts. This stands in signoff/pending as a
  `tool:` row.
- The noise figure is an estimate from .noise, not a periodic noise analysis.
- The model agrees with the transistors within 1 dB at every corner, but with only 0.09 dB of
  margin at ff_hot, where it reads 0.91 dB low (doc/model.md).
- The input 1 dB compression point at tt is 14.0 mV peak differential (doc/compression.md).
- Tones near 100, 200 and 300 MHz from the LO fold into the output band only 9 to 17 dB below
  an in-band tone (model, doc/records.md), because the charge that C0 carries at each LO edge
  fills the FIR's notches.
- The CMFB holds the common mode within 32 to 36 mV against a 3% imbalance step, against the
  plan's 20 mV (doc/cmfb.md).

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
| rtl/, synth/, scripts/ | the phase generator, its Yosys script, the gate-netlist writer, the finger merge of the extracted netlists and the plot, render, crossing, compression and record scripts |
| model/ | the real-number model of the macro and its conversion testbench, in SystemVerilog for Icarus |
| flow/ | the phase generator's configuration, constraints and run script for the stock OpenROAD flow |
| spice/ | the hand-written top level |
| benches/ | ngspice decks and command benches (the model and the flow among them); benches/blocks/ holds each block's own bench, and benches/crossings.toml, compression.toml and transfer.toml the configurations of the records outside CI |
| holsa_meas/ | measurement code of the post scripts and command benches |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | unit tests, logic benches, planted faults in tests/faults/, and test inputs in tests/cases/ |
| doc/ | the datasheet, the design review table, block notes, the model, the records and crossings outside CI, and the notes on design failures |
