// Far-word read on the model
`timescale 1ns / 1ps

module read_bench #(
    parameter real CLOCK_TO_WORDLINE_NS = 0.0,
    parameter real CLOCK_TO_SENSE_NS = 0.0,
    parameter real SPLIT_RATE_MV_PER_NS = 0.0,
    parameter real OFFSET_MV = 0.0,
    parameter real SENSE_TO_Q_NS = 0.0,
    parameter real WRITE_NS = 0.0,
    parameter real WRITE_PULSE_NS = 0.0,
    parameter real T_WAKE_NS = 0.0,
    parameter int FAR = 63,
    parameter int NEIGHBOUR = 62,
    parameter logic [3:0] FAR_DATA = 4'b0101
);

    // the transistor bench's timing: first edge at 4 ns, inputs held from 1.0 ns before to 0.5 ns after
    localparam real FIRST_EDGE_NS = 4.0;
    localparam real PERIOD_NS = 10.0;
    localparam real SETUP_NS = 1.0;
    localparam real HOLD_NS = 0.5;
    localparam real TIMEOUT_NS = 9.0;

    logic clk = 0, ce = 0, we = 0;
    logic [5:0] a = 0;
    logic [3:0] d = 0;
    logic [3:0] q;
    realtime judged_edge, changed_at;
    integer wrong;

    khaps #(
        .CLOCK_TO_WORDLINE_NS(CLOCK_TO_WORDLINE_NS),
        .CLOCK_TO_SENSE_NS(CLOCK_TO_SENSE_NS),
        .SPLIT_RATE_MV_PER_NS(SPLIT_RATE_MV_PER_NS),
        .OFFSET_MV(OFFSET_MV),
        .SENSE_TO_Q_NS(SENSE_TO_Q_NS),
        .WRITE_NS(WRITE_NS),
        .WRITE_PULSE_NS(WRITE_PULSE_NS),
        .T_WAKE_NS(T_WAKE_NS)
    ) dut (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .RET(1'b0), .Q(q));

    // clock, high for half of each period from the first edge
    initial begin
        #(FIRST_EDGE_NS);
        forever begin
            clk = 1;
            #(PERIOD_NS / 2);
            clk = 0;
            #(PERIOD_NS / 2);
        end
    end

    // drive one cycle's inputs inside its setup and hold window, their complement outside it
    task automatic cycle_inputs(input int k, input logic enable, input logic [5:0] address, input logic [3:0] data);
        #(FIRST_EDGE_NS + k * PERIOD_NS - SETUP_NS - $realtime);
        ce = enable;
        we = 0;
        a = address;
        d = ~data;
        #(SETUP_NS + HOLD_NS);
        ce = ~enable;
        we = 1;
        a = ~address;
        d = data;
    endtask

    // idle, unjudged read of the neighbour, judged read of the far word
    initial begin
        ce = 1;
        we = 1;
        a = ~6'd0;
        d = 4'hf;
        cycle_inputs(0, 0, 0, 0);
        cycle_inputs(1, 1, NEIGHBOUR, ~FAR_DATA);
        cycle_inputs(2, 1, FAR, FAR_DATA);
    end

    initial begin
        // load both words as the transistor deck's initial condition does
        dut.mem[FAR] = FAR_DATA;
        dut.mem[NEIGHBOUR] = ~FAR_DATA;

        // time Q from the judged edge
        judged_edge = FIRST_EDGE_NS + 2 * PERIOD_NS;
        changed_at = 0.0;
        #(judged_edge);
        fork
            begin
                @(q);
                changed_at = $realtime;
            end
            #(TIMEOUT_NS);
        join_any
        disable fork;

        // check the word just before the next edge
        #(judged_edge + PERIOD_NS - 0.2 - $realtime);
        wrong = 0;
        for (int j = 0; j < 4; j++)
            if (q[j] !== FAR_DATA[j]) wrong = wrong + 1;
        if (changed_at > judged_edge)
            $display("model_access_ns = %.4f", changed_at - judged_edge);
        else
            $display("read_bench: q did not change after the judged edge");
        $display("read_errors = %0d", wrong);
        $display("read_violations = %0d", dut.violations);
        $finish;
    end

endmodule
