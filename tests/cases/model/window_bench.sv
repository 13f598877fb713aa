// Write then read on the model with a chosen input window
`timescale 1ns / 1ps

module window_bench #(
    parameter real SETUP_NS = 1.0,
    parameter real HOLD_NS = 0.5,
    parameter real SPLIT_RATE_MV_PER_NS = 300.0,
    parameter real OFFSET_MV = -0.7,
    parameter real WRITE_NS = 0.3,
    parameter real WRITE_PULSE_NS = 2.0
);

    localparam real FIRST_EDGE_NS = 10.0;
    localparam real PERIOD_NS = 10.0;
    localparam logic [5:0] WORD = 6'd5;
    localparam logic [3:0] DATA = 4'b1010;

    logic clk = 0, ce = 0, we = 0;
    logic [5:0] a = 0;
    logic [3:0] d = 0;
    logic [3:0] q;
    realtime changed_at = 0.0;

    khaps #(
        .CLOCK_TO_WORDLINE_NS(1.0),
        .CLOCK_TO_SENSE_NS(2.5),
        .SPLIT_RATE_MV_PER_NS(SPLIT_RATE_MV_PER_NS),
        .OFFSET_MV(OFFSET_MV),
        .SENSE_TO_Q_NS(0.4),
        .WRITE_NS(WRITE_NS),
        .WRITE_PULSE_NS(WRITE_PULSE_NS)
    ) dut (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .RET(1'b0), .Q(q));

    // rising edges at 10, 20 and 30 ns
    initial begin
        #(FIRST_EDGE_NS);
        repeat (3) begin
            clk = 1;
            #(PERIOD_NS / 2);
            clk = 0;
            #(PERIOD_NS / 2);
        end
    end

    // write the word, then read it, each input held from SETUP_NS before to HOLD_NS after its edge
    initial begin
        #(FIRST_EDGE_NS - SETUP_NS);
        ce = 1;
        we = 1;
        a = WORD;
        d = DATA;
        #(SETUP_NS + HOLD_NS);
        ce = 0;
        we = 0;
        a = ~WORD;
        d = ~DATA;
        #(PERIOD_NS - SETUP_NS - HOLD_NS);
        ce = 1;
        we = 0;
        a = WORD;
        #(SETUP_NS + HOLD_NS);
        ce = 0;
        a = ~WORD;
    end

    // report Q and when it last changed
    always @(q) changed_at = $realtime;
    initial begin
        #(FIRST_EDGE_NS + 2 * PERIOD_NS - 0.1);
        $display("q = %b", q);
        $display("changed_ns = %.3f", changed_at);
        $display("violations = %0d", dut.violations);
        $finish;
    end

endmodule
