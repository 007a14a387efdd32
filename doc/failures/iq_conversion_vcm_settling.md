# I/Q conversion run not settled at ff_low_hot

## Symptom

At the crossing ff_low_hot (ff, 1.62 V, 85 C, res and cap low) the I/Q conversion post failed
its settling check. The output common mode moved by 1.14 mV on the Q path and 0.99 mV on the I
path between the two halves of the 32-sample window, against the post's 1 mV. The run was
`signoff sim benches/crossings_iq.toml conversion --corner ff_low_hot --samples 0`, made on the
working tree of commit 75d6f8e with the amplifier, both cores and the four followers extracted.
The same run met the check at ss_cold_rc_low (0.12 mV) and ff_hot_rc_high (0.73 mV).

Read from the same record with the check lifted, the run gives 27.89 dB for the weaker path,
35.36 dB of image rejection and 11.05 mW, so every row is met there. The run is
void only because the window opens before the output common mode has settled.

## Cause

The output common mode is still rising when the window opens at 100 ns. At the first sample it
is 4.5 mV (I) and 5.6 mV (Q) below its final value, and it closes about 30% of the gap at
each frame. Two start-up effects add up at this corner, and both were seen in one 120 ns probe
run per corner. The probe was a copy of benches/iq/conversion.sp that saves the buffer,
history, bank, amplifier output and VCM nodes.

| Node, common mode | ff_low_hot | ss_cold_rc_low |
|---|---|---|
| X and the banks at the operating point | 0.13 V | 0.00 V |
| CB, from the deck's .ic (0.36 VDD) | 0.583 V | 0.583 V |
| Output against its final value at 1 ns | -13 mV | +110 mV |
| Output against its final value after the first two dumps | -80 mV (I), -110 mV (Q) | +28 mV (I), +23 mV (Q) |
| Amplifier outputs against vref (0.48 V, 0.45 V) at 115 ns | +106 mV | +19 mV |
| VCM at the operating point | 0.475 V | 0.442 V |
| VCM at 115 ns | 0.522 V, rising 1.1 mV per frame | 0.450 V, flat since 40 ns |

First, every switch is off in the operating point, so X, the history capacitors and the banks
float down to 0.13 V. The first two dumps carry banks at 0.38 and 0.50 V into CB and pull it
70 mV (I) and 100 mV (Q) below its start. CB then keeps CB/(CB + CR) = 2/3 of its distance
from the dumped bank at each dump, one dump every 10 ns, which is a time constant of 25 ns. At
ss_cold_rc_low the .ic starts CB about 115 mV above its running level, nearly as much as the
first dumps take away, so the output there is within 3 mV of its final value after three
frames.

Second, VCM settles slowly. At ff_low_hot the amplifier's output common mode sits about 0.1 V
above vref, because of the amplifier's known shortage of headroom at this corner (*Amplifier
headroom at ff, 1.62 V, 85 C*). X therefore runs well above VCM. Each RES returns a bank from X
to VCM, so the reset charge flows into the 4 kohm VCM divider. The I/Q pair resets two cores,
which is twice the charge of the single path (about 200 uS for the four sides). VCM is lifted
by more than 45 mV, and X, the banks and CB follow it as it settles.

## Fix

The I/Q conversion deck opens its window at 150 ns instead of 100 ns: the transient runs to
475 ns, the power is averaged from 150 to 470 ns, and the post takes its first sample after
150 ns when it reads the I/Q pair (START_IQ in holsa_meas/conversion.py). Runs of the deck on
the working tree of dc0f7a1:

| Corner | CM drift I, Q (mV) | Weaker gain (dB) | Image rejection (dB) | Q against I (deg) |
|---|---|---|---|---|
| tt | 0.01, 0.02 | 30.76 | 36.56 | 88.44 |
| ss_cold | 0.06, 0.06 | 29.07 | 34.34 | 87.90 |
| ss_hot | 0.14, 0.09 | 27.51 | 45.10 | 90.48 |
| ff_hot | 0.02, 0.05 | 30.19 | 34.59 | 88.10 |
| ff_low_hot | 0.15, 0.16 | 27.90 | 35.17 | 88.10 |
| ss_cold_rc_low | 0.04, 0.06 | 30.81 | 36.25 | 88.25 |
| ff_hot_rc_high | 0.19, 0.23 | 30.05 | 36.62 | 88.56 |

The same start-up had also voided two of four mismatch samples at ss_cold with the window at
100 ns (1.27 and 1.33 mV), and had left the CI run of ffc7aa5 with 0.84 mV at ss_hot. The
later window adds 50 ns to the transient, about 12% of an I/Q conversion run.

Giving X, the history capacitors and the banks an .ic as CB has would remove the first effect
but not the second, and their running level moves with the corner (0.29 to 0.36 VDD in these
runs) as CB's does. The second effect comes from the amplifier's common-mode error at
ff_low_hot, so a repair of the amplifier's headroom would also reduce the VCM lift.
