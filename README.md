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

Each figure comes from the schematic netlists (xschem leaf cells, the gate netlist of
the phase generator as kit transistors) in one `signoff sim` run of this tree, on the
machine that made the CPU times below. Nothing here is from an extracted layout or
from the model, neither of which exists yet.

RESULTS_TABLE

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
