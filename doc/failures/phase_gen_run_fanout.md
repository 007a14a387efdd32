# Phase generator setup failure at ss_n40C_1v60

## Symptom

The first netlist of holsa_phase_gen failed setup at ss_n40C_1v60 with a 2.5 ns clk period. OpenSTA reported -0.388 ns of slack (ideal clock, no derate) on a path from the second synchroniser flop (`run`) through three gates into a phase flop.

## Cause

Every phase, complement and counter flop was written with `else if (run)`. The kit has no flop with both an enable and an asynchronous reset, so dfflibmap turned each enable into a feedback mux. The `run` flop (dfrtp_1) then drove 18 loads with a 0.73 ns edge, and the mux added a logic level behind the decode.

## Fix

While `run` is low the counter is held at 0, and at count 0 every decode except SA, SA_B and sclk already equals its reset value. Only those three flops and the counter now look at `run`, so it drives 6 loads and the enable muxes are gone. The worst setup slack at ss_n40C_1v60 is now +0.81 ns and the worst hold slack is +0.69 ns. The testbenches pass unchanged on the RTL and on the gate netlist.

The phase generator was later rebuilt around a Johnson ring to cut its simulation
time (see the note on that). There `run` feeds only the gate ahead of the ring's
first bit and the gate of SB.
