# I/Q conversion record with a repeated time

## Symptom

In the `.ci/run` of 549c370 the I/Q conversion run at ff_hot failed its post: "time does not
increase". Three rows of the record at 265.1 ns printed the same time, 2.6510000000e-07. The
run of 80ac7cc, with the same circuits but the gate netlists' nets named differently, had
passed at every corner.

## Cause

265.1 ns is the end of a lo2x rise, a breakpoint of the source. At reltol 3e-4 ngspice took
time steps there less than 0.01 fs apart, which eleven printed digits do not tell apart. The
single path's decks print eleven digits for the same reason at a coarser scale, and their time
points have not come that close.

## Fix

The I/Q conversion and wake-up decks print sixteen digits (numdgt 15). The record reader still
fails a record whose time does not increase.
