<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml cmp_trim --corner ss_lowrc -j 2 --samples 10 --out build/crossings/cmp_trim_ss_lowrc (ran) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Magnitude of the comparator's input offset after the trim search, at VOUT = vreg and a 0.6 V common mode, over fixed-seed mismatch samples; judged on the extracted comparator, trim array and latch once they are drawn. | at most 4 | 1.992 | mV | ss_lowrc sample 3 | 0.039 | 1.992 | met on the schematic |
| Report: the same samples' offset magnitude before trim. | no limit | 4.297 | mV | ss_lowrc sample 1 | 2.109 | 13.359 | measured on the schematic (stretch) |
