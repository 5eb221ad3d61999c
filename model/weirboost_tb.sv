// weirboost model record
`timescale 1ns / 1ps

module weirboost_tb;

    localparam real PERIOD = 250.0;

    real vteg = 0.0;
    real iload = 0.0;
    real vref = 0.6;
    logic ckin = 1'b0;
    real vin, iin, vout;
    logic pg, cal, done, run;

    string stimulus_name, record_name;
    real sample_ns = 5.0;
    real stop_ns;
    integer stimulus, record;

    // the model bench writes the fitted parameters as an override list
    weirboost_model #(
`include "weirboost_params.svh"
    ) dut (.vteg(vteg), .vref(vref), .iload(iload), .ckin(ckin), .vin(vin), .iin(iin),
                         .vout(vout), .pg(pg), .cal(cal), .done(done), .run(run));

    // 4 MHz clock
    always #(PERIOD / 2.0) ckin = ~ckin;

    // follow the stimulus: input ramps linearly between its points, the load steps
    // Each line holds a time in ns, the open-circuit input in V and the load in A.
    initial begin : follow
        real at, level, load, last_at, last_level;
        if (!$value$plusargs("stimulus=%s", stimulus_name)) $fatal(1, "no +stimulus");
        stimulus = $fopen(stimulus_name, "r");
        if (stimulus == 0) $fatal(1, "cannot read %s", stimulus_name);
        last_at = 0.0;
        last_level = 0.0;
        while ($fscanf(stimulus, "%f %f %f\n", at, level, load) == 3) begin
            while ($realtime < at) begin
                vteg = last_level + (level - last_level) * ($realtime - last_at) / (at - last_at);
                #1;
            end
            vteg = level;
            iload = load;
            last_at = at;
            last_level = level;
        end
        $fclose(stimulus);
    end

    // sample the record
    initial begin
        if (!$value$plusargs("record=%s", record_name)) $fatal(1, "no +record");
        if (!$value$plusargs("stop_ns=%f", stop_ns)) $fatal(1, "no +stop_ns");
        void'($value$plusargs("sample_ns=%f", sample_ns));
        record = $fopen(record_name, "w");
        if (record == 0) $fatal(1, "cannot write %s", record_name);
        $fdisplay(record, "time_ns vteg iload vin iin vout pg cal done run");
        $display("model: recording %0.1f us into %s", stop_ns / 1000.0, record_name);
        while ($realtime <= stop_ns) begin
            $fdisplay(record, "%0.3f %0.5f %0.4e %0.6f %0.6e %0.6f %b %b %b %b",
                      $realtime, vteg, iload, vin, iin, vout, pg, cal, done, run);
            #(sample_ns);
        end
        $fclose(record);
        $display("model: finished at %0.1f us", $realtime / 1000.0);
        $finish;
    end

endmodule
