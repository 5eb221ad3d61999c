# Comparator current from VOUT grew with the larger core (open)

## What was seen
The current that `cmp_trim` takes from the VOUT source over six clock periods, at the trimmed code with the inputs at the same voltage, was 0.43 to 0.61 uA at ff_hot with the first core. After the trim moved to the outputs (regenerative PMOS at W = 1, L = 0.35) it was 1.27 to 2.09 uA at ff_hot and 0.47 to 0.78 uA at ss_cold, and with the regenerative PMOS at W = 2, L = 1 it is 1.45 to 2.33 uA at ff_hot and 0.67 to 0.94 uA at tt, against a design target of well under 1 uA.

## Cause
The rise follows the load on OUTP and OUTN. Enlarging the regenerative pair alone, with the trim still on XP and XN, took it to 1.0 to 1.2 uA at ff_hot, and moving the trim capacitors to the outputs added about 0.4 uA more. The split between the charge of the larger gates and capacitors, the slower output edges in the latch and FIRE gates, and the leakage of the lvt devices at 70 C has not been measured.

## Next step
Measure the current by branch at ff_hot, then try regular-threshold devices in the regenerative pair and longer input devices in the latch and FIRE gates. Each change must be checked against the offset at both supplies, because the output load sets the trim step.

## Run
`signoff sim signoff/weirboost.toml cmp_trim --corner C --samples 30` at ff_hot, ss_cold and tt (figure `ivdd_ua`), schematic.
