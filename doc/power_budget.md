# Input power budget

The input power of weirboost in steady regulation is split here item by item, from the whole-circuit run at tt, 0.3 V input and a 5 uA load. Every figure comes from schematic transistors. `measure/top.py` prints the items as `pb_*` figures after `pin_avg_uw`, so you can repeat the table at any corner or load with the same command.

## How the items are taken

The window runs over whole burst periods, from the start of the first full burst after the loop reaches its trip to the start of the last one. A pulse of the burst footer gate (FGB) above 0.4 V marks a burst. The threshold lies well below VOUT, the level of FGB in a burst, and above the ringing that follows the end of a burst. Each burst interval starts 20 ns before the pulse and ends 50 ns after it, when the tank has rung down. A rise less than 10 ns after a pulse ends is ringing and joins that pulse. A pulse shorter than half a burst (62.5 ns) is a runt. The items are:

| Item | Figure | What it holds |
|---|---|---|
| Steady burst | `pb_steady_uw` | input power of the last 40 ns of each whole burst, times the burst length |
| Burst start | `pb_start_uw` | the rest of each whole burst: tank start, gate precharge from VIN and ring-down |
| Runts | `pb_runt_uw` | every pulse shorter than half a burst |
| Stopped tank | `pb_stopped_uw` | everything outside the burst intervals, which is the footer leakage and the doubler's backflow |
| Sum | `pb_sum_uw` | the four items above, to be compared with `pin_avg_uw` |

The energy of the bursts is also shared by the charge it delivers. The pump output is the current of the two PMOS devices of the last doubler stage, and the footer gate charge from VOUT is the drain current of M70 in `ctl`, the output PMOS of the FGB driver, which runs from VOUT. That charge is paid at the same input energy per coulomb as the load.

| Share | Figure | What it holds |
|---|---|---|
| Footer gate charge | `pb_gate_uw` | burst energy times the M70 charge over the pump charge |
| VOUT-side load | `pb_load_uw` | the remainder: the 5 uA load, 1 MOhm, the divider, comparator, clock, PG and ripple |

## Result at tt

The present circuit has the split footer: the native start footer held at NEG after the free run, and an lvt burst footer whose gate `ctl` drives from VOUT. It was measured with `signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1` (drawn comparator core from its extracted netlist, other blocks schematic). The circuit before it, with one native footer cycled from NEG to VH at every burst, is given beside it from the whole `signoff run` that `.ci/run` made at commit c03ed44, and the same command on that commit gives the same figures.

| Item | Split footer | Commit c03ed44 |
|---|---|---|
| Steady burst | 117.7 uW | 143.3 uW |
| Burst start | 6.4 uW | 13.9 uW |
| Runts | 0 uW (no runt) | 0 uW (no runt) |
| Stopped tank | -0.05 uW | -0.05 uW |
| Sum | 124.1 uW | 157.1 uW |
| `input_power` (`pin_avg_uw`) | 123.7 uW | 157.5 uW |

| Share of the burst energy | Split footer | Commit c03ed44 |
|---|---|---|
| Footer gate charge | 4.3 uW (1.25 pC a burst) | 27.4 uW (7.9 pC a burst) |
| VOUT-side load | 119.9 uW | 129.8 uW |

The bursts cost 13.1 V of input energy per coulomb of pump output (13.4 V before). The sum agrees with `input_power` within 0.4 %. The VOUT-side load fell by 9.9 uW because `ctl` no longer recharges its CLKD capacitor at every clock and its clock buffer is smaller, so it takes 0.16 uA from VOUT between bursts in `osc_restart` at tt against 0.68 to 0.75 uA before. The `input_power` row is judged at tt only.

## Reading the budget

The steady burst is the largest item, and the specification's 100 uW cannot be reached without lowering it. At 13.1 V per coulomb, the VOUT-side load alone (about 9.1 uA) costs 120 uW. The design review puts the floor near 10.3 V per coulomb with the present pair, which would give about 94 uW for the load and 3 uW for the gate.

The footer gate charge is now a small item. The burst footer has about 1 pF of gate, and it takes 1.19 to 1.48 pC a burst from VOUT over the corners at 0.30 V (`signoff sim signoff/weirboost.toml osc_restart --corner C -j 1`), against the design's 1.5 pC.

The stopped tank and the runts no longer count. Before NEG was held over the gaps, the stopped tank took 14.3 uW of 145.6 uW, and before each burst started on the decision of its own clock edge, the first whole circuit spent 240.7 uW.
