<!-- copied by runs/model/run.sh from the run of: signoff sim runs/model/records.toml records --corner ss_cold --out build/records/ss_cold (ran) -->
<!-- written by measure/model_records.py from the real-number model at ss_cold -->
# Model records at ss_cold

Each segment lasts 500 us, and its figures are taken over its last 400 us. Input power is taken at VIN, and the delivered power is VOUT times the load current and 1 Mohm.

| Segment | Input | Load | Mean VOUT | Ripple p-p | Ripple RMS | Input power | Delivered | Efficiency | Bursts |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.25 V | 5 uA | 1.461 V | 44 mV | 10.9 mV | 127.2 uW | 9.44 uW | 7.42 % | 628 per ms |
| 2 | 0.25 V | 1 uA | 1.464 V | 42 mV | 10.9 mV | 65.4 uW | 3.61 uW | 5.51 % | 323 per ms |
| 3 | 0.25 V | 1 uA | 1.463 V | 42 mV | 10.9 mV | 65.4 uW | 3.61 uW | 5.51 % | 323 per ms |
| 4 | 0.25 V | 5 uA | 1.461 V | 44 mV | 10.9 mV | 127.2 uW | 9.44 uW | 7.42 % | 628 per ms |
| 5 | 0.35 V | 5 uA | 1.511 V | 143 mV | 39.3 mV | 91.2 uW | 9.84 uW | 10.78 % | 173 per ms |
| 6 | 0.35 V | 1 uA | 1.513 V | 141 mV | 39.4 mV | 46.3 uW | 3.81 uW | 8.22 % | 88 per ms |
| 7 | 0.25 V | 5 uA | 1.461 V | 44 mV | 10.9 mV | 126.8 uW | 9.44 uW | 7.44 % | 625 per ms |

| Parameter | Value |
|---|---|
| VIN_FIT | 0.237622 |
| PUMP_VOC | 4.10872 |
| PUMP_R_OUT | 12142.4 |
| PUMP_V_FOOT | 0.143826 |
| PUMP_V_KNEE | 0.282763 |
| PUMP_V_SOFT | 0.00681301 |
| V_HANDOVER | 0.852675 |
| T_HANDOVER | 1900 |
| TAU_PULLUP | 354.741 |
| FG_HELD | -0.12313 |
| FG_SLOPE | 0.840133 |
| FG_OFFSET | -0.467747 |
| P_TANK | 0.000862176 |
| E_PUMP | 6.80174 |
| OSC_AMP_PER_V | 0.960781 |
| STEP_NS | 1 |
| R_SOURCE | 2 |
| OSC_T_DELAY | 0 |
| OSC_TAU_ON | 28.1422 |
| OSC_TAU_OFF | 16.3012 |
| I_STOP | 5.46543e-09 |
| Q_GATE | 4.74256e-12 |
| TAU_GATE | 115.521 |
| C_RES | 3.46141e-10 |
| R_LOAD | 1e+06 |
| R_DIV | 1.5237e+07 |
| I_OWN | 1.66205e-06 |
| DIV_RATIO | 0.414195 |
| CMP_OFFSET | 7.8125e-05 |
| CMP_STEP | 0.0014847 |
| CMP_T_DECIDE | 19.3411 |
| PG_TRIP_UP | 1.32847 |
| PG_TRIP_DOWN | 1.12532 |
| PG_T_DELAY | 45.6 |
| T_STALL | 150 |
| E_START | -9.56588e-12 |
| VOC_EXPONENT | 2.53583 |
| P_EXPONENT | 2.34968 |
