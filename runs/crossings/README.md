# Crossing runs

The locked corners pair slow transistors with cold, low input and high passives, and fast transistors with hot, high input and low passives. The tables here run each block's shortest bench where the specification's ranges cross those pairings: slow and cold at 0.35 V, fast and hot at 0.25 V, and the passives opposite to the transistors (corners `ss_lowrc` and `ff_highrc` of `crossings.toml`). `make crossings` runs every case, and `runs/crossings/run.sh NAME ...` runs some. Each table's first line names the command that made it. Every figure is from schematic transistors, except that the comparator core is its extracted layout wherever a bench holds it (`cmp_trim` and `top`), because signoff/weirboost.toml gives cmp its layout.

A case with no table has not been run yet. A first line that ends in (failed) means that `signoff sim` exited non-zero, which it does when a row is missed as well as when a run breaks, so read the table below it.

The trim is searched once, possibly cold, and then used hot. Corners `ss_search_cold` and `ff_search_cold` take ss or ff silicon with the supply, passives and vreg of ss_cold or ff_hot, a temperature of 70 °C and the parameter `search_temp = 0`. The `cmp_trim` bench reads that parameter (or its own option `--search-temp`, with `--use-temp` for the residual) and runs the search, its untrimmed offset and its full range at 0 °C, and the untrimmed and trimmed offsets at vreg, the full range at vreg and the supply current at 70 °C. Without them both phases run at the corner's own temperature, as in the sign-off rows. These two cases run 30 mismatch samples, where the others run 10. Note that supply_shift_mv then holds the shift from the search at 0 °C to the use at 70 °C, and is not the supply shift alone.

Both cases were run by `runs/crossings/run.sh cmp_trim_ss_search_cold cmp_trim_ff_search_cold` with one job, on the extracted comparator core and the schematic of calsw.

| Case | offset_trimmed, 30 samples (at most 4 mV) | Untrimmed offset at 70 °C | Status |
|---|---|---|---|
| cmp_trim_ss_search_cold | 0.04 to 4.34 mV | 0.55 to 18.67 mV | missed by one sample (code +8) |
| cmp_trim_ff_search_cold | 0.04 to 3.56 mV | 0.08 to 19.45 mV | met |

The two `cmp_trim` cases with the passives opposite to the transistors were run by `JOBS=2 runs/crossings/run.sh cmp_trim_ss_lowrc cmp_trim_ff_highrc` at commit 9137f0a, 10 mismatch samples each, on the extracted comparator core and the schematic of calsw.

| Case | offset_trimmed, 10 samples (at most 4 mV) | Untrimmed offset | Status |
|---|---|---|---|
| cmp_trim_ss_lowrc | 0.04 to 1.99 mV | 2.11 to 13.36 mV | met |
| cmp_trim_ff_highrc | 0.04 to 1.76 mV | 1.17 to 11.80 mV | met |

The `osc_start` and `osc_restart` cases were run by `JOBS=2 runs/crossings/run.sh` with the eight names of their tables, on the circuit of commit a3fc5ce, whose blocks these benches hold are unchanged since. Each ran 10 mismatch samples.

| Case | Figures | Status |
|---|---|---|
| osc_start, ss_cold at 0.35 V | amplitude 0.270 V | met |
| osc_start, ff_hot at 0.25 V | amplitude 0.163 V | met |
| osc_start, ss_lowrc | amplitude 0.196 V (165 MHz) | met |
| osc_start, ff_highrc | amplitude 0.149 V | met |
| osc_restart, ss_cold at 0.35 V | t90 27.5 ns, stopped current 0.03 uA, 11.3 V per coulomb | met |
| osc_restart, ff_hot at 0.25 V | no net charge reaches VOUT held at 1.70 V, so no figure | missed |
| osc_restart, ss_lowrc | t90 28.0 ns, stopped current 0.07 uA, 10.9 V per coulomb | met |
| osc_restart, ff_highrc | t90 37.7 ns, stopped current 3.37 uA | met |

The stretch row at 0.2 V is stated at typical silicon only, so its absence at ss_lowrc and ff_highrc (where the bench also tries 0.2 V and the envelope never settles) is not a miss. The same holds for the burst energy, a row at tt only, which these tables print at every crossing (231 V per coulomb at ff_highrc, where the pump barely exceeds the held 1.70 V). The case at ff_hot and 0.25 V is the start-up case that signoff/pending lists: from 0.25 V, fast and hot silicon cannot push charge into 1.70 V.

The top run at ss_lowrc with a 0.35 V input and a 1 uA load was run by `runs/crossings/run.sh top_ss_lowrc_035` at commit 573e9b4, with the stacked last stage, without mismatch. It regulates at 4.50 us with VOUT between 1.428 and 1.656 V, but the largest pair is 1.978 V, on XN of the drawn comparator against VSS, which misses the 1.95 V limit. At ss_cold the same case gives 1.931 V on the same node (`stress_035`), so the low passives raise the kick of XN above VOUT by about 50 mV.
