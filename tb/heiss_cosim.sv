// ============================================================================
// heiss_cosim.sv    controller with its clock, for the ngspice loop benches
// ============================================================================

`timescale 1ps / 1ps

module heiss_cosim (
    input  logic dout,

    output logic awake,
    output logic drive,
    output logic sense,
    output logic chop,
    output logic blank,
    output logic strobe,
    output logic int_rst,
    output logic done,
    output logic overrange,
    output logic n47_0,
    output logic n47_1,
    output logic n47_2,
    output logic n47_3,
    output logic n47_4,
    output logic n47_5
);

    // 13.3344 MHz master clock. It runs inside the co-simulation, so only the
    // controller's output edges become analog events.
    localparam int HALF_PERIOD_PS = 37497;

    logic        clk;
    logic        rst_n;
    logic        start;
    logic [3:0]  osr_log2;
    logic [10:0] fall43;
    logic [10:0] fall47;
    logic [14:0] n47;
    logic        pd;
    logic        busy;
    int          start_ns;
    int          value;

    initial begin
        osr_log2 = 4'd5;
        fall43   = 11'd541;
        fall47   = 11'd559;
        start_ns = 2000;
        if ($value$plusargs("fall43=%d", value)) fall43 = value[10:0];
        if ($value$plusargs("fall47=%d", value)) fall47 = value[10:0];
        if ($value$plusargs("osr_log2=%d", value)) osr_log2 = value[3:0];
        if ($value$plusargs("start_ns=%d", value)) start_ns = value;

        clk   = 1'b0;
        rst_n = 1'b0;
        start = 1'b0;
        #100_000 rst_n = 1'b1;
        #(start_ns * 1000 - 100_000);
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
    end

    always #HALF_PERIOD_PS clk = ~clk;

    heiss_ctrl controller (
        .clk       (clk),
        .rst_n     (rst_n),
        .start     (start),
        .osr_log2  (osr_log2),
        .fall43    (fall43),
        .fall47    (fall47),
        .dout      (dout),
        .pd        (pd),
        .drive     (drive),
        .sense     (sense),
        .chop      (chop),
        .blank     (blank),
        .strobe    (strobe),
        .int_rst   (int_rst),
        .busy      (busy),
        .done      (done),
        .n47       (n47),
        .overrange (overrange)
    );

    // ngspice starts every co-simulation output at 0, which must mean
    // power-down for the operating point, so power-down leaves inverted.
    assign awake = ~pd;

    assign {n47_5, n47_4, n47_3, n47_2, n47_1, n47_0} = n47[5:0];

endmodule
