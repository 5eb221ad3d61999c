<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml cmp_trim --corner ss_search_cold -j 1 --samples 30 --out build/crossings/cmp_trim_ss_search_cold (failed) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Magnitude of the comparator's input offset after the trim search, at VOUT = vreg and a 0.6 V common mode, over fixed-seed mismatch samples; judged on the extracted comparator, trim array and latch once they are drawn. | at most 4 | 4.336 | mV | ss_search_cold sample 4 | 0.039 | 4.336 | missed on the schematic |
| Report: the same samples' offset magnitude before trim. | no limit | 3.828 | mV | ss_search_cold sample 1 | 0.547 | 18.672 | measured on the schematic (stretch) |
