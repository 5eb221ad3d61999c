<!-- copied by make record from build/signoff/cmp/spec/table.md, written by signoff run -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Magnitude of the extracted comparator's input offset after the trim search, at VOUT = vreg and a 0.6 V common mode, over fixed-seed mismatch samples. The search runs at the lowest supply it can see, and the residual is taken at vreg. | at most 4 | 3.477 | mV | tt sample 23 | 0.039 | 3.477 | met |
