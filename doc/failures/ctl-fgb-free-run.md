# Burst footer gate late in the free run

## What was seen
In the top run at tt, 0.3 V and 5 uA, RUN and FGN followed VOUT from 0.5 us, but FGB reached half of VOUT only at VOUT = 0.62 V and 90 % at 0.69 V, so the burst footer joins the free run later than at the 0.5 V of VOUT that the plan asks for.

## Cause
The output PMOS M70 of the FGB driver is a regular device, chosen for its low leakage between bursts. Below about 0.65 V of VOUT at tt, and 0.8 V at ss_cold, it works in weak inversion and charges the 1 pF of the burst footer's gate too slowly for a VOUT that rises at about 1 V/us. On a 1.1 V/us VOUT ramp with the footer as load and PG at 0.41 of VOUT, as the top run shows it in the free run, FGB reaches half of VOUT at 0.66 / 0.79 / 0.51 V of VOUT (tt / ss_cold / ff_hot).

## Attempts
Each of these meets the 0.5 V but takes the burst footer's gate charge at ff_hot over its 1.5 pC budget, so none was kept.

| Change | Half of VOUT reached at (tt / ss_cold / ff_hot) | Cost |
|---|---|---|
| M70 as lvt, W = 12 um, L = 0.35 um | 0.50 / 0.58 / 0.37 V | 1.5 uA more from VOUT between bursts at ff_hot |
| lvt helper M76 (W = 4 um, L = 0.35 um) beside M70 | 0.51 / 0.60 / 0.42 V | 1.58 pC a burst at ff_hot, 0.07 pC of it leakage between bursts |
| the same helper fed through an lvt switch on PGV, on only while PG is low | 0.53 / 0.66 / 0.44 V | 1.54 pC a burst at ff_hot |

## Fix
None kept. A helper that neither leaks nor loads FGB in regulation needs its own gate signal, low only while RUN is high and PG is low, so that its drain junction alone stays on FGB.

## Run
`signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1` for the top run, `signoff sim signoff/weirboost.toml osc_restart --corner ff_hot -j 1` and `signoff sim signoff/weirboost.toml ctl_idle --corner ff_hot -j 1` for the costs, and a scratch deck of `ctl` alone for the ramps.
