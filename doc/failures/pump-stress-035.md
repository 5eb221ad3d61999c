# Stage-3 flying capacitor above 1.95 V at 0.35 V (open)

## What was seen
With a 0.35 V input and a 1 uA load, the whole circuit put 1.996 V across a stage-3 flying capacitor of the pump at tt and 2.031 V at ss_cold. The secondary reached 1.02 V peak. The locked corners run 0.35 V only at ff_hot, where the secondary stays near 0.65 V, so the device_stress row passes there.

## Cause
The flying capacitor of the last stage sits between the secondary and a node that swings around the stage input, about (VIN + 2 VOUT)/3 plus the secondary amplitude. The amplitude grows with the input, and nothing in the oscillator bounds it.

## Fix
None yet. The design bound is a tank amplitude held near 0.5 to 0.6 V on the secondary at every corner and input, which would also cap the pump current while running and the depth that NEG is pumped to. Splitting the stage-3 capacitor into two in series would halve its voltage, but it leaves the doubler devices to see the full swing and needs a DC path for the middle node.

## Run
`signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1`, C = tt and ss_cold, schematic.
