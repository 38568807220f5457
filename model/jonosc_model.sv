// -----------------------------------------------------------------------------
// jonosc_model.sv  Real-number model of the oscillator
// -----------------------------------------------------------------------------

`timescale 1ps / 1fs

module jonosc_model #(
    parameter string PARAMETER_FILE = "jonosc_model.txt"
) (
    input  logic run,
    output logic osc
);

    // -------------------------------------------------------------------------
    // Block tables against temperature
    // -------------------------------------------------------------------------

    // One row a temperature, ascending: temperature (C), VD (V), ICH (A),
    // Ceff (F), tSW (s), tSR (s). Lines that start with '#' are comments.
    localparam int ROWS = 12;

    real table_temperature [ROWS];
    real table_vd          [ROWS];
    real table_ich         [ROWS];
    real table_ceff        [ROWS];
    real table_tsw         [ROWS];
    real table_tsr         [ROWS];

    // Set by the bench
    real temperature_c = 27.0;
    real settle_error  = 0.0;
    real settle_tau_s  = 5.0e-6;

    real vd, ich, ceff, tsw, tsr;
    real half_period_s;
    real started_ps;

    initial begin : read_table
        int    handle;
        int    row;
        int    fields;
        string line;

        handle = $fopen(PARAMETER_FILE, "r");
        if (handle == 0) begin
            $display("jonosc_model: cannot open %s", PARAMETER_FILE);
            $fatal(1);
        end
        row = 0;
        while (!$feof(handle) && row < ROWS) begin
            line = "";
            void'($fgets(line, handle));
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            fields = $sscanf(line, "%f %f %f %f %f %f",
                             table_temperature[row], table_vd[row], table_ich[row],
                             table_ceff[row], table_tsw[row], table_tsr[row]);
            if (fields != 6) begin
                $display("jonosc_model: unreadable row in %s: %s", PARAMETER_FILE, line);
                $fatal(1);
            end
            row++;
        end
        $fclose(handle);
        if (row != ROWS) begin
            $display("jonosc_model: %0d rows in %s, %0d expected", row, PARAMETER_FILE, ROWS);
            $fatal(1);
        end
    end

    // -------------------------------------------------------------------------
    // Linear interpolation, held flat outside the table
    // -------------------------------------------------------------------------

    int  index;
    real share;

    task automatic locate(input real temperature);
        index = 0;
        while (index < ROWS - 2 && table_temperature[index + 1] < temperature)
            index++;
        share = (temperature - table_temperature[index])
              / (table_temperature[index + 1] - table_temperature[index]);
        if (share < 0.0)
            share = 0.0;
        if (share > 1.0)
            share = 1.0;
    endtask

    function automatic real blend(input real low, input real high);
        return low + share * (high - low);
    endfunction

    // -------------------------------------------------------------------------
    // Half period
    // -------------------------------------------------------------------------

    // T/2 = Ceff * VD / ICH + tSW + tSR, stretched after a restart by
    // settle_error decaying with settle_tau_s
    task automatic next_half_period(input real temperature, input real since_start_s);
        locate(temperature);
        vd   = blend(table_vd[index],   table_vd[index + 1]);
        ich  = blend(table_ich[index],  table_ich[index + 1]);
        ceff = blend(table_ceff[index], table_ceff[index + 1]);
        tsw  = blend(table_tsw[index],  table_tsw[index + 1]);
        tsr  = blend(table_tsr[index],  table_tsr[index + 1]);
        half_period_s = (ceff * vd / ich + tsw + tsr)
                      * (1.0 + settle_error * $exp(-since_start_s / settle_tau_s));
    endtask

    // -------------------------------------------------------------------------
    // Output
    // -------------------------------------------------------------------------

    // osc starts high, as OUT does in the circuit's start state with C1
    // ramping first. A stop holds the level of the half period that was
    // running.
    initial osc = 1'b1;

    bit running = 1'b0;

    always begin : oscillate
        wait (run === 1'b1);
        if (!running) begin
            started_ps = $realtime;
            running    = 1'b1;
        end
        next_half_period(temperature_c, ($realtime - started_ps) * 1.0e-12);
        #(half_period_s * 1.0e12);
        if (run === 1'b1)
            osc = ~osc;
        else
            running = 1'b0;
    end

endmodule
