# PMOS out of reach of a well tap

## What was seen
Magic's full rules reported eight LU.3 violations (P diffusion more than 15 µm from an N tap) in the middle of the logic PMOS row, once FIRE and its mirror had joined the latch there.

## Cause
The logic rows had taps at their ends and between the three blocks only, and the middle block grew to 26 devices, about 34 µm.

## Fix
Taps were added between the trim inverters and FIRE, between the two halves of the latch, and between the mirror of FIRE and the other inverters. The same positions are used in the NMOS row, so the rows stay symmetric.

## Run
`make layout`, then `signoff run signoff/cmp.toml --only drc,lvs`: zero violations.
