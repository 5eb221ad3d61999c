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
None kept. The candidate was to run the clocked blocks from their own supplies, each filtered from VOUT by a `vfil` cell (1.37 kohm of res_high_po and 10 pF of cap_mim_m3_1), one for ctl and one for cmp, with calsw, pgd, vdiv, nbias, the pump and the reservoir left on VOUT. The edge charge is then taken from the local capacitor, and VOUT sees it spread over 14 ns, which no longer rings the secondaries. It quietened the gaps but saved only about 10 % of a top run, and it moved the cold start onto the slow branch of a ctl latch (Cold-start latch of ctl at a low supply), so it was not kept. The figures below describe that trial.

In that trial both filters were needed. Points per clock period in the gaps from 8 to 14 us, counted on scratch copies of the top run at tt, 0.3 V and 5 uA stopped at 14 us:

| Filtered supplies | Points per clock period |
|---|---|
| none (whole run, 6 to 46 us) | 234 |
| cmp only, 25 pF | 207 |
| ctl only, 25 pF | 213 |
| ctl and cmp, 25 pF each | 121 |
| ctl and cmp, 10 pF each | 124 |
| ctl and cmp, 5 pF each | 132 |

The remaining gap count is close to its floor. The bench's 10 ns print step caps the time step at 10 ns, which gives 25 points a period, and the two clock edges each take about 40 points while ctl and cmp switch. The 10 pF filter was chosen because every picofarad of filter is charged from VOUT at cold start. With 25 pF each the rise of VOUT from 0.1 to 0.6 V took 15 % longer, and with 10 pF 6 % longer. The filters hold ctl's supply 4 to 7 mV below VOUT on average and the comparator's about 2 mV. A clock edge dips them by about 4 mV and 9 mV, and a burst start dips ctl's by up to 70 mV while the VH store recharges.

The top run is still slower than the five minutes that the plan allows, because most of its points now fall in the free run of cold start and in the bursts:

| Top run, tt, 0.3 V, 5 uA | Before | 25 pF filters | 10 pF filters |
|---|---|---|---|
| Run time, one core alone | 537 s | 507 s | 486 s |
| Accepted time points | 100,432 | 92,508 | 89,827 |
| Free run to PG | 28.0 k (to 2.67 us) | | 37.3 k (to 3.70 us) |
| Search to DONE | 3.5 k | | 2.6 k |
| Regulation to 46 us | 68.9 k | | 49.9 k |
| Points per gap period | 234 | 120 | 122 |
| Points per burst period | 2,517 | 2,460 | 2,471 |

Each burst period costs about 2,500 points and the ring-down after it about 340, so the ten bursts of regulation cost 28 k points and the free run 10 points per nanosecond. An estimate of the local truncation error from the saved node voltages ranks SP and SN first during the free run, ahead of the flying nodes of the doubler. Loading SP and SN with 200 ohm each to VSS cut the free run from 2,450 to 1,364 points per clock period, and 50 ohm across each bond wire left it at 2,490, so the common-mode ringing of the secondaries, excited by the doubler switching every half cycle, also holds the step inside bursts. A resistive load on the secondaries costs milliwatts and was not kept. Both experiments were one scratch run each over the first 1.5 us.

The cold start is slower with the filters (PG at 3.70 us against 2.67 us, regulation at 6.57 us against 5.59 us). The cause is a latch of ctl that decides the end of the free run (see Cold-start latch of ctl at a low supply), and it accounts for 9 k of the added points.

## Run
Whole runs: `signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1 --out build/signoff/NAME`, schematic, with NAME base_tt before the change and q_tt after it. The 25 pF figures come from the first cut of `vfil` in the same command. Points per period: `python3 -m measure.steps build/signoff/NAME/spec/top/tt_iload_5u_vdd_0.3/top.raw --start 8e-6`, which counts the accepted points of each whole clock period and calls a period a gap when FG stays below 0 V. The filter comparison and the free-run experiments were `ngspice -b` on scratch copies of the run deck under build/gap, which are not part of the project. The first figures of this note (412 s and 262 s) came from the same command on the circuit before and after NEG was held over the gaps, and the table under What was tried from the scratch decks described there.

The other corners at 5 uA, with the filters against the same deck without them (the latter by `ngspice -b` on a copy under build/gap, post script `measure.top`). Times are alone on one core but on a loaded machine, so the point counts compare better.

| Run, 5 uA | Points before | Points after | Time after | t_reg | VOUT after | Stress after | Input power after |
|---|---|---|---|---|---|---|---|
| ss_cold, 0.25 V | 163,598 | 130,734 | 709 s | 11.50 us (11.07) | 1.422 to 1.494 V | 1.792 V | 175.1 uW (176.9) |
| ss_cold, 0.30 V | 117,748 | 77,424 | 421 s | 7.00 us (6.81) | 1.430 to 1.551 V | 1.858 V | 118.6 uW (120.0) |
| ff_hot, 0.35 V | 117,743 | 104,717 | 557 s | 5.08 us (5.11) | 1.418 to 1.555 V | 1.826 V | 503.9 uW (523.0) |
| ff_hot, 0.30 V | 207,177 | 193,865 | 1170 s | 7.55 us (7.31) | 1.418 to 1.496 V | 1.767 V | 926.2 uW (983.7) |
| stall, tt | 107,114 | 103,431 | 618 s | | | 1.911 V (1.855) | |

Figures in parentheses are from the run without the filters. The stall stress rose because the run now catches a burst on the edge where the clock stops high (see Burst held for 400 ns by a clock stalled high). Commands: `signoff sim signoff/weirboost.toml top --corner C --at iload=5u -j 1` and `signoff sim signoff/weirboost.toml stall --corner tt --at iload=5u -j 1`, schematic with the extracted comparator.
