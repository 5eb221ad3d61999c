# Clock buffer current between bursts

## What was seen
With CLKD charging only while a burst is requested, `ctl` still took 0.27 to 0.30 uA from VOUT between bursts in `osc_restart` at tt, against 0.25 uA in its budget. Split by group in `ctl_idle`, the clock buffer took 0.29 uA, the CLKD delay 3 nA, the burst gate with the stack capacitors C8 and C9 6 nA, the run gate with C10 and C11 12 nA, and VH 36 nA.

## Cause
The first stage of the buffer (W = 2 um over 1 um) conducts through both devices on each 2 ns edge of CKIN, and the second stage (4 um over 2 um) was sized for more load than CLK carries.

## Fix
The stages are 0.84 um over 0.42 um, then 2 um over 1 um. The buffer takes 0.12 uA with CLK unloaded and `ctl` 0.18 uA in all, and CLK rises in 0.55 ns instead of 0.47 ns into 30 fF.

## Run
`signoff sim signoff/weirboost.toml ctl_idle --corner tt -j 1`, schematic, and before the fix the same split made by a scratch copy of that deck.

## Open at ff_hot
At ff_hot `ctl` still takes 3.7 uA between bursts: 1.56 uA in the buffer, whose first PMOS sees only 0.2 V of off bias while the 1.5 V clock sits high under a 1.70 V VOUT, and 2.1 uA of lvt leakage in the logic and the footer drivers. The budget is stated at tt only, and the lvt devices keep the burst footer driver working from about 0.5 V of VOUT in the free run.
