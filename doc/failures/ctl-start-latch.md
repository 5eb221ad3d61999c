# Cold-start latch of ctl at a low supply (open)

## What was seen
With the clocked blocks on filtered supplies (a trial that was not kept), the top run at tt, 0.3 V and 5 uA raised PG at 3.70 us instead of 2.67 us and regulated at 6.57 us instead of 5.59 us. The delay builds up while VOUT climbs from 0.7 to 0.9 V. That climb took 0.6 us before the change and 1.5 us after it, with FG held near 0.13 V instead of following VH.

The delay does not scale with the change. Adding or removing 0.5 pF on VOUT moved PG by 16 ns, and a clock delayed by 60 ns or 125 ns moved it by 3 ns. But every one of the following moved PG to between 3.5 and 4.0 us:

| Change to the circuit before the filters | PG |
|---|---|
| none | 2.67 us |
| 10 pF hung on VOUT through 1.37 kohm, blocks left on VOUT | 3.59 us |
| both filters at 10 pF (the trial circuit) | 3.70 us |
| both filters at 5 pF | 3.61 us |
| both filters at 5 pF, reservoir cut by 10 pF so that VOUT carries the same capacitance | 3.51 us |
| both filters at 25 pF | 3.96 us |
| filter on cmp alone, 25 pF | 3.95 us |

## Cause
The free run ends when the level shifter of ctl sets RP high, which takes PUG to NEG, so that M51 pulls FG up to VH. While VH is below about 0.3 V, the span from NEG to VH is near 0.55 V and the latch formed by M33 and M34 is held only by subthreshold currents. Before the change RP rose from -0.10 V at 1.2 us and flipped at 2.0 us. With the filters it fell to -0.30 V first and flipped only near 3.0 us. Which way RP drifts depends on millivolts of VH and tens of nanoseconds of VOUT, so the cold start has two branches about 1 us apart, and the filters move it to the slower one. The filter on ctl also holds its supply about 10 mV below VOUT in that phase, because ctl draws about 7 uA at a 0.75 V supply.

## Fix
None in the supply wiring, because a filter sized to land on the fast branch would only hide the latch. The latch needs a defined state while its span is low, for example RP pulled towards VH until VH has risen above the logic threshold. That change belongs to ctl.

## Run
`signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1`, schematic, before and after the filters. The table came from `ngspice -b` on scratch copies of the same run deck under build/gap, stopped at 4.5 to 14 us, which are not part of the project.

## Seen again in the free-run bench of the model

The model's free-run bench (osc, xfmr, pump, cres, ctl and nbias with PG held low) shows both behaviours. At tt the gate drops from VIN to about 0.10 V when VOUT reaches 0.65 V and takes 1.0 us to climb back to VIN. At ss_cold, 0.25 V, it is pulled to NEG at VOUT = 0.85 V, the tank stops for 1.9 us, and the gate then rises with the run level. The model keeps each as a hold of fitted length, so its time to regulation follows the branch that the bench takes, which may differ from the branch of the top run. Run: `signoff sim signoff/weirboost.toml model --corner tt` and `--corner ss_cold`, schematic with the extracted comparator core.
