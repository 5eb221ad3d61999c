# Power-good trip over 1.40 V with the resistors at the low corner

## What was seen
With slow transistors at 0 °C and the poly resistors and capacitors at their low corner, the rising trip of `pgd` was 1.422 V, over the specification's 1.40 V. With fast transistors at 70 °C and high resistors it was 1.169 V. The locked corners pair slow transistors with high resistors, so they showed 1.373 V at worst.

## Cause
M1 sinks the current of the 19 MΩ pull-up on X. A lower resistance asks more current of M1, which needs more gate voltage, so the trip rises as the resistors fall and as the transistors slow down. The two spreads add when the resistor and transistor corners are opposite.

## Fix
RB went from 1700 to 1860 µm and RS from 520 to 580 µm, which moves both trips down by about 3 % and keeps the hysteresis at 150 mV or more. Because the tap then lagged on the 1.1 V/µs ramp (103 ns delay at ff_hot), CB went from 9 × 9 to 7 × 7 µm. The trips now span 1.129 V (fast, 70 °C, high resistors) to 1.379 V (slow, 0 °C, low resistors).

## Run
`runs/crossings/run.sh pg_ss_lowrc pg_ff_highrc`, and `signoff sim signoff/weirboost.toml pg --corner C` at tt, ss_cold and ff_hot, schematic.
