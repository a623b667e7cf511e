// ============================================================================
// heiss_ctrl_tb.sv    self-checking controller bench around its own model
// ============================================================================

`timescale 1ns / 1ps

package heiss_ctrl_tb_types;
    typedef enum {NONE, ZEROS, ONES, EVERY_CLOCK, AFTER_STROBE, LOOP, RECORDED} pattern_t;
endpackage

// ============================================================================
// One controller, its model and its stimulus
// ============================================================================

module controller_check #(
    parameter int          PERIOD_TICKS = 1440,
    parameter int          SLOT_TICKS   = 48,
    parameter int          HALF_SLOTS   = 15,
    parameter int          STROBE_TICK  = 1347,
    parameter int          STROBE_TICKS = 45,
    parameter logic [31:0] SEED         = 32'h2545f491
);

    import heiss_ctrl_tb_types::*;

    localparam int  HALF_TICKS = PERIOD_TICKS / 2;
    localparam int  ANSWER_MAX = PERIOD_TICKS - 3 - STROBE_TICK;
    localparam int  WINDOW_MAX = 2;
    localparam real CLOCK_NS   = 75.0;
    localparam real PI         = 3.14159265358979;

    // controller
    logic        clk = 1'b0;
    bit          clock_on;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  osr_log2 = 4'd5;
    logic [10:0] fall43 = '0;
    logic [10:0] fall47 = '0;
    logic        dout = 1'b0;
    logic        pd, drive, sense, chop, blank, strobe, int_rst, busy, done, overrange;
    logic [14:0] n47;

    // results
    int          failures;
    int          unknown_outputs;
    int          windows_checked;
    int          window_worst;
    bit          checking;
    bit [31:0]   noise = SEED;

    // model state
    bit          m_active;
    bit          m_done;
    bit          m_start_before;
    logic        m_meta;
    logic        m_sync;
    int          m_tick;
    int          m_period;
    int          m_periods;
    int          m_fall [2];
    int          m_uses [2];
    int          m_reference;
    bit          m_polarity;
    int          m_count;
    bit          m_over;

    // model outputs, and the period and tick that they show
    logic [24:0] expected;
    logic [8:0]  timing;
    logic        e_sense;
    logic        e_ref;
    int          e_period;
    int          e_tick;
    int          e_reference;

    // levels by tick, from the timing table of the architecture
    bit          drive_at [PERIOD_TICKS];
    bit          even_slot_at [PERIOD_TICKS];
    bit          blank_at [PERIOD_TICKS];
    bit          strobe_at [PERIOD_TICKS];
    bit          reset_at [PERIOD_TICKS];

    // pairing checks
    bit          pairing;
    int          offset_sum;
    logic        edge_chop [2];
    bit          edge_seen [2];
    bit          window_open;
    int          window_sum;
    int          windows;
    bit          strobe_before;
    bit          int_rst_before;

    // decisions
    pattern_t    pattern;
    int          answer;
    int          answer_age = -1;
    int          decisions_fed;
    real         integrated;
    real         sine [PERIOD_TICKS];
    logic [63:0] recorded [$];
    int          recorded_count;
    int          recorded_fall [2];

    initial
        for (int tick = 0; tick < PERIOD_TICKS; tick++) begin
            drive_at[tick]     = tick < HALF_TICKS;
            even_slot_at[tick] = ((tick / SLOT_TICKS) % HALF_SLOTS) % 2 == 0;
            blank_at[tick]     = tick % SLOT_TICKS < 2;
            strobe_at[tick]    = tick >= STROBE_TICK && tick < STROBE_TICK + STROBE_TICKS;
            reset_at[tick]     = tick < STROBE_TICK;
        end

    always begin
        wait (clock_on);
        #(CLOCK_NS / 2) clk = ~clk;
    end

    heiss_ctrl #(
        .PERIOD_TICKS (PERIOD_TICKS), .SLOT_TICKS (SLOT_TICKS), .HALF_SLOTS (HALF_SLOTS),
        .STROBE_TICK (STROBE_TICK), .STROBE_TICKS (STROBE_TICKS)
    ) dut (
        .clk (clk), .rst_n (rst_n), .start (start), .osr_log2 (osr_log2),
        .fall43 (fall43), .fall47 (fall47), .dout (dout),
        .pd (pd), .drive (drive), .sense (sense), .chop (chop), .blank (blank),
        .strobe (strobe), .int_rst (int_rst), .busy (busy), .done (done),
        .n47 (n47), .overrange (overrange)
    );

    function logic [31:0] random();
        noise ^= noise << 13;
        noise ^= noise >> 17;
        noise ^= noise << 5;
        return noise;
    endfunction

    function int below(input int limit);
        return int'(random() % limit);
    endfunction

    function logic recorded_bit(input int base, input int index);
        logic [63:0] word;
        word = recorded[base + index / 64];
        return word[index % 64];
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 12)
            $display("FAIL (%0d-tick period) at %0t: %s", PERIOD_TICKS, $time, what);
    endtask

    // ------------------------------------------------------------------------
    // Model of the controller, clock by clock
    // ------------------------------------------------------------------------

    // Counts uses of each reference rather than mirroring the controller's
    // polarity bits: the k-th use of either reference has sense polarity +1
    // for even k.
    task begin_period(input int reference);
        m_reference = reference;
        m_polarity  = m_uses[reference] % 2 == 0;
        m_uses[reference]++;
    endtask

    // sense polarity of a counted period against the loop model's
    task check_polarity(input int period);
        if (pattern == RECORDED && period >= 2 && period < m_periods + 2 &&
            m_polarity != recorded_bit(4 + m_periods / 64, period - 2))
            fail($sformatf("sense polarity %b in period %0d, loop model %b",
                           m_polarity, period, recorded_bit(4 + m_periods / 64, period - 2)));
    endtask

    task model_reset();
        m_active       = 1'b0;
        m_done         = 1'b0;
        m_start_before = 1'b0;
        m_meta         = 1'b0;
        m_sync         = 1'b0;
        m_count        = 0;
        m_over         = 1'b0;
        e_period       = -1;
        expected       = {1'b1, 24'b0};
    endtask

    task model_step();
        logic decision;
        bit   starting;

        decision       = m_sync;
        m_sync         = m_meta;
        m_meta         = dout;
        starting       = !m_active && start === 1'b1 && !m_start_before;
        m_start_before = start === 1'b1;

        if (m_active) begin
            e_tick      = m_tick;
            e_period    = m_period;
            e_reference = m_reference;
            e_sense     = even_slot_at[e_tick] ? m_polarity : !m_polarity;
            e_ref       = e_tick < m_fall[m_reference] || e_tick >= m_fall[m_reference] + HALF_TICKS;
            // pd, drive, sense, chop, blank, strobe, int_rst, busy, done
            timing = {1'b0, drive_at[e_tick], e_sense, e_sense == e_ref, blank_at[e_tick],
                      e_period >= 2 && strobe_at[e_tick],
                      e_period == 0 || (e_period == 1 && reset_at[e_tick]), 2'b10};

            m_tick++;
            if (m_tick == PERIOD_TICKS) begin
                m_tick = 0;
                m_period++;
                if (e_period >= 2) begin
                    m_count += m_reference;
                    if (decision !== 1'b0 && decision !== 1'b1)
                        fail($sformatf("bench: dout unknown when sampled in period %0d", e_period));
                    begin_period(decision === 1'b1);
                end else begin
                    begin_period(0);
                end
                check_polarity(m_period);
                if (e_period == m_periods + 1) begin
                    m_active = 1'b0;
                    m_done   = 1'b1;
                    m_over   = m_count == 0 || m_count == m_periods - 1;
                end
            end
        end else begin
            timing   = {1'b1, 6'b0, starting, m_done && !starting};
            e_period = -1;
            if (starting) begin
                m_periods = 1 << (osr_log2 < 5 ? 5 : osr_log2 > 14 ? 14 : int'(osr_log2));
                m_fall[0] = fall43 >= HALF_TICKS ? HALF_TICKS - 1 : int'(fall43);
                m_fall[1] = fall47 >= HALF_TICKS ? HALF_TICKS - 1 : int'(fall47);
                m_active  = 1'b1;
                m_done    = 1'b0;
                m_tick    = 0;
                m_period  = 0;
                m_count   = 0;
                m_over    = 1'b0;
                m_uses    = '{0, 0};
                begin_period(0);
            end
        end
        expected = {timing, m_over, m_count[14:0]};
    endtask

    // ------------------------------------------------------------------------
    // Comparison, every clock and at reset
    // ------------------------------------------------------------------------

    // Icarus's $isunknown misreads a concatenation of scalars, so a reduction
    // XOR, which is x wherever any bit is x or z, stands in for it.
    wire [24:0] outputs = {pd, drive, sense, chop, blank, strobe, int_rst, busy, done, overrange, n47};
    wire        unknown = (^outputs) === 1'bx;

    task automatic report();
        string which;
        string names [10];

        names = '{"pd", "drive", "sense", "chop", "blank", "strobe", "int_rst", "busy", "done", "overrange"};
        which = "";
        for (int index = 0; index < 10; index++)
            if (outputs[24 - index] !== expected[24 - index])
                which = {which, " ", names[index]};
        if (outputs[14:0] !== expected[14:0])
            which = {which, $sformatf(" n47 (%0d, model %0d)", n47, expected[14:0])};
        if (e_period < 0)
            fail({"idle:", which});
        else
            fail($sformatf("period %0d tick %0d:%s", e_period, e_tick, which));
    endtask

    // ------------------------------------------------------------------------
    // Pairing checks on the outputs
    // ------------------------------------------------------------------------

    // Valid while the ticks after the strobe hold ref = +1, that is while
    // both references fall by STROBE_TICK - HALF_TICKS.
    task pairing_start();
        offset_sum     = 0;
        edge_seen      = '{0, 0};
        window_open    = 1'b0;
        window_sum     = 0;
        windows        = 0;
        strobe_before  = 1'b0;
        int_rst_before = 1'b0;
    endtask

    task pairing_step();
        int size;

        // A constant offset integrates to zero in every period.
        offset_sum += chop ? 1 : -1;
        if (e_tick == PERIOD_TICKS - 1) begin
            if (offset_sum != 0)
                fail($sformatf("sense x ref sums to %0d in period %0d", offset_sum, e_period));
            offset_sum = 0;
        end

        // The chop edge at a reference's falling edge reverses its direction
        // between two uses of that reference, so shifter skew pairs out.
        if (e_tick == m_fall[e_reference]) begin
            if (edge_seen[e_reference] && edge_chop[e_reference] === chop)
                fail($sformatf("chop edge direction repeated in period %0d", e_period));
            edge_chop[e_reference] = chop;
            edge_seen[e_reference] = 1'b1;
        end

        // The gm offset must also pair out over every decision window, from
        // the release of int_rst or a strobe to the next strobe.
        if ((strobe && !strobe_before) || (!int_rst && int_rst_before)) begin
            if (window_open) begin
                size = window_sum < 0 ? -window_sum : window_sum;
                windows++;
                windows_checked++;
                if (size > window_worst)
                    window_worst = size;
                if (size > WINDOW_MAX)
                    fail($sformatf("sense x ref sums to %0d over the window ending in period %0d tick %0d",
                                   window_sum, e_period, e_tick));
            end
            window_open = 1'b1;
            window_sum  = 0;
        end
        if (window_open && !blank)
            window_sum += chop ? 1 : -1;
        strobe_before  = strobe;
        int_rst_before = int_rst;
    endtask

    // ------------------------------------------------------------------------
    // Decisions
    // ------------------------------------------------------------------------

    // first-order loop: the integrator takes -r(t) sin(theta - phase)
    task loop_start(input real thermal_phase);
        integrated = 0.0;
        for (int tick = 0; tick < PERIOD_TICKS; tick++)
            sine[tick] = $sin(2.0 * PI * (tick + 0.5) / PERIOD_TICKS - thermal_phase * PI / 180.0);
    endtask

    task integrate();
        if (e_period >= 2 || (e_period == 1 && e_tick >= STROBE_TICK))
            integrated += e_ref ? -sine[e_tick] : sine[e_tick];
    endtask

    function logic next_decision();
        case (pattern)
            ZEROS:    return 1'b0;
            ONES:     return 1'b1;
            LOOP:     return integrated > 0.0;
            RECORDED: return recorded_bit(4, decisions_fed);
            default:  return random() & 1;
        endcase
    endfunction

    // After a strobe rises, dout takes its next value on the answer-th
    // falling clock edge. ANSWER_MAX is the last one that the controller
    // samples in the same period.
    always @(posedge strobe)
        if (pattern != NONE && pattern != EVERY_CLOCK) begin
            answer_age = 0;
            answer = pattern == AFTER_STROBE ? 1 + below(ANSWER_MAX) : pattern == LOOP ? 2 : 1;
        end

    always @(negedge clk) begin
        if (pattern == EVERY_CLOCK) begin
            dout = random() & 1;
        end else if (answer_age >= 0 && ++answer_age == answer) begin
            dout = next_decision();
            decisions_fed++;
            answer_age = -1;
        end
    end

    // ------------------------------------------------------------------------
    // Clock loop: model, comparison and checks
    // ------------------------------------------------------------------------

    // The model takes the inputs at the clock edge, and the outputs are
    // compared once the controller's flops have settled.
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            model_reset();
        else
            model_step();
        #1;
        if (checking) begin
            if (unknown)
                unknown_outputs++;
            if (outputs !== expected) begin
                if (failures < 12)
                    report();
                else
                    failures++;
            end
            if (pairing && e_period >= 0 && rst_n)
                pairing_step();
            if (pattern == LOOP && e_period >= 0)
                integrate();
        end
    end

    // ------------------------------------------------------------------------
    // Loop-model decisions from file
    // ------------------------------------------------------------------------

    // One 16-digit hex word a line, after comment lines that begin with '#'.
    task automatic read_decisions(input string path, input int periods);
        int          file;
        int          digits;
        int          ones;
        string       line;
        logic [63:0] word;
        bit          garbled;

        recorded.delete();
        garbled = 1'b0;
        file = $fopen(path, "r");
        if (file == 0) begin
            fail($sformatf("cannot read loop-model decisions %s", path));
            return;
        end
        while (!$feof(file)) begin
            line = "";
            void'($fgets(line, file));
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == "\r"))
                line = line.substr(0, line.len() - 2);
            if (line.len() == 0 || line[0] == "#")
                continue;
            digits = 0;
            for (int index = 0; index < line.len(); index++)
                if ((line[index] >= "0" && line[index] <= "9") || (line[index] >= "a" && line[index] <= "f"))
                    digits++;
            if (line.len() != 16 || digits != 16 || $sscanf(line, "%h", word) != 1)
                garbled = 1'b1;
            else
                recorded.push_back(word);
        end
        $fclose(file);

        if (garbled || recorded.size() != 4 + 2 * periods / 64 || recorded[0] != periods) begin
            fail($sformatf("%s is not %0d periods of decisions in hex words", path, periods));
            recorded.delete();
            return;
        end
        ones = 0;
        for (int index = 0; index < periods - 1; index++)
            ones += recorded_bit(4, index);
        recorded_count   = int'(recorded[1]);
        recorded_fall[0] = int'(recorded[2]);
        recorded_fall[1] = int'(recorded[3]);
        if (ones != recorded_count) begin
            fail($sformatf("%s: the model count %0d is not the %0d counted ones", path, recorded_count, ones));
            recorded.delete();
        end
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Reset for a number of clocks, with start and dout unknown; dout stays
    // unknown after it.
    task automatic reset(input int clocks);
        clock_on = 1'b1;
        @(negedge clk);
        rst_n      = 1'b0;
        start      = 1'bx;
        dout       = 1'bx;
        pattern    = NONE;
        answer_age = -1;
        pairing    = 1'b0;
        repeat (clocks) @(negedge clk);
        rst_n    = 1'b1;
        start    = 1'b0;
        checking = 1'b1;
    endtask

    task automatic reset_test();
        reset(3);
        repeat (4) @(negedge clk);
        if (unknown)
            unknown_outputs++;
        if (!pd || drive || strobe || int_rst || busy || done)
            fail("reset state: power-down must be asserted and the timing idle");
    endtask

    // One conversion from a start pulse to done. meddle pulses start and
    // moves the OSR and the delays while it runs, all of which the
    // controller must ignore. hold keeps start high past the end.
    task automatic conversion(input int log2_osr, input int low, input int high, input pattern_t kind,
                              input bit check_pairing = 1'b0, input bit meddle = 1'b0,
                              input bit hold = 1'b0, input real phase = 45.0);
        int periods;
        int clocks;

        periods = 1 << (log2_osr < 5 ? 5 : log2_osr > 14 ? 14 : log2_osr);
        clocks  = (periods + 2) * PERIOD_TICKS;
        if (kind == RECORDED) begin
            if (recorded.size() == 0)
                return;
            low  = recorded_fall[0] * PERIOD_TICKS / 1440;
            high = recorded_fall[1] * PERIOD_TICKS / 1440;
        end

        clock_on = 1'b1;
        @(negedge clk);
        osr_log2      = log2_osr[3:0];
        fall43        = low[10:0];
        fall47        = high[10:0];
        pattern       = kind;
        answer_age    = -1;
        decisions_fed = 0;
        pairing       = check_pairing;
        pairing_start();
        if (kind == LOOP)
            loop_start(phase);
        // undecided until the first strobe, as a comparator that wakes up
        // with no input can be
        if (kind != EVERY_CLOCK)
            dout = 1'bx;
        start = 1'b1;
        @(negedge clk);
        if (!hold)
            start = 1'b0;

        // The OSR is left at 32 after the last change, which must neither
        // end a longer conversion early nor keep it from its end.
        if (meddle)
            fork
                begin
                    repeat (6) begin
                        repeat (1 + below(clocks / 6 - 2)) @(negedge clk);
                        start    = 1'b1;
                        osr_log2 = random();
                        fall43   = random();
                        fall47   = random();
                        @(negedge clk) start = 1'b0;
                    end
                    osr_log2 = 4'd0;
                end
            join_none

        // The model checks every clock; here only the end is awaited.
        #((clocks + 2) * CLOCK_NS);
        disable fork;
        if (done !== 1'b1 || busy !== 1'b0)
            fail($sformatf("no done %0d clocks after start at OSR %0d", clocks + 2, periods));
        pairing = 1'b0;

        case (kind)
            ZEROS:
                if (n47 !== 0 || overrange !== 1'b1)
                    fail("all-zero decisions must count no 47-degree period and flag overrange");
            ONES:
                if (n47 !== periods - 1 || overrange !== 1'b1)
                    fail("all-one decisions must count every period after the first and flag overrange");
            RECORDED: begin
                $display("loop model at OSR %0d: n47 %0d, model %0d", periods, n47, recorded_count);
                if (n47 !== recorded_count)
                    fail($sformatf("n47 %0d against the loop model's %0d", n47, recorded_count));
            end
            LOOP: begin
                real bottom, top, tracked, limit;
                bottom  = low * 360.0 / PERIOD_TICKS - 90.0;
                top     = high * 360.0 / PERIOD_TICKS - 90.0;
                tracked = bottom + (top - bottom) * n47 / periods;
                limit   = (top - bottom) / periods * 2.0;
                $display("phase %.3f deg: n47 %0d of %0d, tracked %.3f deg", phase, n47, periods, tracked);
                if (tracked - phase > limit || phase - tracked > limit)
                    fail($sformatf("tracked %.3f deg against %.3f deg", tracked, phase));
            end
            default: ;
        endcase
        if (check_pairing && windows != periods)
            fail($sformatf("%0d decision windows closed in %0d periods", windows, periods));

        pattern    = NONE;
        answer_age = -1;
        repeat (3) @(negedge clk);
    endtask

    // Reset part way through a conversion. The model resets with the
    // controller, and every output must be known from then on.
    task automatic interrupted(input int log2_osr, input int clocks);
        clock_on = 1'b1;
        @(negedge clk);
        osr_log2 = log2_osr[3:0];
        pattern  = EVERY_CLOCK;
        start    = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (clocks) @(negedge clk);
        reset(2 + below(5));
        repeat (10) @(negedge clk);
    endtask

    // A new start edge after done, with start low for one clock
    task automatic restart(input int log2_osr);
        @(negedge clk) start = 1'b0;
        conversion(log2_osr, 541, 559, AFTER_STROBE);
    endtask

    task automatic stop();
        clock_on = 1'b0;
    endtask

endmodule

// ============================================================================
// Bench
// ============================================================================

// The controller at its own timing runs the detailed cases. A second one
// with a 24-tick period runs a conversion at every OSR, the longest on the
// loop model's decisions, because 2^14 periods of 1440 ticks take Icarus
// several minutes. +long runs that conversion at 1440 ticks alone, and
// +decisions_only reads the decisions file and stops.
module heiss_ctrl_tb;

    import heiss_ctrl_tb_types::*;

    controller_check full ();

    controller_check #(
        .PERIOD_TICKS (24), .SLOT_TICKS (4), .HALF_SLOTS (3), .STROBE_TICK (18), .STROBE_TICKS (2),
        .SEED (32'h6b8b4567)
    ) short ();

    string decisions;

    // timing, pairing, overrange, delays, start and reset cases
    task automatic full_plan();
        full.reset_test();
        full.conversion(5, 541, 559, LOOP, 1, 0, 0, 45.6);
        full.conversion(5, 541, 559, LOOP, 1, 0, 0, 46.3);
        full.conversion(5, 541, 559, LOOP, 1, 0, 0, 49.4);
        full.conversion(6, 541, 559, LOOP, 1, 0, 0, 47.0);
        full.conversion(5, 541, 559, ZEROS, 1);
        full.conversion(5, 541, 559, ONES, 1);
        full.conversion(5, 541, 559, EVERY_CLOCK, 1);
        full.conversion(5, 480, 627, AFTER_STROBE, 1);
        full.conversion(0, 2000, 0, AFTER_STROBE);
        full.conversion(6, 541, 559, EVERY_CLOCK, 1, 1);
        full.interrupted(5, 10 * 1440 + 700);
        full.conversion(5, 544, 560, AFTER_STROBE, 1, 0, 1);
        full.restart(5);
        full.stop();
    endtask

    // Every OSR. The longest runs on the loop model's decisions and is asked
    // for as 2^15, which the controller must hold to 2^14.
    task automatic short_plan();
        short.read_decisions(decisions, 16384);
        short.reset_test();
        for (int log2_osr = 5; log2_osr <= 13; log2_osr++)
            short.conversion(log2_osr, short.below(14), short.below(14),
                             pattern_t'(log2_osr % 2 ? AFTER_STROBE : EVERY_CLOCK));
        short.conversion(15, 0, 0, RECORDED);
        short.stop();
    endtask

    initial begin
        if (!$value$plusargs("decisions=%s", decisions))
            decisions = "tests/cases/loop_decisions_16384.hex";
        if ($test$plusargs("decisions_only")) begin
            short.read_decisions(decisions, 16384);
        end else if ($test$plusargs("long")) begin
            full.read_decisions(decisions, 16384);
            full.reset_test();
            full.conversion(14, 0, 0, RECORDED);
            full.stop();
        end else begin
            fork
                full_plan();
                short_plan();
            join
            $display("decision windows: %0d checked, largest |sense x ref| %0d ticks",
                     full.windows_checked, full.window_worst);
        end
        $display("failures = %0d", full.failures + short.failures);
        $display("unknown_outputs = %0d", full.unknown_outputs + short.unknown_outputs);
        $finish;
    end

endmodule
