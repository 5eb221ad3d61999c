# Clock trunk beside XN

## What was seen
In the extracted core XN carried 1.84 fF to CLK and XP only 0.12 fF, and XN had 17.7 fF of wiring against 16.3 fF on XP.

## Cause
The clock has one trunk, which took the first free slot next to the XN trunk and ran beside it from the quad rows to the PMOS row.

## Fix
The clock runs down two trunks mirrored about the axis, in the slots just inside the XP and XN trunks, so that each of XP and XN has CLK beside it alike. XP and XN now carry 0.71 fF and 0.65 fF to CLK.

## Run
`make layout` and `signoff run signoff/cmp.toml --only pex`, with the coupling summed from build/signoff/cmp/netlists/cmp.spice. The first figures were taken against a netlist joined from the sa, trim and latch schematics, before cmp.sch existed, and the last against cmp.sch.
