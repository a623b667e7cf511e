// ============================================================================
// heiss_ctrl.sv    conversion controller of the phase-domain loop
// ============================================================================

module heiss_ctrl #(
    parameter int PERIOD_TICKS = 1440,
    parameter int SLOT_TICKS   = 48,
    parameter int HALF_SLOTS   = 15,
    parameter int STROBE_TICK  = 1347,
    parameter int STROBE_TICKS = 45,
    parameter int COUNT_BITS   = 15
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  start,
    input  logic [3:0]            osr_log2,
    input  logic [10:0]           fall43,
    input  logic [10:0]           fall47,
    input  logic                  dout,

    output logic                  pd,
    output logic                  drive,
    output logic                  sense,
    output logic                  chop,
    output logic                  blank,
    output logic                  strobe,
    output logic                  int_rst,
    output logic                  busy,
    output logic                  done,
    output logic [COUNT_BITS-1:0] n47,
    output logic                  overrange
);

    localparam int LAST_TICK = PERIOD_TICKS - 1;
    localparam int HALF_TICKS = PERIOD_TICKS / 2;

    typedef enum logic [1:0] {OFF, RUN, DONE} state_t;

    state_t                state;
    logic [10:0]           tick;
    logic [5:0]            slot_tick;
    logic [3:0]            half_slot;
    logic [COUNT_BITS:0]   period;
    logic                  use47;
    logic                  polarity;
    logic                  polarity43;
    logic                  polarity47;
    logic                  dout_meta;
    logic                  dout_sync;

    // ------------------------------------------------------------------------
    // Conversion length
    // ------------------------------------------------------------------------

    logic [COUNT_BITS:0] periods_wanted;
    logic [3:0]          osr_clamped;

    always_comb begin
        osr_clamped = osr_log2;
        if (osr_log2 < 4'd5)
            osr_clamped = 4'd5;
        else if (osr_log2 > 4'd14)
            osr_clamped = 4'd14;
        periods_wanted = (COUNT_BITS+1)'(1) << osr_clamped;
    end

    // Periods 0 and 1 are reset; 2 .. N+1 are counted.
    logic counting;
    logic deciding;
    logic end_of_period;
    logic last_period;

    assign counting      = period >= 2;
    assign deciding      = counting;
    assign end_of_period = tick == LAST_TICK[10:0];
    assign last_period   = period == periods_wanted + 1;

    logic [COUNT_BITS:0] final_count;

    assign final_count = {1'b0, n47} + (COUNT_BITS+1)'(use47);

    // ------------------------------------------------------------------------
    // Decision synchroniser
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout_meta <= 1'b0;
            dout_sync <= 1'b0;
        end else begin
            dout_meta <= dout;
            dout_sync <= dout_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer, counters, reference and polarity
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      <= OFF;
            tick       <= '0;
            slot_tick  <= '0;
            half_slot  <= '0;
            period     <= '0;
            use47      <= 1'b0;
            polarity   <= 1'b1;
            polarity43 <= 1'b0;
            polarity47 <= 1'b1;
            n47        <= '0;
            overrange  <= 1'b0;
        end else begin
            case (state)
                OFF, DONE: begin
                    if (start) begin
                        state      <= RUN;
                        tick       <= '0;
                        slot_tick  <= '0;
                        half_slot  <= '0;
                        period     <= '0;
                        use47      <= 1'b0;
                        polarity   <= 1'b1;
                        polarity43 <= 1'b0;
                        polarity47 <= 1'b1;
                        n47        <= '0;
                        overrange  <= 1'b0;
                    end
                end

                RUN: begin
                    tick      <= end_of_period ? '0 : tick + 11'd1;
                    slot_tick <= (slot_tick == SLOT_TICKS[5:0] - 6'd1) ? '0 : slot_tick + 6'd1;
                    if (slot_tick == SLOT_TICKS[5:0] - 6'd1)
                        half_slot <= (half_slot == HALF_SLOTS[3:0] - 4'd1) ? '0 : half_slot + 4'd1;

                    if (end_of_period) begin
                        period <= period + 1'b1;

                        if (counting && use47)
                            n47 <= n47 + 1'b1;

                        // The next reference comes from the decision taken at
                        // the strobe; its own polarity bit flips on every use.
                        if (deciding) begin
                            use47 <= dout_sync;
                            if (dout_sync) begin
                                polarity   <= polarity47;
                                polarity47 <= ~polarity47;
                            end else begin
                                polarity   <= polarity43;
                                polarity43 <= ~polarity43;
                            end
                        end else begin
                            polarity   <= polarity43;
                            polarity43 <= ~polarity43;
                        end

                        // The first counted period always takes the 43-degree
                        // reference, so a loop stuck high counts N - 1.
                        if (last_period) begin
                            state     <= DONE;
                            overrange <= final_count == '0 || final_count == periods_wanted - 1'b1;
                        end
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

    // ------------------------------------------------------------------------
    // Timing outputs
    // ------------------------------------------------------------------------

    // Registered so that every output edge leaves on the same clock. blank
    // rises on the edge that moves sense and chop, which saves the whole-macro
    // decks an instant per slot boundary. The chopper then opens within about
    // a nanosecond of the sinks' steering instead of a tick ahead of it.
    //
    // The strobe follows the blank of tick 1344 by one tick and falls with the
    // next blank, so it costs a single switching instant. The unblanked ticks
    // from the strobe to the period's end then hold almost one slot of each
    // sense sign, which keeps every window between two decisions paired.
    logic [10:0] fall;
    logic        ref_level;
    logic        sense_level;
    logic        running;

    assign running     = state == RUN;
    assign fall        = use47 ? fall47 : fall43;
    assign ref_level   = tick < fall || tick >= fall + HALF_TICKS[10:0];
    assign sense_level = half_slot[0] ? ~polarity : polarity;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd      <= 1'b1;
            drive   <= 1'b0;
            sense   <= 1'b0;
            chop    <= 1'b0;
            blank   <= 1'b0;
            strobe  <= 1'b0;
            int_rst <= 1'b0;
            busy    <= 1'b0;
            done    <= 1'b0;
        end else begin
            pd      <= !running;
            drive   <= running && tick < HALF_TICKS[10:0];
            sense   <= running && sense_level;
            chop    <= running && (sense_level ~^ ref_level);
            blank   <= running && slot_tick < 6'd2;
            strobe  <= running && deciding && tick >= STROBE_TICK[10:0] &&
                       tick < STROBE_TICK[10:0] + STROBE_TICKS[10:0];
            int_rst <= running && (period == 0 || (period == 1 && tick < STROBE_TICK[10:0]));
            busy    <= running;
            done    <= state == DONE;
        end
    end

endmodule
