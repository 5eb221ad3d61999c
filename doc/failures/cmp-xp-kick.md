# Clock edge lifted XP and XN above VOUT (open)

## What was seen
After the trim capacitors moved to OUTP and OUTN and the reset switches grew to W = 1, L = 0.5, the whole-circuit run at tt gave a largest terminal-pair voltage of 1.914 V, from XN to VSS across the input device. XP and XN rose 0.37 V above VOUT (1.54 V) at every rising clock edge. The row allows 1.95 V, and VOUT reaches 1.70 V at ff_hot.

## Cause
The reset PMOS on XP and XN couples the rising clock into its drain through its channel and overlap until it turns off. XP and XN lost the 20 to 40 fF of the trim array when it moved to the outputs, so the same charge lifts them far more. OUTP and OUTN, which now carry the array, rise only 0.08 V above VOUT.

## Fix
None yet. Reset switches of W = 0.42, L = 0.5 on XP and XN lowered the lift only to 0.29 V (1.840 V at tt) and left 4.73 mV after trim at ff_hot, so they are back at W = 1, L = 0.5. The part of the lift that does not scale with the switch has not been traced. A small fixed capacitance on XP and XN, or a slower clock edge at the reset switches, are the next things to try, and each must be checked against the trim step. The lift follows the clock swing, which is VOUT, so the margin to the row is smallest at the highest VOUT. With the stacked last pump stage the lift is the worst pair of the whole circuit at 0.35 V: 1.931 V at tt and ss_cold with 1 uA, and 1.978 V at ss_lowrc (slow transistors with low passives), which misses the 1.95 V limit. Low passives leave XN less capacitance, so the same charge lifts it about 50 mV more.

## Run
`signoff sim signoff/weirboost.toml top --corner tt --at iload=5u -j 1 --out build/signoff/vA_top_tt` before the change and `--out build/signoff/vR_top_tt` with the smaller switches, schematic.

The figures at 0.35 V come from the top runs of row `stress_035` in the whole `signoff run signoff/weirboost.toml` of `.ci/run` at commit aed41cf (tt and ss_cold), and from `runs/crossings/run.sh top_ss_lowrc_035` for ss_lowrc, extracted comparator core and schematic elsewhere.
