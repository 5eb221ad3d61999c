// weirboost real-number model
`timescale 1ns / 1ps

// thermoelectric source behind its resistance
module wb_source #(
    parameter real R_SOURCE = 2.0
) (
    input  real vteg,
    input  real iin,
    output real vin
);
    always @* vin = vteg - R_SOURCE * iin;
endmodule

// oscillator envelope, 0 stopped to 1 at steady amplitude
// The envelope waits T_DELAY after the enable edge, settles with TAU_ON and decays with
// TAU_OFF once the footer opens. The steady amplitude follows VIN, because the pair runs
// voltage-limited.
module wb_osc #(
    parameter real T_DELAY   = 0.0,
    parameter real TAU_ON    = 10.0,
    parameter real TAU_OFF   = 5.0,
    parameter real AMP_PER_V = 0.8
) (
    input  logic tick,
    input  real  dt,
    input  logic run,
    input  real  vin,
    output real  envelope,
    output real  amplitude
);
    real enabled_at = 0.0;

    initial envelope = 0.0;

    always @(posedge run) enabled_at = $realtime;

    always @(posedge tick) begin
        if (run && $realtime - enabled_at >= T_DELAY)
            envelope = envelope + (1.0 - envelope) * (1.0 - $exp(-dt / TAU_ON));
        else if (!run)
            envelope = envelope * $exp(-dt / TAU_OFF);
    end

    always @* amplitude = envelope * AMP_PER_V * vin;
endmodule

// three-stage doubler behind the oscillator
// The pump is a source of VOC * (VIN / VIN_FIT)^VOC_EXPONENT behind R_OUT, driven by a tank whose
// strength is set by the footer gate FG: a share that saturates with V_KNEE above the foot
// V_FOOT, which is rounded over V_SOFT because the footer still conducts below it. The
// envelope scales the current while the tank starts and stops.
module wb_pump #(
    parameter real VIN_FIT      = 0.3,
    parameter real VOC          = 4.4,
    parameter real VOC_EXPONENT = 1.0,
    parameter real R_OUT   = 10.0e3,
    parameter real V_FOOT  = 0.1,
    parameter real V_KNEE  = 0.2,
    parameter real V_SOFT  = 0.01
) (
    input  real vin,
    input  real fg,
    input  real envelope,
    input  real vout,
    output real iout
);
    real open_circuit, overdrive, strength;

    always @* begin
        open_circuit = vin > 0.0 ? VOC * (vin / VIN_FIT) ** VOC_EXPONENT : 0.0;
        overdrive = V_SOFT * $ln(1.0 + $exp((fg - V_FOOT) / V_SOFT));
        strength = 1.0 - $exp(-overdrive / V_KNEE);
        iout = open_circuit > vout ? envelope * strength * (open_circuit - vout) / R_OUT : 0.0;
    end
endmodule

// input current: the tank's own loss plus the power that the pump passes on
// P_in = envelope * P_TANK * (VIN / VIN_FIT)^P_EXPONENT + E_PUMP * I_out + I_STOP * VIN, and
// E_START more at the start of each burst for the tank's start and the gate's precharge.
// The current is updated once a step, which breaks the loop through the source resistance.
module wb_input_power #(
    parameter real VIN_FIT    = 0.3,
    parameter real P_TANK     = 1.0e-3,
    parameter real P_EXPONENT = 2.0,
    parameter real E_PUMP     = 9.0,
    parameter real I_STOP     = 0.0,
    parameter real E_START    = 0.0
) (
    input  logic tick,
    input  real  dt,
    input  logic burst,
    input  real  vin,
    input  real  envelope,
    input  real  ipump,
    output real  iin
);
    real start = 0.0;

    initial iin = 0.0;

    always @(posedge burst) start = E_START;

    always @(posedge tick) begin
        iin = vin > 0.01 ? (envelope * P_TANK * (vin / VIN_FIT) ** P_EXPONENT + E_PUMP * ipump
                            + start / (dt * 1e-9)) / vin + I_STOP : 0.0;
        start = 0.0;
    end
endmodule

// reservoir and everything that VOUT feeds
// The bench load is 10 pF (inside CAP), 1 Mohm and a sink that falls to zero at 0 V. The
// divider is a resistor, the IP's own blocks draw I_OWN once VOUT can run them, and each
// burst takes Q_GATE from VOUT into the footer gate, spread with TAU_GATE as VH refills.
module wb_reservoir #(
    parameter real CAP      = 310e-12,
    parameter real R_LOAD   = 1.0e6,
    parameter real R_DIV    = 13.0e6,
    parameter real I_OWN    = 1.0e-6,
    parameter real Q_GATE   = 0.0,
    parameter real TAU_GATE = 90.0
) (
    input  logic tick,
    input  real  dt,
    input  logic burst,
    input  real  ipump,
    input  real  iload,
    output real  vout,
    output real  idrawn
);
    real owed = 0.0;
    real gate;

    initial vout = 0.0;

    always @(posedge burst) owed = owed + Q_GATE;

    always @(posedge tick) begin
        idrawn = iload * (1.0 - $exp(-vout / 0.05)) + vout / R_LOAD + vout / R_DIV
                 + I_OWN * (1.0 - $exp(-vout / 0.2));
        gate = owed * (1.0 - $exp(-dt / TAU_GATE));
        owed = owed - gate;
        vout = vout + ((ipump - idrawn) * dt * 1e-9 - gate) / CAP;
        if (vout < 0.0) vout = 0.0;
    end
endmodule

// feedback divider
module wb_divider #(
    parameter real RATIO = 12.0 / 29.0
) (
    input  real vout,
    output real fb
);
    always @* fb = RATIO * vout;
endmodule

// calibration switch: FB off and the inputs shorted to VREF while CAL is high
module wb_calsw (
    input  logic cal,
    input  real  fb,
    input  real  vref,
    output real  inp
);
    always @* inp = cal ? vref : fb;
endmodule

// clocked comparator with its signed trim
// BELOW is 1 when INP lies under INN, after the offset and the trim correction. T4 picks
// the side of the correction, T3 to T0 its size in steps, and DONE adds half a step on
// the T4 side. FIRE is the decision of the present edge, cleared while CLK is low; BELOW
// holds each decision for a whole clock period.
module wb_comparator #(
    parameter real OFFSET   = 0.0,
    parameter real STEP     = 2.0e-3,
    parameter real T_DECIDE = 10.0
) (
    input  logic       clk,
    input  real        inp,
    input  real        inn,
    input  logic [4:0] trim,
    input  logic       done,
    output logic       below,
    output logic       fire
);
    real correction;
    logic decision;

    initial begin
        below = 1'b0;
        fire  = 1'b0;
    end

    always @(posedge clk) begin
        correction = (trim[3:0] + (done ? 0.5 : 0.0)) * STEP;
        if (!trim[4]) correction = -correction;
        decision = inn - inp + OFFSET - correction > 0.0;
        below <= #(T_DECIDE) decision;
        fire  <= #(T_DECIDE) decision;
    end

    always @(negedge clk) fire <= 1'b0;
endmodule

// power-good detector: rising and falling trips, output delay
module wb_pgd #(
    parameter real TRIP_UP   = 1.26,
    parameter real TRIP_DOWN = 1.08,
    parameter real T_DELAY   = 60.0
) (
    input  logic tick,
    input  real  vout,
    output logic pg
);
    logic level = 1'b0;

    always @(posedge tick) begin
        if (!level && vout > TRIP_UP) level = 1'b1;
        else if (level && vout < TRIP_DOWN) level = 1'b0;
    end

    // pass only a level that holds for T_DELAY, as the detector's slow output does
    assign #(T_DELAY) pg = level;
endmodule

// burst control and footer gate level
// run = !PG or (FIRE and CLK and !CLKD and !CAL), where CLKD is the rising edge of CLK
// delayed by T_STALL that falls with CLK. In the free run the pull-up brings the footer
// gate to VIN with TAU_PULLUP. When VOUT reaches V_HANDOVER, ctl takes the gate over and
// holds it at FG_HELD for T_HANDOVER, until the run level has climbed back to VIN. From
// then on, and in every burst, it sets the run level FG_SLOPE * VOUT + FG_OFFSET.
module wb_ctl #(
    parameter real T_STALL    = 150.0,
    parameter real TAU_PULLUP = 10.0,
    parameter real V_HANDOVER = 0.6,
    parameter real T_HANDOVER = 0.0,
    parameter real FG_SLOPE   = 0.85,
    parameter real FG_OFFSET  = -0.48,
    parameter real FG_HELD    = 0.1
) (
    input  logic tick,
    input  real  dt,
    input  logic clk,
    input  logic pg,
    input  logic cal,
    input  logic fire,
    input  real  vin,
    input  real  vout,
    output logic run,
    output real  fg
);
    logic clk_late;
    logic clkd;
    logic reached = 1'b0;
    logic handed_over = 1'b0;
    real pulled = 0.0;
    real run_level;

    // rise late and fall at once, so that a high half shorter than T_STALL never reaches CLKD
    assign #(T_STALL, 0) clk_late = clk;
    assign clkd = clk && clk_late;

    always @* run = !pg || (fire && clk && !clkd && !cal);

    // start footer's pull-up
    always @(posedge tick) pulled = pulled + (vin - pulled) * (1.0 - $exp(-dt / TAU_PULLUP));

    // hand the footer over once VOUT can drive the run level
    always @(vout) if (!reached && vout >= V_HANDOVER) reached = 1'b1;
    always @(posedge reached) handed_over <= #(T_HANDOVER) 1'b1;

    always @* begin
        run_level = FG_SLOPE * vout + FG_OFFSET;
        if (run_level < 0.0) run_level = 0.0;
        if (pg || handed_over) fg = run_level;
        else if (reached) fg = FG_HELD;
        else fg = pulled;
    end
endmodule

// whole circuit, with the calibration logic acting
// The defaults are round typical values. The model bench overrides every one of them with
// the figures fitted from the block simulations of its corner.
module weirboost_model #(
    parameter real STEP_NS        = 1.0,
    parameter real R_SOURCE       = 2.0,
    parameter real VIN_FIT        = 0.28,
    parameter real OSC_T_DELAY    = 0.0,
    parameter real OSC_TAU_ON     = 12.0,
    parameter real OSC_TAU_OFF    = 5.0,
    parameter real OSC_AMP_PER_V  = 0.8,
    parameter real PUMP_VOC       = 6.0,
    parameter real VOC_EXPONENT   = 1.0,
    parameter real PUMP_R_OUT     = 13.0e3,
    parameter real PUMP_V_FOOT    = 0.1,
    parameter real PUMP_V_KNEE    = 0.23,
    parameter real PUMP_V_SOFT    = 0.01,
    parameter real TAU_PULLUP     = 10.0,
    parameter real V_HANDOVER     = 0.67,
    parameter real T_HANDOVER     = 0.0,
    parameter real FG_HELD        = 0.1,
    parameter real FG_SLOPE       = 0.84,
    parameter real FG_OFFSET      = -0.46,
    parameter real P_TANK         = 1.3e-3,
    parameter real P_EXPONENT     = 2.0,
    parameter real E_PUMP         = 8.0,
    parameter real I_STOP         = 0.0,
    parameter real E_START        = 0.0,
    parameter real Q_GATE         = 0.0,
    parameter real TAU_GATE       = 90.0,
    parameter real C_RES          = 310e-12,
    parameter real R_LOAD         = 1.0e6,
    parameter real R_DIV          = 13.0e6,
    parameter real I_OWN          = 2.5e-6,
    parameter real DIV_RATIO      = 12.0 / 29.0,
    parameter real CMP_OFFSET     = 0.0,
    parameter real CMP_STEP       = 2.0e-3,
    parameter real CMP_T_DECIDE   = 10.0,
    parameter real PG_TRIP_UP     = 1.26,
    parameter real PG_TRIP_DOWN   = 1.08,
    parameter real PG_T_DELAY     = 60.0,
    parameter real T_STALL        = 150.0
) (
    input  real  vteg,
    input  real  vref,
    input  real  iload,
    input  logic ckin,
    output real  vin,
    output real  iin,
    output real  vout,
    output logic pg,
    output logic cal,
    output logic done,
    output logic run
);
    logic tick = 1'b0;
    real envelope, amplitude, fg, ipump, idrawn, fb, inp;
    logic below, fire, burst;
    logic [4:0] trim;

    // analog time step
    always #(STEP_NS / 2.0) tick = ~tick;

    // a burst is a run of the oscillator in regulation, not the free run
    assign burst = run && pg && !cal;

    wb_source #(.R_SOURCE(R_SOURCE)) source (.vteg(vteg), .iin(iin), .vin(vin));

    wb_osc #(.T_DELAY(OSC_T_DELAY), .TAU_ON(OSC_TAU_ON), .TAU_OFF(OSC_TAU_OFF), .AMP_PER_V(OSC_AMP_PER_V))
        oscillator (.tick(tick), .dt(STEP_NS), .run(run), .vin(vin), .envelope(envelope), .amplitude(amplitude));

    wb_pump #(.VIN_FIT(VIN_FIT), .VOC(PUMP_VOC), .VOC_EXPONENT(VOC_EXPONENT), .R_OUT(PUMP_R_OUT), .V_FOOT(PUMP_V_FOOT), .V_KNEE(PUMP_V_KNEE),
              .V_SOFT(PUMP_V_SOFT))
        pump (.vin(vin), .fg(fg), .envelope(envelope), .vout(vout), .iout(ipump));

    wb_input_power #(.VIN_FIT(VIN_FIT), .P_TANK(P_TANK), .P_EXPONENT(P_EXPONENT), .E_PUMP(E_PUMP), .I_STOP(I_STOP),
                     .E_START(E_START))
        input_power (.tick(tick), .dt(STEP_NS), .burst(burst), .vin(vin), .envelope(envelope), .ipump(ipump), .iin(iin));

    wb_reservoir #(.CAP(C_RES), .R_LOAD(R_LOAD), .R_DIV(R_DIV), .I_OWN(I_OWN), .Q_GATE(Q_GATE),
                   .TAU_GATE(TAU_GATE))
        reservoir (.tick(tick), .dt(STEP_NS), .burst(burst), .ipump(ipump), .iload(iload), .vout(vout), .idrawn(idrawn));

    wb_divider #(.RATIO(DIV_RATIO)) divider (.vout(vout), .fb(fb));

    wb_calsw calsw (.cal(cal), .fb(fb), .vref(vref), .inp(inp));

    wb_comparator #(.OFFSET(CMP_OFFSET), .STEP(CMP_STEP), .T_DECIDE(CMP_T_DECIDE))
        comparator (.clk(ckin), .inp(inp), .inn(vref), .trim(trim), .done(done), .below(below), .fire(fire));

    wb_pgd #(.TRIP_UP(PG_TRIP_UP), .TRIP_DOWN(PG_TRIP_DOWN), .T_DELAY(PG_T_DELAY))
        pgd (.tick(tick), .vout(vout), .pg(pg));

    wb_ctl #(.T_STALL(T_STALL), .TAU_PULLUP(TAU_PULLUP), .V_HANDOVER(V_HANDOVER), .T_HANDOVER(T_HANDOVER),
             .FG_SLOPE(FG_SLOPE), .FG_OFFSET(FG_OFFSET), .FG_HELD(FG_HELD))
        ctl (.tick(tick), .dt(STEP_NS), .clk(ckin), .pg(pg), .cal(cal), .fire(fire), .vin(vin), .vout(vout), .run(run), .fg(fg));

    trim_sar search (.clk(ckin), .rst_n(pg), .below(below), .cal(cal), .done(done), .trim(trim));
endmodule
