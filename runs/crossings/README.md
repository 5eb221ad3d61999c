# Crossing runs

The locked corners pair slow transistors with cold, low input and high passives, and fast transistors with hot, high input and low passives. The tables here run each block's shortest bench where the specification's ranges cross those pairings: slow and cold at 0.35 V, fast and hot at 0.25 V, and the passives opposite to the transistors (corners `ss_lowrc` and `ff_highrc` of `crossings.toml`). `make crossings` runs every case, and `runs/crossings/run.sh NAME ...` runs some. Each table's first line names the command that made it. Every figure is from schematic transistors.

A case with no table has not been run yet. The search at 0 °C with use at 70 °C is not among these cases yet, because the `cmp_trim` bench takes the search and the residual at one temperature.
