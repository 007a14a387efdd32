# Conversion run time with the phase generator as transistors

## Symptom

The first whole-circuit conversion run at tt took 14.5 CPU-min, against the plan's
3.5 CPU-min. The same run with the phases from pulse sources took 37 s.

## Cause

The first phase generator had 18 flip-flops (one for every phase and every
complement, with buffers on all 15 outputs), about 550 transistors, more than four
times the analog blocks. The kit's cell netlists carry no junction areas, so their
internal nodes had almost no capacitance and forced short time steps. The deck's
time step of 20 ps also capped ngspice's internal step.

## Fix

The frame counter is a four-bit Johnson ring, whose neighbouring bits decode every
phase without glitches, so eight flip-flops remain (the synchroniser, the ring, a
first-frame flag and the sample clock). The complements come from inverters. gates_to_spice.py gives each kit transistor the drain and source areas
of an unshared diffusion, as the kit's schematic symbols do. The deck steps at 100
ps with a 200 ps ceiling and lets the truncation error set the rest. The conversion
run at tt now takes 3.3 CPU-min (README, CPU time table).

The break-before-make gates later raised the generator to 347 transistors (345
and the tie cell's two resistors). The sample clock and the first-frame flag
then lost their flops (sclk is decoded from the ring, and run enables SB), the
tie cell went (the synchroniser takes ~pd), and every line got a driver of its
own. The generator is now 290 transistors, and a unit test holds it there. The
conversion run at tt with the extracted core took 122 CPU-s at commit 0d56a72,
against 138 CPU-s at commit 1931055, run one after the other on this machine.
