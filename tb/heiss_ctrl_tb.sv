// ============================================================================
// heiss_ctrl_tb.sv    self-checking controller bench around a loop model
// ============================================================================

`timescale 1ns / 1ps

module heiss_ctrl_tb;

    localparam int TICKS      = 1440;
    localparam int HALF       = 720;
    localparam int SLOT       = 48;
    localparam int STROBE     = 1347;
    localparam int STROBE_LEN = 45;
    localparam int WINDOW_MAX = 2;
    localparam real PI        = 3.14159265358979;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [3:0]  osr_log2;
    logic [10:0] fall43 = 11'd541;
    logic [10:0] fall47 = 11'd559;
    logic        dout;

    logic        pd, drive, sense, chop, blank, strobe, int_rst, busy, done, overrange;
    logic [14:0] n47;

    int failures        = 0;
    int unknown_outputs = 0;
    int window_worst    = 0;
    int windows_checked = 0;
    int seed            = 1;

    always #37.5 clk = ~clk;

    heiss_ctrl dut (
        .clk (clk), .rst_n (rst_n), .start (start), .osr_log2 (osr_log2),
        .fall43 (fall43), .fall47 (fall47), .dout (dout),
        .pd (pd), .drive (drive), .sense (sense), .chop (chop), .blank (blank),
        .strobe (strobe), .int_rst (int_rst), .busy (busy), .done (done),
        .n47 (n47), .overrange (overrange)
    );

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0t: %s", $time, what);
    endtask

    // Icarus's $isunknown misreads a concatenation of scalars, so a reduction
    // XOR, which is x wherever any bit is, stands in for it.

    // ------------------------------------------------------------------------
    // Reset test: every output known while dout and start are unknown
    // ------------------------------------------------------------------------

    task automatic reset_test();
        rst_n = 1'b0;
        start = 1'bx;
        dout  = 1'bx;
        osr_log2 = 4'd5;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        start = 1'b0;
        repeat (2) @(negedge clk);
        if ((^{pd, drive, sense, chop, blank, strobe, int_rst, busy, done, n47, overrange} === 1'bx))
            unknown_outputs++;
        if (!pd || drive || strobe || int_rst || busy)
            fail("reset state: power-down must be asserted and the timing idle");
    endtask

    // ------------------------------------------------------------------------
    // One conversion, checked clock by clock against an independent model
    // ------------------------------------------------------------------------

    // mode 0: first-order loop model at thermal phase `phase`
    // mode 1: decisions always 0; mode 2: always 1; mode 3: random
    task automatic conversion(input int log2_osr, input int mode, input real phase);
        int   periods;
        int   count;
        int   period;
        int   tick;
        int   uses [2];
        int   used [$];
        bit   level;
        bit   polarity;
        bit   want_sense, want_ref, want_chop;
        int   fall;
        real  state;
        real  delay;
        int   offset_sum;
        int   edge_dir [2];
        int   edge_seen [2];
        int   expected47;
        bit   decision;
        bit   previous_strobe;
        bit   previous_int_rst;
        bit   window_open;
        int   window_sum;
        int   window_size;
        int   windows;

        periods  = 1 << log2_osr;
        osr_log2 = log2_osr[3:0];
        uses     = '{0, 0};
        edge_seen = '{0, 0};
        state    = 0.0;
        decision = 1'b0;
        previous_strobe  = 1'b0;
        previous_int_rst = 1'b0;
        window_open      = 1'b0;
        window_sum       = 0;
        windows          = 0;

        // Undecided until the first strobe, as a comparator that wakes up
        // with no input could be.
        dout     = 1'bx;
        expected47 = 0;
        used.delete();

        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;

        // The edge that took start is the one before the first checked tick.
        for (count = 0; count < (periods + 2) * TICKS; count++) begin
            period = count / TICKS;
            tick   = count % TICKS;

            if (tick == 0) begin
                if (period >= 3)
                    level = decision;
                else
                    level = 1'b0;
                used.push_back(level);
                polarity = uses[level] % 2 == 0;
                uses[level]++;
                if (period >= 2 && level)
                    expected47++;
                offset_sum = 0;
            end

            fall       = level ? fall47 : fall43;
            want_ref   = tick < fall || tick >= fall + HALF;
            want_sense = ((tick / SLOT) % 15) % 2 == 0 ? polarity : !polarity;
            want_chop  = want_sense == want_ref;

            @(posedge clk);
            #1;
            if ((^{pd, drive, sense, chop, blank, strobe, int_rst} === 1'bx))
                unknown_outputs++;
            if (pd)
                fail($sformatf("pd high in period %0d", period));
            if (drive !== (tick < HALF))
                fail($sformatf("drive at tick %0d", tick));
            if (sense !== want_sense)
                fail($sformatf("sense at period %0d tick %0d", period, tick));
            if (chop !== want_chop)
                fail($sformatf("chop at period %0d tick %0d", period, tick));
            if (blank !== (tick % SLOT < 2))
                fail($sformatf("blank at tick %0d", tick));
            if (strobe !== (period >= 2 && tick >= STROBE && tick < STROBE + STROBE_LEN))
                fail($sformatf("strobe at period %0d tick %0d", period, tick));
            if (int_rst !== (period == 0 || (period == 1 && tick < STROBE)))
                fail($sformatf("int_rst at period %0d tick %0d", period, tick));

            // A constant offset integrates to zero in every period.
            offset_sum += (sense ? 1 : -1) * (want_ref ? 1 : -1);
            if (tick == TICKS - 1 && offset_sum != 0)
                fail($sformatf("sense x ref sums to %0d in period %0d", offset_sum, period));

            // The chop edge at a reference's falling edge reverses its direction
            // between two uses of that reference, so shifter skew pairs out.
            if (tick == fall) begin
                if (edge_seen[level] && edge_dir[level] == (chop ? 1 : -1))
                    fail($sformatf("chop edge direction repeated at period %0d", period));
                edge_dir[level]  = chop ? 1 : -1;
                edge_seen[level] = 1;
            end

            // The gm offset must also pair out over every decision window,
            // from the release of int_rst or a strobe to the next strobe. The
            // sum is taken from chop, which is sense x ref as +1 or -1.
            if ((strobe && !previous_strobe) || (!int_rst && previous_int_rst)) begin
                if (window_open) begin
                    window_size = window_sum < 0 ? -window_sum : window_sum;
                    windows++;
                    windows_checked++;
                    if (window_size > window_worst)
                        window_worst = window_size;
                    if (window_size > WINDOW_MAX)
                        fail($sformatf("sense x ref sums to %0d over the window ending at period %0d tick %0d",
                                       window_sum, period, tick));
                end
                window_open = 1'b1;
                window_sum  = 0;
            end
            if (window_open && !blank)
                window_sum += chop ? 1 : -1;
            previous_strobe  = strobe;
            previous_int_rst = int_rst;

            // loop model: the integrator takes -r(t) sin(theta - phase)
            if (period >= 2 || (period == 1 && tick >= STROBE)) begin
                delay = fall * 360.0 / TICKS - 90.0;
                state += -(want_ref ? 1.0 : -1.0) * $sin(2.0 * PI * (tick + 0.5) / TICKS - phase * PI / 180.0);
            end
            if (period >= 2 && tick == STROBE + 2) begin
                case (mode)
                    0: decision = state > 0.0;
                    1: decision = 1'b0;
                    2: decision = 1'b1;
                    default: decision = $urandom(seed) % 2;
                endcase
                dout = decision;
            end
        end

        if (windows != periods)
            fail($sformatf("%0d decision windows closed in %0d periods", windows, periods));

        repeat (3) @(posedge clk);
        #1;
        if (!done || !pd)
            fail("conversion did not end in power-down with done");
        if (n47 !== expected47[14:0])
            fail($sformatf("n47 %0d, model %0d", n47, expected47));
        if (overrange !== (expected47 == 0 || expected47 == periods - 1))
            fail($sformatf("overrange %b with n47 %0d of %0d", overrange, expected47, periods));
        if (mode == 1 && n47 != 0)
            fail("all-zero decisions must count no 47-degree period");
        if (mode == 2 && n47 != periods - 1)
            fail("all-one decisions must count every period after the first");
        if (mode == 0) begin
            real low, high, tracked, limit;
            low     = fall43 * 360.0 / TICKS - 90.0;
            high    = fall47 * 360.0 / TICKS - 90.0;
            tracked = low + (high - low) * n47 / periods;
            limit   = (high - low) / periods * 2.0;
            $display("phase %.3f deg: n47 %0d of %0d, tracked %.3f deg", phase, n47, periods, tracked);
            if (tracked - phase > limit || phase - tracked > limit)
                fail($sformatf("tracked %.3f deg against %.3f deg", tracked, phase));
        end
    endtask

    initial begin
        reset_test();
        conversion(5, 0, 45.6);
        conversion(5, 0, 46.3);
        conversion(5, 0, 49.4);
        conversion(6, 0, 47.0);
        conversion(5, 1, 45.0);
        conversion(5, 2, 45.0);
        conversion(5, 3, 45.0);
        conversion(6, 3, 45.0);

        $display("decision windows: %0d checked, largest |sense x ref| %0d ticks", windows_checked, window_worst);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
