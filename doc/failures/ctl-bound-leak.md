# Amplitude bound leaking from VH into VIN at ff_hot

## What was seen
The first cut of the amplitude bound raised the stopped input current at ff_hot from 3.74 uA to 6.68 uA, over the 5 uA row, and at tt from 0.04 uA to 0.22 uA.

## Cause
M74, the native device that lowers FGS towards VIN, had its gate on LIM, which rests at VSS between bursts. With its source at VIN, that is only -0.3 V of gate bias, and the native threshold at ff_hot is close to zero, so M74 leaked from VH into VIN through the whole gap.

## Fix
A separate regular-threshold inverter (M75, M76) between VH and NEG drives LIMN, a copy of LIM that rests at NEG, and M74 takes its gate from LIMN. The gate bias in the gap is now about -0.8 V. The regular-threshold PMOS keeps its leakage from VH into NEG in the picoampere range.

## Run
`signoff sim signoff/weirboost.toml osc_restart --corner ff_hot -j 1 --out build/signoff/a2_rs_ff`, schematic: 3.72 uA, and 0.042 uA at tt.
