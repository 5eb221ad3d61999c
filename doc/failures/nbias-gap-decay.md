# NEG decayed over the gaps of regulation

## What was seen
In the first whole-circuit run at tt, 0.3 V and 5 uA, NEG rose from -0.156 V to -0.033 V over 40 us, by 5 to 40 mV in each 3.5 us gap. The mean input current of the stopped oscillator grew from 34 uA in the first gap to 396 uA in the last, and the run spent 240.7 uW. The oscillator bench fired a burst every 500 ns and reported 2.0 uA, a NEG that regulation never has. With the bench changed to end on a 20 us gap, the first circuit gave 253 uA at tt, with NEG rising from -0.23 V to -0.06 V.

## Cause
Three paths fed NEG while the oscillator was stopped:

| Path | tt | ff_hot |
|---|---|---|
| native clamp M3 of nbias (VSS to NEG, gate on VSS) | about 1 uA at -0.2 V | not measured alone |
| level-shifter input M31 of ctl (lvt, L=0.35u) into RP, held at NEG by M33 | 30 nA | 1.35 uA |
| footer pull-up M51 of ctl (regular, L=0.15u) through M52 | under 10 nA | 0.68 uA |
| RNLB pull-up M45 of ctl (lvt, L=0.35u) through M46 | under 10 nA | 0.38 uA |

The ctl figures are the device currents of an operating point with NEG forced to -0.3 V, CLK low and PG high. Without M3, NEG rose to +0.09 V over the gap at ff_hot. The half-wave pump could not reach deep enough at ff_hot either: its flying node was clamped 0.45 V above VSS by a PMOS and lost an lvt threshold in the transfer diode, which left NEG at -0.21 V after a refresh with a secondary of about 0.5 V.

## Fix
M31 and M45 are L=1u, and M51 is W=480u L=0.2u. The load on NEG at -0.3 V is now 0.3 nA at tt and 27 nA at ff_hot. The pump is a cross-coupled stage driven by both secondaries, so it runs towards twice the secondary amplitude, and four n+ to substrate junctions (32 um2 in all) bound NEG right after a burst. Their own current then sets the rise over a long gap.

| Corner, input | NEG after the last burst | NEG 20 us later | stopped input current |
|---|---|---|---|
| tt, 0.30 V | -0.570 V | -0.484 V | -0.04 uA |
| ss_cold, 0.30 V | -0.601 V | -0.542 V | 0.00 uA |
| ff_hot, 0.30 V | -0.413 V | -0.341 V | -3.7 uA |

A negative stopped current means that current returns into the source. At ff_hot about 4 uA flows back from the charged reservoir through the three doubler stages into VIN, which the footer leakage can no longer hide. At -0.34 V the footer itself passes about 1 uA there (see the footer sweep under runs/).

## Run
`signoff sim signoff/weirboost.toml osc_restart --corner C -j 1`, vdd = 0.30 V. The leakage table came from a scratch operating-point deck of osc, ctl and nbias.
