<!-- copied by runs/model/run.sh from the run of: signoff sim runs/model/records.toml records --corner ff_hot --out build/records/ff_hot (ran) -->
<!-- written by measure/model_records.py from the real-number model at ff_hot -->
# Model records at ff_hot

Each segment lasts 500 us, and its figures are taken over its last 400 us. Input power is taken at VIN, and the delivered power is VOUT times the load current and 1 Mohm.

| Segment | Input | Load | Mean VOUT | Ripple p-p | Ripple RMS | Input power | Delivered | Efficiency | Bursts |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.35 V | 5 uA | 1.481 V | 97 mV | 23.3 mV | 505.0 uW | 9.60 uW | 1.90 % | 673 per ms |
| 2 | 0.35 V | 1 uA | 1.484 V | 95 mV | 23.2 mV | 370.2 uW | 3.69 uW | 1.00 % | 493 per ms |
| 3 | 0.25 V | 1 uA | 1.114 V | 190 mV | 52.8 mV | 976.0 uW | 2.36 uW | 0.24 % | 890 per ms |
| 4 | 0.25 V | 5 uA | 1.110 V | 178 mV | 49.8 mV | 941.9 uW | 6.78 uW | 0.72 % | 500 per ms |
| 5 | 0.35 V | 5 uA | 1.481 V | 97 mV | 23.3 mV | 505.0 uW | 9.60 uW | 1.90 % | 673 per ms |
| 6 | 0.35 V | 1 uA | 1.484 V | 95 mV | 23.2 mV | 370.3 uW | 3.69 uW | 1.00 % | 493 per ms |
| 7 | 0.35 V | 5 uA | 1.481 V | 97 mV | 23.3 mV | 505.0 uW | 9.60 uW | 1.90 % | 673 per ms |

| Parameter | Value |
|---|---|
| VIN_FIT | 0.313779 |
| PUMP_VOC | 5.95022 |
| PUMP_R_OUT | 12868.7 |
| PUMP_V_FOOT | 0.0651287 |
| PUMP_V_KNEE | 0.307577 |
| PUMP_V_SOFT | 0.0359404 |
| V_HANDOVER | 0.745508 |
| T_HANDOVER | 149.983 |
| TAU_PULLUP | 15.6963 |
| FG_HELD | 0.271725 |
| FG_SLOPE | 0.850229 |
| FG_OFFSET | -0.454302 |
| P_TANK | 0.0027458 |
| E_PUMP | 12.4478 |
| OSC_AMP_PER_V | 0.844947 |
| STEP_NS | 1 |
| R_SOURCE | 2 |
| OSC_T_DELAY | 0 |
| OSC_TAU_ON | 12.768 |
| OSC_TAU_OFF | 7.19083 |
| I_STOP | 3.92053e-06 |
| Q_GATE | 1.32571e-11 |
| TAU_GATE | 93.8878 |
| C_RES | 2.77294e-10 |
| R_LOAD | 1e+06 |
| R_DIV | 1.12622e+07 |
| I_OWN | 8.44575e-06 |
| DIV_RATIO | 0.413915 |
| CMP_OFFSET | -0.000390625 |
| CMP_STEP | 0.00181478 |
| CMP_T_DECIDE | 6.0886 |
| PG_TRIP_UP | 1.17745 |
| PG_TRIP_DOWN | 1.01928 |
| PG_T_DELAY | 75.4 |
| T_STALL | 150 |
| E_START | -9.69767e-11 |
| VOC_EXPONENT | 2.86869 |
| P_EXPONENT | 0.717922 |
