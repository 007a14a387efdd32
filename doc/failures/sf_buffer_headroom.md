# Source follower headroom at ss_cold

## Symptom

The first follower (pfet_01v8_lvt, W = 16 um, L = 0.35 um) sat at 1.38 V at ss_cold with 0.54 V on its gate, which left 0.24 V across the current source instead of at least 0.4 V. The differential gain fell to -1.9 dB because the current source had left saturation.

## Cause

The low-Vt PMOS threshold rises to about 0.60 V at ss and -40 C, and a narrow device adds a large overdrive on top of it at 250 uA.

## Fix

The follower is now W = 160 um (40 fingers of 4 um) at L = 0.35 um. It runs near weak inversion, so the output at ss_cold is 1.15 V with 0.54 V in (1.10 V with the 0.49 V common mode of that corner), and the current source keeps 0.47 V (0.52 V). The input capacitance is still 11 to 19 fF because the body is tied to the source and the follower bootstraps its gate capacitance. A longer L would raise the gain by about 0.07 dB but costs 0.05 V of headroom.
