# Negative pump loading the secondaries

## What was seen
With the split footer, I_on at ss_cold from 0.25 V with VOUT held at 1.45 V was 148.7 uA, under its 150 uA floor, while NEG was -0.50 V at the end of the 20 us gap.

## Cause
The flying capacitors of `nbias` (16 um x 16 um) were sized for a footer gate that returned 9 pF to NEG at every burst. NEG now carries only the start footer's gate once at the stop and the leakage of the FGS shifter (0.7 nA at tt, 33 nA at ff_hot), and the pump still drew its charge from both secondaries in every burst.

## Fix
C1 and C2 are 13 um x 13 um: 151.6 uA at ss_cold, with NEG at -0.34 V at the end of the gap and a stopped input current of 0.01 uA. At 10 um x 10 um I_on rose to 154.0 uA, but NEG reached only -0.18 V after the 1.2 us free run and four bursts of the bench, so that size was not kept. At ff_hot and 0.30 V the stopped input current is 4.08 uA with 13 um x 13 um against 4.13 uA before.

## Run
`signoff sim signoff/weirboost.toml osc_restart --corner ss_cold --at vdd=0.25 --at vreg=1.45 -j 1` and `signoff sim signoff/weirboost.toml osc_restart --corner ff_hot -j 1`, schematic.
