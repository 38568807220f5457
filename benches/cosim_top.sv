// -----------------------------------------------------------------------------
// cosim_top.sv  Counter top for the whole-circuit co-simulation
// -----------------------------------------------------------------------------

// The co-simulator delivers no events to a top without a timescale, and its
// outputs then stay low without a message.
`timescale 1ns / 1ps

module cosim_top #(
    parameter int HOLDOFF_CYCLES = 500
) (
    input  logic clk,
    input  logic rst_n,
    input  logic osc,
    input  logic short_conv,
    input  logic vsense,
    output logic valid,
    output logic vvalid,
    output logic sen,
    output logic vsel
);

    logic [15:0] code;
    logic [15:0] vcode;

    jonosc_counter #(.HOLDOFF_CYCLES(HOLDOFF_CYCLES)) counter (
        .clk        (clk),
        .rst_n      (rst_n),
        .osc        (osc),
        .short_conv (short_conv),
        .vsense     (vsense),
        .code       (code),
        .valid      (valid),
        .sen        (sen),
        .vsel       (vsel),
        .vcode      (vcode),
        .vvalid     (vvalid)
    );

    // -------------------------------------------------------------------------
    // Output log
    // -------------------------------------------------------------------------

    // The codes leave through this file rather than through 32 bridges. A
    // strobed line is written at the end of its time step, so the file is
    // flushed on the next clock edge, because the run ends on a stop and
    // never reaches a $finish.
    integer log;

    initial log = $fopen("cosim_outputs.txt", "w");

    always @(code or vcode or valid or vvalid or sen or vsel)
        $fstrobe(log, "%0.4f code=%0d valid=%b vcode=%0d vvalid=%b sen=%b vsel=%b",
                 $realtime, code, valid, vcode, vvalid, sen, vsel);

    always @(posedge clk)
        $fflush(log);

endmodule
