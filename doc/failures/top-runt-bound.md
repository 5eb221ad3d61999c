# Bursts split into runts by the amplitude bound

## What was seen
The first top runs with the amplitude bound at 0.35 V counted 16 runts at tt and 9 at ss_cold, while every burst started on its own clock edge and lasted the whole high half of the clock.

## Cause
`measure/top.py` took a burst as the footer gate above 0.4 V. The bound lowers the run level towards VIN inside a burst (to 0.33 V at tt with a 0.35 V input), so each bounded burst fell apart into two to four pulses shorter than half a burst.

## Fix
A pulse still starts when the footer gate rises through 0.4 V, but it now ends only when the gate falls through 0.1 V on its way to NEG. The run level never falls below about VIN less its sag, and the ringing after a burst never rises through 0.4 V, so both cases stay apart. The same pulses set the power budget, whose items now cover whole bursts again.

## Run
`python3 -m measure.top` on the raw files of `signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1 --out build/signoff/a1_top_C`, C = tt and ss_cold, schematic: 0 runts in both.
