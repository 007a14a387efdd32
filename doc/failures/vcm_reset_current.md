# Output common mode settling through VCM

## Symptom

The conversion post failed at ss_cold with 1.54 mV of common-mode drift over its
window, and at tt the drift was 1.04 mV. The output common mode overshot to 1.3 V
after pd was released and came down with a tail of about 100 ns.

## Cause

The CMFB held the amplifier outputs to VCM, and VCM is also the level that RES
restores. Any error of the loop makes the rotating capacitors carry charge from X
into VCM at each reset (2 fs CR, about 100 uS for both sides), which lifts the 8 kohm
divider. The loop then followed its own reference upward, so VCM and X settled
together, slowly. During wake-up the PMOS half turned on tens of ns before the
NMOS gate had charged through Rbn and Ccn, so the outputs went to the rail and the
whole excursion had to drain through that slow path.

## Fix

The CMFB now compares with vref, a second divider of the same ratio that no switch
touches, and the VCM divider is 4 kohm. Rbp and Rbn are 3 kohm, so the gate bias RCs
are about 9 ns and the NMOS half follows the PMOS half closely. In the signoff run of
commit 2f01d42 the conversion post saw at most 0.003 mV of drift at ss_cold, and the
wake-up time was at most 310 ns.
