// trim_sar bench around the comparator model
`timescale 1ns / 1ps

// run one comparator offset through a power-up and two restarts
module trim_sar_case #(
    parameter integer INDEX             = 0,
    parameter integer STEP_UV           = 2000,
    parameter integer OFFSET_MILLISTEPS = 0,
    parameter integer SEED              = 1
) (
    input  logic   clk,
    input  logic   start,
    output logic   finished,
    output integer failures
);

    localparam real VREF      = 0.6;
    localparam real STEP      = STEP_UV * 1.0e-6;
    localparam real OFFSET    = OFFSET_MILLISTEPS * STEP_UV * 1.0e-9;
    localparam real VOUT_HIGH = 1.5;
    localparam real VOUT_LOW  = 1.0;
    localparam real FB_LOW    = 0.3;
    localparam real FB_HIGH   = 0.9;

    // DONE is set at the 11th rising edge after PG: 2 edges of release and 9 of search
    localparam integer SEARCH_EDGES  = 11;
    localparam integer SEARCH_CLOCKS = 14;

    // end the trim range at 15.5 steps, the half step of DONE included
    localparam logic       INSIDE     = OFFSET_MILLISTEPS <= 15500 && OFFSET_MILLISTEPS >= -15500;
    localparam logic [4:0] FULL_SCALE = OFFSET_MILLISTEPS > 0 ? 5'b11111 : 5'b01111;

    real        vout = 0.0;
    real        fb = VREF;
    real        vref = VREF;
    real        inp;
    real        vin = 0.3;
    real        gate;
    logic       pg;
    logic       cal;
    logic       done;
    logic [4:0] trim;
    logic       below;
    logic       fire;
    logic       run;

    logic   tick = 1'b0;
    integer seed = SEED;
    string  name;
    real    residual = 0.0;

    integer edges = 0;

    logic watch_known = 1'b0;
    logic watch_search = 1'b0;
    logic watch_burst = 1'b0;
    logic saw_unknown;
    logic saw_run;
    logic saw_burst;

    wb_pgd pgd (
        .tick(tick),
        .vout(vout),
        .pg  (pg)
    );

    wb_calsw calsw (
        .cal (cal),
        .fb  (fb),
        .vref(vref),
        .inp (inp)
    );

    wb_comparator #(
        .OFFSET(OFFSET),
        .STEP  (STEP)
    ) comparator (
        .clk  (clk),
        .inp  (inp),
        .inn  (vref),
        .trim (trim),
        .done (done),
        .below(below),
        .fire (fire)
    );

    trim_sar dut (
        .clk  (clk),
        .rst_n(pg),
        .below(below),
        .cal  (cal),
        .done (done),
        .trim (trim)
    );

    wb_ctl ctl (
        .tick(tick),
        .dt  (5.0),
        .clk (clk),
        .pg  (pg),
        .cal (cal),
        .fire(fire),
        .vin (vin),
        .vout(vout),
        .run (run),
        .fg  (gate)
    );

    // name the case
    initial begin
        finished = 1'b0;
        failures = 0;
        name = $sformatf("case %0d (step %.2f mV, offset %+.3f mV)", INDEX, STEP * 1e3, OFFSET * 1e3);
    end

    // tick the detector only while this case runs
    always @(posedge start) while (start) #2.5 tick = ~tick;

    // count clock edges from the last rise of PG
    always @(posedge pg) edges = 0;
    always @(posedge clk) edges = edges + 1;

    // sample halfway between ticks, away from every edge of the model
    always @(posedge tick) begin
        #2.5;
        if (watch_known && (^{pg, cal, done, trim, below, fire, run}) === 1'bx) saw_unknown = 1'b1;
        if (watch_search && pg === 1'b1 && cal === 1'b1 && run !== 1'b0) saw_run = 1'b1;
        if (watch_burst && run === 1'b1) saw_burst = 1'b1;
    end

    // count and name a failed check
    task automatic miss(input string phase, input string what);
        failures = failures + 1;
        $display("FAIL %s, %s: %s", name, phase, what);
    endtask

    // scramble every register of the logic
    task automatic scramble;
        dut.release_sync = $random(seed);
        dut.state        = $random(seed);
        dut.bit_index    = $random(seed);
        dut.sign         = $random(seed);
        dut.trim         = $random(seed);
        dut.cal          = $random(seed);
        dut.done         = $random(seed);
    endtask

    // wait a bounded number of ticks for PG to reach a level
    task automatic wait_pg(input logic level);
        for (integer ticks = 0; ticks < 100 && pg !== level; ticks = ticks + 1) @(posedge tick);
    endtask

    // judge the final code by the residual that it leaves with the half step
    task automatic check_code(input string phase);
        real correction;

        if ((^trim) === 1'bx) begin
            miss(phase, $sformatf("code %b is unknown", trim));
            return;
        end

        correction = (trim[3:0] + 0.5) * STEP;
        if (!trim[4]) correction = -correction;
        residual = OFFSET - correction;

        if (INSIDE && (residual > 0.5 * STEP * (1.0 + 1e-9) || residual < -0.5 * STEP * (1.0 + 1e-9)))
            miss(phase, $sformatf("code %b leaves %+.3f mV, over half a step", trim, residual * 1e3));
        if (!INSIDE && trim !== FULL_SCALE)
            miss(phase, $sformatf("code %b beyond the range, full scale is %b", trim, FULL_SCALE));
    endtask

    // follow one search from PG to DONE
    task automatic search(input string phase);
        integer clocks;
        logic   cal_fell;

        wait_pg(1'b1);
        if (pg !== 1'b1) begin
            miss(phase, "PG never rose");
            return;
        end

        cal_fell = cal !== 1'b1;
        saw_run = 1'b0;
        watch_search = 1'b1;
        clocks = 0;
        while (done !== 1'b1 && clocks < SEARCH_CLOCKS) begin
            @(negedge clk);
            clocks = clocks + 1;
            if (done !== 1'b1 && cal !== 1'b1) cal_fell = 1'b1;
        end
        watch_search = 1'b0;

        if (cal_fell) miss(phase, "CAL fell before the search ended");
        if (saw_run) miss(phase, "the oscillator ran during the search");
        if (done !== 1'b1) begin
            miss(phase, $sformatf("no DONE within %0d clocks of PG", SEARCH_CLOCKS));
            return;
        end
        if (cal !== 1'b0) miss(phase, "CAL still high after DONE");
        if (edges !== SEARCH_EDGES) miss(phase, $sformatf("DONE at edge %0d after PG, not %0d", edges, SEARCH_EDGES));
        check_code(phase);
    endtask

    // toggle the comparator after DONE and hold the code
    task automatic hold(input string phase, input integer clocks);
        logic [4:0] code;
        logic       moved;
        logic       saw_below;
        logic       saw_above;

        code = trim;
        moved = 1'b0;
        saw_below = 1'b0;
        saw_above = 1'b0;
        saw_burst = 1'b0;
        watch_burst = 1'b1;
        for (integer clock = 0; clock < clocks; clock = clock + 1) begin
            @(posedge clk);
            #1;
            if (clock < 2) fb = clock == 0 ? FB_LOW : FB_HIGH;
            else           fb = $random(seed) & 1 ? FB_LOW : FB_HIGH;
            @(negedge clk);
            if (done !== 1'b1 || cal !== 1'b0 || trim !== code) moved = 1'b1;
            if (below === 1'b1) saw_below = 1'b1;
            if (below === 1'b0) saw_above = 1'b1;
        end
        watch_burst = 1'b0;
        fb = VREF;

        if (moved) miss(phase, $sformatf("DONE, CAL or the code moved after DONE (code %b, was %b)", trim, code));
        if (!saw_below || !saw_above) miss(phase, "the comparator did not decide both ways after DONE");
        if (!saw_burst) miss(phase, "no burst after DONE with FB below VREF");
    endtask

    // take VOUT under the falling trip for a random time
    task automatic drop_pg(input string phase);
        integer low_ns;

        #({$random(seed)} % 250);
        low_ns = 100 + {$random(seed)} % 800;
        vout = VOUT_LOW;
        wait_pg(1'b0);
        if (pg !== 1'b0) miss(phase, "PG never fell");
        #(low_ns);
        if (cal !== 1'b1 || done !== 1'b0) miss(phase, $sformatf("CAL %b and DONE %b while PG was low", cal, done));
        vout = VOUT_HIGH;
    endtask

    initial begin : run_case
        integer clocks;

        @(posedge start);
        $display("%s: start", name);

        // reset from random register values
        vout = 0.0;
        fb = VREF;
        scramble();
        repeat (3) @(negedge clk);
        saw_unknown = 1'b0;
        watch_known = 1'b1;
        if ((^{cal, done, trim}) === 1'bx)
            miss("reset", $sformatf("unknown outputs in reset: CAL %b, DONE %b, code %b", cal, done, trim));
        if (cal !== 1'b1 || done !== 1'b0) miss("reset", $sformatf("CAL %b and DONE %b in reset", cal, done));

        // power up at a random phase of the clock
        #({$random(seed)} % 250);
        vout = VOUT_HIGH;
        search("power-up");
        $display("%s: power-up code %b, residual %+.2f steps", name, trim, residual / STEP);
        hold("power-up", 12);

        // drop PG after DONE
        drop_pg("drop after DONE");
        search("restart after DONE");
        hold("restart after DONE", 6);

        // drop PG in the middle of the next search
        drop_pg("drop before a new search");
        wait_pg(1'b1);
        clocks = 1 + {$random(seed)} % 9;
        repeat (clocks) @(negedge clk);
        #({$random(seed)} % 250);
        if (done !== 1'b0) miss("drop in the middle of a search", "DONE was already set when PG fell");
        drop_pg("drop in the middle of a search");
        search("restart in the middle of a search");
        hold("restart in the middle of a search", 6);

        watch_known = 1'b0;
        if (saw_unknown) miss("after reset", "an output was unknown");
        vout = 0.0;
        $display("%s: %0d failed checks", name, failures);
        finished = 1'b1;
    end

endmodule


module trim_sar_bench;

    localparam real    PERIOD = 250.0;
    localparam integer SEED   = 7;

    // take three trim steps from the comparator's spread: ss_cold, nominal, ff_hot at the search supply
    localparam integer STEPS = 3;

    // place fixed offsets at the edges of the range and stratified random ones out to 24 steps
    localparam integer EDGE_CASES     = 10;
    localparam integer RANDOM_CASES   = 16;
    localparam integer SPAN           = 24000;
    localparam integer CASES_PER_STEP = EDGE_CASES + RANDOM_CASES;
    localparam integer CASES          = STEPS * CASES_PER_STEP;

    function automatic integer step_uv(input integer number);
        case (number / CASES_PER_STEP)
            0:       step_uv = 1460;
            1:       step_uv = 2000;
            default: step_uv = 4110;
        endcase
    endfunction

    // offset of a case in thousandths of a step
    function automatic integer offset_millisteps(input integer number);
        integer slot;
        integer width;
        integer state;

        slot = number % CASES_PER_STEP;
        case (slot)
            0: offset_millisteps = 0;
            1: offset_millisteps = 500;
            2: offset_millisteps = -8000;
            3: offset_millisteps = 8000;
            4: offset_millisteps = -15400;
            5: offset_millisteps = 15400;
            6: offset_millisteps = -15600;
            7: offset_millisteps = 15600;
            8: offset_millisteps = -40000;
            9: offset_millisteps = 40000;
            default: begin
                width = 2 * SPAN / RANDOM_CASES;
                state = SEED;
                for (integer draw = 0; draw <= number; draw = draw + 1)
                    state = state * 1103515245 + 12345;
                offset_millisteps = -SPAN + (slot - EDGE_CASES) * width + ((state >>> 8) & 32'h7fffff) % width;
            end
        endcase
    endfunction

    logic             clk = 1'b0;
    integer           active = -1;
    integer           failures = 0;
    wire  [CASES-1:0] finished;

    always #(PERIOD / 2) clk = ~clk;

    for (genvar position = 0; position < CASES; position = position + 1) begin : cases
        // Clock only the case that runs, which keeps the bench fast. Icarus 13 rejects a
        // genvar in these port expressions, so the select and the outputs go through wires.
        wire        selected = active == position;
        wire        case_clk = clk && selected;
        wire        ended;
        wire [31:0] count;

        trim_sar_case #(
            .INDEX            (position),
            .STEP_UV          (step_uv(position)),
            .OFFSET_MILLISTEPS(offset_millisteps(position)),
            .SEED             (SEED * 1000 + position)
        ) bench (
            .clk     (case_clk),
            .start   (selected),
            .finished(ended),
            .failures(count)
        );

        assign finished[position] = ended;

        always @(posedge ended) failures = failures + count;
    end

    // stop a bench that hangs instead of reporting
    initial begin
        #(CASES * 200 * PERIOD);
        $fatal(1, "trim_sar bench: case %0d never finished", active);
    end

    // run the cases one after another
    initial begin
        $display("trim_sar bench: %0d cases, steps 1.46, 2.00 and 4.11 mV, offsets to %0d steps either side",
                 CASES, SPAN / 1000);
        for (integer number = 0; number < CASES; number = number + 1) begin
            @(negedge clk);
            active = number;
            wait (finished[number] === 1'b1);
        end
        #1;
        $display("trim_sar bench: %0d cases run", CASES);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
