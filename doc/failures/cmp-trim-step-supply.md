# Trim step grew with VOUT on the integrating nodes

## What was seen
At ff_hot with mismatch off, the trim step on XP and XN grew by 18 to 21% from the search supply (1.05 V) to the rail (1.7 V), at T0 alone (4.57 to 5.51 mV) and over the whole code (3.02 to 3.55 mV). At ss_cold it grew by 10 to 13% from 1.05 V to 1.4 V. A code found at 1.05 V over-corrected at the rail by about 0.7 mV for each step of the code, and `cmp_trim` left 7.07 mV after trim at ff_hot (9 of 30 samples over 4 mV).

## Cause
Two parts add up. A fixed linear capacitor on XP moved the offset 3 to 7% more at 1.7 V than at 1.05 V, because the sense amplifier weighs its integrating nodes more at a high supply. The native capacitors added about 10% more, because their off state (plate at VDD, gate falling from VDD) is depleted more deeply at a higher supply, so the difference between on and off grows. A stronger tail switch, stronger plate drivers or a fixed linear load on XP and XN did not change the ratio.

## Fix
The array was moved to the outputs: the XP-side capacitors now sit on OUTN and the XN-side ones on OUTP, and they are 2.6 times larger (W doubled, L = 0.9) because the outputs weigh a capacitor about 2.4 times less. A linear capacitor on OUTP or OUTN moves the offset by the same amount at 1.05 V and 1.7 V. With mismatch off, the step over the whole code is now 2.72 mV at 1.05 V and 2.65 mV at 1.7 V at ff_hot, and 2.59 and 2.54 mV at ss_cold.

## Run
A direct deck that bisects the offset at codes 0, 1, 4 and 15 and with DONE, at 1.05 V and at vreg, at ff_hot and ss_cold with mismatch off, on the schematic netlist of `cmp` and `calsw`; then `signoff sim signoff/weirboost.toml cmp_trim --corner ff_hot --samples 30 -j 2`.
