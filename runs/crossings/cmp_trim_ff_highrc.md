<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml cmp_trim --corner ff_highrc -j 2 --samples 10 --out build/crossings/cmp_trim_ff_highrc (ran) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Magnitude of the comparator's input offset after the trim search, at VOUT = vreg and a 0.6 V common mode, over fixed-seed mismatch samples; judged on the extracted comparator, trim array and latch once they are drawn. | at most 4 | 1.758 | mV | ff_highrc sample 2 | 0.039 | 1.758 | met on the schematic |
| Report: the same samples' offset magnitude before trim. | no limit | 3.047 | mV | ff_highrc sample 1 | 1.172 | 11.797 | measured on the schematic (stretch) |
