// March C- controller on the model
`timescale 1ns / 1ps

module march_bench #(
    parameter real CLOCK_TO_WORDLINE_NS = 0.0,
    parameter real CLOCK_TO_SENSE_NS = 0.0,
    parameter real SPLIT_RATE_MV_PER_NS = 0.0,
    parameter real OFFSET_MV = 0.0,
    parameter real SENSE_TO_Q_NS = 0.0,
    parameter real WRITE_NS = 0.0,
    parameter real WRITE_PULSE_NS = 0.0,
    parameter real T_WAKE_NS = 0.0
);

    localparam real PERIOD_NS = 10.0;
    localparam int TIMEOUT_CYCLES = 1400;
    localparam int SHOWN = 4;
    // accesses of up(w0) and up(r0, w1), after which the retention step comes
    localparam int RETAIN_AFTER = 3 * 64;

    logic clk = 0, rst_n = 0, start = 0;
    logic ce, we, ret, done, fail;
    logic [5:0] a, fail_addr;
    logic [3:0] d, q;
    logic due = 0;
    logic [3:0] due_value = 0;
    logic [5:0] due_address = 0;
    integer fails = 0, reads = 0, cycles = 0;
    integer accesses = 0, ret_rises = 0, ret_falls = 0, misplaced = 0;
    realtime ret_rose_at = 0.0, ret_fell_at = 0.0, retention_ns = 0.0;

    march_c controller (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q),
        .ce(ce), .we(we), .a(a), .d(d), .ret(ret),
        .done(done), .fail(fail), .fail_addr(fail_addr)
    );

    khaps #(
        .CLOCK_TO_WORDLINE_NS(CLOCK_TO_WORDLINE_NS),
        .CLOCK_TO_SENSE_NS(CLOCK_TO_SENSE_NS),
        .SPLIT_RATE_MV_PER_NS(SPLIT_RATE_MV_PER_NS),
        .OFFSET_MV(OFFSET_MV),
        .SENSE_TO_Q_NS(SENSE_TO_Q_NS),
        .WRITE_NS(WRITE_NS),
        .WRITE_PULSE_NS(WRITE_PULSE_NS),
        .T_WAKE_NS(T_WAKE_NS)
    ) dut (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .RET(ret), .Q(q));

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
        if (ce === 1'b1) accesses = accesses + 1;
    end

    // time RET at the macro's port, and note a step outside the gap between up(r0, w1) and up(r1, w0)
    always @(dut.RET) begin
        if (dut.RET === 1'b1) begin
            ret_rises = ret_rises + 1;
            ret_rose_at = $realtime;
        end else if (dut.RET === 1'b0 && ret_rises > ret_falls) begin
            ret_falls = ret_falls + 1;
            ret_fell_at = $realtime;
        end
        if (rst_n === 1'b1 && accesses != RETAIN_AFTER) begin
            misplaced = misplaced + 1;
            $display("march_bench: RET %b after %0d accesses at %.1f ns", dut.RET, accesses, $realtime);
        end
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

        // take the step's length only if it came once, in its place, and ended
        if (ret_rises == 1 && ret_falls == 1 && misplaced == 0 && dut.RET === 1'b0)
            retention_ns = ret_fell_at - ret_rose_at;
        else
            $display("march_bench: RET rose %0d times and fell %0d times, %0d times out of place, and ends %b",
                     ret_rises, ret_falls, misplaced, dut.RET);
        $display("march_fails = %0d", fails);
        $display("march_reads = %0d", reads);
        $display("march_violations = %0d", dut.violations);
        $display("march_done = %0d", done === 1'b1);
        $display("march_flag = %0d", fail !== 1'b0);
        $display("march_retention_ns = %.3f", retention_ns);
        $finish;
    end

endmodule
