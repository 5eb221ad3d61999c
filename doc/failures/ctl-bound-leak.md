# Amplitude bound leaking at ff_hot, and its gate copy stuck low

## What was seen
The first cut of the amplitude bound raised the stopped input current at ff_hot from 3.74 uA to 6.68 uA, over the 5 uA row, and at tt from 0.04 uA to 0.22 uA.

## Cause
M74, the native device that lowers FGS towards VIN, had its gate on LIM, which rests at VSS between bursts. With its source at VIN, that is only -0.3 V of gate bias, and the native threshold at ff_hot is close to zero, so M74 leaked from VH into VIN through the whole gap.

## Fix
A separate inverter (M75, M76) between VH and NEG drives LIMN, a copy of LIM that rests at NEG, and M74 takes its gate from LIMN. The gate bias in the gap is now about -0.8 V.

The first inverter, two regular-threshold devices of W = 1 um, never switched. AD2 falls only to VSS, which still gives M76 0.6 V of gate drive against NEG, and the regular PMOS at 0.85 V could not pull against it, so LIMN stayed below -0.2 V through every burst and the bound did nothing. The whole circuit then gave 1.958 V at tt and 1.993 V at ss_cold with a 0.35 V input, over the 1.95 V row. M76 is now a weak W = 0.42 um, L = 4 um device and M75 an lvt PMOS of W = 4 um. At L = 0.35 um that PMOS leaked from VH into NEG in the gap, NEG rose from -0.34 V to -0.25 V and the stopped current at ff_hot reached 7.6 uA, so M75 has L = 1 um.

## Run
`signoff sim signoff/weirboost.toml osc_restart --corner ff_hot -j 1`, schematic: 3.72 uA with the first inverter and 3.69 uA with the present one, against 3.74 uA before the bound. The stuck bound came from `signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1 --out build/signoff/a5_top_C`, C = tt and ss_cold, schematic.
