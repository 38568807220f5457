// -----------------------------------------------------------------------------
// jonosc_counter.sv  Conversion counter with watchdog and hold-off
// -----------------------------------------------------------------------------

module jonosc_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        short_conv,
    output logic [15:0] code,
    output logic        valid
);

    // -------------------------------------------------------------------------
    // Limits
    // -------------------------------------------------------------------------

    localparam logic [8:0]  PERIODS_LONG  = 9'd256;
    localparam logic [8:0]  PERIODS_SHORT = 9'd16;
    localparam logic [15:0] OVERRUN_LONG  = 16'd38400;
    localparam logic [15:0] OVERRUN_SHORT = 16'd2400;
    localparam logic [9:0]  QUIET_LIMIT   = 10'd512;
    localparam logic [11:0] HOLDOFF_LAST  = 12'd2999;
    localparam logic [15:0] CODE_TRIPPED  = 16'hFFFF;

    typedef enum logic [1:0] {
        WAIT_EDGE,
        HOLDOFF,
        ARMED,
        CONVERTING
    } state_t;

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    logic osc_meta, osc_sync, osc_last;
    logic short_meta, short_sync;
    logic [2:0] primed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta   <= 1'b0;
            osc_sync   <= 1'b0;
            osc_last   <= 1'b0;
            short_meta <= 1'b0;
            short_sync <= 1'b0;
            primed     <= '0;
        end else begin
            osc_meta   <= osc;
            osc_sync   <= osc_meta;
            osc_last   <= osc_sync;
            short_meta <= short_conv;
            short_sync <= short_meta;
            primed     <= {primed[1:0], 1'b1};
        end
    end

    // osc_last holds a sampled level only from the third cycle after
    // reset. An OUT that is already high at the release would otherwise
    // look like a first edge and start the hold-off early.
    logic edge_seen;
    assign edge_seen = osc_sync & ~osc_last & primed[2];

    // -------------------------------------------------------------------------
    // Conversion control
    // -------------------------------------------------------------------------

    state_t      state;
    logic        length_short;
    logic [15:0] cycles;
    logic [8:0]  periods;
    logic [9:0]  quiet;
    logic [11:0] holdoff;

    logic [8:0]  periods_target;
    logic [15:0] overrun_limit;
    logic        length_changed;
    logic        quiet_trip;
    logic        overrun_trip;
    logic        conversion_done;

    assign periods_target  = length_short ? PERIODS_SHORT : PERIODS_LONG;
    assign overrun_limit   = length_short ? OVERRUN_SHORT : OVERRUN_LONG;
    assign length_changed  = short_sync != length_short;

    // quiet counts the cycles since the last edge, so reaching the limit
    // means a full 512 cycles passed without one.
    assign quiet_trip      = state != WAIT_EDGE && !edge_seen && quiet == QUIET_LIMIT - 10'd1;
    assign overrun_trip    = state == CONVERTING && cycles == overrun_limit;
    assign conversion_done = state == CONVERTING && edge_seen
                             && periods == periods_target - 9'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= WAIT_EDGE;
            length_short <= 1'b0;
            cycles       <= '0;
            periods      <= '0;
            quiet        <= '0;
            holdoff      <= '0;
            code         <= CODE_TRIPPED;
            valid        <= 1'b0;
        end else begin

            // Edge watchdog
            if (edge_seen || state == WAIT_EDGE)
                quiet <= '0;
            else
                quiet <= quiet + 10'd1;

            if (quiet_trip || overrun_trip) begin
                state   <= WAIT_EDGE;
                cycles  <= '0;
                periods <= '0;
                holdoff <= '0;
                code    <= CODE_TRIPPED;
                valid   <= 1'b0;
            end else begin
                case (state)

                    // First edge after reset or a trip
                    WAIT_EDGE: begin
                        length_short <= short_sync;
                        holdoff      <= '0;
                        if (edge_seen)
                            state <= HOLDOFF;
                    end

                    // A length change here only sets the first conversion
                    HOLDOFF: begin
                        length_short <= short_sync;
                        holdoff      <= holdoff + 12'd1;
                        if (holdoff == HOLDOFF_LAST)
                            state <= ARMED;
                    end

                    // Wait for the start edge
                    ARMED: begin
                        length_short <= short_sync;
                        cycles       <= '0;
                        periods      <= '0;
                        if (edge_seen && !length_changed)
                            state <= CONVERTING;
                    end

                    // Count clk cycles between edges
                    CONVERTING: begin
                        if (length_changed) begin
                            length_short <= short_sync;
                            valid        <= 1'b0;
                            state        <= ARMED;
                        end else if (conversion_done) begin
                            code    <= cycles + 16'd1;
                            valid   <= 1'b1;
                            cycles  <= '0;
                            periods <= '0;
                        end else begin
                            cycles <= cycles + 16'd1;
                            if (edge_seen)
                                periods <= periods + 9'd1;
                        end
                    end

                    default: state <= WAIT_EDGE;

                endcase
            end
        end
    end

endmodule
