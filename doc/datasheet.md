# HOLSA datasheet

HOLSA is a double-balanced charge-sharing direct-sampling mixer for the receive path of a
sub-GHz software-defined radio on SKY130. A pseudo-differential transconductance amplifier turns
the 400 MHz RF voltage into current, LO switches commutate that current onto history and
rotating capacitors, and source followers drive the buffer capacitors to the outputs at
100 MS/s. Decimation is N = 4, so the response is IIR1 x FIR x IIR2 as in *A Study on Design of
Low Noise Direct Sampling Mixer*, section 2. You feed it RF and a 400 MHz LO, clock your ADC from
its sclk output, and power it down between bursts with pd.

Every figure below names the run that made it and whether it comes from the drawn blocks'
extractions, the schematic or the real-number model. "Drawn blocks extracted" means that the
amplifier, the switched-capacitor core, the output followers and the phase generator's kit
cells are simulated from their drawn and extracted layouts (capacitance only), with the bias
block and the LO buffer from their schematics. The CI run is `.ci/run` on a clean clone of
commit ffc7aa5, which ran `signoff run` on signoff/holsa.toml, signoff/holsa_sc_core.toml,
signoff/holsa_sf_buffer.toml and signoff/holsa_ta.toml at the corners below, with the
followers at six current-source units. The CI run of c121d18 gave every one of these figures
again, identical to the last digit, and is the run of the HOLSA-IQ part.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain for every block |
| rfp, rfn | input | RF, differential, AC-coupled inside the amplifier, unterminated |
| lo | input | 400 MHz LO, CMOS square wave, 50% duty |
| pd | input | power-down, active high, asynchronous |
| outp, outn | output | baseband, for a 1 pF ADC load each, undriven in power-down |
| sclk | output | 100 MHz sample clock, outp and outn hold at its rising edge |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 C |
| RF source | 50 ohm differential (25 ohm each leg), into the unterminated input |
| LO | 400 MHz square wave through 50 ohm, 100 ps edges |
| Output load | 1 pF on each of outp and outn, 20 fF on sclk |

The corners of sign-off are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C),
ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C). Slow corners take high resistance and
capacitance, fast corners low. The crossings that the ranges also allow (ff at 1.62 V and 85 C,
and the passives against the transistors) are recorded in doc/crossings.md.

## Performance

Gain is the differential output over the differential input at the pins, with 403.125 MHz in and
3.125 MHz out.

| Row | Limit | Worst | Corner | Margin | Source and run |
|---|---|---|---|---|---|
| Conversion gain, typical corner | at least 24 dB | 30.64 dB | tt | 6.64 dB | drawn blocks extracted, CI run |
| Conversion gain, every corner | at least 24 dB | 27.83 dB | ss_hot | 3.83 dB | drawn blocks extracted, CI run |
| Conversion gain, the core's own configuration | at least 24 dB | 29.25 dB | ff_hot | 5.25 dB | extracted core and kit cells, CI run |
| DSB noise figure at 1 MHz IF (estimate) | at most 13 dB | 8.91 dB | ss_hot | 4.09 dB | drawn blocks extracted, CI run |
| Noise figure, the amplifier's own configuration | at most 13 dB | 8.95 dB | ss_hot | 4.05 dB | extracted amplifier, CI run |
| Noise figure, stretch goal (gates nothing) | at most 9 dB | 8.91 dB | ss_hot | 0.09 dB | drawn blocks extracted, CI run |
| Active supply power | at most 10 mW | 8.46 mW | tt | 1.54 mW | drawn blocks extracted, CI run |
| Power-down supply current, LO stopped high and low | at most 2 uA | 0.47 uA | ff_hot | 1.53 uA | drawn blocks extracted, CI run |
| Power-down current, the followers' own configuration | at most 2 uA | 0.43 uA | ff_hot | 1.57 uA | extracted followers, CI run |
| Wake-up to 1% of final | at most 500 ns | 320 ns | ss_cold | 180 ns | drawn blocks extracted, CI run |
| Bias reference current after supply ramps and pd release | at least 2 uA | 18.4 uA | ss_cold | 16.4 uA | schematic bias, extracted amplifier, CI run |
| CMFB phase margin, read with the loop broken between trim_d and trim_g, which takes Mt's gate capacitance off trim_d, so the figure reads high (doc/cmfb.md) | at least 45 deg | 92.4 deg | ff_cold | 47.4 deg | drawn blocks extracted, CI run |
| Gain in each of 30 mismatch samples | at least 22 dB | 28.67 dB | ss_cold | 6.67 dB | drawn blocks extracted, CI run |
| Differential offset, mean and 3 sigma, 30 samples | within 30 mV | 6.10 mV | ss_cold | 23.90 mV | drawn blocks extracted, CI run |
| Model gain minus transistor gain | within 1 dB | -0.29 dB | ff_hot | 0.71 dB | model against drawn blocks extracted, CI run |
| Worst switch handover (positive for an overlap) | at most 0 ps | -308 ps | ff_hot | 308 ps | extracted core and kit cells, CI run |
| Logic bench failures | 0 | 0 | Icarus |  | RTL and gate netlist, CI run |
| Unknown outputs after reset | 0 | 0 | Icarus |  | RTL and gate netlist, CI run |
| Routing violations, phase generator | 0 | 0 | stock flow |  | routed netlist, CI run |
| Setup slack, 5% derate | at least 0 ns | 0.52 ns | ss_100C_1v60 | 0.52 ns | routed netlist, OpenSTA, CI run |
| Hold slack, 5% derate | at least 0 ns | 0.19 ns | ff_n40C_1v95 | 0.19 ns | routed netlist, OpenSTA, CI run |
| Areas (gate nothing) | none | core 14,083 um2, amplifier 17,928 um2, followers 2,131 um2 |  |  | layout, CI run |

The active power is held to 10 mW at the typical corner. It grows with the amplifier's bias
current, which the constant-gm bias raises with temperature and with fast process so that gm
tracks 1/R, so size the supply for the fast hot corner:

| Corner | Active power (mW) |
|---|---|
| ss_cold (1.62 V, -40 C) | 4.67 |
| ss_hot (1.62 V, 85 C) | 6.93 |
| tt (1.80 V, 27 C) | 8.46 |
| ff_cold (1.98 V, -40 C) | 9.15 |
| ff_hot (1.98 V, 85 C) | 14.41 |

These are the supply power over the window of each corner's conversion run in the CI run,
drawn blocks extracted.

The noise figure is an estimate from .noise at the odd LO harmonics and the switches' sampled
kT/C densities, not a periodic noise analysis, which ngspice does not have. The 9 dB stretch goal
is met at every corner, by 0.09 dB at ss_hot, where the amplifier's output conductance and C0
are highest (doc/failures/noise_figure_stretch.md).

![conversion gain over corners](plots/gain_corners.png)

![noise figure parts](plots/noise_parts.png)

![mismatch histograms](plots/mismatch.png)

## Transfer function and linearity

Within the 50 MHz output band the gain falls with the IIR poles of CH and CB, by about 6 dB at
12.5 MHz. Tones near 100, 200 and 300 MHz from the LO fold back into the band. The FIR of four
LO periods would notch them, but the charge that C0 carries across at every LO edge fills the
notches, so a tone 96.875 MHz from the LO reaches the output about 11.3 dB below one at
3.125 MHz (transistor point of doc/records.md, with the model's curve beside it). The input 1 dB compression point at
tt was 14.0 mV peak differential before the amplifier was drawn (doc/compression.md, extracted core).

![transfer function](plots/transfer_function.png)

![gain against amplitude](plots/gain_vs_amplitude.png)

## Power-down and wake-up

Assert pd to power the macro down. pd is asynchronous: the LO buffers hold lo_p and lo_n low,
the phase generator clears every phase, the bias block turns off, and outp and outn are no
longer driven. The LO may stop high or low. The supply current is then at most 2 uA at every
corner.

Release pd with the LO running. The phase generator takes the release through two flip-flops
on the LO, and the first frame starts on the third rising LO edge after it. The amplifier's bias
currents and the output common mode are within 1% of their final values within 500 ns of the
release at every corner (320 ns at worst, ss_cold). Discard the samples of that time.

![wake-up at tt](plots/wakeup_tt.png)

## Sample clock

One frame is eight LO periods (20 ns). Each half frame, a bank of rotating capacitors is dumped
onto CB during one LO period, so the outputs change once every 10 ns. sclk rises at the start of
each half frame, one LO period before the dump, while CB holds, 0.85 ns after the LO edge at tt
and 1.5 ns at ss_cold. Clock your ADC on the rising edge of sclk. The frame starts a fixed
number of LO edges after pd falls, so its phase against any other clock depends on when pd was
released.

![conversion at tt](plots/conversion_tt.png)

## Layout

Three blocks are drawn, each by one Magic script with Magic's device generators, and each
passes the kit's DRC with no error and matches its schematic in LVS in its own configuration
(SIGNOFF PASS in the CI run).

| Block | Size | Area | Matching |
|---|---|---|---|
| holsa_sc_core | 196.4 um x 71.7 um | 14,083 um2 | common-centroid MIM array with a ring of dummies, mirrored switch rows |
| holsa_ta | 145.4 um x 123.3 um | 17,928 um2 | mirrored halves, common-centroid input rows and CMFB pair with dummies |
| holsa_sf_buffer | 88.25 um x 24.15 um | 2,131 um2 | followers in their own wells and current sources, both interdigitated with dummies |

The amplifier's ta_p and ta_n leave on its edge that faces the core. The phase generator is
placed and routed by the stock OpenROAD flow on a 50 um x 50 um die (flow/, `make flow`). The
bias block and the LO buffer are not drawn.

![holsa_sc_core layout](plots/holsa_sc_core_layout.png)

![holsa_ta layout](plots/holsa_ta_layout.png)

![holsa_sf_buffer layout](plots/holsa_sf_buffer_layout.png)

## Real-number model

model/holsa_model.sv models the macro as charge moving between capacitors through switches,
with each amplifier half a Norton source gm with G, C0 and a fitted series branch, the LO and
bank switches' on-resistance and the LO pair's dead time. The model bench takes its parameters
at each corner from the same netlists and compares its gain with the transistors'
(doc/model.md).

| Corner | Model (dB) | Transistors (dB) | Error (dB) |
|---|---|---|---|
| tt | 30.76 | 30.64 | 0.12 |
| ss_cold | 30.54 | 30.41 | 0.14 |
| ss_hot | 27.65 | 27.83 | -0.17 |
| ff_cold | 32.77 | 32.68 | 0.09 |
| ff_hot | 28.30 | 28.59 | -0.29 |

## HOLSA-IQ

HOLSA-IQ is the I/Q version of the macro for a low-IF receiver that must tell a signal above
the LO from its image below it. One amplifier is shared between two switched-capacitor cores,
each with its own followers. You drive it with lo2x at twice the LO frequency, and
holsa_lo_quad divides it by two in a pair of latches and decodes four non-overlapping 25% LO
phases, so that at every instant each amplifier output feeds exactly one of the four X nodes.
The I core's banks switch at the rise of lo_0 and the Q core's a quarter LO period earlier, at
the rise of lo_270, each on a phase edge of its own LO cycle (doc/holsa_iq.md). The figures of
this part come from the CI run of c121d18 on signoff/holsa_iq.toml, with the amplifier, both
cores, all four followers and the phase generator's kit cells drawn and extracted, and
holsa_bias and holsa_lo_quad from their schematics.

### Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, one domain for every block |
| rfp, rfn | input | RF, differential, AC-coupled inside the amplifier, unterminated |
| lo2x | input | 800 MHz, CMOS square wave, 50% duty within about 1%, through 50 ohm with 100 ps edges |
| pd | input | power-down, active high, asynchronous; every LO phase and clock low |
| outp_i, outn_i | output | I baseband, 1 pF ADC load each, undriven in power-down |
| outp_q, outn_q | output | Q baseband, 1 pF ADC load each, undriven in power-down |
| sclk | output | 100 MHz sample clock; all four outputs hold at its rising edge |

### Phases

| Phase | High for (LO period) | ta_p to | ta_n to |
|---|---|---|---|
| lo_0 | [0, 1/4) | X_P of I | X_M of I |
| lo_90 | [1/4, 1/2) | X_P of Q | X_M of Q |
| lo_180 | [1/2, 3/4) | X_M of I | X_P of I |
| lo_270 | [3/4, 1) | X_M of Q | X_P of Q |

I changes on rises of lo2x and Q on falls, so the quadrature of the phases is set by the
duty cycle of lo2x (1% of duty moves the Q edges by 1.8 degrees of the LO period) and by
mismatch, not by gate delays. Every
handover between adjacent phases is a gap at the LO switch threshold, so an I node is never
joined to a Q node.

### Reading I and Q

Sample all four outputs at the same rising edge of sclk. The Q core's outputs settle a quarter
LO period (625 ps) before the I core's, and both hold while sclk is high. With the phases above,
a tone above the LO (403.125 MHz against 400 MHz) comes out with Q leading I by 90 degrees at
the IF. The wanted upper sideband is then I - jQ of the complex IF samples and the image
I + jQ, and the image rejection is 20 log10(|I - jQ| / |I + jQ|) at the IF. To receive the
lower sideband, take I + jQ, or exchange I and Q.

Power-down and wake-up behave as in the single path. Release pd with lo2x running. The divider
restarts from its reset on a fall of lo2x, the first frame follows, and the bias currents and
both paths' output common mode are within 1% of final within 500 ns.

### Performance

Gain is each path's differential output over the differential input at the pins, 403.125 MHz
in and 3.125 MHz out. "The project's own" marks rows that signoff/holsa_iq.toml adds to the
specification's.

| Row | Limit | Worst | Corner | Margin | Source and run |
|---|---|---|---|---|---|
| Gain of the weaker path, typical corner | at least 24 dB | 30.76 dB | tt | 6.76 dB | drawn blocks extracted, CI run |
| Gain of the weaker path, every corner | at least 24 dB | 27.51 dB | ss_hot | 3.51 dB | drawn blocks extracted, CI run |
| Image rejection, upper sideband (the project's own) | at least 30 dB | 34.34 dB | ss_cold | 4.34 dB | drawn blocks extracted, CI run |
| DSB noise figure of each path at 1 MHz IF (estimate) | at most 13 dB | 8.91 dB | ss_hot | 4.09 dB | drawn blocks extracted, CI run |
| Active supply power | at most 10 mW | 9.88 mW | tt | 0.12 mW | drawn blocks extracted, CI run |
| Power-down supply current, lo2x stopped high and low | at most 2 uA | 0.30 uA | ff_hot | 1.70 uA | drawn blocks extracted, CI run |
| Wake-up to 1% of final, bias currents and both paths' common mode | at most 500 ns | 340 ns | ss_cold | 160 ns | drawn blocks extracted, CI run |
| CMFB phase margin, both cores as the load, read with the loop broken between trim_d and trim_g, which takes Mt's gate capacitance off trim_d, so the figure reads high (doc/cmfb.md) | at least 45 deg | 95.95 deg | ss_cold | 50.95 deg | drawn blocks extracted, CI run |
| Model gain of the I path minus the transistors' | within 1 dB | -0.058 dB | tt | 0.94 dB | model against drawn blocks extracted, CI run |
| Longest overlap of adjacent LO phases (the project's own) | at most 0 ps | -6.1 ps | ff_hot | 6.1 ps | holsa_lo_quad schematic, extracted cores, CI run |
| The same, each of 30 mismatch samples (the project's own) | at most 0 ps | -27.5 ps | ss_cold | 27.5 ps | holsa_lo_quad schematic, extracted cores, CI run |
| Quadrature error, each of 30 mismatch samples (the project's own) | within 1.4 deg | 0.98 deg | ss_cold | 0.42 deg | holsa_lo_quad schematic, extracted cores, CI run |
| Longest overlap of two switches of one core or two LO phases (the project's own) | at most 0 ps | -2.7 ps | ff_hot | 2.7 ps | extracted cores and kit cells, holsa_lo_quad schematic, CI run |
| Logic bench failures and unknown outputs after reset | 0 | 0 | Icarus |  | RTL and gate netlist, CI run |
| Routing violations, I/Q phase generator | 0 | 0 | stock flow |  | routed netlist, CI run |
| Setup slack, 5% derate | at least 0 ns | 0.20 ns | ss_n40C_1v60 | 0.20 ns | routed netlist, OpenSTA, CI run |
| Hold slack, 5% derate | at least 0 ns | 0.22 ns | ff_n40C_1v95 | 0.22 ns | routed netlist, OpenSTA, CI run |

| Corner | Gain I (dB) | Gain Q (dB) | Image rejection (dB) | Q against I (deg) | Noise figure (dB) | Active power (mW) | Power-down current (uA) |
|---|---|---|---|---|---|---|---|
| tt (1.80 V, 27 C) | 30.87 | 30.76 | 36.56 | 88.44 | 7.50 | 9.88 | 0.11 |
| ss_cold (1.62 V, -40 C) | 29.17 | 29.07 | 34.34 | 87.90 | 6.97 | 5.64 | 0.10 |
| ss_hot (1.62 V, 85 C) | 27.51 | 27.58 | 45.10 | 90.48 | 8.91 | 8.11 | 0.15 |
| ff_hot (1.98 V, 85 C) | 30.33 | 30.19 | 34.59 | 88.10 | 8.08 | 16.50 | 0.30 |

The active power at tt leaves 0.12 mW of margin, because the divider, the Q registers and the
second follower pair come on top of the single path's 8.46 mW; the followers are trimmed to six
current-source units for it. As in the single path, the power grows with the amplifier's
constant-gm bias, so size the supply from ff_hot.

What remains of the image is mostly the phase of Q against I, 1.6 to 2.1 degrees from 90 at
three corners, of which holsa_lo_quad's own quadrature error is 0.14 to 0.22 degrees. Over 30
mismatch samples of holsa_lo_quad and the LO switches at ss_cold, the quadrature error spans
-0.67 to +0.98 degrees, inside the 1.4 degrees that keep 30 dB at every corner of the
conversion run (doc/holsa_iq.md gives the arithmetic). The mismatch of the two cores and their
followers is not in that bound.

![I and Q outputs at tt](plots/conversion_iq_tt.png)

![image rejection over corners and quadrature error over mismatch](plots/image_rejection_iq.png)

### Image rejection against lo2x duty

The quadrature of the phases comes from lo2x's duty, so the image rejection needs a lo2x close
to 50%. In the model at tt (doc/iq_records.md, `make iq_records`), 30 dB holds for a duty of
about 47% to 51%, and the transistor conversion run at tt reads 25.8 dB at 45% and 21.5 dB at
55%. Drive lo2x from a source whose duty is within 1% of 50%, or trim it there. The model
also shows that the lower sideband sees about 1 dB more gain than the upper at a 3.125 MHz IF,
because C0 moves the pair's baseband response by about 12 MHz, and that the gain of the upper
sideband falls to 23.4 dB at 12.5 MHz IF.

![image rejection against lo2x duty and against a delay of the Q phases](plots/iq_image_rejection.png)

![sideband gains against IF and C0](plots/iq_sidebands.png)

### Model and records

The real-number model of the pair (doc/model.md) runs both cores, the divider and the I/Q
phase generator's RTL in Icarus, with its parameters from block simulations at the same corner
and the timing of its own I/Q conversion run. At tt in the CI run it reads 30.81 dB for the I
path against the transistors' 30.87 dB, and 36.39 dB of image rejection against 36.56 dB.

Outside CI, the three corner crossings meet every row (doc/crossings.md), and six mismatch
samples of the whole macro at ss_cold read 31.6 to 44.5 dB of image rejection (doc/holsa_iq.md).
The image rejection over the whole macro's mismatch is not signed off: at that spread about one
sample in 35 would fall below 30 dB.

## Known limits

- The noise figure is an estimate from .noise, not a periodic noise analysis.
- The CMFB holds the common mode within 35 to 38 mV against a 3% imbalance step, against the
  plan's 20 mV (doc/cmfb.md).
- Tones near 100, 200 and 300 MHz from the LO fold into the output band only 9 to 17 dB below
  an in-band tone (model, doc/records.md), because C0 fills the FIR's notches.
- The crossings, the compression sweep and the records were last run before the amplifier and
  the followers were drawn. At ff with 1.62 V and 85 C the gain was then 26.62 dB and the noise
  estimate 9.78 dB, above the stretch goal (doc/crossings.md), and the input 1 dB compression
  point at tt 14.0 mV peak differential (doc/compression.md).
- HOLSA-IQ's image rejection is signed off at its four corners and over holsa_lo_quad's
  mismatch, not over the whole macro's mismatch, and it needs lo2x within about 1% of 50% duty.
