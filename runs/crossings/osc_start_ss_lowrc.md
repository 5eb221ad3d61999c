<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml osc_start --corner ss_lowrc -j 2 --samples 10 --out build/crossings/osc_start_ss_lowrc (failed) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| The oscillator, loaded by its transformers and pump, reaches steady amplitude from an open-circuit input of 0.25 V behind 2 ohm: the single-ended primary amplitude, printed only once the envelope has held within 2% for 50 cycles. Schematic transistors. | at least 0.05 | 0.19616 | V | ss_lowrc vdd=0.25 | 0.19616 | 0.19616 | met on the schematic |
| Oscillation from 0.2 V at typical. | at least 0.05 |  | V |  |  |  | not measured (stretch) |
