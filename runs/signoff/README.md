# Signoff figures

`table.md`, `values.csv` and `verdict.txt` are the output of the whole `signoff run signoff/weirboost.toml` that `.ci/run` made on 2026-12-25 in a fresh clone at commit 94df421 with an empty HOME, copied from its `build/signoff/weirboost/spec/` and its log by `make record`. `cmp_table.md`, `cmp_values.csv` and `cmp_verdict.txt` come from `signoff run signoff/cmp.toml` in the same `.ci/run`, whose verdict is SIGNOFF PASS. `cmp_values.csv` holds every sample's offset after trim on the extracted core as the `cmp` configuration judged it. The whole `.ci/run` took 63 minutes on 8 cores for both configurations, of which the `weirboost` spec check took 47.5 minutes and its planted faults 13.6 minutes. The clone had no locked limits beside it, so both verdicts list the lock comparison as not applicable.

The `cmp` figures are from its extracted layout. The figures of `weirboost` are from the extracted comparator core and the schematics of every other block, except model_agreement, model_vout_low and model_vout_high, which come from the real-number model fitted in the same run, and logic_bench, logic_reset and the three flow rows, which come from the calibration logic in Icarus and after the OpenROAD flow.

The circuit has the split footer, and the pull-up of `osc` stays off through the trim search (M12 in `osc`, failure note on the start footer reopened during the search). The `pg` bench loads PG with `osc`, `ctl` and the logic's bridge, as the whole circuit does. The rows search_current, search_current_035, search_swing and search_swing_035 are new, and pgd_current is met at 0.142 uA. `start_025` still has no value at ff_hot, where VOUT lies between 1.287 and 1.362 V over the last 2 us of the 24 us run, so the table shows the row as not measured, and its tt figure (7.33 us) is in the run's log only.
