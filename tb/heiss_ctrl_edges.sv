// ============================================================================
// heiss_ctrl_edges.sv    every output edge of the controller by clock cycle
// ============================================================================

`timescale 1ns / 1ps

module heiss_ctrl_edges;

    localparam int  TICKS    = 1440;
    localparam real CLOCK_NS = 75.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        start = 1'b0;
    logic [3:0]  osr_log2 = 4'd5;
    logic [10:0] fall43 = 11'd541;
    logic [10:0] fall47 = 11'd559;
    logic        dout = 1'b0;

    logic        pd, drive, sense, chop, blank, strobe, int_rst, busy, done, overrange;
    logic [14:0] n47;

    int          file;
    string       name;
    bit          recording;
    bit          every_cycle;
    bit          after_strobe;
    realtime     started;
    bit [31:0]   noise = 32'h2545f491;

    always #37.5 clk = ~clk;

    heiss_ctrl dut (
        .clk (clk), .rst_n (rst_n), .start (start), .osr_log2 (osr_log2),
        .fall43 (fall43), .fall47 (fall47), .dout (dout),
        .pd (pd), .drive (drive), .sense (sense), .chop (chop), .blank (blank),
        .strobe (strobe), .int_rst (int_rst), .busy (busy), .done (done),
        .n47 (n47), .overrange (overrange)
    );

    function automatic bit next_bit();
        noise ^= noise << 13;
        noise ^= noise >> 17;
        noise ^= noise << 5;
        return noise[0];
    endfunction

    // ------------------------------------------------------------------------
    // Edge log
    // ------------------------------------------------------------------------

    // Cycle 0 is the clock edge that takes start.
    function automatic int cycle();
        return int'(($realtime - started) / CLOCK_NS);
    endfunction

    task automatic log(input string signal, input int value);
        if (recording)
            $fdisplay(file, "%s %0d %s %0d", name, cycle(), signal, value);
    endtask

    always @(pd)        log("pd", pd);
    always @(drive)     log("drive", drive);
    always @(sense)     log("sense", sense);
    always @(chop)      log("chop", chop);
    always @(blank)     log("blank", blank);
    always @(strobe)    log("strobe", strobe);
    always @(int_rst)   log("int_rst", int_rst);
    always @(done)      log("done", done);
    always @(overrange) log("overrange", overrange);
    always @(n47)       log("n47", n47);

    // ------------------------------------------------------------------------
    // Decision patterns
    // ------------------------------------------------------------------------

    // A new bit on every clock makes the sampling instant show in the
    // references chosen. After a strobe the bit changes five clocks later,
    // as a comparator's would.
    always @(negedge clk)
        if (every_cycle)
            dout = next_bit();

    always @(posedge strobe)
        if (after_strobe) begin
            repeat (5) @(negedge clk);
            dout = next_bit();
        end

    // ------------------------------------------------------------------------
    // One conversion from reset
    // ------------------------------------------------------------------------

    task automatic conversion(input string label, input int log2_osr, input int low, input int high,
                              input string pattern);
        osr_log2     = log2_osr[3:0];
        fall43       = low[10:0];
        fall47       = high[10:0];
        every_cycle  = 1'b0;
        after_strobe = 1'b0;
        dout         = pattern == "high";

        @(negedge clk) rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        start = 1'b1;
        if (pattern == "strobed") begin
            dout = 1'bx;
            after_strobe = 1'b1;
        end
        @(posedge clk);
        started   = $realtime;
        name      = label;
        recording = 1'b1;
        every_cycle = pattern == "cycles";
        @(negedge clk) start = 1'b0;
        repeat (((1 << log2_osr) + 2) * TICKS + 8) @(posedge clk);
        #1 recording = 1'b0;
    endtask

    initial begin
        string path;
        if (!$value$plusargs("out=%s", path))
            path = "edges.txt";
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("cannot write %s", path);
            $finish;
        end
        conversion("low",     5, 541, 559, "low");
        conversion("high",    5, 541, 559, "high");
        conversion("cycles",  5, 541, 559, "cycles");
        conversion("strobed", 5, 541, 559, "strobed");
        conversion("delays",  5, 530, 571, "cycles");
        conversion("osr64",   6, 541, 559, "strobed");
        $fclose(file);
        $finish;
    end

endmodule
