// Retention and wake on the model
`timescale 1ns / 1ps

module retention_bench #(
    parameter real T_WAKE_NS = 5.0,
    parameter real RET_RISE_NS = 32.0,
    parameter real RET_FALL_NS = 77.0,
    parameter real FIRST_ACCESS_NS = 90.0,
    // edge at 30 ns: 0 idle, 1 read of the word, 2 write of its complement
    parameter int THIRD = 0,
    // first access after the wake: 0 read, 1 write of the complement and a read 10 ns later
    parameter int FIRST_WRITE = 0
);

    localparam real FIRST_EDGE_NS = 10.0;
    localparam real PERIOD_NS = 10.0;
    localparam logic [5:0] WORD = 6'd5;
    localparam logic [3:0] DATA = 4'b1010;
    localparam real LAST_EDGE_NS = FIRST_ACCESS_NS + FIRST_WRITE * PERIOD_NS;

    logic clk = 0, ce = 0, we = 0, ret = 0;
    logic [5:0] a = 0;
    logic [3:0] d = 0;
    logic [3:0] q;
    realtime next;

    khaps #(
        .CLOCK_TO_WORDLINE_NS(1.0),
        .CLOCK_TO_SENSE_NS(2.5),
        .SPLIT_RATE_MV_PER_NS(300.0),
        .OFFSET_MV(-0.7),
        .SENSE_TO_Q_NS(0.4),
        .WRITE_NS(0.3),
        .WRITE_PULSE_NS(2.0),
        .T_WAKE_NS(T_WAKE_NS)
    ) dut (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .RET(ret), .Q(q));

    // rising edges every 10 ns from 10 ns, running through retention
    initial begin
        #(FIRST_EDGE_NS);
        forever begin
            clk = 1;
            #(PERIOD_NS / 2);
            clk = 0;
            #(PERIOD_NS / 2);
        end
    end

    // set one access
    task automatic launch(input logic enable, input logic write, input logic [3:0] data);
        ce = enable;
        we = write;
        a = WORD;
        d = data;
    endtask

    // launch each edge's inputs at the falling edge before it
    // In retention the word's complement is written at every edge and the address moves 0.2 ns
    // after it, and the model must ignore both.
    initial begin
        #(FIRST_EDGE_NS - PERIOD_NS / 2);
        forever begin
            next = $realtime + PERIOD_NS / 2;
            if (next == FIRST_EDGE_NS)
                launch(1, 1, DATA);
            else if (next == FIRST_EDGE_NS + PERIOD_NS)
                launch(1, 0, DATA);
            else if (next == FIRST_EDGE_NS + 2 * PERIOD_NS)
                launch(THIRD != 0, THIRD == 2, ~DATA);
            else if (next == FIRST_ACCESS_NS)
                launch(1, FIRST_WRITE != 0, ~DATA);
            else if (next == LAST_EDGE_NS)
                launch(1, 0, DATA);
            else if (next > RET_RISE_NS && next < RET_FALL_NS) begin
                launch(1, 1, ~DATA);
                fork
                    #(PERIOD_NS / 2 + 0.2) a = ~WORD;
                join_none
            end else
                launch(0, 0, DATA);
            #(PERIOD_NS);
        end
    end

    // retention
    initial begin
        #(RET_RISE_NS) ret = 1;
        #(RET_FALL_NS - RET_RISE_NS) ret = 0;
    end

    // report Q before, in and after retention, the word and the violations
    initial begin
        #(RET_RISE_NS - 0.1);
        $display("q_before = %b", q);
        #(RET_FALL_NS - 0.1 - $realtime);
        $display("q_retained = %b", q);
        #(FIRST_ACCESS_NS - 0.1 - $realtime);
        $display("q_woken = %b", q);
        #(LAST_EDGE_NS + PERIOD_NS - 0.1 - $realtime);
        $display("q = %b", q);
        $display("word = %b", dut.mem[WORD]);
        $display("violations = %0d", dut.violations);
        $finish;
    end

endmodule
