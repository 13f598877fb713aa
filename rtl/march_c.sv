// March C- self-test controller

module march_c (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] q,
    output logic       ce,
    output logic       we,
    output logic [5:0] a,
    output logic [3:0] d,
    output logic       ret,
    output logic       done,
    output logic       fail,
    output logic [5:0] fail_addr
);

    typedef enum logic [1:0] {IDLE, RUN, RETAIN, FLUSH} phase_t;

    localparam logic [2:0] LAST_ELEMENT = 3'd5;
    localparam logic [5:0] TOP_ADDRESS = 6'd63;

    // Retention step after up(r0, w1), counted in cycles of the retention phase
    // The macro samples CE low at the end of cycle 0, and ret rises at the falling edge of cycle 1,
    // 15 ns after the last access. ret stays high for 100 cycles, 1 us at 100 MHz, and falls at the
    // falling edge of cycle 101, the phase's last. The next access is sampled 15 ns after ret
    // falls, which covers the macro's wake time of at most 10 ns.
    localparam logic [2:0] RETAIN_AFTER = 3'd1;
    localparam logic [6:0] RET_RISE = 7'd1;
    localparam logic [6:0] RET_FALL = 7'd101;

    logic       reset;
    phase_t     phase;
    logic [2:0] element;
    logic       second;
    logic [5:0] address;
    logic [6:0] count;

    logic       descending;
    logic       two_ops;
    logic       is_read;
    logic       value;
    logic [5:0] end_address;
    logic       word_done;
    logic       element_done;
    logic       last_step;

    logic       issue_read;
    logic       issue_last;
    logic       read_value;

    logic       pending_read;
    logic       pending_value;
    logic       pending_last;
    logic [5:0] pending_address;
    logic       mismatch;

    // Pick the down elements
    function automatic logic runs_down(input logic [2:0] index);
        return index == 3'd3 || index == 3'd4;
    endfunction

    // Decode the current step
    always_comb begin
        descending = runs_down(element);
        two_ops = element != 3'd0 && element != LAST_ELEMENT;
        case (element)
            3'd0: {is_read, value} = 2'b00;                     // up(w0)
            3'd1: {is_read, value} = second ? 2'b01 : 2'b10;    // up(r0, w1)
            3'd2: {is_read, value} = second ? 2'b00 : 2'b11;    // up(r1, w0)
            3'd3: {is_read, value} = second ? 2'b01 : 2'b10;    // down(r0, w1)
            3'd4: {is_read, value} = second ? 2'b00 : 2'b11;    // down(r1, w0)
            default: {is_read, value} = 2'b10;                  // up(r0)
        endcase
        end_address = descending ? 6'd0 : TOP_ADDRESS;
        word_done = !two_ops || second;
        element_done = word_done && address == end_address;
        last_step = element_done && element == LAST_ELEMENT;
    end

    // Register the reset
    // Register rst_n on the rising edge first. Taken straight from the port, it would reach the
    // falling-edge registers with only half a period of the system's budget.
    always_ff @(posedge clk) reset <= !rst_n;

    // Step through the elements
    always_ff @(posedge clk) begin
        if (reset) begin
            phase <= IDLE;
            element <= 3'd0;
            second <= 1'b0;
            address <= 6'd0;
            count <= 7'd0;
        end else begin
            case (phase)
                IDLE: if (start) begin
                    phase <= RUN;
                    element <= 3'd0;
                    second <= 1'b0;
                    address <= 6'd0;
                end
                RUN: begin
                    second <= !word_done;
                    if (last_step) begin
                        phase <= FLUSH;
                    end else if (element_done) begin
                        element <= element + 3'd1;
                        address <= runs_down(element + 3'd1) ? TOP_ADDRESS : 6'd0;
                        if (element == RETAIN_AFTER) begin
                            phase <= RETAIN;
                            count <= 7'd0;
                        end
                    end else if (word_done) begin
                        address <= descending ? address - 6'd1 : address + 6'd1;
                    end
                end
                RETAIN: begin
                    count <= count + 7'd1;
                    if (count == RET_FALL) phase <= RUN;
                end
                FLUSH: if (pending_last) phase <= IDLE;
                default: phase <= IDLE;
            endcase
        end
    end

    // Launch the macro inputs on the falling edge
    // The macro samples on the rising edge, so the half period gives both its setup and its hold.
    always_ff @(negedge clk) begin
        if (reset) begin
            ce <= 1'b0;
            we <= 1'b0;
            a <= 6'd0;
            d <= 4'd0;
            ret <= 1'b0;
            issue_read <= 1'b0;
            issue_last <= 1'b0;
            read_value <= 1'b0;
        end else begin
            ce <= phase == RUN;
            we <= phase == RUN && !is_read;
            a <= address;
            d <= {4{value}};
            ret <= phase == RETAIN && count >= RET_RISE && count < RET_FALL;
            issue_read <= phase == RUN && is_read;
            issue_last <= phase == RUN && last_step;
            read_value <= value;
        end
    end

    // Hold the read that the macro samples
    always_ff @(posedge clk) begin
        if (reset) begin
            pending_read <= 1'b0;
            pending_value <= 1'b0;
            pending_last <= 1'b0;
            pending_address <= 6'd0;
        end else begin
            pending_read <= issue_read;
            pending_value <= read_value;
            pending_last <= issue_last;
            pending_address <= a;
        end
    end

    // Compare Q one cycle after the read
    // Written as logic rather than an if, so that an unknown Q makes fail unknown in simulation.
    assign mismatch = pending_read && q != {4{pending_value}};

    always_ff @(posedge clk) begin
        if (reset) begin
            done <= 1'b0;
            fail <= 1'b0;
            fail_addr <= 6'd0;
        end else if (phase == IDLE && start) begin
            done <= 1'b0;
            fail <= 1'b0;
            fail_addr <= 6'd0;
        end else begin
            fail_addr <= mismatch && !fail ? pending_address : fail_addr;
            fail <= fail || mismatch;
            done <= done || pending_last;
        end
    end

endmodule
