# A runt burst followed every burst

## What was seen
In the first whole-circuit run at tt, each burst in regulation was followed at the next clock edge by a short FG pulse of 25 to 35 ns. The tank drew about 20 mA during it, and the return of FG took 40 to 50 mV off NEG.

## Cause
`ctl` gated the burst with BELOW, the output of the set-reset latch. The latch holds the decision of the previous edge until the sense amplifier resolves, so after a "below" decision the burst gate opened on the old level as soon as CLK rose, and closed again only when the new decision reset the latch.

## Fix
The comparator core has a second output, FIRE, taken from the sense amplifier outputs before the latch. FIRE is NOR(OUTP, !OUTN), so it is low during reset and while OUTP and OUTN fall together, and it rises only once OUTP has gone low with OUTN still high. The inverter on OUTN switches early and the NOR switches late on OUTP, so the two never agree during the common fall. A mirrored copy of the same gates on the other side keeps the load on OUTP and OUTN equal. `ctl` now takes FIRE, and `trim_sar` still reads the latched BELOW.

## Run
`signoff sim signoff/weirboost.toml top --corner tt --at iload=5u -j 1 --out build/signoff/fire_tt`, schematic. After the change there are 9 FG pulses after calibration, 138 to 154 ns wide, none shorter than 60 ns. Regulation is reached at 4.90 us, VOUT stays between 1.420 and 1.554 V, the largest terminal-pair voltage is 1.766 V and the input power is 146.1 uW (240.7 uW before).
