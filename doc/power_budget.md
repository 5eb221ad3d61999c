# Input power budget

The input power of weirboost in steady regulation is split here item by item, from the whole-circuit run at tt, 0.3 V input and a 5 uA load. Every figure comes from schematic transistors. `measure/top.py` prints the items as `pb_*` figures after `pin_avg_uw`, so you can repeat the table at any corner or load with the same command.

## How the items are taken

The window runs over whole burst periods, from the start of the first full burst after the loop reaches its trip to the start of the last one. A footer gate (FG) pulse above 0.4 V marks a burst. The threshold lies below the run level at every corner (0.8 to 1.0 V) and above the 0.3 V ringing that follows the end of a burst. Each burst interval starts 20 ns before the pulse, because the gate leaves NEG and charges to VIN before it crosses the threshold, and ends 50 ns after it, when the tank has rung down. A rise less than 10 ns after a pulse ends is ringing and joins that pulse. A pulse shorter than half a burst (62.5 ns) is a runt. The items are:

| Item | Figure | What it holds |
|---|---|---|
| Steady burst | `pb_steady_uw` | input power of the last 40 ns of each whole burst, times the burst length |
| Burst start | `pb_start_uw` | the rest of each whole burst: tank start, gate precharge from VIN and ring-down |
| Runts | `pb_runt_uw` | every pulse shorter than half a burst |
| Stopped tank | `pb_stopped_uw` | everything outside the burst intervals, which is the footer leakage and the doubler's backflow |
| Sum | `pb_sum_uw` | the four items above, to be compared with `pin_avg_uw` |

The energy of the bursts is also shared by the charge it delivers. The pump output is the current of the two PMOS devices of the last doubler stage, and the footer gate charge from VOUT is the current of M51 in `ctl`, which tops the gate up from VH. VH is fed from VOUT through M26, so that charge is paid at the same input energy per coulomb as the load.

| Share | Figure | What it holds |
|---|---|---|
| Footer gate charge | `pb_gate_uw` | burst energy times the M51 charge over the pump charge |
| VOUT-side load | `pb_load_uw` | the remainder: the 5 uA load, 1 MOhm, the divider, comparator, clock, PG and ripple |

## Result at tt

The present circuit, with the drawn comparator core simulated from its extracted netlist, was measured in the whole `signoff run` that `.ci/run` made on 2026-12-23 (commit fc4a265, top run `tt_iload_5u`). The same circuit before the comparator grew (commit 3d4fc7f, schematic comparator) is given beside it, from `signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1`.

| Item | Present circuit | Commit 3d4fc7f |
|---|---|---|
| Steady burst | 141.3 uW | 122.9 uW |
| Burst start | 16.0 uW | 11.8 uW |
| Runts | 0 uW (no runt) | 0 uW (no runt) |
| Stopped tank | -0.05 uW | -0.04 uW |
| Sum | 157.2 uW | 134.7 uW |
| `input_power` (`pin_avg_uw`) | 157.3 uW | 134.7 uW |

| Share of the burst energy | Present circuit | Commit 3d4fc7f |
|---|---|---|
| Footer gate charge | 27.6 uW (7.9 pC a burst) | 23.4 uW (8.3 pC a burst) |
| VOUT-side load | 129.7 uW | 111.3 uW |

The bursts cost 13.4 V of input energy per coulomb of pump output (13.3 V before). The sum agrees with `input_power` within 0.1 %. The 22.6 uW between the two columns follows the comparator's current from VOUT, which rose from about 0.25 uA to about 1.3 uA when the trim moved to the sense amplifier outputs and the regenerative pair and reset switches grew to hold the trimmed offset under 4 mV. In the same whole run, ss_cold at 0.3 V and 5 uA took 120.0 uW, and ff_hot at 0.3 V and 5 uA took 984 uW, because each burst delivers little charge there while costing far more per coulomb. The `input_power` row is judged at tt only.

## Reading the budget

The steady burst is the largest item, and the specification's 100 uW cannot be reached without lowering it. At 13.3 V per coulomb, the VOUT-side load alone (about 8.4 uA) costs 111 uW. The design review puts the floor near 10.3 V per coulomb with the present pair, which would give about 87 uW for the load and 17 uW for the gate.

The footer gate charge is the second item. Its gate holds about 11 pF in inversion, and the part of the swing above VIN (about 0.7 V) must come from VOUT. That is 8.3 pC a burst against the design's 1.5 pC. A run level at VIN would meet it, but it cut the pump current while running to 138 uA and raised the energy per coulomb to 24.5 V at tt (`osc_restart`, scratch configuration), so the run level stays at VH.

The stopped tank and the runts no longer count. Before NEG was held over the gaps, the stopped tank took 14.3 uW of 145.6 uW, and before each burst started on the decision of its own clock edge, the first whole circuit spent 240.7 uW.
