# NEG-side driver at 1.95 V under a stalled clock

## What was seen
With NEG held near -0.6 V, the stalled-clock run at tt put 1.954 V across M33 of ctl (RP against NEG), and the top run at tt 1.806 V (RPN against NEG). NEG had reached -0.69 V, and RP stood 0.22 V above VH.

## Cause
The footer gate charge is drawn from the 25 pF store on VH, which sagged by about 0.2 V at each burst start. RP, pulled up by the long M31, could not follow VH down, and the junction clamp in nbias let NEG run to -0.69 V after the many bursts of the load step.

## Fix
The store on VH is 50 pF and the junction clamp in nbias has twice the area (32 um2). The stalled-clock run now gives 1.912 V at tt, where the worst pair is in the comparator latch, 1.849 V at ss_cold and 1.777 V at ff_hot, and the top run 1.771 V at tt.

## Run
`signoff sim signoff/weirboost.toml stall --corner C -j 1` and `signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1`, schematic.
