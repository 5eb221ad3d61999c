# Pump output current at ff_hot from 0.25 V below 150 uA (open)

## What was seen
The team's target for the doubler chain is I_on, the pump's output current into VOUT held at 1.45 V during a burst, of at least 150 uA from a 0.25 V input at every corner. The `pump_stages` bench runs the two-footer oscillator (burst footer M11 with FGB at VOUT, start footer with FGS on NEG), both transformers, nbias and the pump with VOUT held, and it gave with the stages as they were (W = 60 um NMOS, W = 120 um PMOS, 1.8 pF flying capacitors):

| Corner | I_on | Secondary peak | Gains at VOUT = 1.45 V | Gains at VOUT = 1.22 V |
|---|---|---|---|---|
| ff_hot | 69.0 uA | 0.437 V | 0.382 / 0.376 / 0.473 V | 0.290 / 0.278 / 0.432 V |
| tt | 190.1 uA | 0.546 V | 0.422 / 0.377 / 0.424 V | 0.339 / 0.295 / 0.359 V |
| ss_cold | 191.0 uA | 0.551 V | 0.468 / 0.395 / 0.357 V | 0.391 / 0.318 / 0.279 V |

At 1.22 V the ff_hot gains are those of the whole circuit that never regulates (0.30, 0.29 and 0.41 V). With the old single-footer oscillator at a 0.6 V run level in the same bench, I_on at ff_hot was 54.7 uA.

After the change below it is 79.2 / 190.9 / 185.3 uA (ff_hot / tt / ss_cold). The row is met at tt and ss_cold and missed at ff_hot by 71 uA.

## Where the charge goes at ff_hot
Per cycle, at VOUT = 1.45 V, the four switches of a stage carry 965 to 1028 fC towards the output with the first sizes, and:

- Switch overdrive. The lvt NMOS at L = 0.15 um has a threshold of 0.52 V at ff_hot (0.57 V at tt, 0.63 V at ss_cold) in this kit, and its gate is the other flying node, whose top is clamped near VO by its own PMOS. Its gate drive is therefore about the stage gain plus the dip of its drain below VI, and it conducts the forward charge at 0.04 V of overdrive (charge-weighted), so the flying node dips about 0.2 V below VI before the NMOS passes its charge. The PMOS has 0.40 V of overdrive. This is the largest loss of stage gain, about 0.14 V a stage.
- Reversion while a switch is still on. 78 / 84 / 109 fC a cycle in stages 1 / 2 / 3, almost all in the PMOS: the lvt PMOS has a |Vth| near 0.13 V at ff_hot, so it stays on while its flying node falls below VO after the crossing, and the secondary at ff_hot has a shoulder at mid-swing that lengthens the crossing.
- Leakage of off switches. 44 / 36 / 76 fC a cycle (7.2 / 5.9 / 12.4 uA), also mostly the PMOS, which at Vsg = 0 still conducts at ff_hot. With the oscillator stopped and the flying nodes at rest, the chain leaks 7.7 uA from VOUT at 1.5 V into VIN at ff_hot (0.35 uA at tt, 0.01 uA at ss_cold, DC operating point of the pump alone); that loss falls in the gaps of regulation, not in I_on.
- Bulk diodes. Under 0.001 fC a cycle with the NMOS bodies on VI and the PMOS wells on VO: every junction at a flying node is forward-biased only in the direction in which its switch conducts anyway.
- The dbl3 middle-node resistors. 0.28 uA in the two together.
- The stage outputs of stages 1 and 2 had no capacitance but the switch junctions and rippled 0.15 V at twice the clock, which raised the PMOS reversion at the ripple peaks.

## Cause of the miss
The secondaries at ff_hot from 0.25 V cannot deliver the power. Loading both with resistors, or resistors in series with 6 pF or 12 pF, in place of the pump (nbias kept) gives at most about 240 uW into the loads, at about 0.3 V peak, against 513 uW at tt. I_on = 150 uA at 1.45 V is 218 uW, of which 33 uW come from VIN through the chain, so the secondaries would have to give 185 uW / eta, with eta the pump's conversion efficiency. The pump reaches eta = 0.64 to 0.67 in every variant that raised I_on (0.60 at tt), which needs 275 uW or more, and near the 240 uW point the secondary has fallen to about 0.3 V peak, where three stages of this kind can no longer reach 1.45 V with load. The oscillator at ff_hot draws 15 mA from 0.22 V (3.3 mW) and passes under a tenth of it to the secondaries, because its native pair conducts through most of each cycle there (see No start-up at ff_hot from 0.25 V).

The stages were taken to the point where the figures stop moving (attempts record, heading Pump output current at ff_hot from 0.25 V): about 95 uA, with 2.7 pF flying capacitors and holds on the stage outputs. Those two gave stress back at 0.35 V (below), so only the PMOS width was kept. A further gain needs either a pump with a much higher efficiency, which the 0.04 V overdrive of the NMOS forbids without a gate drive above the stage's own swing, or more power from the tank at ff_hot, which is the oscillator's. Gate drives taken from the next stage's flying nodes widened the on window of the NMOS and reverted up to 1950 fC a cycle, and forward body bias of the NMOS from VO reached 99 uA only at the cost of a well forward-biased by the stage gain, which doubled the stopped leak at ff_hot.

## Fix so far
In `dbl` and `dbl3` the PMOS is W = 80 um (from 120 um), which cuts its reversion and its leakage at ff_hot and the gate load on the other flying node. The reason for each size is beside the device. With it:

| Corner | I_on | Secondary peak | Gains at 1.45 V | Gains at 1.22 V | Reverse on / off, fC a cycle |
|---|---|---|---|---|---|
| ff_hot | 79.2 uA | 0.420 V | 0.399 / 0.387 / 0.445 V | 0.309 / 0.292 / 0.398 V | 55 / 58 / 21 and 41 / 27 / 44 |
| tt | 190.9 uA | 0.536 V | 0.454 / 0.391 / 0.379 V | 0.372 / 0.308 / 0.313 V | 25 / 22 / 0 and 35 / 6 / 1 |
| ss_cold | 185.3 uA | 0.545 V | 0.489 / 0.400 / 0.330 V | 0.414 / 0.320 / 0.254 V | 0 and 18 / 3 / 0 |

At 1.22 V, where the whole circuit stalled, the pump gives 76.0 uA at ff_hot against 67.2 uA. The stopped leak from VOUT at ff_hot falls from 7.7 uA to 6.4 uA. No area is added.

Two further changes raised I_on at ff_hot but gave stress back at 0.35 V, and were withdrawn:

- Flying capacitors of 2.7 pF with 1.8 pF holds on the outputs of stages 1 and 2: 94.5 / 210.2 / 206.5 uA. At 0.35 V the pump then delivers 548 uA at tt against 509 uA before, VOUT peaked 14 mV higher in regulation (1.6386 V against 1.6243 V), and the comparator's XN, kicked 0.32 V above VOUT at the clock edge, reached 1.9475 V at tt and 1.937 V at ss_cold against 1.931 V; under a stalled clock at tt M33 of `ctl` rose from 2.007 V to 2.024 V.
- The holds alone, on 1.8 pF: 85.2 / 195.3 / 187.7 uA, and the top runs at 0.35 V fell to 1.926 V at tt and 1.923 V at ss_cold, but a better-charged stage holds its input plus the whole secondary amplitude on its flying capacitor, and the stage-2 capacitor reached 1.83 V at tt and 1.91 V at ss_cold under a stalled clock at 0.35 V, against 1.70 V and 1.78 V before.

Any change that makes the stages charge better raises the stage-2 flying capacitor at 0.35 V, and any that raises the pump's current at 0.35 V raises VOUT's peak and the comparator's XN. A larger gain at ff_hot from 0.25 V therefore needs a bound on the secondary amplitude at 0.35 V, or a stacked stage-2 capacitor as in `dbl3`, together with a stronger tank at ff_hot.

With the kept PMOS width, no worst pair at 0.35 V rises, and the pump's own pairs stay under the design's 1.80 V. The top runs with 1 uA reach 1.927 V at tt and 1.922 V at ss_cold, XN of the comparator against VSS, against 1.931 V at both before, with VOUT at most 1.6205 V at tt against 1.6243 V; the pump's worst pair is a stage-2 flying capacitor at 1.598 V and 1.589 V against 1.555 V and 1.596 V, 43 mV more at tt. Under a stalled clock at 0.35 V with 5 uA the worst pair stays M33 of `ctl` (RPN against NEG), 2.002 V at tt and 2.146 V at ss_cold against 2.007 V and 2.169 V, which misses 1.95 V as before (see Burst held for 400 ns by a clock stalled high); the stage-2 flying capacitor holds 1.708 V and 1.738 V there against 1.703 V and 1.782 V. The design's 1.80 V is still missed by the comparator and by `ctl`, not by the pump. The burst energy at tt and 0.3 V is 16.34 V per coulomb against 16.14 V in the recorded run.

## Run
`signoff sim signoff/weirboost.toml pump_stages --corner C --at vdd=0.25 -j 1 --out build/signoff/m3_C` (`m1_C` with 2.7 pF and the holds, `m2_C` with the holds alone) with the two-footer `osc.sch` of the footer work copied into the work tree (not committed), schematic; before the change `--out build/signoff/ps1` (ff_hot) and `ps1_C`. The variants of the attempts record and the old-oscillator comparison were scratch copies of that run folder with only the 1.45 V copy kept and the `dbl`, `dbl3` and `pump` cells replaced, run by ngspice outside signoff with signoff's header and start-up file. The power sweep replaced the pump by resistors (and resistors with a series capacitor) from SP and SN to VSS in the same folder, and the stopped leak is a DC operating point of the pump alone with SP and SN at VSS, VIN at 0.25 V and VOUT at 1.5 V. The stress runs are `signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1 --out build/signoff/m3_top_C35` and `signoff sim signoff/weirboost.toml stall --corner C --at vdd=0.35 --at iload=5u -j 1 --out build/signoff/m3_stall_C35` (C = tt, ss_cold; `m1_` and `m2_` for the withdrawn variants), one run at a time, in a copy of the branch with its own single-footer `osc.sch`, ranked by `python3 -m measure.stress_rank`, and `signoff sim signoff/weirboost.toml osc_restart --corner tt --at vdd=0.3 -j 1 --out build/signoff/m3_restart_tt` in the same copy. The figures before come from the same commands on a copy at commit 4d4cce3 (`b_top_tt35`, `b_stall_tt35`, `b_stall_ss35`) and, for the top run at ss_cold and the burst energy, from the recorded whole run at c03ed44. All are schematic, with the extracted comparator core where the bench holds it.
