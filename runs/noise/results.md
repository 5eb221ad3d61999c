<!-- written by measure/noise.py: python3 -m measure.noise --cmp build/extracted/cmp.spice --kind extracted --table runs/noise/results.md -->
| Corner | VOUT (V) | t_int (ns) | Band (MHz) | Comparator, input-referred, extracted (uV rms) | Divider at FB from 4kT Re(Z), schematic (uV rms) | Divider at FB from .noise (uV rms) | .noise / 4kT Re(Z) at 1 Hz |
|---|---|---|---|---|---|---|---|
| tt | 1.50 | 4.516 | 110.7 | 327.8 | 37.4 | 0.83 | 0.00049 |
| ss_cold | 1.40 | 11.563 | 43.2 | 443.8 | 33.6 | 0.74 | 0.00048 |
| ff_hot | 1.70 | 1.666 | 300.2 | 359.2 | 42.6 | 0.93 | 0.00048 |
