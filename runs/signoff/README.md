# Signoff figures

`table.md`, `values.csv` and `verdict.txt` are the output of the whole `signoff run signoff/weirboost.toml` that `.ci/run` made on 2026-12-23 in a fresh clone at commit fc4a265, copied from its `build/signoff/weirboost/spec/` and its log. It took 59.5 minutes on 8 cores for both configurations. In that run the `cmp` configuration failed, because it still listed the calibration switch, which has no layout, beside the drawn core. `cmp_table.md` and `cmp_verdict.txt` come from `signoff run signoff/cmp.toml -j 5` after that was mended (the switch became a fixture of the trim bench, commit d2fdd36), and the verdict there is SIGNOFF PASS.

`make record` copies the same files from a local `make check`. The `cmp` figures are from its extracted layout, and the figures of `weirboost` are from the extracted comparator core and the schematics of every other block.
