# Attempts on missed limits

Each line is one change and the figure it gave. Unless stated, the run is `signoff sim build/dev/power2.toml osc_restart --corner CORNER --out build/signoff/p2_CORNER` at vdd = 0.30 V, and the runs are numbered in the order they were made.

## Device stress, 1.80 V target (the specification allows 1.95 V)

- Run 0, first cut: 2.12 V at tt in ctl (M34 and M36, X1 against VOUT), the footer driver running from VOUT to NEG.
- Run 1, driver moved to the NEG-to-VH range with VH a diode below VOUT: 1.93 V at tt and 1.98 V at ff_hot, now M18 of the run logic (NB against N1, N1 kicked 0.29 V below VSS by CLK).
- Run 5, 6 um x 6 um capacitors on N1, N2 and N4: 1.84 V at tt, now the stage-3 flying capacitor of the pump while the bench let VOUT reach 1.67 V in the free run.
- Run 7, bench holds VOUT through 50 ohm instead of 500 ohm and ramps it over 500 ns: 1.74 V at tt, 1.82 V at ff_hot (NB kicked 0.12 V above VOUT by the CLK edge).
- Run 10, capacitor on NB: 1.741 V at tt, 1.676 V at ss_cold, 1.812 V at ff_hot. Every ctl, osc and nbias device is now below 1.78 V; the worst pair is the stage-3 flying capacitor of dbl (FB against SN), which sees the stage input plus the secondary amplitude.

## Stopped input current at ff_hot, 5 uA target, and NEG in -0.15 to -0.25 V

- Run 0, first cut: 244 uA, NEG -0.13 V.
- Run 1, driver in the NEG-to-VH range with lvt devices: 506 uA, NEG -0.10 V (the lvt pull-up leaked from VH into NEG).
- Run 6, footer W = 1200 um, regular-threshold pull-up: 451 uA, NEG -0.07 V.
- Run 8, footer back to W = 2400 um, pull-up W = 120 um: 337 uA, NEG -0.12 V.
- Run 9, footer W = 1200 um with the fast pull-up: 512 uA, NEG -0.06 V; at tt 5.7 uA with NEG -0.17 V, worse than W = 2400 um.
- Run 10, as run 8 with the NB capacitor: 334 uA, NEG -0.119 V.

## Input energy per net coulomb at tt, 12 V target

- Run 0, first cut: 17.6 V.
- Run 1, driver in the NEG-to-VH range (footer gate span VH - NEG instead of VOUT - 0.6 V - NEG): 16.5 V.
- Run 10, fast pull-up, so that each burst runs its full length: 16.0 V.

## Oscillation frequency at ff_hot, 120 to 160 MHz target

- Run 0, first cut: 162.7 MHz.
- Run 10: 162.9 MHz. No change was made for this limit.

## Input power at 0.3 V with a 5 uA load, tt, at most 100 uW (the specification's row)

- First whole-circuit figure, no change made for it yet: 240.7 uW (`signoff sim signoff/weirboost.toml top --corner tt`, schematic). VOUT droops at about 25 mV/us between burst groups, so about 7.8 uA leaves VOUT, and the input spends about 31 V per coulomb delivered, twice what osc_restart gives with VOUT held.

## Comparator offset after trim, at most 4 mV (the specification's row)

- First cut: 4.34 mV at tt, 4.18 mV at ss_cold and 10.9 mV at ff_hot over 30 samples (`cmp_trim` on the first comparator, schematic).
- FB switch made NMOS-only in `calsw`, which also carries the offset measurement at vreg: 3.32 mV at tt and 4.10 mV at ss_cold (`signoff sim signoff/weirboost.toml cmp_trim --corner C --samples 30`, schematic). ff_hot was not rerun.
- Reproduced before the changes below: 7.07 mV at ff_hot, 9 of 30 samples over 4 mV, offset moving by -3.9 to +3.0 mV between 1.05 V and the rail (`signoff sim signoff/weirboost.toml cmp_trim --corner ff_hot --samples 30 -j 1`, schematic).
- Regenerative pair enlarged (NMOS W = 2, L = 0.5, PMOS W = 2, L = 1), trim still on XP and XN: 4.41 mV at ff_hot, worst of samples 1, 4, 11, 14, 18, 21, 23 and 30 (the `cmp_trim` deck run outside signoff with the same header and seeds, schematic).
- Reset switches also enlarged to W = 1, L = 0.5: 3.01 mV at ff_hot, worst of samples 4, 21, 23 and 30, where sample 4 (code 2) still over-corrected because the step grew by 23% from 1.05 V to 1.7 V (same deck, schematic).
- Trim capacitors moved from XP and XN to OUTN and OUTP, W doubled at L = 0.9, plate drivers made independent of T4, regenerative PMOS at W = 1, L = 0.35: 3.32 mV at ff_hot and 2.46 mV at ss_cold over 30 samples, met (`signoff sim signoff/weirboost.toml cmp_trim --corner ff_hot --samples 30 -j 2`, and the same at ss_cold, schematic). At tt only samples 1 to 6 were run, and sample 5 kept 3.71 mV (the `cmp_trim` deck run outside signoff, schematic).
- Regenerative PMOS at W = 2, L = 1 against its mismatch: 3.09 mV at tt and 3.32 mV at ff_hot over 30 samples, met (`signoff sim signoff/weirboost.toml cmp_trim --corner tt --samples 30 -j 1`, and the same at ff_hot with `-j 2`, schematic). ss_cold and a second draw of samples at tt were not run with this PMOS.
- XP and XN reset switches reduced to W = 0.42, L = 0.5 to lower the clock kick: 4.73 mV at ff_hot, 2 of 30 samples over 4 mV (`signoff sim signoff/weirboost.toml cmp_trim --corner ff_hot --samples 30 -j 1`, schematic). The kick fell only from 0.37 V to 0.29 V, so the switches went back to W = 1, L = 0.5.
