// March C- controller on the model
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
    localparam int TIMEOUT_CYCLES = 1400;
    localparam int SHOWN = 4;

    logic clk = 0, rst_n = 0, start = 0;
    logic ce, we, done, fail;
    logic [5:0] a, fail_addr;
    logic [3:0] d, q;
    logic due = 0;
    logic [3:0] due_value = 0;
    logic [5:0] due_address = 0;
    integer fails = 0, reads = 0, cycles = 0;

    march_c controller (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q),
        .ce(ce), .we(we), .a(a), .d(d),
        .done(done), .fail(fail), .fail_addr(fail_addr)
    );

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

    // count every read at the rising edge after the one that sampled it, as the controller compares
    // The controller drives a read's expected value on d.
    always @(posedge clk) begin
        if (due) begin
            reads = reads + 1;
            if (q !== due_value) begin
                fails = fails + 1;
                if (fails <= SHOWN)
                    $display("march_bench: word %0d read %b, expected %b at %.1f ns", due_address, q, due_value,
                             $realtime);
            end
        end
        due = ce === 1'b1 && we === 1'b0;
        due_value = d;
        due_address = a;
    end

    // reset, start, and wait for done
    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1;
        @(negedge clk) start = 1;
        @(negedge clk) start = 0;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        $display("march_fails = %0d", fails);
        $display("march_reads = %0d", reads);
        $display("march_violations = %0d", dut.violations);
        $display("march_done = %0d", done === 1'b1);
        $display("march_flag = %0d", fail !== 1'b0);
        $finish;
    end

endmodule
