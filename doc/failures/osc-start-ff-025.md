# No start-up at ff_hot from 0.25 V (open)

## What was seen
At ff_hot with a 0.25 V input and a 5 uA load, the free run drew 9 to 12 mA, VIN sagged to 0.223 to 0.232 V behind 2 ohm, the tank swung 0.28 V differential (0.43 V at tt) and the secondary 0.35 V peak. VOUT climbed at about 0.07 V/us and reached 0.73 V at 12 us, so the circuit never reached the PG trip. The locked corners never combine fast silicon, 70 C and 0.25 V.

## Cause
The native pair has a threshold slightly below zero at ff_hot, so both devices conduct through most of each cycle and the footer, at the input voltage during the free run, passes far more current than the tank turns into swing. The doubler, charging an empty reservoir, loads the secondaries heavily at the same time.

## Fix
None yet. Holding NEG over the gaps and the changes to ctl did not move this case (0.717 V at 11.9 us before, 0.731 V at 12 us after). The amplitude bound in ctl does not act here either, because the secondary stays far below its 0.68 V detector: the free run still draws 11.4 to 11.6 mA, and VOUT reaches 0.713 V at 11.5 us.

The footer sets the headroom of the pair. With FG at VIN (0.228 V) the common source sits at 0.080 V and the primary swings only 0.14 V per side. A diagnostic copy of the 12 us run, with FG held by an ideal source inside a scratch copy of the osc netlist (not a design change), gave:

| FG | Input current | Common source | Secondary peak | VOUT at 3 us |
|---|---|---|---|---|
| 0.12 V | 8.5 mA | 0.118 V | 0.195 V | 0.013 V |
| 0.17 V | 10.2 mA | 0.095 V | 0.263 V | 0.090 V |
| 0.228 V (VIN, the design) | 11.5 mA | 0.080 V | 0.302 V | 0.250 V |
| 0.50 V | 14.3 mA | 0.048 V | 0.372 V | 0.759 V |

A lower footer gate only starves the tank, because the native pair conducts through most of each cycle whatever the footer does. A gate above VIN in the early free run lifts VOUT three times faster. No node above VIN exists that early: the first doubler stage reaches only 0.11 to 0.32 V, and VH follows VOUT 0.6 V lower. A footer gate pulled up from VOUT while PG is low would need a stacked or well-switched pull-up, because the same node meets NEG in regulation.

Three designs were tried for this case and none was kept (attempts record, heading Regulation from 0.25 V at ff_hot).

A doubler from the primary drains cannot make the node above VIN. The primary swings only 0.14 V per side, so the switches see 0.28 V of gate drive, and the stage gave 0.36 V unloaded and nothing above VIN inside the circuit. From the secondaries it gave 0.72 V unloaded but only 0.55 V at 5 uA, and a boosted footer gate is loaded by ctl while VH is low: M63 (gate VPCB near VSS) then conducts from FG into VIN, and the drains of M51 and M63 sit in n-wells on VH.

Taking VH from VOUT itself while PG is low lets the footer gate follow VOUT. With the switch gated by PG it turned on only at 5 us, because PG sits at about half of VOUT early, and PG still rose at 11.5 us against never before. With the gate held at VSS the driver, supplied at about 0.3 V, pulled FG below VIN for 3 us, which is the low-span state of the latch of M33 and M34 again. VH also entered regulation at VOUT instead of a diode lower, which put 2.17 V across M33 at tt. A working fix needs both a defined state of that latch at a low span and a bound on VH at the PG edge.

## Run
`signoff sim build/dev/scratch.toml top12 --corner ff_hot --at vdd=0.25 --at iload=5u -j 1 --out build/signoff/w6_a` with the amplitude bound, where the scratch configuration includes signoff/weirboost.toml and adds a 12 us copy of the top bench, schematic. The table comes from ngspice runs of copies of that run folder, cut to 3 us. A 12 us copy of the top bench under build/, `signoff sim` at ff_hot with `--at vdd=0.25 --at iload=5u`, schematic, before and after the changes to nbias and ctl.

The three attempts: `signoff sim build/dev/scratch.toml top3 --corner ff_hot --at vdd=0.25 --at iload=5u -j 1 --out build/signoff/b1` (a 3 us copy of the top bench), the same with `top12` (`c12`), and `signoff sim signoff/weirboost.toml top --corner ff_hot --at vdd=0.25 --at iload=5u -j 1 --out build/signoff/s1_ff025` with the tt run `--corner tt --at iload=5u --out build/signoff/s1_tt`, all schematic. The scratch configurations under build/ are not kept in the project.
