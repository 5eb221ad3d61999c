# weirboost datasheet

weirboost is a step-up supply for a self-powered sensor chip in SKY130. It draws 0.25 to 0.35 V from a thermoelectric generator with 2 Ω source resistance and regulates a 1.5 V rail into a 300 pF on-chip reservoir, from 0 to 70 °C, for loads of 1 to 5 µA. It needs no external part beyond its two package transformers, a 0.6 V reference and a 4 MHz clock.

Every figure below names the run that made it and whether it comes from the schematic, the model or an extracted layout. The comparator core `cmp` is drawn, and every figure of a bench that holds it comes from its extracted netlist. Every other block is schematic transistors. No real-number model exists yet.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VIN | supply in | thermoelectric input, 0.25 to 0.35 V behind 2 Ω |
| VOUT | supply out | regulated rail, 1.40 to 1.70 V |
| VREF | analog in | 0.6 V reference, fed behind 1 kΩ |
| CKIN | digital in | 4 MHz clock, 0 to 1.5 V |
| VSS | ground | |

The package carries two transformers (primary 8.5 nH, secondary 80 nH, k = 0.75, Q = 8 at 138 MHz). One sits on each side of the oscillator, primary from VIN to DP or DN, secondary from VSS to SP or SN.

## Operation

At cold start, the footer gate FG is pulled to VIN inside `osc` and the tank starts from the input step. The doubler chain charges the reservoir. Once VOUT can drive logic, `ctl` takes FG to its run level, which is a diode below VOUT. When VOUT passes the power-good trip, the free run stops at once because the logic holds CAL high in reset, and FG goes to NEG. Two clocks later, `trim_sar` searches the comparator trim with the inputs shorted to VREF and ends with DONE high and CAL low.

In regulation, the comparator samples FB (12/29 of VOUT) against VREF on each rising clock edge. When VOUT is below 1.45 V, the comparator raises FIRE as soon as it has decided, and the oscillator runs until the clock falls (125 ns after the edge). A burst never starts on the level that the latch holds from the edge before, because that level goes only to the logic. A burst also ends after a clock that stalls high, about 400 ns after the edge at tt against the design's 150 ns (listed in `signoff/pending`), and none starts while the clock stalls low.

Each burst takes FG from NEG to VIN from the input, tops it up to its run level from VOUT, and returns it to VSS before NEG. `nbias` pumps NEG from both secondaries during every burst, and n+ junctions bound it near −0.6 V right after a refresh. It holds near −0.5 V through a 20 µs gap, so the stopped native footer passes nanoamperes at tt and ss_cold and about 1 µA at ff_hot.

## Blocks

| Block | Form | Contents |
|---|---|---|
| `osc` | xschem | native cross-coupled pair W = 2400 µm L = 0.8 µm, native footer of the same size, 40 pF of MIM across the tank, PG-controlled pull-up from VIN to FG with a blocking diode |
| `xfmr` | SPICE | package transformer with bond wires and pads |
| `dbl` | xschem | cross-coupled doubler stage, NMOS W = 60 µm and PMOS W = 120 µm (L = 0.35 µm), 1.8 pF flying capacitors |
| `dbl3` | xschem | last doubler stage, as `dbl` with each flying capacitor two 3.6 pF MIM in series, whose middle node is tied to the stage input through 1.6 MΩ |
| `pump` | SPICE | two `dbl` stages and `dbl3` |
| `cres` | xschem | 300 pF of MIM |
| `nbias` | xschem | cross-coupled negative pump driven by SP and SN, 0.5 pF flying capacitors, 50 pF store, NEG bounded by four n+ junctions |
| `ctl` | xschem | clock buffer, rising-edge delay (about 400 ns at tt, designed for 150 ns), burst gate on FIRE, footer driver between NEG and VH (VOUT less a diode, 50 pF), footer gate precharge from VIN |
| `pgd` | xschem | inverter-threshold detector with hysteresis, about 0.15 µA at 1.5 V |
| `vdiv` | xschem | 29 segments of res_xhigh_po with MIM across each side |
| `calsw` | xschem | FB switch and input short for calibration |
| `cmp` | xschem and Magic | StrongARM sense amplifier, 5-bit signed trim of native MOS capacitors on its outputs, NAND latch and the FIRE gate with a mirror load; drawn as one cell of 6272 µm² with 534 fF of wiring (doc/layout.md) |
| `trim_sar` | SystemVerilog | successive-approximation trim search, run in ngspice through d_cosim and Icarus |

## Characteristics

The figures come from the whole `signoff run` that `.ci/run` made on 2026-12-23 in a fresh clone (commit aed41cf), kept in `runs/signoff/`, with the block figures from the same run's logs. The corners are tt (0.30 V, 27 °C), ss_cold (0.25 V, 0 °C, high resistance and capacitance) and ff_hot (0.35 V, 70 °C, low resistance and capacitance). A row that names 0.30 V or 0.25 V is run at that input at every corner. The `cmp` figures are extracted and all the others are schematic.

| Parameter | Condition | tt / ss_cold / ff_hot | Limit |
|---|---|---|---|
| Time to regulation | 0.3 V step, worst of 1 and 5 µA | 5.59 / 6.81 / 7.37 µs | ≤ 15 µs |
| Lowest VOUT in regulation | worst of 1 and 5 µA | 1.419 / 1.425 / 1.413 V | ≥ 1.40 V |
| Highest VOUT in regulation | worst of 1 and 5 µA | 1.560 / 1.497 / 1.555 V | ≤ 1.70 V |
| Mean VOUT in regulation | lowest of 1 and 5 µA | 1.481 / 1.457 / 1.477 V | 1.40 to 1.70 V |
| Largest voltage across a device | cold start and regulation | 1.860 / 1.799 / 1.829 V | ≤ 1.95 V |
| Largest voltage across a device | 0.35 V input, 1 µA | 1.931 / 1.931 / – V | ≤ 1.95 V |
| Time to regulation from 0.25 V | 5 µA | 10.35 / 11.33 µs / none (VOUT 1.183 V at 24 µs) | ≤ 15 µs (missed at ff_hot) |
| Largest voltage across a device | clock stalled high, then low | 1.894 / 1.834 / 1.824 V | ≤ 1.95 V |
| Input power | 0.3 V, 5 µA | 157.5 / 120.9 / 992 µW (the row is judged at tt) | ≤ 100 µW at tt (missed) |
| Oscillator amplitude at start | 0.25 V input | 0.193 / 0.186 / 0.163 V | ≥ 0.05 V |
| Restart to 90% amplitude | 0.3 V input | 28.6 / 34.1 / 31.3 ns | ≤ 300 ns |
| Input energy per coulomb delivered | whole bursts, 0.3 V, `osc_restart` | 16.1 / 12.3 / 146 V | ≤ 12 V at tt (missed) |
| Stopped input current | 20 µs after the last burst | 0.04 / 0.00 / 3.75 µA | ≤ 5 µA |
| Footer gate pulses shorter than half a burst | regulation, both loads | 0 / 0 / 0 | 0 |
| Offset before trim, extracted core | 30 samples, largest | 19.5 / 19.0 / 19.5 mV | |
| Offset after trim, extracted core | 30 samples, largest | 3.48 / 2.07 / 3.56 mV | ≤ 4 mV |
| Power-good rising trip | slow ramp | 1.264 / 1.328 / 1.177 V | 1.10 to 1.40 V |
| Power-good hysteresis | slow ramp | 186 / 203 / 158 mV | ≥ 10 mV |
| Power-good output below the trip | VOUT rising | 0.043 / 0.059 / 0.022 V | ≤ 0.20 V |
| Power-good delay | 1.1 V/µs ramp | 56.5 / 45.6 / 75.4 ns | ≤ 100 ns |
| Divider current | VOUT 1.70 V | 128 / 112 / 151 nA | ≤ 200 nA |

The stall figure comes from the `stall` testbench, in which a 30 µA load step makes the loop burst and the clock stops high for 3 µs at the start of the first burst after 17 µs, and then low for 3 µs. The burst under the high stop runs until CLKD ends it.

## Input power

The input power is split item by item in every top run, and doc/power_budget.md explains the items. At tt, 0.3 V and 5 µA the run above gives:

| Item | Input power |
|---|---|
| Steady bursts | 143.3 µW |
| Burst starts | 13.9 µW |
| Runts | 0 µW |
| Stopped tank | −0.05 µW |
| Sum | 157.1 µW (input_power 157.5 µW) |
| Share paid for the footer gate charge | 27.4 µW |

The steady bursts cost about 13.4 V of input energy per coulomb of pump output, and every microampere drawn from VOUT costs about 4 µW at the input. The drawn comparator takes about 1.3 µA from VOUT at tt (its larger regenerative pair and the trim capacitors on its outputs hold the trimmed offset under 4 mV), and the footer gate takes about 7.9 pC a burst. At ff_hot the bursts are far less efficient, and the input power reaches several hundred microwatts, although no row of the specification states it there.

## What is not met

The input power misses its row at tt. The steady bursts alone cost more than 100 µW at the present 13.4 V per coulomb, the footer gate charge is five times its design budget, and the comparator's current from VOUT is above its share. Start-up from 0.25 V is not reached on fast silicon at 70 °C (schematic), so the circuit starts from the bottom of the input range only on typical and slow silicon. There the free run draws about 11.5 mA, the tank swings too little, VOUT is still near 1.2 V after 46 µs, and three changes to the start-up path did not fix it. Each of these stands in `signoff/pending`, and `doc/attempts.md` records what was tried.

## Curves

![Cold start at tt with a 5 µA load: input current, VOUT, PG, CAL and BELOW](cold_start_tt.png)

![Drawn comparator core](cmp_layout.png)
