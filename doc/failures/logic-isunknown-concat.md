# logic: $isunknown of a concatenation in Icarus

## What was seen

The first run of the trim_sar bench counted an unknown output in reset in every case, while the same message printed CAL 1, DONE 0 and code 00000.

## Cause

Icarus Verilog 13 returns 1 from `$isunknown` when its argument is a concatenation, even when every bit is 0 or 1. On a single vector it answers correctly.

## Fix

The testbenches in tests/logic test for unknown bits with a reduction, `(^{cal, done, trim}) === 1'bx`, as the reset test already did.

## Run

`make -s -f rtl/rtl.mk rtl-test`
