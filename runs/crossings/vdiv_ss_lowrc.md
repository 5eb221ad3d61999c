<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml vdiv --corner ss_lowrc -j 1 --samples 10 --out build/crossings/vdiv_ss_lowrc (ran) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current drawn by the feedback divider at VOUT = 1.70 V; the specification allows at most 200 nA. | at most 200 | 150.94 | nA | ss_lowrc | 150.94 | 150.94 | met on the schematic |
