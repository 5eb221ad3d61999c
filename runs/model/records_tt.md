<!-- copied by runs/model/run.sh from the run of: signoff sim runs/model/records.toml records --corner tt --out build/records/tt (ran) -->
<!-- written by measure/model_records.py from the real-number model at tt -->
# Model records at tt

Each segment lasts 500 us, and its figures are taken over its last 400 us. Input power is taken at VIN, and the delivered power is VOUT times the load current and 1 Mohm.

| Segment | Input | Load | Mean VOUT | Ripple p-p | Ripple RMS | Input power | Delivered | Efficiency | Bursts |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.30 V | 5 uA | 1.496 V | 106 mV | 28.5 mV | 126.0 uW | 9.71 uW | 7.71 % | 280 per ms |
| 2 | 0.30 V | 1 uA | 1.498 V | 106 mV | 28.8 mV | 68.6 uW | 3.74 uW | 5.46 % | 153 per ms |
| 3 | 0.25 V | 1 uA | 1.472 V | 52 mV | 13.7 mV | 93.2 uW | 3.64 uW | 3.91 % | 320 per ms |
| 4 | 0.25 V | 5 uA | 1.470 V | 53 mV | 13.6 mV | 171.1 uW | 9.51 uW | 5.56 % | 588 per ms |
| 5 | 0.35 V | 5 uA | 1.529 V | 172 mV | 47.6 mV | 109.2 uW | 9.98 uW | 9.14 % | 170 per ms |
| 6 | 0.35 V | 1 uA | 1.531 V | 172 mV | 48.0 mV | 59.4 uW | 3.88 uW | 6.52 % | 93 per ms |
| 7 | 0.30 V | 5 uA | 1.496 V | 106 mV | 28.5 mV | 126.0 uW | 9.72 uW | 7.71 % | 280 per ms |

| Parameter | Value |
|---|---|
| VIN_FIT | 0.277082 |
| PUMP_VOC | 6.37703 |
| PUMP_R_OUT | 13959.1 |
| PUMP_V_FOOT | 0.102948 |
| PUMP_V_KNEE | 0.221377 |
| PUMP_V_SOFT | 0.00737847 |
| V_HANDOVER | 0.64645 |
| T_HANDOVER | 1000 |
| TAU_PULLUP | 29.1721 |
| FG_HELD | 0.144115 |
| FG_SLOPE | 0.859381 |
| FG_OFFSET | -0.490294 |
| P_TANK | 0.00131784 |
| E_PUMP | 7.92242 |
| OSC_AMP_PER_V | 0.934247 |
| STEP_NS | 1 |
| R_SOURCE | 2 |
| OSC_T_DELAY | 0 |
| OSC_TAU_ON | 12.4293 |
| OSC_TAU_OFF | 12.2452 |
| I_STOP | 3.50129e-08 |
| Q_GATE | 6.32499e-12 |
| TAU_GATE | 100.607 |
| C_RES | 3.10901e-10 |
| R_LOAD | 1e+06 |
| R_DIV | 1.32497e+07 |
| I_OWN | 2.18021e-06 |
| DIV_RATIO | 0.414007 |
| CMP_OFFSET | -7.8125e-05 |
| CMP_STEP | 0.00163053 |
| CMP_T_DECIDE | 9.565 |
| PG_TRIP_UP | 1.26419 |
| PG_TRIP_DOWN | 1.07827 |
| PG_T_DELAY | 56.5 |
| T_STALL | 150 |
| E_START | -5.55093e-11 |
| VOC_EXPONENT | 2.34738 |
| P_EXPONENT | 1.12075 |
