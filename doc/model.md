# Real-number model

The real-number model (model/holsa_model.sv) describes the macro as charge moving between
capacitors through switches. It runs in Icarus Verilog with the phase generator's RTL
driving its switches, so a frame, the pd release and sclk behave as in the macro. Voltages are
deviations from VCM.

## Equations

Each amplifier half is a Norton source: a current gm v into its output node, with G and C0 from
that node to ground and a series branch (r_branch, c_branch) beside them, where v is half the
differential input. Each half reaches its X node through the on-resistance Ron of its closed LO
switch, and X reaches the bank that samples it through the on-resistance Rbank of SA or SB. The
dump and reset switches are ideal and join nodes into groups.

| Switch | Joins |
|---|---|
| lo_p | ta_p to X_P, ta_n to X_M |
| lo_n | ta_p to X_M, ta_n to X_P |
| SA, SB | bank A or B of each side to its X (CH) |
| DUMP_A, DUMP_B | bank A or B to its CB |
| RES_A, RES_B | bank A or B to VCM |

When a switch closes or opens, every group takes the voltage sum(C V) / sum(C), and a group
that holds VCM returns to zero. This one rule gives the dump of a bank onto CB and its reset.
Between switch events each amplifier half drives a chain of nodes: its branch capacitor, its
output node, the group of its X node (capacitance Cx) and the bank behind SA or SB (CR):

    Cb dvb/dt = (va - vb) / Rb
    C0 dva/dt = I - G va - (va - vb) / Rb - (va - vx) / Ron
    Cx dvx/dt = (va - vx) / Ron - (vx - vr) / Rbank
    CR dvr/dt = (vx - vr) / Rbank

with the input current I held over each 25 ps step. The model integrates the chain by the
trapezoidal rule in substeps of at most 25 ps, and solves the output node and X alone exactly
where no bank or branch hangs on them. The charge that C0 carries across an LO edge therefore
moves through Ron, a fresh bank fills from X through Rbank, and the signal current leaves the
output node some millivolts away from X. An LO edge moves no charge by itself. The outputs are the
followers' gain times the voltage on each CB.

The LO pair hands over with a dead time: the outgoing LO switch opens at the edge and the incoming
one closes the dead time later. While both are open, the amplifier current charges C0 alone.

Any of Ron, Rbank and the branch may be left out of the parameter file. Without Ron the LO switches
join the output node to X, without Rbank SA and SB join X to the bank like the other switches, and
without all three (and with no dead time) the model is the ideal-switch model of earlier releases.

With G and C0 at zero, the model reduces to the transfer function of *A Study on Design of Low
Noise Direct Sampling Mixer*, section 2, eq. (1) to (4), doubled, because both amplifier halves
are commutated onto each side and the output is taken differentially. At zero IF the gain is
then 2 gm N TLO / (pi CR). The unit tests in tests/test_model.py hold the model to that within
1%, and to the IIR1, FIR and IIR2 shape at 3.125 MHz within 0.1 dB. With C0 at zero, Ron only
divides the Norton source, which becomes gm / (1 + G Ron) with G / (1 + G Ron), and with a 1 ohm
Ron the model gives the ideal charge sharing. The tests hold both within 0.5%, and also the
following known answers:

| Piece | Known answer | Tolerance |
|---|---|---|
| Rbank of 1 ohm | the ideal banks, with G, C0 and Ron | 0.2% |
| Rbank of 2 kohm, G and C0 at zero, zero IF | the ideal gain, because X repeats each window and the bank still takes the window's charge | 1% |
| Rbank of 500 kohm, G of 200 uS | the ideal gain over 1 + G Rbank, less half of Tw / (Rbank CR), Tw being the 10 ns window | 4% |
| LO dead time td of 100 ps, C0 at zero, input in quadrature | a change of -sin(w td) / 2 of the in-phase output, because the charge of the first td of each half is lost | 2% |
| Branch of 1 ohm | C0 plus c_branch lumped | 0.2% |
| Branch of 1 Mohm | no branch | 0.5% |

## Parameters

The model bench (benches/model.py, bench `model` of signoff/holsa.toml) takes every parameter
at the corner that it runs, from the same netlists that the transistor benches use.

| Parameter | Taken from |
|---|---|
| gm | .ac at 403.125 MHz of the amplifier, 50 ohm source, outputs held at their running level, the core attached with the LO switches open |
| G, C0, r_branch, c_branch | .ac from 100 MHz to 13 GHz (10 points a decade) of the amplifier's output admittance, driven differentially at the same level, fitted as G + j w C0 + j w Cb / (1 + j w Rb Cb) within 5% at every point; C0 gets the top level's 10 fF wire load |
| Ron (ron_lo) | .ac at 400 MHz of the core's ta_p port at the same level, with lo_p high and low: Ron = Re(1 / (Y_on - Y_off)) |
| Rbank (ron_bank) | the same deck with lo_p and SA high and RES_A low: what SA adds behind X, taken as Rbank in series with the bank |
| CH, CR of each bank, CB | .ac of the core's port admittances with static phases, plus the wire load on CB and the followers' input capacitance |
| Followers' gain | .ac at 3.125 MHz of the followers with the 1 pF ADC loads |
| Output level | mean common mode of ta_p and ta_n against vcm in the transistor conversion run |
| Switch threshold | .dc of one core switch (nfet_01v8_lvt, W = 4 um, L = 0.15 um) with its source at the running level and 50 mV across it: the gate voltage at which it carries 100 nA times W/L, as the switch overlap deck takes it |
| LO dead time | mean time from one LO line falling through the switch threshold to the other rising through it, in the transistor run |
| Switch timing | mean delay from lo_p rising through the threshold to SA or SB falling through it, and to the other rising through it, in the same run |

The amplifier's output conductance changes by a third for 50 mV of output level at ss_hot, so
gm, G and C0 are taken where the running macro holds its outputs
(doc/failures/model_operating_point.md). C0 leaves a ripple of some 15% on X at every LO edge,
and a bank samples that ripple where its switch opens, so the model's switch lines follow the LO
by the delays of the transistor run (doc/failures/model_switch_timing.md).

## Missing physics

### First round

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
| Bank switches timed where they conduct | SA and SB crossings at 0.9 V (ff_hot) and 1.0 V (ss_cold) instead of half the supply, with Ron | -0.59 | +0.27 | | no, the threshold was a guess (measured in the second round below) |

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

### Second round

The second round started from the bench at 22a61de, with the amplifier, core and followers
extracted and, in the bench's own transistor run, the kit's cell netlists for the phase generator: tt +0.05, ss_cold +0.42, ss_hot +0.02, ff_cold -0.01 and
ff_hot -0.57 dB. Each candidate below was added on top of those kept before it, and only the model
was rerun on those transistor runs. The LO pair's lines came from repeats of the same transistor
decks with lo_n saved, and the branch row reran the model on the bench runs of the working tree at
35def9c, which read tt -0.09, ss_cold +0.15, ss_hot -0.27, ff_cold -0.02 and ff_hot -0.48 dB with
the three rows above it.

| Candidate | Parameter taken from | tt | ss_cold | ss_hot | ff_cold | ff_hot | Kept |
|---|---|---|---|---|---|---|---|
| None (Ron, bank switches timed at half the supply) | the bench at 22a61de | +0.05 | +0.42 | +0.02 | -0.01 | -0.57 | |
| Bank switches timed at the switch threshold | the threshold deck (1.240, 1.235, 1.201, 1.292 and 1.261 V) | -0.03 | +0.30 | -0.20 | -0.04 | -0.62 | yes, the instant at which a switch starts to conduct |
| Bank switch on-resistance | the lo_switch deck (308, 339, 534, 185 and 286 ohm) | -0.14 | +0.04 | -0.51 | -0.08 | -0.52 | yes, the transistors agree (below) |
| LO dead time, every line timed at the threshold | the transistor run (8, 54, 44, 13 and 9 ps) | -0.11 | +0.14 | -0.32 | -0.03 | -0.44 | yes |
| Output admittance branch | the sweep fit (at ff_hot 198 uS and 127 fF, with 45 fF behind 820 ohm) | -0.06 | +0.13 | -0.32 | | -0.31 | yes |

The bank switch's resistance was checked against the transistors. With SA and SB given m=4 in the
extracted core (scratch decks, not benches), the transistor gain rose by 0.22 dB at ss_hot and
0.27 dB at ss_cold, while the model with a quarter of Rbank rose by 0.18 and 0.19 dB. At ff_hot
the model falls by 0.13 dB, against 0.15 dB for the four times wider switches of the first round.

The dead time is the span in which both LO lines are below the threshold. It is 45 to 55 ps at
the slow corners, where the LO buffer's edges take 135 to 150 ps from 10% to 90%, and under 15 ps
elsewhere. Alone, without Rbank, it gives tt -0.03, ss_cold +0.39, ss_hot -0.04, ff_cold 0.00 and
ff_hot -0.57 dB, so it is Rbank and the dead time together that hold the slow corners.

The branch fits the admittance within 3% from 100 MHz to 13 GHz at every corner. It matters where
G rises fastest above the LO frequency (ff_hot, 209 uS at 400 MHz and 295 uS at 1.26 GHz), and at
ss_cold it shrinks to a few femtofarads. The branch in the model differs from the G at DC of the
first round: it keeps G at the LO frequency and changes only how the output node answers the
edges of the chopped signal.

## HOLSA-IQ

The I/Q pair runs on the same model with two cores (parameter CORES = 2 of holsa_model, with
model/tb_holsa_model_iq.sv as its testbench). Both cores hang on the same amplifier halves and
take the same capacitances, and the _q ports of the model carry the Q core's LO and bank lines.
Each core has its own X_P and X_M, banks A and B, CB, dump and reset, and the phase generator's
RTL (rtl/holsa_phase_gen_iq.sv, the source of the synthesised netlist) drives both cores' lines.

| Phase | High for (LO period) | ta_p to | ta_n to |
|---|---|---|---|
| lo_0 | [0, 1/4) | X_P of I | X_M of I |
| lo_90 | [1/4, 1/2) | X_P of Q | X_M of Q |
| lo_180 | [1/2, 3/4) | X_M of I | X_P of I |
| lo_270 | [3/4, 1) | X_M of Q | X_P of Q |

The chains between events are those of the single path. What is new is the time that an X
node spends with no amplifier half on it, three quarters of every LO period. There it still
shares charge with the bank behind its closed SA or SB through Rbank, and the model solves
that pair exactly. Two phases high at once (an overlap) join their nodes with no switch
resistance, as two LO lines of the single path do.

### Conductance estimate

Each X node meets an amplifier half for half of the LO period, so G loads it by G/2, and at
every LO edge C0 brings the charge of the node that the half left a quarter period before,
which belongs to the other core. With z = vI + j vQ for one X node of each core,

    (CH + CR) dz/dt = gm/2 drive - (G/2 + fs CR + 2 fLO C0) z + j 2 fLO C0 z

so 1/Reff = 2 fLO C0 + fs CR + G/2, against 4 fLO C0 + fs CR + G for the single path, and
the baseband response is shifted up by 2 fLO C0 / (2 pi (CH + CR)), 12.4 MHz at tt. A tone
above the LO makes Q lead I, which puts z at minus the IF, so a tone below the LO gains more.
The gain of one path is

    sqrt(2)/pi gm Reff / |1 + j (w (CH + CR) - 2 fLO C0) Reff| x dump into CB x followers

with w = -2 pi fIF for the upper sideband and +2 pi fIF for the lower. The 25% window's
fundamental is 1/sqrt(2) of the 50% window's (model.iq_sideband_gains, and
noise.conversion_gain_iq for the noise estimate). The tests in
tests/test_model_iq.py hold the model to these known answers:

| Piece | Known answer | Tolerance |
|---|---|---|
| Ideal pair (G, C0 at zero), 3.125 MHz IF | each path the single path's ideal gain over sqrt(2), Q 90 degrees ahead of I | 0.1 dB, 1 degree |
| Zero IF, G of 200 uS, C0 of 50 fF, or both (CH 2 pF, CR and CB 0.1 pF) | the estimate above; the single path's conductances miss by a third or more | 4% |
| C0 of 150 fF, G of 80 uS, 3.125 MHz IF | lower sideband over upper as the estimate gives it (0.97 dB) | 0.1 dB |
| lo2x at 55% duty, ideal pair | I over Q as sin(0.275 pi) / sin(0.225 pi), 1.37 dB, centres a quarter period apart | 0.05 dB |
| Q phases 20 ps late inside a 30 ps dead time | Q moved by 2.88 degrees, image rejection 20 log10(cot(e/2)) | 0.1 degree, 0.5 dB |

The model reads 2 to 3% above the estimate at zero IF, because the estimate leaves out the
ripple on X and the part of each edge's charge that C0 keeps.

### Divider

The testbench divides lo2x (800 MHz, its duty a setting) by two as holsa_lo_quad does. I
changes on every rise of lo2x and Q on every fall, each phase is the AND of one I and one Q
literal, and clk_i and clk_q are I and Q. A duty error of lo2x therefore widens one core's
windows and narrows the other's, with their centres still a quarter period apart. The
outgoing phase's switches open at the edge and the incoming one's close the dead time later.
lo_270 waits for the first rise of I, and the divider starts on the second fall of lo2x after
pd falls. Each core's bank lines follow the rise of the phase that clocks them (lo_0 for the
I core, lo_270 for the Q core) by that core's delays. A skew setting delays both edges of one
core's phases, for a quadrature error at the switches.

### Parameters and agreement

The I/Q model bench is `python3 benches/model.py --iq`, with the flow of the single path. Its
transistor run is benches/iq/conversion.sp at the corner, with its reltol of 3e-4, and it reads
the I path's gain as the I/Q conversion post does. Where it differs from the single path:

| Parameter | Taken from |
|---|---|
| gm, G, C0, r_branch, c_branch | the single path's decks with the Q core beside the I core, its LO switches open; C0 gets the I/Q top level's 25 fF wire load |
| Ron, Rbank, CH, CR, CB, followers | the single path's decks; CB gets the 10 fF wire load of cb_p_i |
| Output level | mean common mode of ta_p and ta_n against vcm in the I/Q transistor run |
| LO dead time | mean of the four handovers, each from the outgoing phase falling through the switch threshold to the incoming one rising through it |
| Switch timing | the I core's SA and SB after lo_0 rises, the Q core's after lo_270 rises |
| lo2x duty | 1/2 + (wI - wQ) / T from the mean widths of the I and Q windows at the threshold |

The Q core's own timing and the duty moved the model's image rejection from 48.5 dB to that of
the transistors (doc/failures/model_iq_q_bank_timing.md). The row iq_model_agreement holds the
I path within 1 dB at tt. The bench's run in `make iq_records` (a copy of signoff/holsa_iq.toml
with the bench added, `signoff sim ... model --corner tt --samples 0`), on the working tree on
top of 1f01cb4 with the conversion window at 150 ns, read:

| Figure | Model | Transistors |
|---|---|---|
| Gain of the I path (dB) | 30.808 | 30.866 |
| Gain of the Q path (dB) | 30.736 | 30.762 |
| Image rejection (dB) | 36.39 | 36.56 |
| Phase of Q against I (deg) | 88.33 | 88.44 |

gain_error_db was -0.058 dB, and the CI run of c121d18 printed the same figures for the row
iq_model_agreement. The bench takes about 300 CPU-s at tt, nearly all of it the transistor run. `make iq_records` sweeps the model with these parameters for the records of doc/iq_records.md.

## Running it

The model bench runs the transistor conversion run, the parameter decks and the model at each
corner, and prints the model's gain (gain_db), the transistors' (transistor_gain_db) and their
difference (gain_error_db), which the model_agreement row holds within 1 dB:

    signoff sim signoff/holsa.toml model --corner tt --samples 0

| Corner | Model (dB) | Transistors (dB) | Error (dB) | Rbank (ohm) | Dead time (ps) |
|---|---|---|---|---|---|
| tt | 30.75 | 30.63 | +0.125 | 299 | 6 |
| ss_cold | 30.53 | 30.39 | +0.139 | 334 | 47 |
| ss_hot | 27.64 | 27.81 | -0.169 | 516 | 40 |
| ff_cold | 32.76 | 32.66 | +0.094 | 181 | 13 |
| ff_hot | 28.28 | 28.57 | -0.287 | 272 | 4 |

These figures come from the CI run of 30a72ef. The transistor side is the whole macro with the
amplifier, core, followers and the phase generator's kit cells extracted, and the bias block
and LO buffer from their schematics. Its deck is the conversion bench's deck with more nodes
saved, and it read the conversion bench's gain at every corner of that run. The bench's own
transistor run took the kit's cell netlists until commit 30a72ef, so the figures of the second
round above (and the first CI run of this release, at bbff7c3, -0.44 dB at ff_hot) compare the
model with a macro whose phase generator had no junction areas. The threshold deck, the
admittance sweep and the third core copy of the switch deck add about two seconds to a
transistor run, and the model's chain raises its Icarus run from 1.3 s to 6 s of CPU.

`make records` takes the parameters of the tt corner, with the switch resistances, the branch and
the switch timing, and sweeps the model for the records that CI has no time for: the transfer
function and the gain against CR (doc/records.md).
