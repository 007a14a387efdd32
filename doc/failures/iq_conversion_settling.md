# I/Q conversion run not settled at ss_hot

## Symptom

The I/Q conversion run at ss_hot failed its post: the output common mode moved by 2.12 mV
across the 32 samples, against the post's 1 mV (`signoff sim signoff/holsa_iq.toml conversion
--corner ss_hot`, reltol 1e-3 and a 50 ps maximum step, with the buffer capacitors started at
0.33 VDD as in the single path).

## Cause

The deck starts the buffer capacitors near their running level, because they float in the
operating point. In the I/Q pair they run higher than in the single path. The first sample's
output common mode was 18 mV (ff_hot) to 61 mV (ss_cold) below its final value, and at ss_hot,
where the buffers settle slowest, 9 mV of that was left at 100 ns, when the window opens.

## Fix

The I/Q deck starts the buffer capacitors at 0.36 VDD, between the running levels of 0.34 VDD
(ff_hot) and 0.37 VDD (ss_cold). The run at ss_hot then moved by 0.65 mV across the window
(reltol 3e-4, the deck as it is now).
