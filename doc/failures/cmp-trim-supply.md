# Trim step fell by 30% at the search supply

## What was seen
With lvt MOS capacitors in the trim array, the average step was 1.85 mV at 1.5 V and 1.32 mV at 1.05 V. The search runs at 1.05 V, so a code found there over-corrected by the step ratio in regulation and left 6 to 12 mV after trim at tt.

## Cause
A trim capacitor is the gate of a MOS device on XP with its channel on a driven bottom plate. It counts only while XP is above its threshold, and at 1.05 V XP falls to about 0.6 V before the decision, where an lvt device is only weakly inverted. An ideal 2 fF capacitor in the same place gave 7.6 mV at 1.05 V and 8.0 mV at 1.5 V, so the sense amplifier itself is not the cause.

## Fix
The array uses native devices (nfet_03v3_nvt, L = 0.7 µm), which stay inverted down to a gate voltage near 0.1 V. The step is now 2.6 to 3.0 mV at 1.05 V against 2.9 to 3.5 mV at 1.5 V, and the residual after trim is under 2 mV at tt.

## Run
`signoff sim build/dev/cmp.toml cmp_trim --corner tt --samples 2` (figures `step_mv` and `step_search_mv`).

## Later change
The native capacitors moved from XP and XN to OUTN and OUTP (see Trim step grew with VOUT on the integrating nodes). They still stay inverted at the search supply there, because the outputs start from VDD.
