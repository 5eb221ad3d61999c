# weirboost

weirboost is a step-up supply IP in SKY130 for a self-powered sensor chip. It takes 0.25 to 0.35 V from a thermoelectric generator with 2 Ω source resistance and regulates a 1.5 V rail, from 0 to 70 °C. It uses passive clock boost: a cross-coupled LC oscillator in native NMOS runs directly from the input, two package transformers (8.5 nH to 80 nH, k = 0.75) raise its two outputs by N = 2.3, and a three-stage cross-coupled doubler driven by the secondaries charges a 300 pF reservoir. The open-circuit output is about 4.4 V at 0.3 V, so the output is held by running the oscillator in bursts. A clocked StrongARM comparator with a 5-bit signed capacitive trim decides each burst, and a SystemVerilog successive-approximation search trims its offset once at power-up.

```
 TEG 0.25-0.35 V, 2 Ω
   |
  VIN --+-- xfmr T1 -- DP   SP -- pump (dbl, dbl3) +-- VOUT --+-- cres 300 pF
        +-- xfmr T2 -- DN   SN --------------------+          +-- load, vdiv --> FB
        |               |                                     |
       osc (native pair, footer gate FG)      nbias: SP, SN --> NEG (-0.5 V)
        ^ FG                                                  |
       ctl <-- FIRE <--- cmp (drawn core) <-------- calsw <-- FB
        ^  ^  CLK <-- CKIN 4 MHz    ^ trim, DONE    ^ INN = VREF 0.6 V
        |  |                         v BELOW
        |  +-- CAL ------------- trim_sar (reset by PG)
        +----- PG <-- pgd <-- VOUT
```

## Operation

At cold start the pull-up inside `osc` holds the footer gate FG at VIN, and a small built-in imbalance turns the input step into a differential kick, so the tank starts without help from noise. The pump charges the reservoir, and once VOUT can drive logic, `ctl` takes FG to its run level. When VOUT passes the power-good trip, `pgd` raises PG and `ctl` stops the free run at once, taking FG to NEG, because the logic holds CAL high in reset. The search then runs with the comparator inputs shorted, and ends with CAL low and DONE high. In regulation the comparator samples the divided output against VREF on each rising clock edge, and when VOUT is below 1.45 V the oscillator runs for the rest of the high half of that clock period. The burst starts on FIRE, the comparator's decision of that edge, and never on the level that the latch holds from the edge before, which goes to the logic alone. Each burst takes the footer gate from NEG to VIN from the input and then to its run level, and returns it to NEG, which `nbias` pumps from both secondaries during every burst and holds near −0.5 V through the longest gap of regulation.

## Results

Every figure below comes from the whole `signoff run signoff/weirboost.toml` that `.ci/run` made on 2026-12-23 in a fresh clone (commit aed41cf), and its table and values are kept in `runs/signoff/`. The comparator core `cmp` is drawn, and every bench that holds it simulates its extracted netlist. Every other block is schematic transistors. Figures are given as tt / ss_cold / ff_hot, and the worst of the two loads where a row takes both. The figures of the oscillator and the regulation rows, the offsets and the input power are at the input voltage that the row names. No real-number model exists yet.

| Row | Limit | tt / ss_cold / ff_hot | Status |
|---|---|---|---|
| osc_start, amplitude from 0.25 V | ≥ 0.05 V | 0.193 / 0.186 / 0.163 V | met |
| osc_restart, start to 90% | ≤ 300 ns | 28.6 / 34.1 / 31.3 ns | met |
| regulation_time at 0.3 V | ≤ 15 µs | 5.59 / 6.81 / 7.37 µs | met |
| vout_low | ≥ 1.40 V | 1.419 / 1.425 / 1.413 V | met |
| vout_high | ≤ 1.70 V | 1.560 / 1.497 / 1.555 V | met |
| device_stress | ≤ 1.95 V | 1.860 / 1.799 / 1.829 V | met |
| function_typ, function_all (mean VOUT) | 1.40 to 1.70 V | 1.481 / 1.457 / 1.477 V | met |
| input_power at 0.3 V, 5 µA | ≤ 100 µW | 157.5 µW (tt only) | missed |
| offset_trimmed, 30 samples, extracted core | ≤ 4 mV | 3.48 / 2.07 / 3.56 mV | met |
| offset_untrimmed, 30 samples, extracted core | report | 19.5 / 19.0 / 19.5 mV | |
| pg_trip | 1.10 to 1.40 V | 1.264 / 1.328 / 1.177 V | met |
| pg_hysteresis | ≥ 10 mV | 186 / 203 / 158 mV | met |
| pg_start | ≤ 0.20 V | 0.043 / 0.059 / 0.022 V | met |
| logic_reset | 0 unknown outputs | 0 | met |
| osc_start_020 (stretch) | ≥ 0.05 V at 0.2 V, tt | 0.150 V | met (stretch) |
| regulation_time_fast (stretch) | ≤ 5 µs at tt | 5.59 µs | missed (stretch) |
| stall_stress (own row), clock stopped at the start of a burst | ≤ 1.95 V | 1.894 / 1.834 / 1.824 V | met |
| pg_delay (own row) | ≤ 100 ns | 56.5 / 45.6 / 75.4 ns | met |
| divider_current (own row) | ≤ 200 nA at 1.70 V | 128 / 112 / 151 nA | met |
| osc_stop_current (own row), end of a 20 µs gap | ≤ 5 µA | 0.04 / 0.00 / 3.75 µA | met |
| burst_energy (own row) | ≤ 12 V at tt | 16.1 V | missed |
| runt_bursts (own row) | 0 | 0 / 0 / 0 | met |
| stress_035 (own row), 0.35 V and 1 µA | ≤ 1.95 V | 1.931 / 1.931 / – V | met |
| start_025 and start_025_ss_cold (own rows), regulation time from 0.25 V with 5 µA | ≤ 15 µs | 10.35 / 11.33 µs / none | missed at ff_hot |

The `cmp` configuration holds offset_trimmed on the drawn core alone (tt, 30 samples, extracted): 3.48 mV at worst, with DRC clean in KLayout and Magic and an LVS match, and `signoff run signoff/cmp.toml` ends in SIGNOFF PASS (`runs/signoff/cmp_table.md`).

At ff_hot from 0.25 V, VOUT is still at 1.183 V at the end of the 24 µs start bench. The input power at tt splits into 143.3 µW of steady bursts (13.4 V of input energy per coulomb), 13.9 µW of burst starts, no runts and no stopped leakage, and the footer gate charge (7.9 pC a burst) accounts for 27.4 µW of the total (`doc/power_budget.md`). Start-up at ff_hot from 0.25 V (three attempts recorded), the real-number model, the logic's bench around it and the flow of `trim_sar` are not met or not built yet. `signoff/pending` lists them with every missed row, and CI prints it. One top run takes 7 to 25 minutes on one core, and the whole `.ci/run` took 50.2 minutes on 8 cores (commit aed41cf), longer than before because of the five top runs of the new rows at 0.35 and 0.25 V.

![Cold start at tt with a 5 µA load](doc/cold_start_tt.png)

## Using it

You need, on the machine: ngspice 45 with d_cosim, xschem, Magic, Netgen and KLayout with the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf blocks, compiles the calibration logic for co-simulation and draws the comparator core |
| `make layout` | draws the comparator core into `build/layout/cmp.mag` and `cmp.gds` |
| `make layout-plot` | writes `doc/cmp_layout.png` from the drawn core |
| `make sim` | runs the cold start at tt and writes `doc/cold_start_tt.png` (input current, VOUT, PG, CAL, BELOW) |
| `make check` | builds everything, runs the measurement tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make crossings` | runs each block's shortest bench where the specification's ranges cross the locked corners, into `runs/crossings/` |
| `make record` | keeps the figures of the last `make check` in `runs/signoff/` |
| `signoff sim signoff/weirboost.toml BENCH --corner tt` | runs one bench at one corner while you design |

`make check` is the test command, and `.ci/run` installs what it needs and calls it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics, the comparator core `cmp` among them |
| `spice/` | the levels above them (`pump`, `weirboost`), the co-simulation wrapper and the package model `xfmr` |
| `layout/` | the Magic Tcl script of the drawn comparator core and its plot script |
| `rtl/` | `trim_sar` and its co-simulation wrapper |
| `benches/` | ngspice testbenches |
| `measure/` | Python measurements and their tests |
| `signoff/` | the two configurations (`weirboost`, kind models, and `cmp`, kind analog), the locked limits and the pending list |
| `doc/` | datasheet, design review, power budget, layout, design failures and attempts |
| `tests/` | test inputs made here (`cases/`), taken from elsewhere (`fixtures/`) and planted faults (`faults/`) |
| `runs/` | results of sweeps too long for CI, with the commands that made them |
