// March C- controller reset test

`timescale 1ns / 1ps

module reset_bench;

    localparam real PERIOD = 10.0;
    localparam integer OUTPUTS = 8;
    localparam integer STEP_CYCLES = 400;

    logic clk = 1'b0;
    logic rst_n;
    logic start;
    logic [3:0] q;
    logic ce, we, ret, done, fail;
    logic [5:0] a, fail_addr;
    logic [3:0] d;

    logic [OUTPUTS-1:0] unknown = '0;
    integer cycles;

    always #(PERIOD / 2) clk = ~clk;

    march_c controller (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q),
        .ce(ce), .we(we), .a(a), .d(d), .ret(ret),
        .done(done), .fail(fail), .fail_addr(fail_addr)
    );

    // Mark each output that is X or Z now
    // The reduction XOR is X for any X or Z bit. Icarus's $isunknown misbehaves inside an if.
    task automatic sample(input string when);
        logic [OUTPUTS-1:0] now;
        now = {^ce === 1'bx, ^we === 1'bx, ^a === 1'bx, ^d === 1'bx, ^ret === 1'bx,
               ^done === 1'bx, ^fail === 1'bx, ^fail_addr === 1'bx};
        if (now != '0)
            $display("reset: %s at %t, unknown ce %b we %b a %b d %b ret %b done %b fail %b fail_addr %b",
                     when, $time, ce, we, a, d, ret, done, fail, fail_addr);
        unknown = unknown | now;
    endtask

    // Sample after both edges of a few cycles
    task automatic sample_cycles(input string when, input integer cycles);
        repeat (cycles) begin
            @(posedge clk) #1 sample(when);
            @(negedge clk) #1 sample(when);
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power up with every input unknown but rst_n
        rst_n = 1'b0;
        start = 1'bx;
        q = 4'bxxxx;
        $display("reset: power-up reset for two cycles, start and q unknown");
        repeat (2) @(posedge clk);
        #1 sample("end of power-up reset");

        // Release and idle
        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
        $display("reset: released, idle for three cycles");
        sample_cycles("idle after power-up reset", 3);

        // Run into an unknown Q, which makes fail unknown, then reset mid-run
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        repeat (80) @(negedge clk);
        $display("reset: mid-run with Q unknown, fail %b, ce %b, a %0d", fail, ce, a);
        rst_n = 1'b0;
        start = 1'bx;
        $display("reset: mid-run reset for two cycles");
        repeat (2) @(posedge clk);
        #1 sample("end of mid-run reset");
        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
        $display("reset: released, idle for three cycles");
        sample_cycles("idle after mid-run reset", 3);

        // Run into the retention step, then reset with ret high
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 0;
        while (ret !== 1'b1 && cycles < STEP_CYCLES) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        repeat (10) @(negedge clk);
        $display("reset: in the retention step after %0d cycles, ret %b, ce %b", cycles + 10, ret, ce);
        rst_n = 1'b0;
        start = 1'bx;
        $display("reset: reset in the retention step for two cycles");
        repeat (2) @(posedge clk);
        #1 sample("end of reset in the retention step");
        @(negedge clk) begin
            rst_n = 1'b1;
            start = 1'b0;
        end
        $display("reset: released, idle for three cycles, ret %b", ret);
        sample_cycles("idle after reset in the retention step", 3);

        $display("reset: unknown outputs ce %b we %b a %b d %b ret %b done %b fail %b fail_addr %b",
                 unknown[7], unknown[6], unknown[5], unknown[4], unknown[3], unknown[2], unknown[1], unknown[0]);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
