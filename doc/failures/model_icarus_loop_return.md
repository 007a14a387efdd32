# Model crash on a return inside a loop

## Symptom

After the model took two cores, every run of it ended in a segmentation fault of vvp, with
no line of output, both for the single path and for the pair. The same source without the
two-core changes ran.

## Cause

The function that finds the bank behind an X node had become a loop over the X nodes of
every core with a `return` inside it. Icarus Verilog 13.0 compiles that in an automatic
function without a message and crashes when the function runs. The single-core version had
two `if` statements with their own returns and no loop.

## Fix

The function walks the X nodes from the last to the first and keeps the first match in a
variable, which it returns after the loop. The single path's samples at tt are then
identical, byte for byte, to those of the model before the change.
