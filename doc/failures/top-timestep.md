# Top run slowed by tank ringing after every clock edge (open)

## What was seen
A top run at tt, 0.3 V and 5 uA took 412 s on one core (94,110 accepted time points over 46 us). Before NEG was held over the gaps, the same bench took 262 s for 40 us (69,289 points). The gaps account for most of the difference. They now cost 234 points per 250 ns clock period against 100 before, and about 80 points follow every clock edge, with the step held at 150 to 300 ps for 10 to 20 ns and below 2 ns for 60 ns.

## Cause
Each clock edge draws a current pulse from VOUT into ctl and cmp, which steps VOUT by some tens of microvolts. The step reaches SP and SN through the pump stages and starts a ringing of the secondaries in common mode (both ends move together) at about 700 MHz with about 10 uV amplitude, decaying over 20 to 30 ns. The primary rings differentially at the tank frequency with under 1 uV. Because the truncation error is judged against the ringing current itself (reltol), the step must resolve the ringing until its current falls to abstol, however small the amplitude.

The common mode of the secondaries maps onto DP and DN moving together, which is damped only through the pair and the footer. Before the change, NEG sat near -0.1 V and the native footer still conducted a little in the gaps. With NEG at -0.5 V the footer is hard off, and nothing damps that mode. This is supported, though not proven, by the older circuit in the same scratch deck (VOUT held through 20 ohm, NEG held at -0.3 V, so its footer was off too), which gave 243 points per clock period against 271 for the present circuit and 100 in its own top run.

The comparator's decode nodes (ABOVE, FIREX, OUTNB) also ring point to point under the trapezoidal rule after each edge, but removing the whole FIRE and ABOVE decode changed the count by under 10 %.

## What was tried
The run-time figures come from the scratch decks under build/gap: the netlist of the top run with NEG held at -0.52 V by a source, VOUT held at 1.5 V until 3.5 us and then left on its reservoir, a 0.5 uA load, and points counted per clock period from 4 to 8 us at tt.

| Change | Points per clock period |
|---|---|
| none | 274 |
| VOUT held through 0.01 ohm (no kick on VOUT) | 112 |
| 200 ohm from SP and from SN to VSS | 143 |
| 20 ohm across DP and DN | 233 |
| 4 pF and 50 ohm from CS to VSS | 237 |
| 0.8 pF and 100 ohm from DP and from DN to VSS | 240 |
| 0.3 pF and 100 ohm from SP and from SN to VSS | 258 |
| FIRE and ABOVE decode of cmp removed, VOUT through 20 ohm | 251 (against 271) |

The last snubber was also put into nbias for one top run at tt, 0.3 V and 5 uA (scratch configuration): 225 points per clock period in the gaps and 427 s, so it was not kept. Its stress figures were not read, because the save list did not hold its nodes.

Trapezoidal damping in the bench (`.option xmu`) was rejected because it damps the tank as well. In the top run at tt, 0.3 V and 5 uA, xmu = 0.45 cut the gaps to 182 points per period but left the run time at 413 s, and moved the input power from 134.7 uW to 146.7 uW, the regulation time from 5.64 us to 6.88 us and the burst energy from 13.3 V to 14.4 V per coulomb. With xmu = 0.40 the input power was 161.2 uW.

## Fix
None yet. The ringing is physical but far below any figure, so the useful fixes remove its source rather than the tolerance. Only two changes in the table come close to the old count: a quiet VOUT and a resistive load on the secondaries. A supply for the clocked parts of ctl and cmp that is filtered from VOUT (a kit resistor and a local capacitor), so that the edge currents no longer kick the pump output, is the next candidate. A resistive load on the secondaries costs burst energy and is not wanted.

## Run
`signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1`, schematic, on the present circuit and on the circuit before NEG was held over the gaps. The step counts per clock period come from the time vector of `top.raw`. The table comes from `ngspice -b` on the scratch decks, which are not part of the project.
