# Regulation lost at ss_cold from 0.25 V with the amplitude bound

## What was seen
With the amplitude bound and M73 gated by LIM, the whole circuit at ss_cold with a 0.25 V input and a 5 uA load reached PG at about 14 us instead of 11 us, and then lost regulation. NEG decayed from -0.65 V at 14 us to -0.16 V at 40 us, the footer gate reached only 0.33 V in each burst, and VOUT ended at 1.372 V, below the 1.40 V band. The detector never tripped in this run.

## Cause
M73 lifts FGS, the source of M51, and its gate LIM rests at VSS, so its drive was VH alone, about 0.75 V at ss_cold. The footer gate then took about 60 ns of the 125 ns burst to reach VH. The weaker bursts refreshed NEG less than each burst end took from it, and a shallower NEG weakens M51 and the footer driver in turn, so the decay fed itself.

## Fix
None kept. M73 was moved onto LIMN, which rests at NEG, so it is driven from VH to NEG like M51, and it is W = 2 um instead of 8 um to keep the typical ramp. That gave 16.00 V per coulomb at tt and 0.3 V and 1.886 V and 1.912 V of stress at tt and ss_cold from 0.35 V, but VOUT still ended at 1.360 V at ss_cold from 0.25 V with 5 uA, so the bound was withdrawn from `ctl`.

## Run
`signoff sim signoff/weirboost.toml top --corner ss_cold --at vdd=0.25 --at iload=5u -j 1 --out build/signoff/a9_top_ss`, schematic, before the fix, and the same with `--out build/signoff/a11_top_ss25` after it. `signoff sim signoff/weirboost.toml osc_restart --corner tt -j 1` for the burst energy.
