// -----------------------------------------------------------------------------
// model_tb.sv  Model periods over temperature and supply
// -----------------------------------------------------------------------------

`timescale 1ps / 1fs

// The tables are named by defines (iverilog -DMODEL_TABLE="path"), because
// Icarus 13 cannot bind a string parameter passed on to an instance.
`ifndef MODEL_TABLE
`define MODEL_TABLE "jonosc_model.txt"
`endif
`ifndef SUPPLY_TABLE
`define SUPPLY_TABLE "jonosc_model_supply.txt"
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

    jonosc_model #(
        .PARAMETER_FILE (`MODEL_TABLE),
        .SUPPLY_FILE    (`SUPPLY_TABLE)
    ) model (
        .run  (run),
        .sen  (sen),
        .vsel (vsel),
        .vdd  (vdd),
        .osc  (osc)
    );

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------

    // The model reads temperature_c, vsel and vdd at the start of each half
    // period, so the first periods after a change are skipped.
    real supply_temperatures [3] = '{-40.0, 27.0, 125.0};
    real supply_levels       [3] = '{1.62, 1.80, 1.98};

    task automatic measure(output real period);
        real first_edge;

        repeat (SKIPPED) @(posedge osc);
        first_edge = $realtime;
        repeat (PERIODS) @(posedge osc);
        period = ($realtime - first_edge) * 1.0e-12 / PERIODS;
    endtask

    initial begin : sweep
        real temperature;
        real period;

        model.settle_error    = 0.0;
        model.vs_settle_error = 0.0;
        #1000;
        run = 1'b1;

        // Temperature mode at 1.8 V
        for (int step = 0; step < 12; step++) begin
            temperature = -40.0 + 15.0 * step;
            model.temperature_c = temperature;
            measure(period);
            $display("model_period %0.1f %.9e", temperature, period);
        end

        // Phase 2 on VS
        sen  = 1'b1;
        vsel = 1'b1;
        foreach (supply_temperatures[point]) begin
            model.temperature_c = supply_temperatures[point];
            foreach (supply_levels[level]) begin
                vdd = supply_levels[level];
                measure(period);
                $display("model_tb %0.1f %0.2f %.9e", supply_temperatures[point],
                         supply_levels[level], period);
            end
        end
        run = 1'b0;
        $display("model_done");
        $finish;
    end

    // A model that stops toggling ends the run here, at twice the longest
    // legal period for every period counted.
    initial begin : watchdog
        #(21 * (SKIPPED + PERIODS) * 3.0e6);
        $display("model_stalled");
        $fatal(1);
    end

endmodule
