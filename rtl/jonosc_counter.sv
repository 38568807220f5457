// -----------------------------------------------------------------------------
// jonosc_counter.sv  Conversion counter with watchdog, hold-off and supply phase
// -----------------------------------------------------------------------------

module jonosc_counter #(
    parameter int HOLDOFF_CYCLES = 3000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        osc,
    input  logic        short_conv,
    input  logic        vsense,
    output logic [15:0] code,
    output logic        valid,
    output logic        sen,
    output logic        vsel,
    output logic [15:0] vcode,
    output logic        vvalid
);

    // -------------------------------------------------------------------------
    // Limits
    // -------------------------------------------------------------------------

    localparam logic [8:0]  PERIODS_LONG  = 9'd256;
    localparam logic [8:0]  PERIODS_SHORT = 9'd16;
    localparam logic [15:0] OVERRUN_LONG  = 16'd38400;
    localparam logic [15:0] OVERRUN_SHORT = 16'd2400;
    localparam logic [9:0]  QUIET_LIMIT   = 10'd512;
    localparam logic [11:0] HOLDOFF_LAST  = 12'(HOLDOFF_CYCLES - 1);
    localparam logic [15:0] CODE_TRIPPED  = 16'hFFFF;

    typedef enum logic [2:0] {
        WAIT_EDGE,
        HOLDOFF,
        MODE_CHANGE,
        ARMED,
        CONVERTING
    } state_t;

    // -------------------------------------------------------------------------
    // Synchronisers
    // -------------------------------------------------------------------------

    logic osc_meta, osc_sync, osc_last;
    logic short_meta, short_sync;
    logic vsense_meta, vsense_sync;
    logic [2:0] primed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            osc_meta    <= 1'b0;
            osc_sync    <= 1'b0;
            osc_last    <= 1'b0;
            short_meta  <= 1'b0;
            short_sync  <= 1'b0;
            vsense_meta <= 1'b0;
            vsense_sync <= 1'b0;
            primed      <= '0;
        end else begin
            osc_meta    <= osc;
            osc_sync    <= osc_meta;
            osc_last    <= osc_sync;
            short_meta  <= short_conv;
            short_sync  <= short_meta;
            vsense_meta <= vsense;
            vsense_sync <= vsense_meta;
            primed      <= {primed[1:0], 1'b1};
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
    logic        supply_mode;
    logic        supply_next;
    logic [1:0]  select_age;
    logic [15:0] cycles;
    logic [8:0]  periods;
    logic [9:0]  quiet;
    logic [11:0] holdoff;

    logic [8:0]  periods_target;
    logic [15:0] overrun_limit;
    logic        length_changed;
    logic        mode_changed;
    logic        select_settled;
    logic        quiet_trip;
    logic        overrun_trip;
    logic        conversion_done;

    assign periods_target  = length_short ? PERIODS_SHORT : PERIODS_LONG;
    assign overrun_limit   = length_short ? OVERRUN_SHORT : OVERRUN_LONG;
    assign length_changed  = short_sync != length_short;
    assign mode_changed    = vsense_sync != supply_mode;

    // select_age counts the edges since vsel last moved, so a conversion
    // that starts at an edge seen with a nonzero age leaves two whole
    // periods uncounted after the move.
    assign select_settled  = select_age != 2'd0;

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
            supply_mode  <= 1'b0;
            supply_next  <= 1'b0;
            select_age   <= 2'd2;
            cycles       <= '0;
            periods      <= '0;
            quiet        <= '0;
            holdoff      <= '0;
            code         <= CODE_TRIPPED;
            valid        <= 1'b0;
            vcode        <= CODE_TRIPPED;
            vvalid       <= 1'b0;
            sen          <= 1'b0;
            vsel         <= 1'b0;
        end else begin

            // Edge watchdog
            if (edge_seen || state == WAIT_EDGE)
                quiet <= '0;
            else
                quiet <= quiet + 10'd1;

            // Age of the gate selection
            if (edge_seen && select_age != 2'd2)
                select_age <= select_age + 2'd1;

            // The oscillator may never give another edge, so a trip lowers
            // sen and vsel at once instead of waiting for phase 1.
            if (quiet_trip || overrun_trip) begin
                state       <= WAIT_EDGE;
                supply_next <= 1'b0;
                select_age  <= 2'd0;
                cycles      <= '0;
                periods     <= '0;
                holdoff     <= '0;
                code        <= CODE_TRIPPED;
                valid       <= 1'b0;
                vcode       <= CODE_TRIPPED;
                vvalid      <= 1'b0;
                sen         <= 1'b0;
                vsel        <= 1'b0;
            end else begin
                case (state)

                    // First edge after reset or a trip
                    WAIT_EDGE: begin
                        length_short <= short_sync;
                        supply_mode  <= vsense_sync;
                        holdoff      <= '0;
                        if (edge_seen) begin
                            sen   <= vsense_sync;
                            state <= HOLDOFF;
                        end
                    end

                    // A length change here only sets the first conversion
                    HOLDOFF: begin
                        length_short <= short_sync;
                        holdoff      <= holdoff + 12'd1;
                        if (mode_changed) begin
                            supply_mode <= vsense_sync;
                            state       <= MODE_CHANGE;
                        end else if (holdoff == HOLDOFF_LAST) begin
                            state <= ARMED;
                        end
                    end

                    // sen and vsel move at the next edge, and the hold-off
                    // restarts there
                    MODE_CHANGE: begin
                        length_short <= short_sync;
                        supply_mode  <= vsense_sync;
                        holdoff      <= '0;
                        if (edge_seen) begin
                            sen         <= supply_mode;
                            vsel        <= 1'b0;
                            supply_next <= 1'b0;
                            if (vsel)
                                select_age <= 2'd0;
                            state <= HOLDOFF;
                        end
                    end

                    // Wait for vsel to settle and for the start edge
                    ARMED: begin
                        cycles  <= '0;
                        periods <= '0;
                        if (mode_changed) begin
                            supply_mode <= vsense_sync;
                            valid       <= 1'b0;
                            vvalid      <= 1'b0;
                            state       <= MODE_CHANGE;
                        end else if (length_changed) begin
                            length_short <= short_sync;
                            supply_next  <= 1'b0;
                            valid        <= 1'b0;
                            vvalid       <= 1'b0;
                        end else if (edge_seen) begin
                            if (vsel != supply_next) begin
                                vsel       <= supply_next;
                                select_age <= 2'd0;
                            end else if (select_settled) begin
                                state <= CONVERTING;
                            end
                        end
                    end

                    // Count clk cycles between edges
                    CONVERTING: begin
                        if (mode_changed) begin
                            supply_mode <= vsense_sync;
                            supply_next <= 1'b0;
                            valid       <= 1'b0;
                            vvalid      <= 1'b0;
                            state       <= MODE_CHANGE;
                        end else if (length_changed) begin
                            length_short <= short_sync;
                            supply_next  <= 1'b0;
                            valid        <= 1'b0;
                            vvalid       <= 1'b0;
                            state        <= ARMED;
                        end else if (conversion_done) begin
                            cycles  <= '0;
                            periods <= '0;
                            if (!vsel) begin
                                code   <= cycles + 16'd1;
                                valid  <= 1'b1;
                                vvalid <= 1'b0;
                            end else begin
                                vcode  <= cycles + 16'd1;
                                vvalid <= 1'b1;
                            end

                            // Supply mode alternates A and B with guard periods
                            if (supply_mode) begin
                                vsel        <= !vsel;
                                supply_next <= !vsel;
                                select_age  <= 2'd0;
                                state       <= ARMED;
                            end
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
