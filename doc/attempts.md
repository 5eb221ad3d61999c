# Attempts on missed limits

Each line is one change and the figure it gave. Unless stated, the run is `signoff sim build/dev/power2.toml osc_restart --corner CORNER --out build/signoff/p2_CORNER` at vdd = 0.30 V, and the runs are numbered in the order they were made.

## Device stress, 1.80 V target (the specification allows 1.95 V)

- Run 0, first cut: 2.12 V at tt in ctl (M34 and M36, X1 against VOUT), the footer driver running from VOUT to NEG.
- Run 1, driver moved to the NEG-to-VH range with VH a diode below VOUT: 1.93 V at tt and 1.98 V at ff_hot, now M18 of the run logic (NB against N1, N1 kicked 0.29 V below VSS by CLK).
- Run 5, 6 um x 6 um capacitors on N1, N2 and N4: 1.84 V at tt, now the stage-3 flying capacitor of the pump while the bench let VOUT reach 1.67 V in the free run.
- Run 7, bench holds VOUT through 50 ohm instead of 500 ohm and ramps it over 500 ns: 1.74 V at tt, 1.82 V at ff_hot (NB kicked 0.12 V above VOUT by the CLK edge).
- Run 10, capacitor on NB: 1.741 V at tt, 1.676 V at ss_cold, 1.812 V at ff_hot. Every ctl, osc and nbias device is now below 1.78 V; the worst pair is the stage-3 flying capacitor of dbl (FB against SN), which sees the stage input plus the secondary amplitude.
- Run 18, cross-coupled nbias, NEG near -0.6 V after a burst: 1.806 V at tt in the top run and 1.954 V in the stalled-clock run, both M33 of ctl (RPN or RP against NEG) while VH sagged under the footer gate charge (`signoff sim signoff/weirboost.toml stall --corner tt -j 1`).
- Run 19, junction clamp doubled to 32 um2 and VH store to 50 pF: 1.771 V at tt in the top run, 1.912 V in the stalled-clock run, where the worst pair is now in the comparator latch (BELOW against NS).

## Device stress at 0.35 V and 1 uA, 1.95 V (the specification's limit at every input)

- First whole circuit: 1.996 V at tt and 2.031 V at ss_cold, both the stage-3 flying capacitor of the pump (FB against SN), with the secondary at 1.02 V peak (`signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1`). No change was made for it yet.
- After the changes to nbias and ctl for the stopped current, no change made for this limit: 2.031 V at tt and 2.050 V at ss_cold, the same capacitor; VOUT now peaks at 1.64 V in these runs (`signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1 --out build/signoff/h_w4_C`).
- A lower run level for the footer gate, VH less one lvt diode, to bound the tank: the pump current while running fell from 293 uA to 227 uA at tt and the burst energy rose from 16.0 V to 17.4 V per coulomb (`osc_restart`, scratch configuration), so it was not kept and no top run was made with it.
- Peak detector on SP and SN (lvt, W = 4 um, L = 0.5 um) switching the source of M51 between VH and VIN through W = 240 um and a W = 40 um native: the restart bursts at tt and 0.35 V still peaked at 0.83 V on the secondary, and the typical burst at 0.3 V was bounded too, so the burst energy at tt rose from 16.0 V to 23.4 V per coulomb (`osc_restart` deck of a signoff run folder with the ctl netlist edited, run by ngspice outside signoff, tt and ss_cold at 0.35 V, tt at 0.3 V).
- Same with a regular-threshold detector (W = 8 um, L = 1 um), which stays off below about 0.68 V, and the M51 source ramped through W = 8 um and lowered through a W = 4 um native: stress 1.886 V at tt and 1.805 V at ss_cold in the restart bench at 0.35 V, burst energy at tt and 0.3 V 15.9 V per coulomb (same method). Ramps of W = 4 um gave 1.847 V and 1.756 V, but 16.2 V per coulomb at tt, so W = 8 um was kept.
- The bound of the line above in `ctl`, whole circuit: 1.908 V at tt and 1.909 V at ss_cold, the stage-3 flying capacitor (FB against SN), VOUT at most 1.588 V (`signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1 --out build/signoff/a1_top_C`, schematic). Its native M74 leaked 2.9 uA into VIN at ff_hot, so it was not kept as it stood.
- M74 driven from a copy of LIM resting at NEG, whose inverter never switched: 1.958 V at tt and 1.993 V at ss_cold, missed (same command, `a5_top_C`).
- The bounded run level held on 30 pF between bursts, M73 W = 3 um, M74 W = 8 um: 1.889 V at tt and 1.900 V at ss_cold, but the input power at tt, 0.3 V and 5 uA rose to 163.0 uW against 156.6 uW, because the held level sagged through the free run and recovered too slowly, so it was reverted (same command, `a4_top_C`, and `signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1 --out build/signoff/a4_top_tt5`).
- The copy of LIM now switches (M75 lvt W = 4 um, L = 1 um, M76 W = 0.42 um, L = 4 um): 1.918 V at tt and 1.910 V at ss_cold, the stage-3 flying capacitor, met against 1.95 V and missed against the design's 1.80 V, with 155.9 uW at tt, 0.3 V and 5 uA (same commands, `a8_top_C` and `a8_top_tt5`).
- M73 on LIMN, W = 2 um: 1.886 V at tt and 1.912 V at ss_cold, 158.4 uW at tt, but regulation lost at ss_cold from 0.25 V with 5 uA (VOUT 1.360 V at the end, `signoff sim signoff/weirboost.toml top --corner ss_cold --at vdd=0.25 --at iload=5u -j 1 --out build/signoff/a11_top_ss25`), so the bound was withdrawn and `ctl` is as before. Three attempts at this limit are now recorded.
- The same runs at commit 9137f0a, before the next change: 2.016 V at tt and 2.032 V at ss_cold, the stage-3 flying capacitor (FB against SN). The next worst pairs are XN of the drawn comparator against VSS (1.929 and 1.934 V) and M33 and M34 of `ctl` (RPN against NEG, 1.828 and 1.888 V), and no doubler transistor exceeds 0.98 V (`signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1 --out build/signoff/base_C`, schematic, ranked by `python3 -m measure.stress_rank`).
- Stacked flying capacitors in the last stage only (new leaf `dbl3`, two 3.6 pF MIM in series on each side, middle nodes tied to the stage input through about 1.6 Mohm of res_xhigh_po): 1.931 V at tt and 1.931 V at ss_cold, met. Each stage-3 capacitor now holds at most 1.462 V at tt and 1.407 V at ss_cold, the pump's worst pair is a stage-2 capacitor at 1.555 and 1.596 V, and the worst pair of the circuit is XN of the drawn comparator against VSS, with M33 and M34 of `ctl` next at 1.829 and 1.886 V (same command, `s1_C`).

## Regulation from 0.25 V at ff_hot, 15 us (the specification's time at every corner)

- First whole circuit: VOUT 0.717 V at 11.9 us, no regulation (12 us copy of the top bench, ff_hot, 0.25 V, 5 uA, schematic).
- After the changes to nbias and ctl: 0.731 V at 12 us. No change was made for this limit.
- With the amplitude bound in ctl, which stays inactive at this amplitude: 0.713 V at 11.5 us, 11.4 to 11.6 mA in the free run (`signoff sim build/dev/scratch.toml top12 --corner ff_hot --at vdd=0.25 --at iload=5u -j 1`, a 12 us copy of the top bench, schematic). No change was made for this limit.
- Attempt 1. A cross-coupled doubler driven from the primary drains (lvt, W = 10 um and 20 um, 1.8 pF flying capacitors, native start diode from VIN) as the source of the osc pull-up and, through a PMOS gated by PG, of VH: VB stayed at 0.222 V, below VIN, and VOUT was 0.244 V at 3 us against 0.246 V without it (`signoff sim build/dev/scratch.toml top3 --corner ff_hot --at vdd=0.25 --at iload=5u -j 1 --out build/signoff/b1`, a 3 us copy of the top bench, schematic). Alone with ideal 0.14 V drives the stage reached only 0.36 V unloaded, because its switches get 0.28 V of gate drive and the native diode leaks back at ff_hot, and 0.55 V at 5 uA from 0.30 V secondary drives. Not kept.
- Attempt 2. VH taken from VOUT itself while PG is low, through an lvt PMOS (W = 4 um) in ctl gated by PG: PG rose at 11.5 us with VOUT at 1.159 V, against no PG at all before, but the switch stayed off until VOUT reached 0.37 V at 5 us because PG sits at about half of VOUT there (`signoff sim build/dev/scratch.toml top12 --corner ff_hot --at vdd=0.25 --at iload=5u -j 1 --out build/signoff/c12`, a 12 us copy, schematic). Not kept, and no whole run was made with it.
- Attempt 3. The same switch at W = 20 um with its gate held at VSS in the free run by a native pull-down driven from PG inverted in the VIN range: VH followed VOUT from the start, but the footer driver, supplied at 0.3 V, pulled FG to 0.18 V, below VIN, from 4.5 to 7.5 us, PG rose only at 14.0 us, and VOUT stayed near 1.33 V to the end, so no regulation. Device stress rose to 2.065 V at ff_hot (M57 of ctl, RPDB against RPD) and to 2.167 V at tt, 0.3 V (M33, RP against NEG, because VH entered regulation at VOUT instead of a diode lower), and the input power at tt to 172.6 uW, although t_reg_us at tt fell to 4.61 us (`signoff sim signoff/weirboost.toml top --corner ff_hot --at vdd=0.25 --at iload=5u -j 1 --out build/signoff/s1_ff025` and `--corner tt --at iload=5u --out build/signoff/s1_tt`, schematic). Reverted. Three attempts at this limit are now recorded.
- Attempt 4. The split footer, with an lvt helper beside the FGB driver in `ctl` so that FGB follows VOUT from about 0.5 V in the free run, and the doubler PMOS at W = 80 um with 2.7 pF flying capacitors and a 1.8 pF hold on the outputs of stages 1 and 2: VOUT reached 0.5 V at 4.7 us, PG rose at 8.2 us with VOUT at 1.13 V, DONE at 10.5 us, and the loop recovered from 1.065 V to 1.40 V at 15.6 us, so `t_reg_us` = 15.80 us, missed by 0.8 us (`signoff sim signoff/weirboost.toml top_start --corner ff_hot --at vdd=0.25 --at iload=5u -j 1 --out build/int/start_ff`, extracted comparator and schematic elsewhere). The helper took the burst footer's gate charge at ff_hot over 1.5 pC, and the larger flying capacitors and the holds raised the stress at 0.35 V, so neither was kept.
- Attempt 5. The split footer as kept, without the helper, and the doubler PMOS at W = 80 um: VOUT reached 0.5 V at 5.9 us, PG rose at 10.2 us and DONE at 12.25 us, and VOUT stayed between 1.362 and 1.430 V over the last 2 us of the 24 us run, so no regulation (same command, `--out build/int/pre`). Each burst after the search lifts VOUT by 15 to 30 mV and the gap between bursts loses 5 to 10 mV at ff_hot, because I_on there is 58 uA from 0.25 V.
- Not an attempt at this limit, but a change that moves it. The pull-up of `osc` held off through the trim search (M12, failure note on the start footer reopened during the search): the top_start run taken to 40 us regulates at 25.31 us, against 23.32 us for the same deck with the osc netlist before the change, 8.5 % later, because the start footer no longer reopens after DONE (copies of the top_start run folder at ff_hot, 0.25 V and 5 uA with the stop time at 40 us, run by ngspice outside signoff). The input power at tt, 0.3 V and 5 uA went from 124.1 to 122.5 uW.

## Stopped input current at ff_hot, 5 uA target, and NEG in -0.15 to -0.25 V

- Run 0, first cut: 244 uA, NEG -0.13 V.
- Run 1, driver in the NEG-to-VH range with lvt devices: 506 uA, NEG -0.10 V (the lvt pull-up leaked from VH into NEG).
- Run 6, footer W = 1200 um, regular-threshold pull-up: 451 uA, NEG -0.07 V.
- Run 8, footer back to W = 2400 um, pull-up W = 120 um: 337 uA, NEG -0.12 V.
- Run 9, footer W = 1200 um with the fast pull-up: 512 uA, NEG -0.06 V; at tt 5.7 uA with NEG -0.17 V, worse than W = 2400 um.
- Run 10, as run 8 with the NB capacitor: 334 uA, NEG -0.119 V.

- Run 11, `osc_restart` now ends on a 20 us gap after the last burst, first circuit: 253 uA at tt, NEG from -0.23 V to -0.06 V (`signoff sim build/scratch/repro.toml gap --corner tt --at vdd=0.3`).
- Run 12, native clamp M3 of nbias removed: 0.22 uA at tt with NEG held at -0.28 V, but 7.7 mA at ff_hot, where NEG rose to +0.09 V over the gap.
- Run 13, M31 and M45 of ctl at L=1u and M51 at W=480u L=0.2u, which cuts the load on NEG at ff_hot from 2.4 uA to 27 nA: NEG holds at ff_hot but only reaches -0.21 V, so 40 uA.
- Run 14, nbias clamp PMOS as a native diode: worse everywhere (-0.23 V at tt), because the flying node forward-biased its substrate junction.
- Run 15, cross-coupled nbias with 1 pF flying capacitors and 16 um2 of junction clamp: -4.4 uA at ff_hot (current returned through the doubler), NEG -0.39 V at the end of the gap; 1.0 V per coulomb more burst energy at tt.
- Run 16, flying capacitors 0.5 pF: -4.2 uA at ff_hot with NEG -0.364 V, -0.04 uA at tt with NEG -0.506 V, 0.00 uA at ss_cold (`signoff sim signoff/weirboost.toml osc_restart --corner C -j 1`). The budget is met at every corner.

## Pump current while running from 0.25 V at VOUT = 1.45 V, at least 150 uA at every corner (the plan's floor)

Unless stated, the run is `signoff sim signoff/weirboost.toml osc_restart --corner CORNER --at vdd=0.25 --at vreg=1.45 -j 1`, schematic.

- Run 1, split footer, burst footer nfet_01v8_lvt W = 480 um L = 0.15 um with FGB at VOUT, start footer at NEG: 151.3 uA at tt, 148.7 uA at ss_cold, 44.4 uA at ff_hot.
- Run 2, flying capacitors of nbias at 10 um x 10 um instead of 16 um x 16 um: 154.0 uA at ss_cold, but NEG reached only -0.18 V after the free run and the four bursts. Not kept.
- Run 3, flying capacitors at 13 um x 13 um: 151.6 uA at ss_cold, with NEG at -0.34 V at the end of the gap.
- Run 4, burst footer at W = 460 um to gain margin on its gate charge at ff_hot: 149.0 uA at ss_cold. Reverted to W = 480 um.
- Run 5, the kept circuit (W = 480 um, 13 um x 13 um): 154.5 uA at tt, 151.6 uA at ss_cold, 46.1 uA at ff_hot.

At ff_hot the burst footer is not the limit: it has 2.31 ohm with its gate at 1.45 V, so the common source sits about 30 mV above VSS at 14 mA, and the secondary swings 0.41 V. A wider footer would pass the gate charge budget of 1.5 pC, which it already nearly reaches there (1.47 pC at VOUT = 1.70 V). The doubler stages gain too little at ff_hot (see the review of the second whole circuit, Y3).

## Burst footer gate charge, at most 1.5 pC a burst at every corner (the plan's budget)

The run is `signoff sim signoff/weirboost.toml osc_restart --corner CORNER -j 1`, schematic, which holds VOUT at the corner's vreg and runs the row at 0.30 V and the corner's other inputs after it.

- Run 1, burst footer W = 480 um: 1.33 pC at tt, 1.19 pC at ss_cold, 1.48 pC at ff_hot (VOUT 1.70 V), met at 0.30 V. At ff_hot from 0.35 V it takes 1.52 pC, over the budget.
- Run 2, W = 460 um: 1.16 pC at ss_cold, but I_on from 0.25 V fell under its floor (see above). Reverted, and ff_hot was not rerun.
- Run 3, an lvt helper beside the output PMOS of the FGB driver, so that FGB follows VOUT from about 0.5 V in the free run: 1.58 pC at ff_hot. Not kept.
- Run 4, the same helper fed through a switch that is on only while PG is low: 1.54 pC at ff_hot. Not kept.

## Input energy per net coulomb at tt, 12 V target

- Run 0, first cut: 17.6 V.
- Run 1, driver in the NEG-to-VH range (footer gate span VH - NEG instead of VOUT - 0.6 V - NEG): 16.5 V.
- Run 10, fast pull-up, so that each burst runs its full length: 16.0 V.

- Run 16, cross-coupled nbias with 0.5 pF flying capacitors: 17.5 V.
- Run 17, footer gate taken from VSS to VIN through a PMOS from VIN before M51 tops it up from VH: 16.8 V, with 5.8 pC a burst period from VOUT into ctl against 7.4 pC.
- Run 19, with the junction clamp and the VH store doubled: 16.0 V (`signoff sim signoff/weirboost.toml osc_restart --corner tt -j 1`). In the top run the same circuit spends 13.3 V per coulomb of pump output over whole bursts (see the input power budget).
- Split footer, the native start footer held at NEG and an lvt burst footer (W = 480 um) switched between VSS and VOUT: 14.65 V, with 1.33 pC a burst from VOUT into FGB (`signoff sim signoff/weirboost.toml osc_restart --corner tt -j 1`, schematic).
- Clock buffer of ctl shrunk and the flying capacitors of nbias at 13 um x 13 um: 14.39 V (same command).

## Oscillation frequency at ff_hot, 120 to 160 MHz target

- Run 0, first cut: 162.7 MHz.
- Run 10: 162.9 MHz. No change was made for this limit.

## Input power at 0.3 V with a 5 uA load, tt, at most 100 uW (the specification's row)

- First whole-circuit figure, no change made for it yet: 240.7 uW (`signoff sim signoff/weirboost.toml top --corner tt`, schematic). VOUT droops at about 25 mV/us between burst groups, so about 7.8 uA leaves VOUT, and the input spends about 31 V per coulomb delivered, twice what osc_restart gives with VOUT held.

- After the runt burst fix (bursts start on FIRE), no other change: 145.6 uW, of which 14.3 uW is the stopped tank and 20.7 uW pays for the footer gate charge (`signoff sim signoff/weirboost.toml top --corner tt --at iload=5u -j 1 --out build/signoff/m0_tt`, schematic, budget from `measure/top.py`).
- NEG held over the gaps (runs 12 to 16 above): 137.7 uW. The stopped tank now takes -0.06 uW, but the deeper NEG raises the footer gate charge to 9.9 pC a burst (30.4 uW), and the cold start took 7.1 us instead of 4.9 us (`signoff sim signoff/weirboost.toml top --corner tt --at iload=5u -j 1 --out build/signoff/n1_tt`).
- Footer gate charged from VIN to 0.27 V before VH tops it up, NEG shifter kept on its side in the free run: 134.8 uW. Steady bursts 124.0 uW, burst start 10.9 uW, stopped tank -0.04 uW, runts 0; the footer gate takes 7.8 pC a burst from VOUT (22.0 uW) and the bursts cost 13.3 V per coulomb (`signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1`, schematic). The row is still missed; the steady burst must fall towards the 10.3 V per coulomb floor of the present pair.

- Comparator core enlarged and its trim moved to the outputs for the trimmed offset, then drawn and simulated from its extracted netlist, no change in the burst chain: 157.3 uW, with steady bursts of 141.3 uW at 13.4 V per coulomb and 7.9 pC of footer gate charge a burst (the whole `signoff run` of `.ci/run` on 2026-12-23, commit fc4a265, extracted comparator and schematic elsewhere). This change was made for the offset row and costs input power, because the comparator now takes about 1.3 uA from VOUT.

- Split footer, as in the energy per coulomb above, with the clock buffer and nbias of before: 128.75 uW. Steady bursts 121.9 uW, burst start 6.5 uW, stopped tank -0.05 uW, runts 0, and the burst footer gate takes 1.25 pC a burst (4.4 uW). The bursts cost 13.46 V per coulomb (`signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1`, extracted comparator core, other blocks schematic).

## Comparator offset after trim, at most 4 mV (the specification's row)

- First cut: 4.34 mV at tt, 4.18 mV at ss_cold and 10.9 mV at ff_hot over 30 samples (`cmp_trim` on the first comparator, schematic).
- FB switch made NMOS-only in `calsw`, which also carries the offset measurement at vreg: 3.32 mV at tt and 4.10 mV at ss_cold (`signoff sim signoff/weirboost.toml cmp_trim --corner C --samples 30`, schematic). ff_hot was not rerun.
- Reproduced before the changes below: 7.07 mV at ff_hot, 9 of 30 samples over 4 mV, offset moving by -3.9 to +3.0 mV between 1.05 V and the rail (`signoff sim signoff/weirboost.toml cmp_trim --corner ff_hot --samples 30 -j 1`, schematic).
- Regenerative pair enlarged (NMOS W = 2, L = 0.5, PMOS W = 2, L = 1), trim still on XP and XN: 4.41 mV at ff_hot, worst of samples 1, 4, 11, 14, 18, 21, 23 and 30 (the `cmp_trim` deck run outside signoff with the same header and seeds, schematic).
- Reset switches also enlarged to W = 1, L = 0.5: 3.01 mV at ff_hot, worst of samples 4, 21, 23 and 30, where sample 4 (code 2) still over-corrected because the step grew by 23% from 1.05 V to 1.7 V (same deck, schematic).
- Trim capacitors moved from XP and XN to OUTN and OUTP, W doubled at L = 0.9, plate drivers made independent of T4, regenerative PMOS at W = 1, L = 0.35: 3.32 mV at ff_hot and 2.46 mV at ss_cold over 30 samples, met (`signoff sim signoff/weirboost.toml cmp_trim --corner ff_hot --samples 30 -j 2`, and the same at ss_cold, schematic). At tt only samples 1 to 6 were run, and sample 5 kept 3.71 mV (the `cmp_trim` deck run outside signoff, schematic).
- Regenerative PMOS at W = 2, L = 1 against its mismatch: 3.09 mV at tt and 3.32 mV at ff_hot over 30 samples, met (`signoff sim signoff/weirboost.toml cmp_trim --corner tt --samples 30 -j 1`, and the same at ff_hot with `-j 2`, schematic). ss_cold and a second draw of samples at tt were not run with this PMOS.
- XP and XN reset switches reduced to W = 0.42, L = 0.5 to lower the clock kick: 4.73 mV at ff_hot, 2 of 30 samples over 4 mV (`signoff sim signoff/weirboost.toml cmp_trim --corner ff_hot --samples 30 -j 1`, schematic). The kick fell only from 0.37 V to 0.29 V, so the switches went back to W = 1, L = 0.5.
- Drawn core with the earlier schematic (array on XP and XN, L = 0.7), extracted (layout/cmp.tcl, capacitor fingers of 0.84 µm, input quad): 0.04 to 2.38 mV at tt and 0.04 to 3.01 mV at ff_hot over 30 samples (`signoff sim signoff/cmp.toml cmp_trim --corner C --samples 30 -j 1`). ss_cold was not finished before the array moved.
- Drawn core with the array on OUTN and OUTP (f1f4cec), extracted: 0.04 to 3.48 mV at tt and 0.04 to 3.56 mV at ff_hot over 30 samples, met (`signoff sim signoff/cmp.toml cmp_trim --corner C --samples 30 -j 1 --out build/signoff/cmp2_C`). ss_cold was not run.

## Top run time, at most 5 minutes on one core (the plan's figure)

Unless stated, the run is `signoff sim signoff/weirboost.toml top --corner tt --at vdd=0.3 --at iload=5u -j 1 --out build/signoff/NAME` alone on one core, schematic.

- Snubber of 0.3 pF and 100 ohm from SP and from SN to VSS inside nbias: 427 s against 412 s, 225 points per gap period (scratch configuration, not kept).
- Trapezoidal damping `.option xmu = 0.45` in the bench: 413 s, with 182 points per gap period, but the input power moved from 134.7 uW to 146.7 uW, so it was rejected.
- ctl and cmp on their own RC-filtered supplies, 1.37 kohm and 25 pF each: 507 s against 537 s for the circuit before it on the same machine that day, 92,508 points, gaps from 234 to 120 points per clock period (NAME fil_tt against base_tt).
- The same filters at 10 pF: 486 s, 89,827 points, 122 points per gap period (NAME q_tt). The free run of cold start now holds 37 k points and the ten bursts of regulation about 28 k.

## Pump output current at ff_hot from 0.25 V, at least 150 uA at VOUT = 1.45 V at every corner (the team's target)

I_on is the pump's output current into VOUT held at 1.45 V during a burst of the two-footer oscillator (FGB at VOUT, FGS on NEG), from the `pump_stages` bench. Figures are ff_hot / tt / ss_cold at 0.25 V, or ff_hot alone where only one is given, and the gains are those of stages 1 / 2 / 3 at ff_hot with VOUT at 1.45 V. Unless stated, a run is a scratch copy of the `pump_stages` run folder with only the 1.45 V copy kept and the `dbl`, `dbl3` or `pump` cells replaced, run by ngspice outside signoff with signoff's header, schematic. Its base reproduces the bench to the last digit.

- Run 0, stages as they were (NMOS W = 60 um, PMOS W = 120 um L = 0.35 um, 1.8 pF): 69.0 / 190.1 / 191.0 uA, gains 0.382 / 0.376 / 0.473 V, and 0.290 / 0.278 / 0.432 V with VOUT at 1.22 V (`signoff sim signoff/weirboost.toml pump_stages --corner C --at vdd=0.25 -j 1 --out build/signoff/ps1`, and `ps1_C` for tt and ss_cold). Reverse charge 78 / 84 / 109 fC a cycle with the gate on and 44 / 36 / 76 fC with it off, NMOS overdrive 0.04 V.
- Run 0 with the old single-footer oscillator, FG at 0.6 V: 54.7 / 173.8 / 175.5 uA; at 0.85 V 70.3 / 194.2 / 198.3 uA; at 1.1 V 79.9 / 205.9 / 210.3 uA.
- Both switches twice as wide: 31.6 / 162.5 / 182.3 uA; four times: -21.9 / 82.4 / 110.5 uA. The PMOS reversion grows faster than the forward charge.
- NMOS W = 120 um alone: 67.4 / 190.3 / 192.4 uA. PMOS W = 240 um alone: 33.5 / 162.0 / 182.6 uA.
- PMOS W = 80 um: 79.2 / 190.9 / 185.3 uA; W = 60 um: 81.4 / 185.7 / 176.7 uA; W = 40 um: 80.4 / 170.1 / 155.9 uA.
- PMOS L = 0.5 um at W = 120 um: 69.7 / 173.2 / 159.7 uA; at W = 240 um: 37.6 / 152.7 / 158.4 uA.
- NMOS L = 0.25 um: 68.6 uA; L = 0.5 um: 62.4 uA; L = 0.5 um at W = 120 um: 49.6 uA.
- Flying capacitors 3.6 pF (stage 3 two 7.2 pF in series): 84.8 / 204.0 / 211.3 uA, with the secondary down from 0.437 V to 0.390 V peak at ff_hot.
- Bodies: NMOS body on its gate 75.7 uA, on its own drain 54.6 uA, on VSS 53.9 uA; PMOS well on its gate 41.8 uA. NMOS body on VO: 81.7 / 214.0 / 213.4 uA (Vth 0.46 V against 0.52 V at ff_hot), and with PMOS W = 80 um 88.9 / 206.0 / 195.1 uA, but the well is forward-biased by the stage gain and the stopped leak from VOUT at 1.5 V into VIN at ff_hot rises from 7.7 uA to 17 uA (DC operating point of the pump alone with SP and SN at VSS), so it was not kept.
- Gate drive of the NMOS of stages 1 and 2 from the flying nodes of the stage above (new ports on the stage): 39.4 / 189.3 / 192.7 uA, with 1949 fC a cycle reverting in stage 1, because the raised gate keeps the NMOS on while its flying node rises; stage 1 alone: 62.1 / 190.5 / 193.1 uA. Not kept.
- Hold capacitors (ideal) from the outputs of stages 1 and 2 to VSS, 1, 3 and 10 pF: 76.5, 78.4 and 78.8 uA at ff_hot, 194.3, 194.0 and 193.6 uA at tt.
- PMOS W = 80 um with flying capacitors 1.8, 2.7 and 3.6 pF, without and with 2 pF holds: 79.2 / 190.9 / 185.3, 85.3 / 195.2 / 187.7, 89.3 / 205.1 / 204.0, 94.7 / 210.2 / 206.5, 91.5 / 205.6 / 206.2 and 96.3 / 210.0 / 209.7 uA. The pump's efficiency (I_on times the output above VIN, over the power that it takes from the secondaries) stays at 0.64 to 0.67 at ff_hot, and the secondaries' power at 150 to 180 uW.
- The same with stage 3 left at 1.8 pF under 2.7 pF or 3.6 pF stages: 85.5 / 190.3 / 189.7 and 79.8 / 177.3 / 184.5 uA; stage 3 then gains only 0.13 V and 0.06 V at tt and the lower stages revert.
- A fourth stage (scratch only, not among the candidate mends): 72.3 uA at W = 120 um and 79.3 uA at W = 80 um.
- Resistors (and resistors with 6 pF or 12 pF in series) from SP and SN to VSS in place of the pump: at most about 240 uW into the loads at ff_hot, at about 0.3 V peak, and 513 uW at tt. 150 uA at 1.45 V needs about 185 uW / eta from the secondaries, over 275 uW at eta = 0.67, so the row cannot be met at ff_hot by the stages alone (see Pump output current at ff_hot from 0.25 V below 150 uA).
- The dbl3 middle-node tie, on the 2.7 pF stages of the next line, resistors of L = 27.5 um (about 160 kohm) and 2750 um (about 16 Mohm) in place of 275 um: 94.2 / 209.8 and 93.9 / 209.2 uA (ff_hot / tt) against 94.6 / 210.1 uA in the same scratch run; the tie carries 0.28 uA and costs no output, so it stays.
- PMOS W = 80 um, flying capacitors 2.7 pF, 1.8 pF MIM holds in `dbl`: 94.5 / 210.2 / 206.5 uA, gains 0.426 / 0.408 / 0.397 V, and 0.349 / 0.328 / 0.324 V at 1.22 V (`signoff sim signoff/weirboost.toml pump_stages --corner C --at vdd=0.25 -j 1 --out build/signoff/m1_C`, schematic, with the two-footer `osc.sch` of the footer work copied in); with the old oscillator at 0.6 V 78.3 / 193.0 / 191.3 uA. At 0.35 V and 1 uA the stress rose to 1.9475 V at tt and 1.937 V at ss_cold, both XN of the comparator, against 1.931 V and 1.931 V before, because the pump then delivers 548 uA at tt against 509 uA (scratch, 0.35 V) and VOUT peaked at 1.6386 V against 1.6243 V; the pump's own worst pair fell to 1.512 V and 1.533 V. Under a stalled clock at 0.35 V with 5 uA: 2.024 V at tt (M33 of `ctl`) against 2.007 V, and 2.164 V at ss_cold against 2.169 V (`signoff sim signoff/weirboost.toml top --corner C --at vdd=0.35 --at iload=1u -j 1 --out build/signoff/m1_top_C35` and `stall --corner C --at vdd=0.35 --at iload=5u --out build/signoff/m1_stall_C35`, one run at a time, in a copy of the branch with its own single-footer `osc.sch`, ranked by `python3 -m measure.stress_rank`; the figures before from the same commands on a copy at commit 4d4cce3, `b_top_tt35` and `b_stall_C35`, and the recorded run for the top run at ss_cold). Burst energy at tt and 0.3 V 15.51 V per coulomb against 16.14 V (`osc_restart`, same copy). Withdrawn for the stress it gave back.
- PMOS W = 80 um with the 1.8 pF holds on 1.8 pF flying capacitors: 85.2 / 195.3 / 187.7 uA (`m2_C`), 497 uA at tt and 0.35 V (scratch). Top runs at 0.35 V: 1.926 V at tt and 1.923 V at ss_cold (XN and XP of the comparator), but the stage-2 flying capacitor rose from 1.555 V to 1.701 V at tt in the top run, and under a stalled clock at 0.35 V to 1.830 V at tt and 1.908 V at ss_cold against 1.703 V and 1.782 V, because a better-charged stage holds its whole input plus the secondary amplitude (`m2_top_C35`, `m2_stall_C35`, same method). Burst energy at tt 16.32 V per coulomb. Withdrawn. A hold on one stage output only gave 82 uA at ff_hot and still 1.58 to 1.66 V on the stage-2 capacitor in the scratch bench at 0.35 V, against 1.47 to 1.54 V before.
- Kept: PMOS W = 80 um in all three stages, nothing else: 79.2 / 190.9 / 185.3 uA, gains 0.399 / 0.387 / 0.445 V, and 0.309 / 0.292 / 0.398 V at 1.22 V (`--out build/signoff/m3_C`). Met at tt and ss_cold, missed at ff_hot. Top runs at 0.35 V and 1 uA: 1.927 V at tt and 1.922 V at ss_cold, XN of the comparator, against 1.931 V and 1.931 V; the pump's worst pair is the stage-2 flying capacitor at 1.598 V and 1.589 V against 1.555 V and 1.596 V (`m3_top_C35`, same method).
  Under a stalled clock at 0.35 V with 5 uA: 2.002 V at tt and 2.146 V at ss_cold, M33 of `ctl` (RPN against NEG) as before, against 2.007 V and 2.169 V; the stage-2 flying capacitor holds 1.708 V and 1.738 V against 1.703 V and 1.782 V (`m3_stall_C35`). Burst energy at tt and 0.3 V 16.34 V per coulomb against 16.14 V in the recorded run, I_on in osc_restart 290 uA (`m3_restart_tt`). No area is added.
