# No start-up at ff_hot from 0.25 V (open)

## What was seen
At ff_hot with a 0.25 V input and a 5 uA load, the free run drew 9 to 12 mA, VIN sagged to 0.223 to 0.232 V behind 2 ohm, the tank swung 0.28 V differential (0.43 V at tt) and the secondary 0.35 V peak. VOUT climbed at about 0.07 V/us and reached 0.73 V at 12 us, so the circuit never reached the PG trip. The locked corners never combine fast silicon, 70 C and 0.25 V.

## Cause
The native pair has a threshold slightly below zero at ff_hot, so both devices conduct through most of each cycle and the footer, at the input voltage during the free run, passes far more current than the tank turns into swing. The doubler, charging an empty reservoir, loads the secondaries heavily at the same time.

## Fix
None yet. Holding NEG over the gaps and the changes to ctl did not move this case (0.717 V at 11.9 us before, 0.731 V at 12 us after).

## Run
A 12 us copy of the top bench under build/, `signoff sim` at ff_hot with `--at vdd=0.25 --at iload=5u`, schematic, before and after the changes to nbias and ctl.
