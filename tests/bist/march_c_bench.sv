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
    input  logic       RET,
    output logic [3:0] Q
);

    logic       enabled [0:1] = '{1'b0, 1'b0};
    logic [5:0] word [0:1] = '{6'd0, 6'd0};
    logic [1:0] bit_index [0:1] = '{2'd0, 2'd0};
    logic       stuck_value [0:1] = '{1'b0, 1'b0};
    real        input_delay_ns = 0.0;
    real        ce_fall_delay_ns = 0.0;
    real        ret_delay_ns = 0.0;
    logic [3:0] stored;
    logic       late_ce, late_we, late_ret;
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
        late_ce <= #(CE === 1'b0 ? input_delay_ns + ce_fall_delay_ns : input_delay_ns) CE;
        late_we <= #(input_delay_ns) WE;
        late_a <= #(input_delay_ns) A;
        late_d <= #(input_delay_ns) stored;
    end

    always @(RET) late_ret <= #(input_delay_ns + ret_delay_ns) RET;

    khaps macro (.CLK(CLK), .CE(late_ce), .WE(late_we), .A(late_a), .D(late_d), .RET(late_ret), .Q(Q));

endmodule

module march_c_bench;

    localparam real PERIOD = 10.0;
    localparam integer STEPS = 640;
    localparam integer TIMEOUT_CYCLES = 2 * STEPS;
    localparam integer SHOWN_ERRORS = 10;
    // the retention step, after the 192 accesses of up(w0) and up(r0, w1)
    localparam integer RETAIN_AFTER = 192;
    localparam real RETENTION_NS = 1000.0;
    localparam real ENTRY_NS = 10.0;
    localparam real WAKE_NS = 10.0;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic ce, we, ret, done, fail;
    logic [5:0] a, fail_addr;
    logic [3:0] d, q;

    integer errors = 0;
    integer accesses = 0;
    logic   checking = 1'b0;

    integer  ret_rises = 0;
    logic    idle_edge = 1'b1;
    logic    waking = 1'b0;
    realtime access_at = -1.0e9;
    realtime ret_rose_at = 0.0;
    realtime ret_fell_at = 0.0;
    realtime retention_ns = 0.0;

    logic       expected_write [0:STEPS-1];
    logic [5:0] expected_address [0:STEPS-1];
    logic       expected_value [0:STEPS-1];

    always #(PERIOD / 2) clk = ~clk;

    march_c controller (
        .clk(clk), .rst_n(rst_n), .start(start), .q(q),
        .ce(ce), .we(we), .a(a), .d(d), .ret(ret),
        .done(done), .fail(fail), .fail_addr(fail_addr)
    );

    planted_macro memory (.CLK(clk), .CE(ce), .WE(we), .A(a), .D(d), .RET(ret), .Q(q));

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
            if (^{ce, we, a, d, ret} === 1'bx) begin
                count_error($sformatf("unknown macro input ce %b we %b a %b d %b ret %b", ce, we, a, d, ret));
            end else if (ce) begin
                if (ret)
                    count_error($sformatf("access %0d while ret is high", accesses));
                if (waking && $realtime - ret_fell_at < WAKE_NS)
                    count_error($sformatf("access %0d only %.1f ns after ret fell", accesses,
                                          $realtime - ret_fell_at));
                if (accesses >= STEPS)
                    count_error($sformatf("access %0d beyond the March", accesses));
                else if (we !== expected_write[accesses] || a !== expected_address[accesses]
                         || (we && d !== {4{expected_value[accesses]}}))
                    count_error($sformatf("access %0d is we %b a %0d d %b, expected we %b a %0d d %b",
                                          accesses, we, a, d, expected_write[accesses],
                                          expected_address[accesses], {4{expected_value[accesses]}}));
                accesses = accesses + 1;
                access_at = $realtime;
                waking = 1'b0;
            end
            idle_edge = ce === 1'b0;
        end
    end

    // Check the retention step where ret changes
    // ret must rise once, after up(r0, w1) and an idle edge, and stay high for 1 us.
    always @(ret) begin
        if (checking && ret === 1'b1) begin
            ret_rises = ret_rises + 1;
            ret_rose_at = $realtime;
            if (accesses != RETAIN_AFTER)
                count_error($sformatf("ret rises after %0d accesses, expected %0d", accesses, RETAIN_AFTER));
            if (!idle_edge)
                count_error("ret rises without an idle edge before it");
            if ($realtime - access_at < ENTRY_NS)
                count_error($sformatf("ret rises %.1f ns after the last access", $realtime - access_at));
        end else if (checking && ret === 1'b0 && ret_rises > 0) begin
            ret_fell_at = $realtime;
            retention_ns = ret_fell_at - ret_rose_at;
            waking = 1'b1;
            if (accesses != RETAIN_AFTER)
                count_error($sformatf("ret falls after %0d accesses, expected %0d", accesses, RETAIN_AFTER));
            if (retention_ns < RETENTION_NS)
                count_error($sformatf("ret high for %.1f ns, expected at least %.1f ns", retention_ns,
                                      RETENTION_NS));
        end
    end

    // Run one March and check its result
    // A case with violations must end with fail not 0 where expect_fail is 1, and with fail 0
    // where it is 0, since those breaches spoil no read.
    task automatic run_march(input string name, input logic expect_fail, input integer expect_address,
                             input logic expect_violations);
        integer cycles;
        integer violations;
        violations = memory.macro.violations;
        accesses = 0;
        ret_rises = 0;
        retention_ns = 0.0;
        @(negedge clk) start = 1'b1;
        @(negedge clk) start = 1'b0;
        cycles = 1;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        violations = memory.macro.violations - violations;
        $write("bist: %s, done %b after %0d cycles, %0d accesses, ret high %.1f ns, ", name, done, cycles, accesses,
               retention_ns);
        $display("fail %b, fail_addr %0d, %0d violations", fail, fail_addr, violations);
        if (done !== 1'b1)
            count_error($sformatf("%s, done never rose", name));
        if (accesses != STEPS)
            count_error($sformatf("%s, %0d accesses, expected %0d", name, accesses, STEPS));
        if (ret_rises != 1)
            count_error($sformatf("%s, the retention step came %0d times, expected once", name, ret_rises));
        if (ret !== 1'b0)
            count_error($sformatf("%s, ret %b at the end", name, ret));
        if (expect_violations) begin
            if (violations == 0)
                count_error($sformatf("%s, the model counted no violation", name));
            if (expect_fail && fail === 1'b0)
                count_error($sformatf("%s, fail 0 although the macro inputs broke their timing", name));
            if (!expect_fail && fail !== 1'b0)
                count_error($sformatf("%s, fail %b although no read was spoilt", name, fail));
        end else begin
            if (violations != 0)
                count_error($sformatf("%s, the model counted %0d violations", name, violations));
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

        // Wake 11 ns before the next access, which the 10 ns wake limit allows
        memory.ret_delay_ns = 4.0;
        run_march("ret 4 ns late at the macro", 1'b0, 0, 1'b0);

        // Wake 3 ns before the next access
        // The first read of up(r1, w0) then breaks the wake time, which the model must count and
        // spoil.
        memory.ret_delay_ns = 12.0;
        run_march("ret 12 ns late at the macro", 1'b1, 0, 1'b1);
        memory.ret_delay_ns = 0.0;

        // Let CE fall one period late
        // The macro then samples a read of word 0 at the idle edge and ret rises 5 ns after that
        // access, which the model must count. Q is low in retention and that read is never
        // compared, so fail stays 0.
        memory.ce_fall_delay_ns = PERIOD;
        run_march("ce falling one period late", 1'b0, 0, 1'b1);
        memory.ce_fall_delay_ns = 0.0;

        // Pass again with nothing planted
        run_march("model as built, second run", 1'b0, 0, 1'b0);

        $display("errors = %0d", errors);
        $finish;
    end

endmodule
