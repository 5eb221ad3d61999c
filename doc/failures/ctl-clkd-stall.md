# Burst held for 400 ns by a clock stalled high (open)

## What was seen
In the stalled-clock run at tt, with ctl and cmp on filtered supplies (a trial that was not kept), a burst started on the clock edge at 25.0 us, just before the clock stopped high, and the footer gate stayed up for 408 ns instead of about 150 ns. VOUT rose from 1.41 V to 1.734 V, above the 1.70 V band, and the stall stress rose from 1.855 V to 1.911 V, now across the stage-3 flying capacitor of the pump (FB against SN). The limit of 1.95 V is still met.

## Cause
CLKD, the delayed copy of the clock edge that ends a burst under a stalled clock, takes about 400 ns at tt instead of the design's 150 ns. DLY charges at about 1.7 V/us through the three L = 8 um devices of the chain and crosses the threshold of the next inverter near 0.75 V. The run before the filtered supplies had the same ramp, but there VOUT was above the trip at the 25.0 us edge and no burst started, so the long delay was never exercised. The filters shifted the phase of regulation by some clock periods, and that run caught the case the bench was written for. The present circuit has the same delay, so the case stands.

## Fix
The stall bench now stops the clock high at the first FIRE after 17 us, so the long burst is exercised at every corner whatever the phase of regulation. The delay itself is unchanged and stays open against the design's 150 ns. A shorter delay must still exceed the 125 ns high phase at ff_hot, where the chain is fastest.

| Corner | Burst under the stalled clock | Highest VOUT | Stall stress |
|---|---|---|---|
| tt | 379 ns | 1.717 V | 1.903 V (stage-3 flying capacitor, FB against SN) |
| ss_cold | 600 ns | 1.628 V | 1.833 V (M33 of ctl, RPN against NEG) |
| ss_cold at 0.35 V | 453 ns | 1.982 V | 2.169 V (M33 of ctl, RPN against NEG, when the clock returns after the low stop) |

The last line misses the specification's 1.95 V, both across M33 and on VOUT itself. No row holds the stall at 0.35 V yet.

## Run
The trial: `signoff sim signoff/weirboost.toml stall --corner tt --at iload=5u -j 1`, schematic, on the trial with filtered supplies, which was not kept. The run before them was the same deck without the filters, run with `ngspice -b` under build/gap, and gave 1.8552 V, the figure of the whole signoff run.

The table: `signoff sim signoff/weirboost.toml stall --corner C --at iload=5u -j 1 --out build/signoff/stall2_C` with the armed stall, extracted comparator core and schematic elsewhere, commit of the bench change. ff_hot was not run with it outside the whole signoff run. The line at 0.35 V is `signoff sim signoff/weirboost.toml stall --corner ss_cold --at vdd=0.35 --at iload=5u -j 1 --out build/signoff/stall_ss035`, with the stacked last stage (commit aed41cf); tt at 0.35 V was not run.
