# HOLSA datasheet

HOLSA is a double-balanced charge-sharing direct-sampling mixer for the receive path of a
sub-GHz software-defined radio on SKY130. A pseudo-differential transconductance amplifier turns
the 400 MHz RF voltage into current, LO switches commutate that current onto history and
rotating capacitors, and source followers drive the buffer capacitors to the outputs at
100 MS/s. Decimation is N = 4, so the response is IIR1 x FIR x IIR2 as in *A Study on Design of
Low Noise Direct Sampling Mixer*, section 2. You feed it RF and a 400 MHz LO, clock your ADC from
its sclk output, and power it down between bursts with pd.

Every figure below names the run that made it and whether it comes from the extracted core,
the schematic or the real-number model. "Extracted core" means that the switched-capacitor core
is simulated from its drawn and extracted layout (capacitance only), with the other blocks from
their schematics and the phase generator as the kit's transistors. The CI run is `.ci/run` on a
clean clone of commit af5ddd1, which ran `signoff run` on signoff/holsa.toml and
signoff/holsa_sc_core.toml at the five corners below.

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
| Conversion gain, typical corner | at least 24 dB | 30.36 dB | tt | 6.36 dB | extracted core, CI run |
| Conversion gain, every corner | at least 24 dB | 27.27 dB | ss_hot | 3.27 dB | extracted core, CI run |
| Conversion gain, the core's own configuration | at least 24 dB | 28.74 dB | ff_hot | 4.74 dB | extracted core and extracted logic cells, CI run |
| DSB noise figure at 1 MHz IF (estimate) | at most 13 dB | 8.82 dB | ss_hot | 4.18 dB | schematic, extracted core as load, CI run |
| Noise figure, stretch goal (gates nothing) | at most 9 dB | 8.82 dB | ss_hot | 0.18 dB | schematic, extracted core as load, CI run |
| Active supply power | at most 10 mW | 8.57 mW | tt | 1.43 mW | extracted core, CI run |
| Power-down supply current, LO stopped high and low | at most 2 uA | 0.43 uA | ff_hot | 1.57 uA | extracted core, CI run |
| Wake-up to 1% of final | at most 500 ns | 310 ns | ss_cold | 190 ns | extracted core, CI run |
| Bias reference current after supply ramps and pd release | at least 2 uA | 18.4 uA | ss_cold | 16.4 uA | schematic, CI run |
| CMFB phase margin | at least 45 deg | 94.2 deg | ff_cold | 49.2 deg | schematic, extracted core as load, CI run |
| Gain in each of 30 mismatch samples | at least 22 dB | 27.83 dB | ss_cold | 5.83 dB | extracted core, CI run |
| Differential offset, mean and 3 sigma, 30 samples | within 30 mV | -6.23 mV | ss_cold | 23.8 mV | extracted core, CI run |
| Model gain minus transistor gain | within 1 dB | -0.91 dB | ff_hot | 0.09 dB | model against extracted core, CI run |
| Logic bench failures | 0 | 0 | Icarus |  | RTL and gate netlist, CI run |
| Unknown outputs after reset | 0 | 0 | Icarus |  | RTL and gate netlist, CI run |
| Routing violations, phase generator | 0 | 0 | stock flow |  | routed netlist, CI run |
| Setup slack, 5% derate | at least 0 ns | 1.22 ns | ss_100C_1v60 | 1.22 ns | routed netlist, OpenSTA, CI run |
| Hold slack, 5% derate | at least 0 ns | 0.19 ns | ff_n40C_1v95 | 0.19 ns | routed netlist, OpenSTA, CI run |
| Core area (gates nothing) | none | 14,083 um2 |  |  | layout, CI run |

The noise figure is an estimate from .noise at the odd LO harmonics and the switches' sampled
kT/C densities, not a periodic noise analysis, which ngspice does not have. The 9 dB stretch goal
is met at every corner, by 0.18 dB at ss_hot, where the amplifier's output conductance and C0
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
tt is 14.0 mV peak differential (doc/compression.md, extracted core).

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
release at every corner (310 ns at worst). Discard the samples of that time.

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

The switched-capacitor core is drawn by layout/holsa_sc_core.tcl with Magic's device
generators: a 10 x 5 array of 0.25 pF MIM units, common-centroid for CH, CR and CB of both sides
with a ring of dummies, the bank switches of each side in a row beside it, and the four LO
switches together above its centre. It measures 196.4 um x 71.7 um (14,083 um2), passes the
kit's DRC with no error and matches its schematic in LVS (signoff/holsa_sc_core.toml, SIGNOFF
PASS in the CI run). The phase generator is placed and routed by the stock OpenROAD flow on a
50 um x 50 um die (flow/, `make flow`). The other blocks are not drawn.

![holsa_sc_core layout](plots/holsa_sc_core_layout.png)

## Real-number model

model/holsa_model.sv models the macro as charge moving between capacitors through ideal
switches, with each amplifier half a Norton source gm with G and C0. The model bench takes its
parameters at each corner from the same netlists and compares its gain with the transistors'
(doc/model.md).

| Corner | Model (dB) | Transistors (dB) | Error (dB) |
|---|---|---|---|
| tt | 30.34 | 30.34 | 0.00 |
| ss_cold | 29.95 | 29.60 | 0.35 |
| ss_hot | 27.27 | 27.28 | -0.01 |
| ff_cold | 32.30 | 32.37 | -0.07 |
| ff_hot | 27.89 | 28.80 | -0.91 |

## Known limits

- The input 1 dB compression point is 14.0 mV peak differential at tt (doc/compression.md).
- At ff with 1.62 V and 85 C, a crossing outside the locked corners, the gain is 26.62 dB and the
  noise estimate 9.78 dB, above the stretch goal, because the amplifier runs short of headroom
  there (doc/crossings.md).
- The model agrees with the transistors within 1 dB at every corner, but by only 0.09 dB of
  margin at ff_hot, where the model reads 0.91 dB low.
- The CMFB holds the common mode within 32 to 36 mV against a 3% imbalance step, against the
  plan's 20 mV (doc/cmfb.md).
- Tones near 100, 200 and 300 MHz from the LO fold into the output band only 9 to 17 dB below
  an in-band tone (model, doc/records.md), because C0 fills the FIR's notches.
- signoff/holsa.toml simulates the phase generator's cells from the kit's own SPICE, without
  junction areas. signoff/holsa_sc_core.toml simulates them extracted from the kit's layouts.
