# Start footer reopened during the trim search at ff_hot

## What was seen
In the top run at ff_hot the input drew milliamperes between the PG edge and DONE, while the search must hold the oscillator off. From 0.30 V with 1 uA the mean input current over the search was 2967 uA and NEG rose from -0.42 V to +0.17 V by the DONE edge. With 5 uA it was 4783 uA and the tank swung 437 mV, and from 0.35 V with 5 uA it was 2513 uA. After DONE the start footer stayed partly on until the bursts had pumped NEG down again. No binding row failed, because the loop still regulated by 6.36 us.

## Cause
VOUT droops through the search under the IP's own current at ff_hot, the load and the 1 Mohm, and PG follows it down towards its falling trip. PGH, the gate of the pull-up M4, sat a threshold of M6 below PG, and the natives M7 and M8 leaked about 0.5 uA from it at zero gate bias with PGB low. PGH fell from 0.36 V at 3.0 us to 0.05 V at 5.0 us, M4 opened, M5 lifted FGS and NEG, and the start footer conducted.

The same leak loaded PG. With osc, ctl and the logic's bridge on PG the falling trip at ff_hot is 1.059 V (hysteresis 119 mV), against 1.019 V with one inverter as the load, which leaves the droop of the search almost no margin.

The benches did not show it. `osc_restart` holds PG at vreg, and the `pg` bench loaded PG with one inverter. No figure of the top run looked at the search.

## Fix
M12 (pfet_01v8_lvt, W = 1 um, L = 0.35 um) lifts PM, the node between M7 and M8, towards VIN while PG is high, so M7 sits below its source and PGH leaks about 1 nA at ff_hot. PGH then holds a threshold below the highest PG, and M4 stays off while VOUT falls to the falling trip. M8 is W = 0.42 um, because it now leaks from VIN through M12 (0.6 uA at ff_hot and 0.1 uA at tt in a DC sweep). The cold start is unchanged: FGS reaches 0.2 V at 2.12 us at ss_cold from 0.25 V against 2.10 us before.

| Figure, ff_hot | Before | After |
|---|---|---|
| Mean input current in the search, 0.30 V, 1 / 5 uA | 2967 / 4783 uA | 0.69 / 0.67 uA |
| Largest tank swing in the search, 0.30 V, 1 / 5 uA | 0.72 / 437 mV | 0.00 / 0.00 mV |
| Mean input current in the search, 0.35 V, 5 uA | 2513 uA | 0.58 uA |
| NEG at the DONE edge, 0.30 V, 5 uA | above VSS | -0.36 V |
| PG falling trip, loaded `pg` bench | 1.059 V | 1.014 V |
| Current from the detector's VOUT pin, loaded `pg` bench | 0.81 uA | 0.17 uA |
| Time to regulation, 0.30 V, 1 / 5 uA | 6.36 / 6.36 us | 6.80 / 7.08 us |

The time to regulation at ff_hot grows, because the loop alone now recovers VOUT from about 1.04 V after DONE, without the partial free run that the open footer gave. From 0.25 V with 5 uA, in the top_start deck run to 40 us instead of 24 us, the circuit regulates at 25.31 us against 23.32 us before, 8.5 % later. The lowest VOUT in the search is 1.036 V at ff_hot, 0.30 V and 5 uA, 22 mV above the loaded falling trip. At tt and ss_cold from 0.30 V the search draws 0.07 uA and under 0.01 uA, and the input power at tt, 0.30 V and 5 uA is 122.5 uW against 124.1 uW, because PG no longer feeds the natives.

## Run
`signoff sim signoff/weirboost.toml top --corner ff_hot --at vdd=0.3 -j 2` and `top --corner ff_hot --at vdd=0.35 --at iload=5u`, before at commit f973cf8 and after at the commit that adds M12 (extracted comparator, schematic elsewhere). `signoff sim signoff/weirboost.toml pg -j 3` at both commits. The runs to 40 us were copies of the top_start run folder at ff_hot, 0.25 V and 5 uA with the stop time changed, one with the osc netlist of each commit, run by ngspice outside signoff. The DC sweep was a scratch deck of osc alone with PG swept from 0.9 to 1.5 V and FGS held at -0.23 V.
