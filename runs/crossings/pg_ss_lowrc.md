<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml pg --corner ss_lowrc -j 1 --samples 10 --out build/crossings/pg_ss_lowrc (ran) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT at which the power-good output rises, on a slow VOUT ramp. | at least 1.1, at most 1.4 | 1.3788 | V | ss_lowrc | 1.3788 | 1.3788 | met on the schematic |
| Rising trip minus falling trip. | at least 10 | 206.72 | mV | ss_lowrc | 206.72 | 206.72 | met on the schematic |
| Start-up: highest power-good output voltage while VOUT rises from 0 to 50 mV below the rising trip. | at most 0.2 | 0.057949 | V | ss_lowrc | 0.057949 | 0.057949 | met on the schematic |
| Delay of the power-good output after VOUT crosses the rising trip on a 1.1 V/us ramp, the free run's fastest rise. | at most 100 | 31.1 | ns | ss_lowrc | 31.1 | 31.1 | met on the schematic |
