// -----------------------------------------------------------------------------
// jonosc_model.sv  Real-number model of the oscillator
// -----------------------------------------------------------------------------

`timescale 1ps / 1fs

module jonosc_model #(
    parameter string PARAMETER_FILE = "jonosc_model.txt",
    parameter string SUPPLY_FILE    = ""
) (
    input  logic run,
    input  logic sen,
    input  logic vsel,
    input  real  vdd,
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

    // Phase 2 on VS, one row a temperature, ascending: temperature (C),
    // VS per volt of VDD, VS offset (V), Ceff (F), tSW at TABLE_VDD (s) and,
    // optionally, tSW per volt of VDD (s/V). VS = ratio * VDD + offset, with
    // ICH and tSR from the table above. Without SUPPLY_FILE the model has no
    // supply phase.
    localparam int  SUPPLY_ROWS_MAX = 16;
    localparam real TABLE_VDD       = 1.8;

    real supply_temperature [SUPPLY_ROWS_MAX];
    real supply_ratio       [SUPPLY_ROWS_MAX];
    real supply_offset      [SUPPLY_ROWS_MAX];
    real supply_ceff        [SUPPLY_ROWS_MAX];
    real supply_tsw         [SUPPLY_ROWS_MAX];
    real supply_tsw_slope   [SUPPLY_ROWS_MAX];
    int  supply_rows = 0;

    // Set by the bench
    real temperature_c   = 27.0;
    real settle_error    = 0.0;
    real settle_tau_s    = 5.0e-6;
    real vs_settle_error = 0.0;
    real vs_settle_tau_s = 1.0e-6;

    real vd, ich, ceff, tsw, tsr, vs;
    real half_period_s;
    real started_ps;
    real sen_rise_ps;
    bit  phase_on_vs = 1'b0;
    int  vsel_without_sen = 0;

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

    initial begin : read_supply_table
        int    handle;
        int    fields;
        string line;

        if (SUPPLY_FILE != "") begin
            handle = $fopen(SUPPLY_FILE, "r");
            if (handle == 0) begin
                $display("jonosc_model: cannot open %s", SUPPLY_FILE);
                $fatal(1);
            end
            while (!$feof(handle)) begin
                line = "";
                void'($fgets(line, handle));
                if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                    continue;
                if (supply_rows == SUPPLY_ROWS_MAX) begin
                    $display("jonosc_model: more than %0d rows in %s", SUPPLY_ROWS_MAX, SUPPLY_FILE);
                    $fatal(1);
                end
                supply_tsw_slope[supply_rows] = 0.0;
                fields = $sscanf(line, "%f %f %f %f %f %f",
                                 supply_temperature[supply_rows], supply_ratio[supply_rows],
                                 supply_offset[supply_rows], supply_ceff[supply_rows],
                                 supply_tsw[supply_rows], supply_tsw_slope[supply_rows]);
                if (fields != 5 && fields != 6) begin
                    $display("jonosc_model: unreadable row in %s: %s", SUPPLY_FILE, line);
                    $fatal(1);
                end
                supply_rows++;
            end
            $fclose(handle);
            if (supply_rows < 2) begin
                $display("jonosc_model: %0d rows in %s, 2 at least expected", supply_rows, SUPPLY_FILE);
                $fatal(1);
            end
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

    task automatic locate_supply(input real temperature);
        index = 0;
        while (index < supply_rows - 2 && supply_temperature[index + 1] < temperature)
            index++;
        share = (temperature - supply_temperature[index])
              / (supply_temperature[index + 1] - supply_temperature[index]);
        if (share < 0.0)
            share = 0.0;
        if (share > 1.0)
            share = 1.0;
    endtask

    // -------------------------------------------------------------------------
    // Half period
    // -------------------------------------------------------------------------

    // T/2 = Ceff * VD / ICH + tSW + tSR, stretched after a restart by
    // settle_error decaying with settle_tau_s. A phase on VS has VS in place
    // of VD with its own Ceff and tSW, tSW follows VDD by its slope (it runs
    // from VC2 = VS up to S = VSW), and VS starts settle_error short of
    // its final level when sen rises.
    task automatic next_half_period(input real temperature, input real since_start_s,
                                    input bit on_vs, input real since_sen_s);
        locate(temperature);
        vd   = blend(table_vd[index],   table_vd[index + 1]);
        ich  = blend(table_ich[index],  table_ich[index + 1]);
        ceff = blend(table_ceff[index], table_ceff[index + 1]);
        tsw  = blend(table_tsw[index],  table_tsw[index + 1]);
        tsr  = blend(table_tsr[index],  table_tsr[index + 1]);
        if (on_vs) begin
            locate_supply(temperature);
            vs   = blend(supply_ratio[index], supply_ratio[index + 1]) * vdd
                 + blend(supply_offset[index], supply_offset[index + 1]);
            vs   = vs * (1.0 - vs_settle_error * $exp(-since_sen_s / vs_settle_tau_s));
            ceff = blend(supply_ceff[index], supply_ceff[index + 1]);
            tsw  = blend(supply_tsw[index],  supply_tsw[index + 1])
                 + blend(supply_tsw_slope[index], supply_tsw_slope[index + 1]) * (vdd - TABLE_VDD);
            half_period_s = ceff * vs / ich + tsw + tsr;
        end else begin
            half_period_s = ceff * vd / ich + tsw + tsr;
        end
        half_period_s = half_period_s
                      * (1.0 + settle_error * $exp(-since_start_s / settle_tau_s));
    endtask

    // -------------------------------------------------------------------------
    // Output
    // -------------------------------------------------------------------------

    // osc starts high, as OUT does in the circuit's start state with C1
    // ramping first. A stop holds the level of the half period that was
    // running.
    initial osc = 1'b1;

    initial sen_rise_ps = 0.0;

    always @(posedge sen)
        sen_rise_ps = $realtime;

    bit running = 1'b0;

    // OUT low is phase 2, where C2 ramps against M4's gate. vsel is read as
    // the phase starts, since the counter moves it only in phase 1.
    always begin : oscillate
        wait (run === 1'b1);
        if (!running) begin
            started_ps = $realtime;
            running    = 1'b1;
        end
        phase_on_vs = osc === 1'b0 && vsel === 1'b1;
        if (phase_on_vs && supply_rows == 0) begin
            $display("jonosc_model: vsel high with no supply table");
            $fatal(1);
        end
        if (phase_on_vs && sen !== 1'b1)
            vsel_without_sen++;
        next_half_period(temperature_c, ($realtime - started_ps) * 1.0e-12,
                         phase_on_vs, ($realtime - sen_rise_ps) * 1.0e-12);
        #(half_period_s * 1.0e12);
        if (run === 1'b1)
            osc = ~osc;
        else
            running = 1'b0;
    end

endmodule
