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

    localparam int LAST_TICK  = PERIOD_TICKS - 1;
    localparam int HALF_TICKS = PERIOD_TICKS / 2;
    localparam int LAST_FALL  = HALF_TICKS - 1;
    localparam int OSR_MIN    = 5;
    localparam int OSR_MAX    = 14;

    typedef enum logic [2:0] {OFF, WAKE, RESET, RUN, DONE} state_t;

    state_t                state;
    logic [10:0]           tick;
    logic [5:0]            slot_tick;
    logic [3:0]            half_slot;
    logic [COUNT_BITS:0]   period;
    logic [3:0]            osr_held;
    logic [10:0]           fall43_held;
    logic [10:0]           fall47_held;
    logic                  use47;
    logic                  polarity;
    logic                  polarity43;
    logic                  polarity47;
    logic                  start_before;
    logic                  dout_meta;
    logic                  dout_sync;

    // ------------------------------------------------------------------------
    // Run-time settings, taken at start
    // ------------------------------------------------------------------------

    // The OSR is held to 2^5 to 2^14 periods. A delay past the half period
    // is held at its last tick, so that both references stay square waves
    // that are +1 around the period boundary.
    logic [3:0]  osr_limited;
    logic [10:0] fall43_limited;
    logic [10:0] fall47_limited;

    always_comb begin
        osr_limited = osr_log2;
        if (osr_log2 < 4'(OSR_MIN))
            osr_limited = 4'(OSR_MIN);
        else if (osr_log2 > 4'(OSR_MAX))
            osr_limited = 4'(OSR_MAX);
        fall43_limited = fall43 > 11'(LAST_FALL) ? 11'(LAST_FALL) : fall43;
        fall47_limited = fall47 > 11'(LAST_FALL) ? 11'(LAST_FALL) : fall47;
    end

    // ------------------------------------------------------------------------
    // Conversion length and count
    // ------------------------------------------------------------------------

    // Periods 0 and 1 are wake and reset, and periods 2 to N + 1 are
    // counted. The first counted period always takes the 43-degree
    // reference, so the count runs from 0 to N - 1, and either end means
    // that every decision was the same.
    logic [COUNT_BITS:0] periods_wanted;
    logic [COUNT_BITS:0] final_count;
    logic                starting;
    logic                active;
    logic                end_of_period;
    logic                counting;
    logic                last_period;

    assign periods_wanted = (COUNT_BITS+1)'(1) << osr_held;
    assign final_count    = {1'b0, n47} + (COUNT_BITS+1)'(use47);
    assign starting       = (state == OFF || state == DONE) && start && !start_before;
    assign active         = state == WAKE || state == RESET || state == RUN;
    assign end_of_period  = tick == 11'(LAST_TICK);
    assign counting       = period >= 2;
    assign last_period    = period == periods_wanted + 1'b1;

    // ------------------------------------------------------------------------
    // Start edge and decision synchroniser
    // ------------------------------------------------------------------------

    // A conversion starts on a rising edge of start, so that a start held
    // high cannot begin a second one and clear the count that done reports.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_before <= 1'b0;
            dout_meta    <= 1'b0;
            dout_sync    <= 1'b0;
        end else begin
            start_before <= start;
            dout_meta    <= dout;
            dout_sync    <= dout_meta;
        end
    end

    // ------------------------------------------------------------------------
    // Sequencer, counters, reference and polarity
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= OFF;
            tick        <= '0;
            slot_tick   <= '0;
            half_slot   <= '0;
            period      <= '0;
            osr_held    <= 4'(OSR_MIN);
            fall43_held <= '0;
            fall47_held <= '0;
            use47       <= 1'b0;
            polarity    <= 1'b1;
            polarity43  <= 1'b0;
            polarity47  <= 1'b1;
            n47         <= '0;
            overrange   <= 1'b0;
        end else if (starting) begin
            state       <= WAKE;
            tick        <= '0;
            slot_tick   <= '0;
            half_slot   <= '0;
            period      <= '0;
            osr_held    <= osr_limited;
            fall43_held <= fall43_limited;
            fall47_held <= fall47_limited;
            use47       <= 1'b0;
            polarity    <= 1'b1;
            polarity43  <= 1'b0;
            polarity47  <= 1'b1;
            n47         <= '0;
            overrange   <= 1'b0;
        end else if (active) begin
            tick      <= end_of_period ? '0 : tick + 11'd1;
            slot_tick <= (slot_tick == 6'(SLOT_TICKS - 1)) ? '0 : slot_tick + 6'd1;
            if (slot_tick == 6'(SLOT_TICKS - 1))
                half_slot <= (half_slot == 4'(HALF_SLOTS - 1)) ? '0 : half_slot + 4'd1;

            // state steps
            if (state == WAKE && end_of_period)
                state <= RESET;
            if (state == RESET && tick == 11'(STROBE_TICK - 1))
                state <= RUN;

            if (end_of_period) begin
                period <= period + 1'b1;

                if (counting && use47)
                    n47 <= n47 + 1'b1;

                // The next reference comes from the decision taken at the
                // strobe; its own polarity bit flips on every use.
                if (counting) begin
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

                if (last_period) begin
                    state     <= DONE;
                    overrange <= final_count == '0 || final_count == periods_wanted - 1'b1;
                end
            end
        end else if (state != DONE) begin
            state <= OFF;
        end
    end

    // ------------------------------------------------------------------------
    // Timing outputs and status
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
    //
    // Status seen by a reader: busy rises on the clock that takes start, and
    // done falls on it while n47 and overrange clear. During the conversion
    // n47 counts the 47-degree periods so far and overrange stays low. On the
    // clock after the last period busy falls and done rises, with n47 and
    // overrange already final, and all four hold until the next rising edge
    // of start. A start edge while busy is ignored.
    logic [10:0] fall;
    logic        ref_level;
    logic        sense_level;

    assign fall        = use47 ? fall47_held : fall43_held;
    assign ref_level   = tick < fall || tick >= fall + 11'(HALF_TICKS);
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
            pd      <= !active;
            drive   <= active && tick < 11'(HALF_TICKS);
            sense   <= active && sense_level;
            chop    <= active && (sense_level ~^ ref_level);
            blank   <= active && slot_tick < 6'd2;
            strobe  <= state == RUN && counting && tick >= 11'(STROBE_TICK) &&
                       tick < 11'(STROBE_TICK + STROBE_TICKS);
            int_rst <= state == WAKE || state == RESET;
            busy    <= active || starting;
            done    <= state == DONE && !starting;
        end
    end

endmodule
