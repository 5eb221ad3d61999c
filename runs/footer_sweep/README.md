# Stopped oscillator current against the footer gate

The table gives the input current of the stopped oscillator in microamperes, with both drains held at VIN, PG high and the footer gate (FG) forced. It comes from a DC sweep of the `osc` schematic at each corner and input, made by `python3 runs/footer_sweep/sweep.py` after `make all`. The pair and the footer are in series, so the footer sets the current, and at FG = 0 V it passes 0.2 to 3 mA.

| Corner | VIN | FG -0.45 V | FG -0.40 V | FG -0.35 V | FG -0.30 V | FG -0.25 V | FG -0.20 V | FG -0.15 V | FG -0.10 V | FG 0 V |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.25 V | 0.000812 | 0.00444 | 0.0243 | 0.132 | 0.706 | 3.66 | 17.7 | 75.5 | 796 |
| tt | 0.30 V | 0.000899 | 0.00491 | 0.0269 | 0.146 | 0.781 | 4.04 | 19.5 | 83.2 | 861 |
| tt | 0.35 V | 0.000987 | 0.00539 | 0.0295 | 0.16 | 0.857 | 4.44 | 21.4 | 90.8 | 926 |
| ss_cold | 0.25 V | 3.07e-05 | 0.000187 | 0.00121 | 0.0078 | 0.0503 | 0.32 | 1.97 | 11.2 | 212 |
| ss_cold | 0.30 V | 3.42e-05 | 0.000208 | 0.00134 | 0.00866 | 0.0558 | 0.355 | 2.18 | 12.4 | 233 |
| ss_cold | 0.35 V | 3.77e-05 | 0.000229 | 0.00147 | 0.00953 | 0.0614 | 0.391 | 2.4 | 13.6 | 253 |
| ff_hot | 0.25 V | 0.0351 | 0.154 | 0.668 | 2.85 | 11.7 | 44.9 | 155 | 465 | 2.69e+03 |
| ff_hot | 0.30 V | 0.039 | 0.169 | 0.736 | 3.14 | 12.9 | 49.3 | 169 | 505 | 2.86e+03 |
| ff_hot | 0.35 V | 0.0441 | 0.186 | 0.805 | 3.43 | 14.1 | 53.8 | 184 | 546 | 3.03e+03 |

The stopped current stays under 5 uA once FG is below -0.20 V at tt, -0.15 V at ss_cold and -0.30 V at ff_hot. NEG must therefore be held below about -0.33 V at ff_hot over the longest gap of regulation (20 us), which is what `osc_restart` measures at the end of such a gap. The current falls by a decade every 70 mV at tt and every 80 mV at ff_hot, and rises by only about 20 % from 0.25 V to 0.35 V of input.
