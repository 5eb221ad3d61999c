# Pump current from 0.25 V at ff_hot

## What was seen
With VOUT held at 1.45 V and a 0.25 V input, the pump delivers 44.4 uA while the oscillator runs at ff_hot, against the floor of 150 uA. The same bench gives 154.5 uA at tt and 151.6 uA at ss_cold.

## Cause
The footers are not the limit. The burst footer has 2.31 ohm with its gate at 1.45 V, so the common source sits about 30 mV above VSS at the 14 mA that the input carries, and the primary still swings to its common source. The secondary swings 0.41 V, and the three doubler stages, whose switches get little overdrive on lvt devices at 70 °C, turn that into little charge at 1.45 V. A wider burst footer would lower the common source by at most about 15 mV and would pass the gate charge budget of 1.5 pC, which the present one nearly reaches at ff_hot with VOUT at 1.70 V (1.47 pC).

## Fix
None in `osc`, `ctl` or `nbias`. The doubler stages must gain more at ff_hot from 0.25 V.

## Run
`signoff sim signoff/weirboost.toml osc_restart --corner ff_hot --at vdd=0.25 --at vreg=1.45 -j 1`, schematic.
