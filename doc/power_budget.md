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

The present circuit has the split footer: the native start footer held at NEG after the free run, and an lvt burst footer whose gate `ctl` drives from VOUT. Its figures come from the top run at tt, 0.3 V and 5 uA of the whole `signoff run` that `.ci/run` made at commit 94df421 and that `runs/signoff/` keeps (drawn comparator core from its extracted netlist, every other block schematic). The circuit with one native footer, cycled from NEG to VH at every burst, is given beside it from the whole `signoff run` at commit c03ed44.

| Item | Present circuit | Commit c03ed44 |
|---|---|---|
| Steady burst | 116.9 uW | 143.3 uW |
| Burst start | 5.8 uW | 13.9 uW |
| Runts | 0 uW (no runt) | 0 uW (no runt) |
| Stopped tank | -0.02 uW | -0.05 uW |
| Sum | 122.6 uW | 157.1 uW |
| `input_power` (`pin_avg_uw`) | 122.5 uW | 157.5 uW |

| Share of the burst energy | Present circuit | Commit c03ed44 |
|---|---|---|
| Footer gate charge | 4.3 uW (1.26 pC a burst) | 27.4 uW (7.9 pC a burst) |
| VOUT-side load | 118.4 uW | 129.8 uW |

The bursts cost 13.6 V of input energy per coulomb of pump output (13.4 V with one native footer). The sum agrees with `input_power` within 0.1 %. The `input_power` row is judged at tt only.

## VOUT current by block

Each block's VOUT pin is fed through its own zero-volt probe in `weirboost`, and `measure/top.py` prints the mean current of each (`iv_*_ua`) over the same whole burst periods, with its share of the burst energy (`pb_*_uw`, the current times the energy per coulomb). The ctl figure holds the burst footer's gate charge, and `ctl_own` is ctl without it. VH is the diode-fed rail of the FGS shifter inside ctl. The calsw figure holds the inverter that reads CAL, and the inverters that read the trim code sit inside cmp. The calibration logic itself runs in Icarus through d_cosim and draws no supply current from VOUT, so its own current is in none of these figures, nor in the input power. The table gives the three corners at 0.3 V and 5 uA from the top runs of the same whole run.

| Block | Budget at tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| cmp | 0.5 uA | 1.132 uA | 1.072 uA | 1.549 uA |
| ctl without the footer gate | 0.25 uA | 0.417 uA | 0.381 uA | 2.606 uA |
| footer gate charge (inside ctl) | 1.5 pC a burst | 0.316 uA (1.26 pC) | 0.319 uA (1.16 pC) | 1.020 uA (1.36 pC) |
| of ctl, the VH rail | | 0.027 uA | 0.037 uA | 0.322 uA |
| pgd | 0.15 uA | 0.142 uA | 0.124 uA | 0.166 uA |
| calsw and the CAL inverter | 0.1 uA | 0.00002 uA | 0.00001 uA | 0.0012 uA |
| nbias | | 0 uA | 0 uA | 0 uA |
| IP in all (every block but the divider) | 1.0 uA | 2.007 uA | 1.895 uA | 5.342 uA |
| vdiv | 0.17 uA | 0.112 uA | 0.097 uA | 0.130 uA |
| input power | 100 uW | 122.5 uW | 107.6 uW | 467.5 uW |

The comparator is the largest internal item at every corner, and its current is not yet cut. The power-good detector's probe holds the detector and what PG feeds into `osc` and `ctl`. PG feeds only nanoamperes into the PGH network of `osc`, because the natives that empty PGH sit below their source while PG is high, so the probe reads 0.142 uA at tt and 0.166 uA at ff_hot. At ff_hot `ctl` leaks 2.6 uA through its lvt logic and footer drivers and through the clock buffer's first PMOS, whose gate sees a 1.5 V clock under a 1.7 V VOUT. The rows `ip_current`, `cmp_current`, `ctl_loop_current`, `pgd_current` and `logic_current` hold the budget at tt, and the missed ones stand in `signoff/pending`.

## Reading the budget

The steady burst is the largest item, and the specification's 100 uW cannot be reached without lowering it. At 13.6 V per coulomb, the VOUT-side load alone (about 8.7 uA) costs 118 uW. With the internal current at its 1.0 uA budget the load would be about 7.7 uA, still 105 uW at 13.6 V, so the burst energy must also fall towards 12 V per coulomb. The design review puts the floor near 10.3 V per coulomb with the present pair.

The footer gate charge is now a small item. The burst footer has about 1 pF of gate, and it takes 1.19 to 1.46 pC a burst from VOUT over the corners at 0.30 V (`osc_restart` of the same whole run), against the design's 1.5 pC.

The stopped tank and the runts no longer count. Before NEG was held over the gaps, the stopped tank took 14.3 uW of 145.6 uW, and before each burst started on the decision of its own clock edge, the first whole circuit spent 240.7 uW.
