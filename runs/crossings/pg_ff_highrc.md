<!-- written by runs/crossings/run.sh: signoff sim runs/crossings/crossings.toml pg --corner ff_highrc -j 1 --samples 10 --out build/crossings/pg_ff_highrc (ran) -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT at which the power-good output rises, on a slow VOUT ramp. | at least 1.1, at most 1.4 | 1.1288 | V | ff_highrc | 1.1288 | 1.1288 | met on the schematic |
| Rising trip minus falling trip. | at least 10 | 151.23 | mV | ff_highrc | 151.23 | 151.23 | met on the schematic |
| Start-up: highest power-good output voltage while VOUT rises from 0 to 50 mV below the rising trip. | at most 0.2 | 0.023092 | V | ff_highrc | 0.023092 | 0.023092 | met on the schematic |
| Delay of the power-good output after VOUT crosses the rising trip on a 1.1 V/us ramp, the free run's fastest rise. | at most 100 | 92.8 | ns | ff_highrc | 92.8 | 92.8 | met on the schematic |
