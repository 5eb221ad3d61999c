# weirboost

weirboost is a step-up supply IP in SKY130 for a self-powered sensor chip. It takes 0.25 to 0.35 V from a thermoelectric generator with 2 Ω source resistance and regulates a 1.5 V rail, from 0 to 70 °C. It uses passive clock boost: a cross-coupled LC oscillator in native NMOS runs directly from the input, two package transformers (8.5 nH to 80 nH, k = 0.75) raise its two outputs by N = 2.3, and a three-stage cross-coupled doubler driven by the secondaries charges a 300 pF reservoir. The open-circuit output is about 4.4 V at 0.3 V, so the output is held by running the oscillator in bursts. A clocked StrongARM comparator with a 5-bit signed capacitive trim decides each burst, and a SystemVerilog successive-approximation search trims its offset once at power-up.

```
 TEG 0.25-0.35 V, 2 Ω
   |
  VIN --+-- xfmr T1 -- DP   SP -- pump (dbl, dbl3) +-- VOUT --+-- cres 300 pF
        +-- xfmr T2 -- DN   SN --------------------+          +-- load, vdiv --> FB
        |               |                                     |
       osc (native pair, footers FGS, FGB)    nbias: SP, SN --> NEG (-0.5 V)
        ^ FGS, FGB                                            |
       ctl <-- FIRE <--- cmp (drawn core) <-------- calsw <-- FB
        ^  ^  CLK <-- CKIN 4 MHz    ^ trim, DONE    ^ INN = VREF 0.6 V
        |  |                         v BELOW
        |  +-- CAL ------------- trim_sar (reset by PG)
        +----- PG <-- pgd <-- VOUT
```

## Operation

The oscillator has two footers in parallel: a native start footer on FGS and a thin-oxide lvt burst footer on FGB. At cold start the pull-up inside `osc` holds FGS at VIN, and a small built-in imbalance turns the input step into a differential kick, so the tank starts without help from noise. The pump charges the reservoir, and once VOUT reaches about 0.5 V, `ctl` takes FGB to VOUT, so both footers carry the free run. When VOUT passes the power-good trip, `pgd` raises PG and `ctl` stops the free run at once, because the logic holds CAL high in reset. FGB and FGS go to VSS in the same step, and FGS then goes to NEG, where it stays while PG is high, because the pull-up's gate holds a threshold below the highest PG. The search then runs with the comparator inputs shorted and the oscillator stopped, and ends with CAL low and DONE high. In regulation the comparator samples the divided output against VREF on each rising clock edge, and when VOUT is below 1.45 V the oscillator runs for the rest of the high half of that clock period. The burst starts on FIRE, the comparator's decision of that edge, and never on the level that the latch holds from the edge before, which goes to the logic alone. Each burst takes FGB from VSS to VOUT and back. `nbias` pumps NEG from both secondaries and holds it near −0.5 V through the longest gap of regulation, so the start footer stays off.

## Results

Every figure below comes from the whole `signoff run signoff/weirboost.toml` that `.ci/run` made on 2026-12-25 in a fresh clone (commit 94df421), and its table and values are kept in `runs/signoff/`. The Source column says where each figure comes from: schematic means the comparator core from its extracted netlist and every other block from its schematic, extracted means the drawn comparator core alone, model means the real-number model with its parameters fitted from block simulations of the same corner in the same run, and logic and routed mean the calibration logic in Icarus and after the OpenROAD flow. Figures are given as tt / ss_cold / ff_hot, and the worst of the two loads where a row takes both. The figures of the oscillator and the regulation rows, the offsets and the input power are at the input voltage that the row names.

| Row | Limit | tt / ss_cold / ff_hot | Source | Status |
|---|---|---|---|---|
| osc_start, single-ended primary amplitude from 0.25 V (the differential swing is twice this) | ≥ 0.05 V | 0.192 / 0.186 / 0.163 V | schematic | met |
| osc_restart, start to 90% | ≤ 300 ns | 19.6 / 23.8 / 36.4 ns | schematic | met |
| regulation_time at 0.3 V | ≤ 15 µs | 4.86 / 6.31 / 7.08 µs | schematic | met |
| vout_low | ≥ 1.40 V | 1.419 / 1.424 / 1.415 V | schematic | met |
| vout_high | ≤ 1.70 V | 1.538 / 1.477 / 1.544 V | schematic | met |
| device_stress | ≤ 1.95 V | 1.803 / 1.749 / 1.783 V | schematic | met |
| function_typ, function_all (mean VOUT) | 1.40 to 1.70 V | 1.479 / 1.452 / 1.481 V | schematic | met |
| input_power at 0.3 V, 5 µA | ≤ 100 µW | 122.5 µW (tt only) | schematic | missed |
| offset_trimmed, 30 samples | ≤ 4 mV | 3.48 / 2.07 / 3.56 mV | extracted | met |
| offset_untrimmed, 30 samples | report | 19.5 / 19.0 / 19.5 mV | extracted | |
| pg_trip | 1.10 to 1.40 V | 1.266 / 1.331 / 1.179 V | schematic | met |
| pg_hysteresis, with PG loaded by `osc`, `ctl` and the logic | ≥ 10 mV | 192 / 209 / 165 mV | schematic | met |
| pg_start | ≤ 0.20 V | 0.065 / 0.088 / 0.040 V | schematic | met |
| model_agreement, time to regulation of the model against the transistors | ≤ 20 % | 7.54 / 5.17 / 12.25 % | model and schematic | met |
| logic_bench, failed checks of the bench around the model's comparator | 0 | 0 | logic | met |
| logic_reset | 0 unknown outputs | 0 | logic | met |
| flow_setup_slack, flow_hold_slack, slow and fast corners, 5 % derate | ≥ 0 ns | setup 194.76 ns, hold 0.110 ns | routed | met |
| flow_violations | 0 | 0 | routed | met |
| osc_start_020 (stretch) | ≥ 0.05 V at 0.2 V, tt | 0.149 V (tt only) | schematic | met (stretch) |
| regulation_time_fast (stretch) | ≤ 5 µs at tt | 4.86 µs (tt only) | schematic | met (stretch) |
| stall_stress (own row), clock stopped at the start of a burst | ≤ 1.95 V | 1.806 / 1.731 / 1.784 V | schematic | met |
| stress_035 (own row), 0.35 V and 1 µA | ≤ 1.95 V | 1.856 / 1.839 / – V | schematic | met |
| pg_delay (own row) | ≤ 100 ns | 75.3 / 62.7 / 97.4 ns | schematic | met |
| divider_current (own row) | ≤ 200 nA at 1.70 V | 128 / 112 / 151 nA | schematic | met |
| osc_stop_current (own row), end of a 20 µs gap | ≤ 5 µA | 0.08 / 0.00 / 1.91 µA | schematic | met |
| burst_energy (own row) | ≤ 12 V at tt | 14.32 V (tt only) | schematic | missed |
| runt_bursts (own row) | 0 | 0 / 0 / 0 | schematic | met |
| search_current (own rows), mean input current in the trim search, 0.3 V, and 0.35 V at ff_hot | ≤ 5 µA | 0.07 / −0.02 / 0.69 µA, 0.58 µA at 0.35 V | schematic | met |
| search_swing (own rows), largest tank swing in the trim search | ≤ 10 mV | 0.00 / 0.02 / 0.00 mV | schematic | met |
| start_025 and start_025_ss_cold (own rows), regulation time from 0.25 V with 5 µA | ≤ 15 µs | 7.33 / 11.31 µs / none (VOUT 1.287 to 1.362 V over the last 2 µs of 24 µs) | schematic | missed at ff_hot |
| pump_on_025 (own row), pump current at VOUT = 1.45 V from 0.25 V | ≥ 150 µA | 155.1 / 146.5 / 58.4 µA | schematic | missed at ss_cold and ff_hot |
| ip_current, cmp_current, ctl_loop_current, pgd_current (own rows), VOUT current at tt, 0.3 V, 5 µA | 1.0 / 0.5 / 0.25 / 0.15 µA | 2.007 / 1.132 / 0.417 / 0.142 µA (tt only) | schematic | pgd_current met, the others missed |
| model_vout_low, model_vout_high (own rows), the model's band after its cold start | 1.40 to 1.70 V | 1.448 to 1.578 / 1.441 to 1.506 / 1.439 to 1.593 V | model | met |

The `cmp` configuration holds offset_trimmed on the drawn core alone (tt, 30 samples, extracted): 3.48 mV at worst, with DRC clean in KLayout and Magic and an LVS match, and `signoff run signoff/cmp.toml` ends in SIGNOFF PASS (`runs/signoff/cmp_table.md`).

The real-number model in `model/` (*Real-number model*) takes every parameter from block simulations of the corner in the same run, and its time to regulation at the corner's own input with 5 µA is 4.50 / 10.73 / 4.46 µs against 4.86 / 11.31 / 5.08 µs on the transistors. Its records of 3.5 ms at each corner (`make records` at commit 4749e0c, kept in `runs/model/`, made before the split footer) give the ripple, the input power and the efficiency while the load steps between 1 and 5 µA and the input between 0.25 and 0.35 V. The calibration logic passes its self-checking bench around the model's comparator (78 offsets over three trim steps) and its reset test, and the OpenROAD flow routes it on sky130hd with no violation.

During the trim search the oscillator stays stopped at every corner from 0.3 V, and at ff_hot from 0.35 V. From 0.35 V at ss_cold the tank also stays stopped, but FGS reaches NEG only after the first burst, so the start footer draws about 250 µA at zero gate bias through the search (`search_ss_cold_035` in `signoff/pending`).

At ff_hot from 0.25 V, VOUT is still between 1.287 and 1.362 V over the last 2 µs of the 24 µs start run. The same deck taken to 40 µs outside signoff regulates at 25.31 µs. The input power at tt splits into 116.9 µW of steady bursts (13.6 V of input energy per coulomb), 5.8 µW of burst starts, no runts and no stopped leakage, and the burst footer's gate charge (1.26 pC a burst) accounts for 4.3 µW of the total (*Input power budget*). The IP itself takes 2.0 µA from VOUT, about 27 µW at the input. The calibration logic is co-simulated through d_cosim and draws no supply current from VOUT, so its own current is in none of these figures. `signoff/pending` lists these with every missed row and budget, and CI prints it. One top run takes 7 to 25 minutes on one core, and the whole `.ci/run` took 63 minutes on 8 cores.

![Cold start at tt with a 5 µA load](doc/cold_start_tt.png)

## Using it

You need, on the machine: ngspice 45 with d_cosim, xschem, Magic, Netgen and KLayout with the SKY130 PDK under `$PDK_ROOT`, Icarus Verilog, OpenROAD and Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`. `signoff` is the project's sign-off. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaf blocks, compiles the calibration logic for co-simulation and draws the comparator core |
| `make layout` | draws the comparator core into `build/layout/cmp.mag` and `cmp.gds` |
| `make layout-plot` | writes `doc/cmp_layout.png` from the drawn core |
| `make flow` | takes `trim_sar` through the OpenROAD flow on sky130hd in `build/flow` and prints its worst setup and hold slack over the slow and fast corners and its routing violations |
| `make sim` | runs the cold start at tt and writes `doc/cold_start_tt.png` (input current, VOUT, PG, CAL, BELOW) |
| `make check` | builds everything, runs the measurement tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |
| `make crossings` | runs each block's shortest bench where the specification's ranges cross the locked corners, into `runs/crossings/` |
| `make record` | keeps the figures of the last `make check` in `runs/signoff/` |
| `make records` | fits the real-number model at every corner and runs its 3.5 ms records of load and input steps into `runs/model/` and `doc/model_load_step.png` (about 10 minutes a corner, not part of `make check`) |
| `make noise` | estimates the noise of the extracted comparator core and of the divider at FB into `runs/noise/` (about 40 s, not part of `make check`) |
| `make offset-plot` | writes `doc/offset_trim.png`, the offset before and after trim of every sample in `runs/signoff/values.csv` |
| `make burst-plot` | writes `doc/burst_tt.png` (VOUT, FG, CLK and input current over three burst periods in regulation) from the top run at tt, and makes that run first if it is missing |
| `signoff sim signoff/weirboost.toml BENCH --corner tt` | runs one bench at one corner while you design |

`make check` is the test command, and `.ci/run` installs what it needs and calls it.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf blocks as xschem schematics, the comparator core `cmp` among them |
| `spice/` | the levels above them (`pump`, `weirboost`), the co-simulation wrapper and the package model `xfmr` |
| `layout/` | the Magic Tcl script of the drawn comparator core and its plot script |
| `rtl/` | `trim_sar` and its co-simulation wrapper |
| `model/` | the real-number SystemVerilog model of the whole circuit and its record testbench |
| `flow/` | the OpenROAD flow of `trim_sar`: its configuration, constraints and run script |
| `benches/` | ngspice testbenches |
| `measure/` | Python measurements and their tests |
| `signoff/` | the two configurations (`weirboost`, kind models, and `cmp`, kind analog), the locked limits and the pending list |
| `doc/` | datasheet, design review, power budget, layout, design failures and attempts |
| `tests/` | test inputs made here (`cases/`), taken from elsewhere (`fixtures/`) and planted faults (`faults/`) |
| `runs/` | results of sweeps too long for CI, with the commands that made them |
