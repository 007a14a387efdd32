# Amplifier headroom at ff, 1.62 V, 85 C

## Symptom

At the crossing ff_low_hot (ff, 1.62 V, 85 C, res and cap low) the conversion gain misses the
specification's 24 dB. The conversion post fails its settling check first (3.50 mV of drift),
and the same deck run on to 1.1 us settles at 23.69 dB. The amplifier's output common mode
sits 177 mV above vref, the CMFB's DC loop gain falls to 1.9 (5.7 dB, against 20 dB at tt),
and the noise bench's admittance deck, which holds the outputs at VCM, gives G = 377 uS and
C0 = 240 fF per output (84 uS and 143 fF at tt). All figures are from benches/crossings.toml at
commit 8e26de9 (the crossing set) and 14d9618 (the probe benches), with the core extracted
except in the noise and ta_op runs, which are schematic.

## Cause

The constant-gm bias raises the amplifier current where mobility and the bias resistor are
both low: 2.15 mA per half at ff_low_hot against 1.68 mA at tt. The four devices of each
half then need more saturation voltage than the 1.62 V supply leaves them. The probe bench
ta_op (loop closed, LO static, `--schematic`) gives:

| Device | tt: VDS, VDSAT (V) | ff_low_hot: VDS, VDSAT (V) |
|---|---|---|
| Mp_in | 0.49, 0.30 | 0.39, 0.37 |
| Mp_cas | 0.71, 0.48 | 0.54, 0.66 |
| Mn_cas | 0.35, 0.16 | 0.35, 0.20 |
| Mn_in | 0.21, 0.15 | 0.29, 0.18 |
| CMFB reference device MR | 0.27, 0.18 | 0.13, 0.35 |

The saturation voltages add up to 1.41 V at ff_low_hot. The replica in the bias block has
its output at vbn_in (0.84 V) instead of at the amplifier's output level, so its PMOS cascode
is in triode too, and the amplifier's Mp_in, 0.06 V lower on its drain, carries 4% more
current than the replica says. The CMFB must then trim 1.28 times the replica's scaled trim
current (1.10 at tt). Its reference device leaves saturation on the way, the loop stops
gaining, and the common mode rises until Mp_cas is in triode.

Four diagnostic variants were simulated on scratch copies of the netlists, none of them a
design change:

| Variant | CM error at ff_low_hot | Gain at ff_low_hot, ideal phases | Gain at tt, ideal phases |
|---|---|---|---|
| As drawn | 184 mV | 25.36 dB | 29.48 dB |
| Mp_cas (each of its eight copies) and the replica's cascode W = 16 um | 153 mV | not run | not run |
| CMFB diodes MDN, MDL and trim devices Mt W = 8 um | 111 mV | not run | not run |
| Replica output 0.35 V below vbn_in (a voltage source between vbn_in and the replica's cascode drains) | 18 mV | 23.69 dB | 29.26 dB |
| Wider cascodes and the level shift together | 22 mV | 23.53 dB | 28.35 dB |

With the common mode held at VCM, Mn_cas leaves saturation instead (0.21 V across it for
0.21 V of saturation voltage), so the gain does not recover. Holding the common mode only moves
the compression from one cascode to the other.

## Status

With the phase generator's line drivers of commit 0d56a72, the conversion post passes at
ff_low_hot and the gain is 24.67 dB (crossing set of commit 99d783f, `make crossings`,
extracted core), so the row is met there with 0.67 dB of margin, against 4.5 dB at tt. The
headroom shortage itself stands: G is still 377 uS per output and the noise estimate 10.68 dB
there. The repair below is not made yet.

## Proposed fix

The four devices share 0.21 V of margin at ff, 1.62 V, 85 C, and every one of them needs some.
The simulations point to three changes, made together. A level shift in the replica lets it
see the amplifier's drain voltages: the diagnostic brought the trim to 0.94 to 1.02 times its
scaled value at the six corners it was run at. A lower vbn_cas moves margin from Mn_in, which
keeps about 0.08 V more than it needs, to Mn_cas. The third is either less amplifier current
where it is hot and the resistance is low, or cascodes sized for a lower saturation voltage
where the C0 they add is affordable (doubling Mp_cas costs 0.9 dB at tt). Each must be checked
with the conversion bench at the five locked corners and the three crossings. The phase
generator's weak DUMP_A (see *Phase generator decodes too weak for the drawn core's phase
lines*) costs a further 1.7 dB here, so that repair comes first.
