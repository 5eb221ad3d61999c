<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml osc_restart --corner ff_hot -j 2 --samples 10 --out build/crossings/osc_restart_ff_hot_025 --at vdd=0.25 (failed) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time from the enable edge to 90% of the steady primary amplitude, worst of several bursts, oscillator loaded by its transformers, pump and a charged reservoir. | at most 300 |  | ns |  |  |  | not measured |
| Input current of the stopped oscillator at the end of a 20 us gap after the last burst, the longest gap of regulation, with the footer gate at NEG. A stopped tank that leaks keeps the pump running towards its open-circuit voltage. Schematic transistors. | at most 5 |  | uA |  |  |  | not measured |
| Input energy per net coulomb delivered to VOUT over whole bursts, the start of the tank and the footer gate charge included. 7.9 uA from VOUT at 12 V plus 1.5 uW of load keeps the input power under 100 uW. | at most 12 |  | V |  |  |  | not measured |
