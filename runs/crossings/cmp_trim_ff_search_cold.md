<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml cmp_trim --corner ff_search_cold -j 1 --samples 30 --out build/crossings/cmp_trim_ff_search_cold (ran) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Magnitude of the comparator's input offset after the trim search, at VOUT = vreg and a 0.6 V common mode, over fixed-seed mismatch samples; judged on the extracted comparator, trim array and latch once they are drawn. | at most 4 | 3.555 | mV | ff_search_cold sample 12 | 0.039 | 3.555 | met on the schematic |
| Report: the same samples' offset magnitude before trim. | no limit | 3.047 | mV | ff_search_cold sample 1 | 0.078 | 19.453 | measured on the schematic (stretch) |
