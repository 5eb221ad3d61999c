# logic: genvar in the port expressions of the bench's cases

## What was seen

The trim_sar bench instantiates one case module for each offset in a generate loop. Icarus Verilog 13 stopped its elaboration with the errors "A reference to a net or variable is not allowed in a constant expression" (naming the genvar) and "Bit select expressions must be a constant integral value", once for each case, on the line that connected `finished[index]` and later on `assign finished[index] = ...`.

## Cause

The error appeared while a port expression of the instance named the genvar (`active == index`). Smaller loops of the same shape sometimes compiled, so the cause inside Icarus was not narrowed further.

## Fix

Each generate block declares its select (`selected = active == position`), its clock, its finished bit and its failure count as wires, and the instance's ports name only those wires. The bench then compiles and runs.

## Run

`make -s -f rtl/rtl.mk rtl-test`
