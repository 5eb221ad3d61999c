# Signoff figures

`table.md`, `values.csv` and `verdict.txt` are the output of the whole `signoff run signoff/weirboost.toml` that `.ci/run` made on 2026-12-23 in a fresh clone at commit aed41cf, copied from its `build/signoff/weirboost/spec/` and its log by `make record`. `cmp_table.md` and `cmp_verdict.txt` come from `signoff run signoff/cmp.toml` in the same `.ci/run`, whose verdict is SIGNOFF PASS. From the next recorded run on, `make record` also copies that run's `build/signoff/cmp/spec/values.csv` to `cmp_values.csv`, which then holds every sample's offset after trim on the extracted core as the `cmp` configuration judged it. The run at aed41cf was recorded before this, so no `cmp_values.csv` is kept from it. The whole `.ci/run` took 50.2 minutes on 8 cores for both configurations.

The `cmp` figures are from its extracted layout, and the figures of `weirboost` are from the extracted comparator core and the schematics of every other block.

Compared with the previous whole run (commit 1c0a005), the last pump stage is the stacked `dbl3`, the stall bench stops the clock at the start of a burst, and the rows `stress_035`, `start_025` and `start_025_ss_cold` are new. The input power at tt moved from 157.3 to 157.5 uW and the burst energy from 16.0 to 16.1 V per coulomb. The trimmed offsets are the same. `start_025` has no value at ff_hot, where VOUT is still at 1.183 V at the end of the 24 us run, so the table shows the row as not measured, and its tt figure (10.35 us) is in the run's log only.

The run took longer than the one before because the five top runs of the new rows start after the trim bench's samples, together with the stall runs, and the run at ff_hot from 0.25 V, which never regulates, lasted about 25 minutes alone at the end.
