# Quadrature LO divider

holsa_lo_quad divides lo2x (800 MHz) by two and makes the four 25% LO phases of HOLSA-IQ and the clocks of the I and Q register banks. A master-slave pair of static latches gives I, which changes on every rise of lo2x, and Q, which changes on every fall, so the four phases come from lo2x edges and not from gate delays. Each phase is the AND of one I literal and one Q literal, and drives the LO switches of one core through the output stage of holsa_lo_buffer (pfet_01v8_hvt 8 um, nfet_01v8 3.5 um).

| Phase | Logic | Core and input |
|---|---|---|
| lo_0 | I and not Q | I core, lo_p |
| lo_90 | I and Q | Q core, lo_p |
| lo_180 | not I and Q | I core, lo_n |
| lo_270 | not I and not Q | Q core, lo_n |

The schematic is xschem/holsa_lo_quad.sch, and `make build/xschem/holsa_lo_quad.spice` netlists it.

## Ports

| Port | Direction | Description |
|---|---|---|
| lo2x | input | 800 MHz CMOS square wave, 50% duty, through 50 ohm with 100 ps edges |
| pd | input | power-down, active high, asynchronous, with every output low |
| lo_0, lo_90, lo_180, lo_270 | output | 400 MHz, 25% phases, each loading one core's LO switches and 8 fF of wire |
| clk_i | output | 400 MHz, rises with lo_0 and falls with lo_180, loaded by 8 flop pins and 15 fF |
| clk_q | output | 400 MHz, rises with lo_90 and falls with lo_270, loaded by 6 flop pins and 15 fF |
| vdd, vss | supply | 1.62 to 1.98 V |

## Divider

Both latches are differential. A pair of transmission gates writes the latch's two storage nodes, and a weak cross-coupled inverter pair holds them. The master is open while lo2x is high and takes not Q, and the slave is open while lo2x is low and takes I. Both open with their NMOS first, the master on ck and the slave on ckb, and ck, ckb and ck2 (the slave's PMOS) come from equal inverters with equal loads. The two latches therefore switch alike, which keeps the quadrature error to a few tenths of a degree without trimming.

ck comes from a NAND of lo2x and run. Its PMOS is wide and its NMOS narrow, so that its slow fall on a rise of lo2x makes up for the one inverter that ckb adds on a fall. This ratio sets the I edges against the Q edges, and a change of it widens the I windows and narrows the Q windows (the gain error of the pair), not their phase. The same holds for any duty error of lo2x.

The four literals (i, ib, q, qb) are equal inverters, one from each storage node. Each drives two decodes and a pass gate of the other latch, and each storage node carries the same inverters, NAND gates and reset devices, with dummies where a node needs none. Keep these loads equal when you change the schematic, because any difference between the literal paths moves a window edge.

## Decodes and handovers

Each phase is a NAND3 and an output inverter, all four alike. The literal that opens a window enters at the top of the NMOS stack, the one that closes it in the middle, and the enable at the bottom. At each lo2x edge one latch switches, one literal rises and its complement falls, so the incoming phase rises as the outgoing one falls, through the same two gates. The wide NAND pull-ups make the falling line cross the switch threshold (VCM plus the LO switch's threshold, 59 to 78% of the supply) before the rising one, so every handover is a short gap. All four handovers of a corner are within 5.2 ps of each other.

## Power-down and release

The divider, its clocks, the literals and the lo_270 enable run from vdd_g, which an hvt header (gate on pd) cuts in power-down. What must hold a level in power-down sits on vdd: the reset synchroniser, the decodes, the output stages and the clock outputs. Each of these has an hvt PMOS or a stack of NMOS off in power-down.

pd is retimed by two flip-flops (four latches, each set by pd) clocked by lo2x, so run rises on a fall of lo2x one and a half to two lo2x periods after pd falls. run enables the latch clock, and rst and rst_b follow it. While pd is high, ck is low, the master is closed with its true node reset by rst, and the slave is open and follows it, so I and Q are both 0. The first edge after the release is therefore the rise of I on the next rise of lo2x, which starts lo_0 and clk_i. The decodes of lo_0, lo_90 and lo_180 are enabled by rst_b, and lo_270, whose window is the reset state, is enabled only by the first rise of clk_i through a set-reset latch. No line starts with a runt.

## Device sizes

Every device has L = 0.15 um except the decoupling devices.

| Devices | Size (W in um) | Reason |
|---|---|---|
| Mp_header | pfet_01v8_hvt, 40, nf = 8 | cuts vdd_g in power-down and leaks about 0.1 nA at ff_hot |
| Mn_decap0, Mn_decap1 | 10 by 4 | hold vdd_g through each edge |
| Mpa/Mpb/Mna/Mnb_ckin | P 2.0, N 0.6 | sets the I edges against the Q edges |
| Mp/Mn_ck, _ckb, _ck2 | P 2.0, N 1.0 | equal drivers, so that both latches open alike |
| latch pass gates | N 0.84, P 1.26 | overdrive the keepers at ss_cold |
| keepers | 0.42 | weak |
| Mn_mrst | 0.42 | resets the master, with dummies on the other three nodes |
| literals | P 4.0, N 2.0 | narrower literals raised the mismatch of the window centres |
| decode NAND3 | P 4.0, N 3.0 | the pull-up sets the line's fall and so the gap |
| output stage | pfet_01v8_hvt 8.0, N 3.5 | as holsa_lo_buffer |
| clock outputs | NAND2 1.0, INV hvt P 2.0, N 1.0 | hvt pull-up, off in power-down |
| synchroniser latches | 0.42, NOR pull-ups 1.68, hvt feedback pull-ups | release within 625 ps at ss_cold |
| Mp/Mn_rstb | pfet_01v8_hvt 4.0, N 1.0 | drives the six enable gates |

## Results

The quadrature bench (benches/iq/quadrature.sp) loads the block with both cores' LO switches: two extracted holsa_sc_core with their banks static (bank A on X), ta_p and ta_n 20 mV above VCM through 12 kohm and 40 fF, 8 fF of wire on each phase line, and 15 fF of wire plus 2 fF a pin on each clock. It starts with pd high and lo2x running, releases pd at 2.3 ns, and times two LO periods one period after the first lo_0 window. The switch threshold is VCM plus the vth of a replica LO switch (nfet_01v8_lvt, W = 4, L = 0.15, source at VCM, body at vss, 50 mV across it) at its operating point. The quadrature error is the phase of the fundamental of the Q windows (lo_90 against lo_270) less that of the I windows (lo_0 against lo_180), less 90 degrees, and gain_error_db is the ratio of their amplitudes. The bench prints overlap_worst_ps only when every crossing was found, no line rose above a tenth of the supply while pd was high, the first pulse of each line after the release was a whole one, and no two phases conducted outside the timed handovers. It then holds pd with lo2x stopped high and stopped low for 20 ns each and prints the supply current.

Every figure below is from the schematic of holsa_lo_quad with the extracted cores as the load, made by `signoff sim signoff/holsa_iq.toml quadrature --corner tt,ss_cold,ss_hot,ff_hot --samples 0 --out build/lo_quad_corners -j 4`. The quadrature benches of the CI runs of 80ac7cc and ffc7aa5 printed the same figures. A negative overlap is a gap.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| vth_switch_v (V) | 1.213 | 1.261 | 1.138 | 1.170 |
| overlap_0_90_ps | -17.2 | -47.8 | -35.7 | -9.3 |
| overlap_90_180_ps | -13.5 | -43.3 | -30.5 | -6.1 |
| overlap_180_270_ps | -15.5 | -45.7 | -33.8 | -8.1 |
| overlap_270_0_ps | -15.0 | -45.4 | -32.5 | -7.1 |
| overlap_worst_ps | -13.5 | -43.3 | -30.5 | -6.1 |
| width_0_ps | 613 | 591 | 583 | 620 |
| width_90_ps | 605 | 567 | 599 | 614 |
| width_180_ps | 615 | 594 | 586 | 621 |
| width_270_ps | 605 | 565 | 598 | 614 |
| quad_error_deg | 0.14 | 0.16 | 0.22 | 0.14 |
| gain_error_db | -0.10 | -0.32 | 0.17 | -0.08 |
| idd_ma | 0.441 | 0.383 | 0.399 | 0.508 |
| idd_pd_lo2x_high_ua | 0.00015 | 0.00011 | 0.00031 | 0.0040 |
| idd_pd_lo2x_low_ua | 0.00015 | 0.00011 | 0.00031 | 0.0041 |

The active power at tt is 0.79 mW, and the power-down current at ff_hot is 4.0 nA with lo2x stopped high and 4.1 nA with it stopped low.

The gap is shortest at ff_hot, where the threshold is 59% of the supply, and longest at ss_cold, where it is 78%. The windows at the threshold are the quarter period (625 ps) less about one gap. The Q windows are narrower than the I windows at ss_cold (gain_error_db = -0.32) and wider at ss_hot (0.17), because the ckin ratio that balances them moves with temperature.
