# Real-number model

The real-number model (model/holsa_model.sv) describes the macro as charge moving between
capacitors through ideal switches. It runs in Icarus Verilog with the phase generator's RTL
driving its switches, so a frame, the pd release and sclk behave as in the macro. Voltages are
deviations from VCM.

## Equations

Each amplifier half is a Norton source: a current gm v into its output node, with G and C0 from
that node to ground, where v is half the differential input. The switches join nodes into groups.

| Switch | Joins |
|---|---|
| lo_p | ta_p to X_P, ta_n to X_M |
| lo_n | ta_p to X_M, ta_n to X_P |
| SA, SB | bank A or B of each side to its X (CH) |
| DUMP_A, DUMP_B | bank A or B to its CB |
| RES_A, RES_B | bank A or B to VCM |

When a switch closes or opens, every group takes the voltage sum(C V) / sum(C), and a group
that holds VCM returns to zero. This one rule gives the charge that C0 carries across at each
LO edge, a fresh bank's share of X, the dump of a bank onto CB, and its reset. Between switch
events a group that holds an amplifier half relaxes towards I / G with the time constant
C / G of the group, on a 25 ps grid with the input held over each step. The outputs are the
followers' gain times the voltage on each CB.

With G and C0 at zero, the model reduces to the transfer function of *A Study on Design of Low
Noise Direct Sampling Mixer*, section 2, eq. (1) to (4), doubled, because both amplifier halves
are commutated onto each side and the output is taken differentially. At zero IF the gain is
then 2 gm N TLO / (pi CR). The unit tests in tests/test_model.py hold the model to that within
1%, and to the IIR1, FIR and IIR2 shape at 3.125 MHz within 0.1 dB.

## Parameters

The model bench (benches/model.py, bench `model` of signoff/holsa.toml) takes every parameter
at the corner that it runs, from the same netlists that the transistor benches use.

| Parameter | Taken from |
|---|---|
| gm | .ac at 403.125 MHz of the amplifier, 50 ohm source, outputs held at their running level, the core attached with the LO switches open |
| G, C0 | .ac at 400 MHz of the amplifier's output admittance, driven differentially at the same level, plus the top level's 10 fF wire load |
| CH, CR of each bank, CB | .ac of the core's port admittances with static phases, plus the wire load on CB and the followers' input capacitance |
| Followers' gain | .ac at 3.125 MHz of the followers with the 1 pF ADC loads |
| Output level | mean common mode of ta_p and ta_n against vcm in the transistor conversion run |
| Switch timing | mean delay from lo_p rising to SA or SB opening, and to the other closing, in the same run |

The amplifier's output conductance changes by a third for 50 mV of output level at ss_hot, so
gm, G and C0 are taken where the running macro holds its outputs
(doc/failures/model_operating_point.md). C0 leaves a ripple of some 15% on X at every LO edge,
and a bank samples that ripple where its switch opens, so the model's switch lines follow the LO
by the delays of the transistor run (doc/failures/model_switch_timing.md).

## Running it

The model bench runs the transistor conversion run, the parameter decks and the model at each
corner, and prints the model's gain (gain_db), the transistors' (transistor_gain_db) and their
difference (gain_error_db), which the model_agreement row holds within 1 dB:

    signoff sim signoff/holsa.toml model --corner tt --samples 0

In the CI run of af5ddd1 the error lay between -0.91 dB (ff_hot) and 0.35 dB (ss_cold), and
doc/datasheet.md gives it at every corner. The bench's transistor run is the conversion bench's
deck with more nodes saved, and it read within 0.1 dB of the conversion bench at every corner
of that run.

`make records` takes the parameters of the tt corner and sweeps the model for the records that
CI has no time for: the transfer function and the gain against CR (doc/records.md).
