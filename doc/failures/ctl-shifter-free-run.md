# Footer gate pulled towards NEG during the free run

## What was seen
Once the negative pump was strong enough to hold NEG over a 20 us gap, the cold start at tt, 0.3 V and 5 uA took 7.1 us to regulate instead of 4.9 us. From 1.2 us to 3.5 us the footer gate sat at 0.11 to 0.14 V instead of following the input (0.27 V), and VOUT rose from 0.65 V to only 0.91 V.

## Cause
During the free run VH is only 0.1 to 0.4 V, while the new pump already takes NEG to -0.4 V. The level shifter M31 to M34 then latched with RP at NEG. Its input PMOS M31 has no more than VH of gate drive, while M33 had VH - NEG. RNL therefore went high and M52 pulled the footer gate towards NEG against the pull-up in osc.

## Fix
M31 is W=32u L=1u, M33 is L=4u and M34 W=1u, so the shifter falls to RP high whenever its inputs are weak. The cold start at tt now regulates in 5.39 us with the footer gate at the input during the free run.

## Run
`signoff sim build/scratch/var2.toml topv --corner tt --at vdd=0.3 --at iload=5u`, a scratch configuration that points the library at a copy of the netlists, before and after the change, then `signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1`.
