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

Every figure comes from the schematic netlists (the xschem leaf cells, the hand-written
top level and the phase generator's gate netlist as kit transistors). None is from an
extracted layout or from the model, neither of which exists yet.

The figures below come from the `signoff run signoff/holsa.toml` that `.ci/run` made on
a clean clone of commit 01aa366, on the schematic netlists at the five corners (tt
1.80 V 27 C; ss_cold 1.62 V -40 C; ss_hot 1.62 V 85 C; ff_cold 1.98 V -40 C; ff_hot
1.98 V 85 C), with 30 fixed-seed mismatch samples at ss_cold. The sign-off took 28
minutes on 8 cores and ended SIGNOFF OPEN, with only pending rows open.

| Row | Limit | Worst | Where | Range over the run |
|---|---|---|---|---|
| Conversion gain, typical corner | at least 24 dB | 28.55 dB | tt | |
| Conversion gain, every corner | at least 24 dB | 26.00 dB | ss_hot | 26.00 to 30.78 dB |
| DSB noise figure at 1 MHz IF (estimate) | at most 13 dB | 10.47 dB | ss_hot | 7.05 to 10.47 dB |
| Noise figure, stretch (gates nothing) | at most 9 dB | 10.47 dB, missed | ss_hot | met at 3 of 5 corners |
| Active supply power | at most 10 mW | 8.46 mW | tt | |
| Power-down supply current, LO stopped high and low | at most 2 uA | 0.48 uA | ff_hot | 0.05 to 0.48 uA |
| Wake-up to 1% of final | at most 500 ns | 310 ns | ss_cold | 200 to 310 ns |
| Bias reference current after supply ramps and pd release | at least 2 uA | 18.4 uA | ss_cold | 18.4 to 46.0 uA |
| CMFB phase margin, LO static in either state | at least 45 deg | 95.9 deg | ff_cold | 95.9 to 106.3 deg |
| Gain in every one of 30 mismatch samples | at least 22 dB | 27.05 dB | ss_cold | 27.05 to 28.83 dB |
| Differential output offset, mean and 3 sigma | within 30 mV | -8.74 mV | ss_cold | -8.74 to 6.76 mV |
| Logic bench failures, RTL and gate netlist | 0 | 0 | Icarus | |
| Unknown outputs after reset, RTL and gate netlist | 0 | 0 | Icarus | |

The two logic rows run the Icarus benches on the RTL and on the gate netlist. Not yet
measured, and listed in `signoff/pending`:
the model's agreement with the transistors, the phase generator's flow and slack
rows, and everything that needs the drawn core (conversion gain on the extracted
core, area). The noise figure is an estimate from
.noise at the odd LO harmonics and the sampled switch densities, not a periodic noise
analysis, which ngspice does not have.

### CPU time of each bench at tt

Each bench was run alone with `signoff sim signoff/holsa.toml BENCH --corner tt
--samples 0` at commit 20574ca on this 8-core machine, one thread a run, and timed
with /usr/bin/time (user plus system time of the command and its children).

| Bench | Simulated | CPU time |
|---|---|---|
| conversion | 850 ns transient of the whole macro | 3.3 min |
| wakeup | 1.5 us transient of the whole macro | 5.8 min |
| powerdown | two 810 ns transients of the whole macro | 3.0 min |
| noise | four .noise and .ac decks | 5 s |
| startup | three transients of the bias block and amplifier | 6 s |
| loop | two .ac runs | 3 s |

The conversion run meets the plan's budget of 3.5 CPU-min at tt. A whole `signoff run`
makes 35 conversion runs, 5 of each other bench and the two logic benches.

![conversion at tt](doc/plots/conversion_tt.png)

![wake-up at tt](doc/plots/wakeup_tt.png)

## Using it

You need the `signoff` command, which is the project's sign-off tool, and the chip
machine's tools (ngspice, xschem, Yosys, Icarus Verilog) with the SKY130 kit under
`$PDK_ROOT`. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off;
while rows stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.

Build everything and run the conversion bench at the typical corner:

    make sim BENCH=conversion CORNER=tt

Run the tests:

    make test

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does.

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
| rtl/, synth/, scripts/ | the phase generator, its Yosys script and the gate-netlist writer |
| spice/ | the hand-written top level |
| benches/ | ngspice decks and command benches; benches/blocks/ holds each block's own bench |
| holsa_meas/ | measurement code of the post scripts and command benches |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, logic benches, and test inputs in tests/cases/ |
| doc/ | the design review table and the notes on design failures |
