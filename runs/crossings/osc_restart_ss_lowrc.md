<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml osc_restart --corner ss_lowrc -j 2 --samples 10 --out build/crossings/osc_restart_ss_lowrc (ran) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Time from the enable edge to 90% of the steady primary amplitude, worst of several bursts, oscillator loaded by its transformers, pump and a charged reservoir. | at most 300 | 27.96 | ns | ss_lowrc vdd=0.3 | 27.96 | 27.96 | met on the schematic |
| Input current of the stopped oscillator at the end of a 20 us gap after the last burst, the longest gap of regulation, with the footer gate at NEG. A stopped tank that leaks keeps the pump running towards its open-circuit voltage. Schematic transistors. | at most 5 | 0.072689 | uA | ss_lowrc vdd=0.3 | 0.072689 | 0.072689 | met on the schematic |
| Input energy per net coulomb delivered to VOUT over whole bursts, the start of the tank and the footer gate charge included. 7.9 uA from VOUT at 12 V plus 1.5 uW of load keeps the input power under 100 uW. | at most 12 | 10.898 | V | ss_lowrc vdd=0.3 | 10.898 | 10.898 | met on the schematic |
