<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml vdiv --corner ff_highrc -j 1 --samples 10 --out build/crossings/vdiv_ff_highrc (ran) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Current drawn by the feedback divider at VOUT = 1.70 V; the specification allows at most 200 nA. | at most 200 | 111.57 | nA | ff_highrc | 111.57 | 111.57 | met on the schematic |
