# Signoff figures

`table.md`, `values.csv` and `verdict.txt` are the output of the whole `signoff run signoff/weirboost.toml` that `.ci/run` made on 2026-12-23 in a fresh clone at commit 1c0a005, copied from its `build/signoff/weirboost/spec/` and its log by `make record`. `cmp_table.md` and `cmp_verdict.txt` come from `signoff run signoff/cmp.toml` in the same `.ci/run`, whose verdict is SIGNOFF PASS. The whole `.ci/run` took 36.9 minutes on 8 cores for both configurations.

The `cmp` figures are from its extracted layout, and the figures of `weirboost` are from the extracted comparator core and the schematics of every other block.

Compared with the previous whole run (commit fc4a265), the circuit is unchanged and every worst figure of the table is the same. The trim bench now caps the step of its decision runs at 2 ns, and 20 of the 90 trimmed samples and 6 of the 90 untrimmed ones in `values.csv` moved, because a decision taken within one bisection step of the threshold can fall the other way and give another code.
