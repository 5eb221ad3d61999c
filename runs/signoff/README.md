# Signoff figures

`table.md`, `values.csv` and `verdict.txt` are the output of the whole `signoff run signoff/weirboost.toml` that `.ci/run` made on 2026-12-24 in a fresh clone at commit c03ed44 with an empty HOME, copied from its `build/signoff/weirboost/spec/` and its log by `make record`. `cmp_table.md`, `cmp_values.csv` and `cmp_verdict.txt` come from `signoff run signoff/cmp.toml` in the same `.ci/run`, whose verdict is SIGNOFF PASS. `cmp_values.csv` holds every sample's offset after trim on the extracted core as the `cmp` configuration judged it. The whole `.ci/run` took 55.2 minutes on 8 cores for both configurations, of which the `weirboost` spec check took 43.1 minutes and its planted faults 9.9 minutes.

The `cmp` figures are from its extracted layout. The figures of `weirboost` are from the extracted comparator core and the schematics of every other block, except model_agreement, model_vout_low and model_vout_high, which come from the real-number model fitted in the same run, and logic_bench, logic_reset and the three flow rows, which come from the calibration logic in Icarus and after the OpenROAD flow.

Compared with the previous whole run (commit aed41cf), the circuit is the same. The new rows are model_agreement (2.59, 0.96 and 1.62 % at tt, ss_cold and ff_hot), model_vout_low and model_vout_high, logic_bench and the flow rows, and two planted faults are new (a kept bit of the search inverted, and the divider tap moved two segments up). Every figure of the transistor runs is as before. `start_025` still has no value at ff_hot, where VOUT is at 1.183 V at the end of the 24 us run, so the table shows the row as not measured, and its tt figure (10.35 us) is in the run's log only.

The run took longer than the one before because the model bench runs a 16 us transistor cold start at each corner, and the planted divider fault runs the model bench again at all three corners.
