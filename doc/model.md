# Real-number model

`model/weirboost_model.sv` is a real-valued SystemVerilog model of the whole circuit. It runs in Icarus with a fixed analog step of 1 ns, about 40 000 times faster than the transistor top run, so you can use it for records of several milliseconds. The real `rtl/trim_sar.sv` runs inside it unchanged. Every parameter is fitted from block simulations of one corner, and the model bench compares the model's time to regulation with a transistor cold start of the same corner in the same run.

## Blocks

| Module | Equation | Parameters |
|---|---|---|
| `wb_source` | VIN = V_TEG − R_SOURCE · I_IN | R_SOURCE = 2 Ω |
| `wb_osc` | the envelope e rises as 1 − exp(−t / TAU_ON) after the enable and decays as exp(−t / TAU_OFF) after it, and the primary amplitude is e · AMP_PER_V · VIN | OSC_TAU_ON, OSC_TAU_OFF, OSC_AMP_PER_V |
| `wb_pump` | I_OUT = e · s(FG) · (VOC · (VIN / VIN_FIT)^VOC_EXPONENT − VOUT) / R_OUT, with s = 1 − exp(−v / V_KNEE) and v = V_SOFT · ln(1 + exp((FG − V_FOOT) / V_SOFT)) | PUMP_VOC, PUMP_R_OUT, PUMP_V_FOOT, PUMP_V_KNEE, PUMP_V_SOFT, VOC_EXPONENT |
| `wb_input_power` | P_IN = e · P_TANK · (VIN / VIN_FIT)^P_EXPONENT + E_PUMP · I_OUT + I_STOP · VIN, and E_START more at the start of each burst | P_TANK, E_PUMP, P_EXPONENT, I_STOP, E_START |
| `wb_reservoir` | C_RES · dVOUT/dt = I_OUT − I_LOAD − VOUT / R_LOAD − VOUT / R_DIV − I_OWN − I_GATE, where each burst adds Q_GATE to the footer gate's charge and I_GATE draws it off with TAU_GATE | C_RES, R_DIV, I_OWN, Q_GATE, TAU_GATE |
| `wb_divider` | FB = DIV_RATIO · VOUT | DIV_RATIO |
| `wb_calsw` | INP = VREF while CAL is high, else FB | |
| `wb_comparator` | on each rising clock edge, BELOW = (VREF − INP + OFFSET − c > 0) after T_DECIDE, where c = ±(code + DONE/2) · STEP on the side that T4 picks; FIRE carries the same decision and clears while CLK is low | CMP_OFFSET, CMP_STEP, CMP_T_DECIDE |
| `wb_pgd` | PG rises above PG_TRIP_UP and falls below PG_TRIP_DOWN, and passes only a level that holds for PG_T_DELAY | PG_TRIP_UP, PG_TRIP_DOWN, PG_T_DELAY |
| `wb_ctl` | run = !PG or (FIRE and CLK and !CLKD and !CAL); FG follows VIN through the pull-up with TAU_PULLUP until VOUT reaches V_HANDOVER, is held at FG_HELD for T_HANDOVER, and is then FG_SLOPE · VOUT + FG_OFFSET | T_STALL, TAU_PULLUP, V_HANDOVER, T_HANDOVER, FG_HELD, FG_SLOPE, FG_OFFSET |

The pump term carries the main behaviour of the free run. The footer gate sets the strength of the tank, and the strength sets what share of the doubler's Thevenin current reaches VOUT. On the start footer the gate follows VIN through the pull-up, which takes about 0.35 µs at ss_cold. Once ctl takes the gate over, the gate stays low until the run level, which follows VOUT about 0.6 V lower, has climbed back to VIN. At tt the gate sits near the pump's foot for about 1 µs and a few tens of microamperes still reach VOUT. At ss_cold ctl first holds the gate at NEG, and the tank stops for about 1.9 µs. This hold is the slow branch of the latch in ctl that the pending list names, and the model keeps it as the length and mean gate level that the free run of the same corner shows. The run level then rises with VOUT, and the pump current grows with it.

## Where each parameter comes from

The bench `model` (`measure/model.py`) runs these simulations through the corner's header and netlist, in its own run folder, and writes `weirboost_params.svh` there as an override list for the model's instance.

| Simulation | Deck | Parameters |
|---|---|---|
| free run of osc, xfmr, pump, cres, ctl and nbias from the input step, PG held low, to VOUT = 1.7 V | `benches/model/free_run.sp` | the pump and footer terms (bounded least squares on 50 ns means of the pump current against the gate level and VOUT), TAU_PULLUP (the area between VIN and the gate before the hand-over), V_HANDOVER, T_HANDOVER and FG_HELD (from the gate leaving VIN to its return), the run-level line after the hold, P_TANK and E_PUMP (a line of input power against pump current while the tank runs), AMP_PER_V |
| bursts on a charged reservoir | `benches/osc_restart.sp` | TAU_ON from the restart time, TAU_OFF from the ring-down, I_STOP, the current of ctl between bursts, Q_GATE and TAU_GATE (the charge that ctl takes from VOUT in a burst period above that current, and its mean delay after the enable) and E_START (the input energy of a burst period less what the model's steady terms give for a burst of the same length at the same VOUT) |
| power-good ramps | `benches/pg.sp` | the trips, the delay and the detector's current |
| divider at 1.45 and 1.70 V | `benches/vdiv.sp` | DIV_RATIO and R_DIV |
| reservoir | `benches/model/cres.sp` | C_RES, with the bench's 10 pF load added |
| trim search and bisections | the deck of `measure/cmp_trim.py` | CMP_OFFSET, CMP_STEP and the comparator's current |
| one decision at 5 mV overdrive | `benches/model/cmp_delay.sp` | CMP_T_DECIDE |

I_OWN is the sum of the currents that ctl, the comparator and the power-good detector take from VOUT. A burst passes the pump current of the free-run fit at its VOUT. The bursts of osc_restart, taken at vreg, pass only 73 to 80 % of it, but that share made the recovery after the search about 20 % slow at ff_hot, where the top run's bursts at 1.1 V carry the free run's charge (*model: burst share taken at vreg* in the failure notes). T_STALL stays at its design value of 150 ns, because no model record stops the clock, and R_SOURCE is the bench's source resistance.

In CI the block simulations run at the corner's own input. VOC then scales in proportion to VIN and P_TANK with VIN squared, as a voltage-limited pair gives. `make records` also runs the free run at 0.25 and 0.35 V and fits both exponents, and its tables list the fits at each input.

## Agreement with the transistors

The bench records the model's cold start at 5 µA over 50 µs and a transistor cold start (`benches/model/top.sp`, the circuit of the top run) over 16 µs. It takes the time to regulation of both over the first 16 µs with the measurement of the top run (calibration done, and VOUT within 1.40 to 1.70 V to the end) and prints `t_reg_model_us`, `t_reg_tran_us` and `t_reg_err_pct` for model_agreement. It also prints the model's band from 3 µs after calibration to the end of its record, which the rows model_vout_low and model_vout_high hold.

## Records

`make records` runs `runs/model/run.sh`. At each corner it fits the model as above and runs a record of 3.5 ms: a cold start at the corner's input and 5 µA, then the load and the input step between 1 and 5 µA and 0.25 and 0.35 V every 500 µs. For each segment it gives the mean VOUT, the ripple (peak to peak and RMS), the input power at VIN, the power delivered to the load and 1 MΩ, the end-to-end efficiency and the burst rate. The tables are kept in `runs/model/`, and the plot of the tt record in `doc/model_load_step.png`.
