// March C- controller bench around the macro model

`timescale 1ns / 1ps

// Model with planted faults
// Every write to a faulty word stores the stuck value in its faulty bit, and the March
// writes every word before its first read, so the cell behaves as stuck from then on.
module planted_macro (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q
);

    logic       enabled [0:1] = '{1'b0, 1'b0};
    logic [5:0] word [0:1] = '{6'd0, 6'd0};
    logic [1:0] bit_index [0:1] = '{2'd0, 2'd0};
    logic       stuck_value [0:1] = '{1'b0, 1'b0};
    real        input_delay_ns = 0.0;
    logic [3:0] stored;
    logic       late_ce, late_we;
    logic [5:0] late_a;
    logic [3:0] late_d;

    // Stick the faulty bits
    always_comb begin
        stored = D;
        for (int fault = 0; fault < 2; fault++)
            if (enabled[fault] && A == word[fault]) stored[bit_index[fault]] = stuck_value[fault];
    end

    // Delay the inputs
    always @(CE, WE, A, stored) begin
        late_ce <= #(input_delay_ns) CE;
        late_we <= #(input_delay_ns) WE;
        late_a <= #(input_delay_ns) A;
        late_d <= #(input_delay_ns) stored;
    end

    khaps macro (.CLK(CLK), .CE(late_ce), .WE(late_we), .A(late_a), .D(late_d), .Q(Q));

endmodule

module march_c_bench;

    localparam real PERIOD = 10.0;
    localparam integer STEPS = 640;
    localparam integer TIMEOUT_CYCLES = 2 * STEPS;
    localparam integer SHOWN_ERRORS = 10;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic ce, we, done, fail;
    logic [5:0] a, fail_addr;
    logic [3:0] d, q;

    integer errors = 0;
    integer accesses = 0;
    logic   checking = 1'b0;

    logic       expected_write [0:STEPS-1];
    logic [5:0] expected_address [0:STEPS-1];
    logic       expected_value [0:STEPS-1];

    always #(PERIOD / 2) clk = ~clk;

    march_c controller (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q),
        .ce(ce), .we(we), .a(a), .d(d),
        .done(done), .fail(fail), .fail_addr(fail_addr)
    );

    planted_macro memory (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .Q(q));

    // Append one access to the expected sequence
    task automatic expect_access(inout integer count, input logic write, input integer address,
                                 input logic value);
        expected_write[count] = write;
        expected_address[count] = address[5:0];
        expected_value[count] = value;
        count = count + 1;
    endtask

    // Build the March C- sequence
    initial begin : sequence_table
        integer count;
        integer address;
        count = 0;
        for (address = 0; address < 64; address = address + 1)
            expect_access(count, 1'b1, address, 1'b0);
        for (address = 0; address < 64; address = address + 1) begin
            expect_access(count, 1'b0, address, 1'b0);
            expect_access(count, 1'b1, address, 1'b1);
        end
        for (address = 0; address < 64; address = address + 1) begin
            expect_access(count, 1'b0, address, 1'b1);
            expect_access(count, 1'b1, address, 1'b0);
        end
        for (address = 63; address >= 0; address = address - 1) begin
            expect_access(count, 1'b0, address, 1'b0);
            expect_access(count, 1'b1, address, 1'b1);
        end
        for (address = 63; address >= 0; address = address - 1) begin
            expect_access(count, 1'b0, address, 1'b1);
            expect_access(count, 1'b1, address, 1'b0);
        end
        for (address = 0; address < 64; address = address + 1)
            expect_access(count, 1'b0, address, 1'b0);
    end

    // Count an error and show the first few
    task automatic count_error(input string message);
        errors = errors + 1;
        if (errors <= SHOWN_ERRORS) $display("bist: %t, %s", $time, message);
        if (errors == SHOWN_ERRORS) $display("bist: further errors are counted, not shown");
    endtask

    // Check every access that the macro samples
    always @(posedge clk) begin
        if (checking) begin
            if (^{ce, we, a, d} === 1'bx) begin
                count_error($sformatf("unknown macro input ce %b we %b a %b d %b", ce, we, a, d));
            end else if (ce) begin
                if (accesses >= STEPS)
                    count_error($sformatf("access %0d beyond the March", accesses));
                else if (we !== expected_write[accesses] || a !== expected_address[accesses]
                         || (we && d !== {4{expected_value[accesses]}}))
                    count_error($sformatf("access %0d is we %b a %0d d %b, expected we %b a %0d d %b",
                                          accesses, we, a, d, expected_write[accesses],
                                          expected_address[accesses], {4{expected_value[accesses]}}));
                accesses = accesses + 1;
            end
        end
    end

    // Run one March and check its result
    task automatic run_march(input string name, input logic expect_fail, input integer expect_address,
                             input logic expect_violations);
        integer cycles;
        integer violations;
        violations = memory.macro.violations;
        accesses = 0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 1;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        violations = memory.macro.violations - violations;
        $display("bist: %s, done %b after %0d cycles, %0d accesses, fail %b, fail_addr %0d, %0d violations",
                 name, done, cycles, accesses, fail, fail_addr, violations);
        if (done !== 1'b1)
            count_error($sformatf("%s, done never rose", name));
        if (accesses != STEPS)
            count_error($sformatf("%s, %0d accesses, expected %0d", name, accesses, STEPS));
        if (expect_violations) begin
            if (violations == 0)
                count_error($sformatf("%s, the model counted no setup or hold violation", name));
            if (fail === 1'b0)
                count_error($sformatf("%s, fail 0 although the macro inputs broke their timing", name));
        end else begin
            if (violations != 0)
                count_error($sformatf("%s, the model counted %0d setup or hold violations", name,
                                      violations));
            if (fail !== expect_fail)
                count_error($sformatf("%s, fail %b, expected %b", name, fail, expect_fail));
            if (expect_fail && fail_addr !== expect_address[5:0])
                count_error($sformatf("%s, fail_addr %0d, expected %0d", name, fail_addr,
                                      expect_address));
        end
    endtask

    // Make one cell of the model stuck
    task automatic stick_cell(input integer fault, input integer word, input integer bit_index,
                              input logic value);
        memory.enabled[fault] = 1'b1;
        memory.word[fault] = word[5:0];
        memory.bit_index[fault] = bit_index[1:0];
        memory.stuck_value[fault] = value;
    endtask

    // Free every cell
    task automatic free_cells();
        memory.enabled[0] = 1'b0;
        memory.enabled[1] = 1'b0;
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        checking = 1'b1;

        // Pass on the model as built
        run_march("model as built", 1'b0, 0, 1'b0);

        // Find a stuck-at-0 cell in the first up(r1, w0)
        stick_cell(0, 37, 2, 1'b0);
        run_march("word 37 bit 2 stuck at 0", 1'b1, 37, 1'b0);
        free_cells();

        // Find a stuck-at-1 cell in the first up(r0, w1)
        stick_cell(0, 63, 0, 1'b1);
        run_march("word 63 bit 0 stuck at 1", 1'b1, 63, 1'b0);
        free_cells();

        // Keep the first failure, not the lowest address
        // Word 50 fails in up(r0, w1), word 5 only later in up(r1, w0).
        stick_cell(0, 5, 3, 1'b0);
        stick_cell(1, 50, 1, 1'b1);
        run_march("word 5 bit 3 stuck at 0 and word 50 bit 1 stuck at 1", 1'b1, 50, 1'b0);
        free_cells();

        // Keep the first failure, not the last or the highest address
        // The final up(r0) fails last on word 63.
        stick_cell(0, 10, 0, 1'b1);
        stick_cell(1, 63, 3, 1'b1);
        run_march("words 10 bit 0 and 63 bit 3 stuck at 1", 1'b1, 10, 1'b0);
        free_cells();

        // Launch 0.2 ns after the rising edge, as from rising-edge registers
        // The inputs then change inside the macro's 0.5 ns hold time, which the model must count
        // and the March must not pass.
        memory.input_delay_ns = PERIOD / 2 + 0.2;
        run_march("inputs 0.2 ns after the rising edge", 1'b1, 0, 1'b1);
        memory.input_delay_ns = 0.0;

        // Pass again with nothing planted
        run_march("model as built, second run", 1'b0, 0, 1'b0);

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
