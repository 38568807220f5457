// -----------------------------------------------------------------------------
// model_tb.sv  Model periods at the twelve temperatures
// -----------------------------------------------------------------------------

`timescale 1ps / 1fs

// The table is named by a define (iverilog -DMODEL_TABLE="path"), because
// Icarus 13 cannot bind a string parameter passed on to an instance.
`ifndef MODEL_TABLE
`define MODEL_TABLE "jonosc_model.txt"
`endif

module model_tb #(
    parameter int SKIPPED = 2,
    parameter int PERIODS = 16
);

    logic run  = 1'b0;
    logic sen  = 1'b0;
    logic vsel = 1'b0;
    real  vdd  = 1.8;
    logic osc;

    jonosc_model #(.PARAMETER_FILE(`MODEL_TABLE)) model (
        .run  (run),
        .sen  (sen),
        .vsel (vsel),
        .vdd  (vdd),
        .osc  (osc)
    );

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------

    // The model reads temperature_c at the start of each half period, so the
    // first periods after a change are skipped.
    initial begin : sweep
        real temperature;
        real first_edge;
        real period;

        model.settle_error = 0.0;
        #1000;
        run = 1'b1;
        for (int step = 0; step < 12; step++) begin
            temperature = -40.0 + 15.0 * step;
            model.temperature_c = temperature;
            repeat (SKIPPED) @(posedge osc);
            first_edge = $realtime;
            repeat (PERIODS) @(posedge osc);
            period = ($realtime - first_edge) * 1.0e-12 / PERIODS;
            $display("model_period %0.1f %.9e", temperature, period);
        end
        run = 1'b0;
        $display("model_done");
        $finish;
    end

    // A model that stops toggling ends the run here, at twice the longest
    // legal period for every period counted.
    initial begin : watchdog
        #(12 * (SKIPPED + PERIODS) * 3.0e6);
        $display("model_stalled");
        $fatal(1);
    end

endmodule
