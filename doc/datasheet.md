# weirboost datasheet

weirboost is a step-up supply IP for a self-powered sensor chip in SKY130. It draws 0.25 to 0.35 V from a thermoelectric generator with 2 Ω source resistance and regulates a 1.5 V rail into a 300 pF on-chip reservoir, from 0 to 70 °C, for loads of 1 to 5 µA. It needs no external part beyond its two package transformers, a 0.6 V reference and a 4 MHz clock.

The clock is boosted passively. A cross-coupled LC oscillator in native NMOS runs from the input, the two transformers raise its outputs by N = 2.3, and a three-stage cross-coupled doubler charges the reservoir. The doubler's open-circuit output is about 4.4 V at 0.3 V, so the rail is held by running the oscillator in bursts, which a trimmed StrongARM comparator decides on every clock edge.

```
 TEG 0.25-0.35 V, 2 Ω
   |
  VIN --+-- xfmr T1 -- DP   SP -- pump (dbl, dbl, dbl3) --+-- VOUT --+-- cres 300 pF
        +-- xfmr T2 -- DN   SN ---------------------------+          +-- load, vdiv --> FB
        |               |                                            |
       osc (native pair, footers FGS, FGB)    nbias: SP, SN --> NEG (-0.5 V)
        ^ FGS, FGB                                                   |
       ctl <-- FIRE <--- cmp (drawn core) <--------------- calsw <-- FB
        ^  ^  CLK <-- CKIN 4 MHz    ^ trim, DONE           ^ INN = VREF 0.6 V
        |  |                        v BELOW
        |  +-- CAL --------- trim_sar (reset by PG)
        +----- PG <-- pgd <-- VOUT
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply in | thermoelectric input, 0.25 to 0.35 V behind 2 Ω |
| VOUT | supply out | regulated rail, 1.40 to 1.70 V |
| VREF | analog in | 0.6 V reference, fed behind 1 kΩ |
| CKIN | digital in | 4 MHz clock, 0 to 1.5 V |
| VSS | ground | |

The package carries two transformers (primary 8.5 nH, secondary 80 nH, k = 0.75, Q = 8 at 138 MHz). One sits on each side of the oscillator, primary from VIN to DP or DN, secondary from VSS to SP or SN.

## Operating modes

| Mode | Entered when | What runs |
|---|---|---|
| Cold start (free run) | the input appears with every node at 0 V | the oscillator runs without a break, first on the start footer with its gate pulled to VIN, then also on the burst footer, whose gate `ctl` drives to VOUT once VOUT reaches about 0.5 V |
| Calibration | VOUT passes the power-good trip | the oscillator stops at once and stays stopped until DONE, because the logic holds CAL high in reset, both footer gates go to VSS in the same step, FGS then sits at NEG, and the pull-up in `osc` stays off while PG is high. `trim_sar` searches the comparator trim with the inputs shorted to VREF for 11 clocks, and VOUT droops by up to about 110 mV meanwhile |
| Regulation | DONE rises | on each rising clock edge the comparator samples FB (12/29 of VOUT) against VREF, and when VOUT lies below 1.45 V the oscillator runs for the rest of the high half of that clock period |
| Stalled clock | CKIN stops | a clock stopped high ends the burst once CLKD rises, and one stopped low starts none |
| Restart | VOUT falls below the power-good falling trip | PG falls, the free run resumes, and a fresh search follows the next rise |

A burst starts on FIRE, the comparator's decision of its own clock edge. The level that the latch holds from the edge before (BELOW) goes to the logic alone, so no runt burst follows a burst. The oscillator has two footers in parallel. The native start footer carries the cold start with its gate FGS on a pull-up from VIN. At the power-good trip FGS is dumped into VSS in the same step that stops the burst footer, then taken to NEG, and it stays there while PG is high. In regulation only the burst footer switches: `ctl` takes its gate FGB from VSS to VOUT for each burst with an inverter supplied from VOUT, at 1.19 to 1.46 pC a burst over the corners at a 0.30 V input. `nbias` pumps NEG from both secondaries and holds it near −0.5 V through a 20 µs gap, so the stopped start footer passes nanoamperes at tt and ss_cold and about 2 µA at ff_hot.

## Blocks

| Block | Form | Contents |
|---|---|---|
| `osc` | xschem | native cross-coupled pair W = 2400 µm L = 0.8 µm, native start footer of the same size on FGS, nfet_01v8_lvt burst footer W = 480 µm L = 0.15 µm on FGB, 40 pF of MIM across the tank, pull-up from VIN to FGS with a blocking diode, whose gate follows PG down to VSS and holds a threshold below the highest PG while PG is high |
| `xfmr` | SPICE | package transformer with bond wires and pads |
| `dbl` | xschem | cross-coupled doubler stage, NMOS W = 60 µm and PMOS W = 80 µm (L = 0.35 µm), 1.8 pF flying capacitors |
| `dbl3` | xschem | last doubler stage, as `dbl` with each flying capacitor two 3.6 pF MIM in series, whose middle node is tied to the stage input through 1.6 MΩ |
| `pump` | SPICE | two `dbl` stages and `dbl3` |
| `cres` | xschem | 300 pF of MIM |
| `nbias` | xschem | cross-coupled negative pump driven by SP and SN, 0.34 pF flying capacitors, 100 pF store, NEG bounded by four n+ junctions |
| `ctl` | xschem | clock buffer, rising-edge delay CLKD that charges only while a burst is requested (about 400 ns at tt, designed for 150 ns), burst gate on FIRE, burst footer driver from VOUT, start footer dump into VSS and level shifter between NEG and VH (VOUT less a diode, 10 pF) |
| `pgd` | xschem | inverter-threshold detector with hysteresis, about 0.15 µA at 1.5 V |
| `vdiv` | xschem | 29 segments of res_xhigh_po with MIM across each side |
| `calsw` | xschem | FB switch and input short for calibration |
| `cmp` | xschem and Magic | StrongARM sense amplifier, 5-bit signed trim of native MOS capacitors on its outputs, NAND latch and the FIRE gate; drawn as one cell of 6272 µm² with 534 fF of wiring (*Comparator core layout*) |
| `trim_sar` | SystemVerilog | successive-approximation trim search, run in ngspice through d_cosim and Icarus, and through the OpenROAD flow on sky130hd |

## Characteristics

The corners are tt (0.30 V, 27 °C), ss_cold (0.25 V, 0 °C, high resistance and capacitance) and ff_hot (0.35 V, 70 °C, low resistance and capacitance). A row that names 0.30 V or 0.25 V is run at that input at every corner. In the Source column, schematic means the comparator core from its extracted netlist and every other block from its schematic, extracted means the comparator core alone from its extracted netlist, and model means the real-number model with its parameters fitted in the same run. The runs are named below the table.

| Parameter | Condition | tt / ss_cold / ff_hot | Limit | Source | Run |
|---|---|---|---|---|---|
| Time to regulation | 0.3 V step, worst of 1 and 5 µA | 4.86 / 6.31 / 7.08 µs | ≤ 15 µs | schematic | S |
| Time to regulation from 0.25 V | 5 µA | 7.33 / 11.31 µs / none (VOUT 1.287 to 1.362 V over the last 2 µs of 24 µs) | ≤ 15 µs (missed at ff_hot) | schematic | S |
| Lowest VOUT in regulation | worst of 1 and 5 µA | 1.419 / 1.424 / 1.415 V | ≥ 1.40 V | schematic | S |
| Highest VOUT in regulation | worst of 1 and 5 µA | 1.538 / 1.477 / 1.544 V | ≤ 1.70 V | schematic | S |
| Mean VOUT in regulation | lowest of 1 and 5 µA | 1.479 / 1.452 / 1.481 V | 1.40 to 1.70 V | schematic | S |
| Largest voltage across a device | cold start and regulation | 1.803 / 1.749 / 1.783 V | ≤ 1.95 V | schematic | S |
| Largest voltage across a device | 0.35 V input, 1 µA | 1.856 / 1.839 / – V | ≤ 1.95 V | schematic | S |
| Largest voltage across a device | clock stalled high, then low | 1.806 / 1.731 / 1.784 V | ≤ 1.95 V | schematic | S |
| Input power | 0.3 V, 5 µA | 122.5 µW at tt | ≤ 100 µW at tt (missed) | schematic | S |
| Input current in the trim search | mean, worst of 1 and 5 µA at 0.3 V | 0.07 / −0.02 / 0.69 µA, and 0.58 µA at ff_hot from 0.35 V | ≤ 5 µA | schematic | S |
| Tank swing in the trim search | largest, same runs | 0.00 / 0.02 / 0.00 mV, and 0.00 mV at ff_hot from 0.35 V | ≤ 10 mV | schematic | S |
| Oscillator amplitude at start | 0.25 V input, single-ended primary amplitude (the differential swing is twice this) | 0.192 / 0.186 / 0.163 V | ≥ 0.05 V | schematic | S |
| Restart to 90% amplitude | 0.3 V input | 19.6 / 23.8 / 36.4 ns | ≤ 300 ns | schematic | S |
| Input energy per coulomb delivered | whole bursts, 0.3 V, `osc_restart` | 14.32 V at tt | ≤ 12 V at tt (missed) | schematic | S |
| Stopped input current | 20 µs after the last burst | 0.08 / 0.00 / 1.91 µA | ≤ 5 µA | schematic | S |
| Footer gate pulses shorter than half a burst | regulation, both loads | 0 / 0 / 0 | 0 | schematic | S |
| Offset before trim | 30 samples, largest | 19.5 / 19.0 / 19.5 mV | | extracted | S |
| Offset after trim | 30 samples, largest | 3.48 / 2.07 / 3.56 mV | ≤ 4 mV | extracted | S, C |
| Trim step at vreg | 30 samples | 1.60 to 1.97 / 1.46 to 1.72 / 1.78 to 2.17 mV | | extracted | L |
| Comparator input-referred noise | frozen at its balanced point, band 1/(2 t_int) | 328 / 444 / 359 µV rms | | extracted, estimate | N |
| Divider noise at FB | same band | 37 / 34 / 43 µV rms | | schematic, estimate | N |
| Power-good rising trip | slow ramp, PG loaded by `osc`, `ctl` and the logic | 1.266 / 1.331 / 1.179 V | 1.10 to 1.40 V | schematic | S |
| Power-good falling trip | same ramp | 1.074 / 1.122 / 1.014 V | | schematic | S |
| Power-good hysteresis | same ramp | 192 / 209 / 165 mV | ≥ 10 mV | schematic | S |
| Power-good output below the trip | VOUT rising | 0.065 / 0.088 / 0.040 V | ≤ 0.20 V | schematic | S |
| Power-good delay | 1.1 V/µs ramp | 75.3 / 62.7 / 97.4 ns | ≤ 100 ns | schematic | S |
| Divider current | VOUT 1.70 V | 128 / 112 / 151 nA | ≤ 200 nA | schematic | S |
| Time to regulation, model | corner's own input, 5 µA | 4.50 / 10.73 / 4.46 µs (transistors 4.86 / 11.31 / 5.08 µs) | | model | S |
| Model against transistors | time to regulation, same corner and run | 7.54 / 5.17 / 12.25 % | ≤ 20 % | model, schematic | S |
| VOUT band of the model | cold start at 5 µA, 3 µs after calibration to 50 µs | 1.448 to 1.578 / 1.441 to 1.506 / 1.439 to 1.593 V | 1.40 to 1.70 V | model | S |
| Calibration logic, failed checks | self-checking bench, 78 offsets | 0 | 0 | logic | S |
| Calibration logic, unknown outputs after reset | Icarus reset test | 0 | 0 | logic | S |
| Routed calibration logic, setup and hold slack | slow and fast Liberty, 5 % derate | 194.76 / 0.110 ns | ≥ 0 | routed | S |
| Routed calibration logic, routing violations | detailed route | 0 | 0 | routed | S |

Runs:

- S: the whole `signoff run signoff/weirboost.toml` that `.ci/run` made on 2026-12-25 in a fresh clone at commit 94df421, kept in `runs/signoff/`. The falling trip is printed by the `pg` bench of that run and is in its log only.
- C: the whole `signoff run signoff/cmp.toml` of the same `.ci/run`, on the drawn core alone, which ends in SIGNOFF PASS.
- L: `signoff sim signoff/cmp.toml cmp_trim --corner C --samples 30` on the extracted core (*Comparator core layout*, section Checks).
- N: `make noise` (*Noise*).

The stall figure comes from the `stall` testbench, in which a 30 µA load step makes the loop burst and the clock stops high for 3 µs at the start of the first burst after 17 µs, and then low for 3 µs. The burst under the high stop runs until CLKD ends it.

## Model records

The real-number model (*Real-number model*) runs records far too long for the transistors. Each record starts from a cold start and steps the load between 1 and 5 µA and the input between 0.25 and 0.35 V every 500 µs. The tables of `make records` give the ripple, the input power and the efficiency of every segment at each corner, in `runs/model/`.

Each cell gives the mean VOUT, the ripple peak to peak, the input power and the end-to-end efficiency (power into the load and 1 MΩ over the power at VIN), all from the model (`make records` at commit 4749e0c).

| Input, load | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.25 V, 1 µA | 1.472 V, 52 mV p-p, 93.2 µW, 3.91 % | 1.463 V, 42 mV p-p, 65.4 µW, 5.51 % | 1.114 V, 190 mV p-p, 976.0 µW, 0.24 % |
| 0.25 V, 5 µA | 1.470 V, 53 mV p-p, 171.1 µW, 5.56 % | 1.461 V, 44 mV p-p, 126.8 µW, 7.44 % | 1.110 V, 178 mV p-p, 941.9 µW, 0.72 % |
| 0.30 V, 5 µA | 1.496 V, 106 mV p-p, 126.0 µW, 7.71 % | – | – |
| 0.35 V, 1 µA | 1.531 V, 172 mV p-p, 59.4 µW, 6.52 % | 1.513 V, 141 mV p-p, 46.3 µW, 8.22 % | 1.484 V, 95 mV p-p, 370.3 µW, 1.00 % |
| 0.35 V, 5 µA | 1.529 V, 172 mV p-p, 109.2 µW, 9.14 % | 1.511 V, 143 mV p-p, 91.2 µW, 10.78 % | 1.481 V, 97 mV p-p, 505.0 µW, 1.90 % |

## Input power

The input power is split item by item in every top run, and *Input power budget* explains the items. At tt, 0.3 V and 5 µA run S gives:

| Item | Input power |
|---|---|
| Steady bursts | 116.9 µW |
| Burst starts | 5.8 µW |
| Runts | 0 µW |
| Stopped tank | −0.02 µW |
| Sum | 122.6 µW (input_power 122.5 µW) |
| Share paid for the burst footer's gate charge | 4.3 µW |

The steady bursts cost about 13.6 V of input energy per coulomb of pump output, so every microampere drawn from VOUT costs about 13.6 µW at the input. The IP takes 2.0 µA from VOUT at tt, of which the drawn comparator takes 1.13 µA, and the burst footer's gate takes 1.26 pC a burst. The calibration logic is co-simulated through d_cosim and draws no supply current from VOUT, so its own current is in none of these figures.

## Noise

ngspice has no periodic noise analysis, so the comparator's noise is only an estimate from .noise at one frozen operating point. Referred to VOUT, the comparator's noise is about 0.8 mV rms at tt, a fifth to a third of the trim step at the comparator input, and the divider adds about 2 % of a step. The kit's res_xhigh_po makes almost no noise in .noise, so the divider figure is taken from 4kT times the real part of the impedance at FB. *Noise* gives the method.

## What is not met

The input power misses its row at tt. The steady bursts alone cost more than 100 µW at the present 13.6 V per coulomb, and the IP's own current from VOUT (2.0 µA) is twice its budget, most of it in the comparator. Start-up from 0.25 V is not reached within the 24 µs start run on fast silicon at 70 °C, so the circuit starts from the bottom of the input range in time only on typical and slow silicon. At ff_hot the pump delivers 58 µA at VOUT = 1.45 V against 150 µA, VOUT recovers at about 27 mV/µs after the search and is still between 1.287 and 1.362 V over the last 2 µs, and the same deck taken to 40 µs regulates at 25.31 µs. The trim range of the extracted core is 22 to 26 mV at ss_cold, against the specification's range of about ±45 mV. Each of these stands in `signoff/pending`, and *Attempts at missed limits* records what was tried.

## Curves

![Cold start at tt with a 5 µA load: input current, VOUT, PG, CAL and BELOW](cold_start_tt.png)

The cold start comes from the top run at tt, 0.3 V and 5 µA of run S (`make sim` repeats it, schematic). The oscillator stays stopped from the power-good trip at 1.75 µs to the end of the search at 4.25 µs.

![Three burst periods in regulation at tt, 0.3 V and 5 µA: VOUT, FG, CLK and input current](burst_tt.png)

The burst record comes from the same top run of run S (`make burst-plot`, schematic), which regulates at 4.86 µs. Each burst lasts about 116 ns.

![Load and input steps in the real-number model at tt](model_load_step.png)

The load and input steps come from the tt record of `make records` at commit 4749e0c (model), made before the split footer.

![Offset before and after trim over 30 mismatch samples at each corner](offset_trim.png)

The offsets come from run S (extracted core). values.csv labels these rows schematic because the configuration is of kind models, while the comparator core is simulated from its extracted layout.

![Drawn comparator core](cmp_layout.png)
