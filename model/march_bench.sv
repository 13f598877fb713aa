// March C- on the model
`timescale 1ns / 1ps

module march_bench #(
    parameter real CLOCK_TO_WORDLINE_NS = 0.0,
    parameter real CLOCK_TO_SENSE_NS = 0.0,
    parameter real SPLIT_RATE_MV_PER_NS = 0.0,
    parameter real OFFSET_MV = 0.0,
    parameter real SENSE_TO_Q_NS = 0.0,
    parameter real WRITE_NS = 0.0,
    parameter real WRITE_PULSE_NS = 0.0
);

    localparam real PERIOD_NS = 10.0;
    localparam int WORDS = 64;

    logic clk = 0, ce = 0, we = 0;
    logic [5:0] a = 0;
    logic [3:0] d = 0;
    logic [3:0] q;
    logic [3:0] expected = 0;
    logic due = 0;
    logic [3:0] due_value = 0;
    logic [5:0] due_address = 0;
    integer fails = 0, reads = 0;

    khaps #(
        .CLOCK_TO_WORDLINE_NS(CLOCK_TO_WORDLINE_NS),
        .CLOCK_TO_SENSE_NS(CLOCK_TO_SENSE_NS),
        .SPLIT_RATE_MV_PER_NS(SPLIT_RATE_MV_PER_NS),
        .OFFSET_MV(OFFSET_MV),
        .SENSE_TO_Q_NS(SENSE_TO_Q_NS),
        .WRITE_NS(WRITE_NS),
        .WRITE_PULSE_NS(WRITE_PULSE_NS)
    ) dut (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q));

    // 100 MHz clock
    always #(PERIOD_NS / 2) clk = ~clk;

    // compare each read at the rising edge after the one that sampled it
    always @(posedge clk) begin
        if (due) begin
            reads = reads + 1;
            if (q !== due_value) begin
                fails = fails + 1;
                if (fails <= 4)
                    $display("march_bench: word %0d read %b, expected %b at %.1f ns", due_address, q, due_value, $realtime);
            end
        end
        due = ce && !we;
        due_value = expected;
        due_address = a;
    end

    // launch one operation on the falling edge, complement data in reads
    task automatic operate(input logic write, input int address, input logic [3:0] value);
        @(negedge clk);
        ce = 1;
        we = write;
        a = address;
        d = write ? value : ~value;
        expected = value;
    endtask

    task automatic idle;
        @(negedge clk);
        ce = 0;
        we = 0;
    endtask

    // March C- elements, all four bits of a word alike
    initial begin
        idle();
        for (int w = 0; w < WORDS; w++) operate(1, w, 4'h0);
        for (int w = 0; w < WORDS; w++) begin
            operate(0, w, 4'h0);
            operate(1, w, 4'hf);
        end
        for (int w = 0; w < WORDS; w++) begin
            operate(0, w, 4'hf);
            operate(1, w, 4'h0);
        end
        for (int w = WORDS - 1; w >= 0; w--) begin
            operate(0, w, 4'h0);
            operate(1, w, 4'hf);
        end
        for (int w = WORDS - 1; w >= 0; w--) begin
            operate(0, w, 4'hf);
            operate(1, w, 4'h0);
        end
        for (int w = 0; w < WORDS; w++) operate(0, w, 4'h0);
        idle();
        idle();
        @(negedge clk);
        $display("march_fails = %0d", fails);
        $display("march_reads = %0d", reads);
        $display("march_violations = %0d", dut.violations);
        $finish;
    end

endmodule
