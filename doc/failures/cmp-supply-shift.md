# Mismatch moved the offset between the search supply and the rail

## What was seen
At ff_hot the untrimmed offset at the rail differed from the offset at 1.05 V by -3.9 to +3.0 mV over 30 samples (`supply_shift_mv`), against a budget of 1 mV. The mean of that shift was near zero, so it came from mismatch.

## Cause
A gate-voltage shift was placed on one device at a time, with mismatch off, and the input-referred weight taken at both supplies. The input pair weighs the same at both (1.00). The regenerative NMOS (W = 1, L = 0.3) weighed 0.08 at 1.05 V and 0.04 at 1.7 V, and the minimum-size reset PMOS on XP and OUTN changed by 0.02 to 0.03. With their threshold sigma of 10 mV and 23 mV, each moved the offset by 0.6 to 1 mV between the supplies. Once the trim load moved to OUTP and OUTN, the lvt PMOS of the regenerative pair (W = 1, L = 0.35, sigma 18 mV) weighed 0.04 at 1.05 V and 0.08 at 1.5 V.

## Fix
The regenerative NMOS is W = 2, L = 0.5, the regenerative PMOS W = 2, L = 1, and the reset switches W = 1, L = 0.5, which cuts the threshold sigma of each by 2 to 3 times. The capacitance they add on OUTP and OUTN is covered by the larger trim capacitors. Over 30 samples the shift is now -2.0 to +0.9 mV at ff_hot and -1.7 to +1.6 mV at ss_cold with the PMOS still at W = 1, L = 0.35, and -1.4 to +0.9 mV at tt and -2.8 to +1.3 mV at ff_hot with the PMOS at W = 2, L = 1. Several samples still exceed the 1 mV budget.

## Run
A direct deck that bisects the offset at 1.05 V and at vreg with a 50 mV gate shift on one device, at ff_hot and tt with mismatch off, then `cmp_trim` on single samples (seeds 5, 6, 14 and 23) at every corner.
