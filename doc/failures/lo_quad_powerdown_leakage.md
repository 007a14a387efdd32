# LO quad power-down leakage at ff_hot

## Symptom

The first schematic drew 0.71 uA in power-down at ff_hot with lo2x stopped high and 0.67 uA with it stopped low (the power-down runs of the quadrature bench, `signoff sim signoff/holsa_iq.toml quadrature --corner ff_hot --samples 0`). At tt it drew 4 nA. The block's share of the macro's 2 uA is well under 0.3 uA.

## Cause

The divider, literals and clock drivers are built from standard-Vt devices at L = 0.15 um, and in power-down every static gate has one device off with the full supply across it. At ff_hot an off standard-Vt PMOS leaked about 48 nA per um and an off NMOS about 20 to 80 nA per um, and the literal and clock inverters alone carried 2 um devices. The kit has no high-Vt NMOS at 1.8 V, so hvt pull-ups alone could not fix the nodes that sit high in power-down.

## Fix

The divider, its clocks, the literals and the lo_270 enable run from vdd_g, which a pfet_01v8_hvt header (W = 40 um, gate on pd) cuts in power-down. Everything that must hold a level in power-down sits on vdd and either has an hvt device off or a stack of off NMOS: the reset synchroniser, the decodes, the output stages and the clock output stages. The power-down current at ff_hot is now 4.0 nA with lo2x high and 4.1 nA with lo2x low.
