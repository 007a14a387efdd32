# Flow buffers on the phase lines

## Symptom

The first run of the stock flow on the phase generator met its slack, but the routed netlist put
a delay cell (clkdlybuf4s15_1) on pd and on each of the 13 outputs, and its own synthesis drove
every switch line with inv_1.

## Cause

The flow buffers every port by default, and it maps the RTL itself. A buffer after the line
driver leaves the net that each break-before-make gate watches ahead of the line that the switch
sees, so the closing switch no longer waits for the opening one. The flow's synthesis also drops
the line drivers that synth/holsa_phase_gen.ys sizes for the core's 60 fF lines.

## Fix

flow/config.mk sets DONT_BUFFER_PORTS and takes build/logic/holsa_phase_gen.v, the netlist that
the transistor benches simulate, as its synthesis result. flow/run.py fails the run when a cell
of the routed netlist is not the project's cell on the same nets at the same or a larger drive.
The one cell that the flow still upsized, the sclk XOR, kept its size once sclk was given the
20 fF of the ADC's clock input that the benches load it with, in place of a switch line's 60 fF.
