# Real-number model

The real-number model (model/holsa_model.sv) describes the macro as charge moving between
capacitors through ideal switches. It runs in Icarus Verilog with the phase generator's RTL
driving its switches, so a frame, the pd release and sclk behave as in the macro. Voltages are
deviations from VCM.

## Equations

Each amplifier half is a Norton source: a current gm v into its output node, with G and C0 from
that node to ground, where v is half the differential input. Each half reaches its X node through
the on-resistance Ron of its closed LO switch. The bank, dump and reset switches are ideal and join
nodes into groups.

| Switch | Joins |
|---|---|
| lo_p | ta_p to X_P, ta_n to X_M |
| lo_n | ta_p to X_M, ta_n to X_P |
| SA, SB | bank A or B of each side to its X (CH) |
| DUMP_A, DUMP_B | bank A or B to its CB |
| RES_A, RES_B | bank A or B to VCM |

When a switch closes or opens, every group takes the voltage sum(C V) / sum(C), and a group
that holds VCM returns to zero. This one rule gives a fresh bank's share of X, the dump of a bank
onto CB, and its reset. Between switch events each amplifier half and the group of its X node
(capacitance Cx) follow

    C0 dva/dt = I - G va - (va - vx) / Ron
    Cx dvx/dt = (va - vx) / Ron

which the model solves exactly over each 25 ps step with the input current I held. The charge
that C0 carries across an LO edge therefore moves through Ron, and the signal current leaves the
output node some millivolts away from X. An LO edge moves no charge by itself. The outputs are the
followers' gain times the voltage on each CB.

With Ron at zero (or left out of the parameter file) the LO switches join the output node to X
like the other switches, and the model is the ideal-switch model of earlier releases.

With G and C0 at zero, the model reduces to the transfer function of *A Study on Design of Low
Noise Direct Sampling Mixer*, section 2, eq. (1) to (4), doubled, because both amplifier halves
are commutated onto each side and the output is taken differentially. At zero IF the gain is
then 2 gm N TLO / (pi CR). The unit tests in tests/test_model.py hold the model to that within
1%, and to the IIR1, FIR and IIR2 shape at 3.125 MHz within 0.1 dB. With C0 at zero, Ron only
divides the Norton source, which becomes gm / (1 + G Ron) with G / (1 + G Ron), and with a 1 ohm
Ron the model gives the ideal charge sharing; the tests hold both within 0.5%.

## Parameters

The model bench (benches/model.py, bench `model` of signoff/holsa.toml) takes every parameter
at the corner that it runs, from the same netlists that the transistor benches use.

| Parameter | Taken from |
|---|---|
| gm | .ac at 403.125 MHz of the amplifier, 50 ohm source, outputs held at their running level, the core attached with the LO switches open |
| G, C0 | .ac at 400 MHz of the amplifier's output admittance, driven differentially at the same level, plus the top level's 10 fF wire load |
| Ron (ron_lo) | .ac at 400 MHz of the core's ta_p port at the same level, with lo_p high and low: Ron = Re(1 / (Y_on - Y_off)) |
| CH, CR of each bank, CB | .ac of the core's port admittances with static phases, plus the wire load on CB and the followers' input capacitance |
| Followers' gain | .ac at 3.125 MHz of the followers with the 1 pF ADC loads |
| Output level | mean common mode of ta_p and ta_n against vcm in the transistor conversion run |
| Switch timing | mean delay from lo_p rising to SA or SB opening, and to the other closing, in the same run |

The amplifier's output conductance changes by a third for 50 mV of output level at ss_hot, so
gm, G and C0 are taken where the running macro holds its outputs
(doc/failures/model_operating_point.md). C0 leaves a ripple of some 15% on X at every LO edge,
and a bank samples that ripple where its switch opens, so the model's switch lines follow the LO
by the delays of the transistor run (doc/failures/model_switch_timing.md).

## Missing physics

The model's error follows the corners: it reads low where G is highest (ff_hot) and high where
the switches are slowest (ss_cold). The candidates below were tried one at a time on the
transistor runs of `signoff sim signoff/holsa.toml model --corner C --samples 0` at each corner
(schematic amplifier, bias and followers, extracted core), rerunning only the model with the
bench's other parameters. Errors are model minus transistors in dB; the first row is the bench
as it stood.

| Candidate | Parameter taken from | ff_hot | ss_cold | tt | Kept |
|---|---|---|---|---|---|
| None (ideal switches, G and C0 at 400 MHz) | the bench | -0.91 | +0.35 | 0.00 | |
| G at DC | the admittance deck at 1 MHz (164, 31 and 61 uS) | +0.02 | +0.64 | +0.49 | no, right at ff_hot only |
| LO switch on-resistance | the lo_switch deck (263, 324 and 289 ohm) | -0.62 | +0.35 | +0.08 | yes |
| Bank switches timed where they conduct | SA and SB crossings at 0.9 V (ff_hot) and 1.0 V (ss_cold) instead of half the supply, with Ron | -0.59 | +0.27 | | no, the threshold is a guess and the effect small |

The output admittance does depend on frequency. At ff_hot, at the running level, G is 164 uS at
1 MHz, 211 uS at 100 MHz, 221 uS at 400 MHz, 304 uS at 1.26 GHz and 1.9 mS at 10 GHz, while the
capacitance falls from 580 fF at 1 MHz to 179 fF at 400 MHz and 138 fF at 10 GHz (the
admittance deck swept from 1 MHz to 40 GHz). No single frequency suits every corner: G at DC fixes
ff_hot and spoils tt and ss_cold, and ss_cold would need the G of about 1 GHz.

G's dependence on level is convex at ff_hot (243, 221 and 208 uS at 0, 25 and 60 mV above vcm),
so the few millivolts of common-mode ripple raise its mean by well under 1 uS, and with the wrong
sign. It was not put in the model.

To split the rest between the amplifier and the core, the amplifier in the transistor run was
replaced by the model's own Norton source (gm, G, C0 at 400 MHz as the bench took them, the
outputs held at the running level by a resistor, the RF source ideal). These runs are scratch
decks, not benches:

| Corner | Transistors (dB) | Norton amplifier, transistor core (dB) | Model, ideal switches (dB) | Model with Ron (dB) |
|---|---|---|---|---|
| ff_hot | 28.80 | 28.49 | 27.89 | 28.18 |
| ss_cold | 29.60 | 29.54 | 29.95 | 29.95 |

At ff_hot the core gives 0.60 dB more than the ideal-switch model, of which Ron accounts for
0.29 dB, and the amplifier 0.31 dB more than its Norton source. A network fitted to the measured
admittance from 1 MHz to 10 GHz (G at DC, C at 10 GHz, and two series RC branches of 21.7 kohm
with 390 fF and 350 ohm with 60 fF) in place of the constant G and C0 recovered 0.11 dB of the
0.31 dB. At ss_cold the amplifier is within 0.06 dB of its Norton source and the core reads
0.41 dB below the model. The followers are not the cause: the gain at CB times the followers'
.ac gain matches the gain at the outputs within 0.01 dB at both corners.

## Running it

The model bench runs the transistor conversion run, the parameter decks and the model at each
corner, and prints the model's gain (gain_db), the transistors' (transistor_gain_db) and their
difference (gain_error_db), which the model_agreement row holds within 1 dB:

    signoff sim signoff/holsa.toml model --corner tt --samples 0

In the CI run of af5ddd1, before the model had Ron, the error lay between -0.91 dB (ff_hot) and
0.35 dB (ss_cold), and doc/datasheet.md gives it at every corner. With Ron, the bench read
-0.62 dB at ff_hot (ron_lo 262 ohm) and +0.47 dB at ss_cold (359 ohm), with the amplifier and the
followers as their configurations then extracted them and the bias and LO buffer from schematic
(`signoff sim signoff/holsa.toml model --corner ff_hot --samples 0`, and the same at ss_cold).
The lo_switch deck adds about a second to the bench. The bench's transistor run is the conversion bench's
deck with more nodes saved, and it read within 0.1 dB of the conversion bench at every corner
of that run.

`make records` takes the parameters of the tt corner and sweeps the model for the records that
CI has no time for: the transfer function and the gain against CR (doc/records.md).
