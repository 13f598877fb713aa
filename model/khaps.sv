// Khaps real-number model
`timescale 1ns / 1ps

module khaps #(
    // typical block figures (tt, 1.2 V, 27 C) as benches/model.py measures them
    parameter real CLOCK_TO_WORDLINE_NS = 0.887,
    parameter real CLOCK_TO_SENSE_NS = 2.440,
    parameter real SPLIT_RATE_MV_PER_NS = 317.8,
    parameter real OFFSET_MV = -0.693,
    parameter real SENSE_TO_Q_NS = 0.356,
    parameter real WRITE_NS = 0.185,
    parameter real WRITE_PULSE_NS = 1.957
) (
    input logic CLK,
    input logic CE,
    input logic WE,
    input logic [5:0] A,
    input logic [3:0] D,
    output logic [3:0] Q
);

    localparam real SETUP_NS = 1.0;
    localparam real HOLD_NS = 0.5;
    localparam real NEVER = -1.0e9;

    // split at sense enable, developed from the far wordline's rise
    localparam real SPLIT_MV = SPLIT_RATE_MV_PER_NS * (CLOCK_TO_SENSE_NS - CLOCK_TO_WORDLINE_NS);

    logic [3:0] mem [0:63];
    integer violations = 0;

    // input registers
    logic ce_r, we_r;
    logic [5:0] a_r;
    logic [3:0] d_r;

    realtime edge_at = NEVER;
    realtime ce_at = NEVER, we_at = NEVER, a_at = NEVER, d_at = NEVER;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // check the figures once
    initial begin
        if (CLOCK_TO_WORDLINE_NS <= 0.0 || CLOCK_TO_SENSE_NS <= HOLD_NS || SPLIT_RATE_MV_PER_NS <= 0.0
                || SENSE_TO_Q_NS <= 0.0 || WRITE_NS <= 0.0 || WRITE_PULSE_NS <= 0.0)
            $fatal(1, "khaps: a block figure is out of range");
        Q = 'x;
    end

    // hold: an input that moves within HOLD_NS of the edge is captured unknown
    always @(CE) begin
        ce_at = $realtime;
        if (ce_at - edge_at < HOLD_NS) begin
            violations = violations + 1;
            ce_r = 'x;
        end
    end

    always @(WE) begin
        we_at = $realtime;
        if (we_at - edge_at < HOLD_NS) begin
            violations = violations + 1;
            we_r = 'x;
        end
    end

    always @(A) begin
        a_at = $realtime;
        if (a_at - edge_at < HOLD_NS) begin
            violations = violations + 1;
            a_r = 'x;
        end
    end

    always @(D) begin
        d_at = $realtime;
        if (d_at - edge_at < HOLD_NS) begin
            violations = violations + 1;
            d_r = 'x;
        end
    end

    // setup: capture on the rising edge, unknown where an input moved within SETUP_NS
    always @(posedge CLK) begin
        edge_at = $realtime;
        ce_r = CE;
        we_r = WE;
        a_r = A;
        d_r = D;
        if (edge_at - ce_at < SETUP_NS) begin
            violations = violations + 1;
            ce_r = 'x;
        end
        if (edge_at - we_at < SETUP_NS) begin
            violations = violations + 1;
            we_r = 'x;
        end
        if (edge_at - a_at < SETUP_NS) begin
            violations = violations + 1;
            a_r = 'x;
        end
        if (edge_at - d_at < SETUP_NS) begin
            violations = violations + 1;
            d_r = 'x;
        end
        fork
            access();
        join_none
    end

    task automatic access;
        logic ce, we;
        logic [5:0] address;
        logic [3:0] data, word, sensed;
        logic certain, may_read, may_write;
        real split;

        // take the registers once the hold window has closed
        #(HOLD_NS);
        ce = ce_r;
        we = we_r;
        address = a_r;
        data = d_r;
        certain = ce === 1'b1 && (we === 1'b0 || we === 1'b1) && !$isunknown(address);
        may_read = ce !== 1'b0 && we !== 1'b1;
        may_write = ce !== 1'b0 && we !== 1'b0;

        fork
            // write: the cell flips only if the write pulse outlasts its write time, both counted
            // from the far wordline's rise
            if (may_write) begin
                #(CLOCK_TO_WORDLINE_NS + WRITE_NS - HOLD_NS);
                if (!certain) begin
                    if ($isunknown(address))
                        for (int w = 0; w < 64; w++) mem[w] = 'x;
                    else
                        mem[address] = 'x;
                end else if (WRITE_PULSE_NS > WRITE_NS) begin
                    mem[address] = data;
                end
            end

            // read: sense the word at sense enable, then drive Q
            if (may_read) begin
                #(CLOCK_TO_SENSE_NS - HOLD_NS);
                word = $isunknown(address) ? 4'bxxxx : mem[address];
                for (int j = 0; j < 4; j++) begin
                    // resolve the latch against its offset
                    if ($isunknown(word[j])) begin
                        sensed[j] = 1'bx;
                    end else begin
                        split = word[j] ? SPLIT_MV : -SPLIT_MV;
                        if (magnitude(split) <= magnitude(OFFSET_MV))
                            sensed[j] = 1'bx;
                        else
                            sensed[j] = split - OFFSET_MV > 0.0;
                    end
                end
                #(SENSE_TO_Q_NS);
                Q = certain ? sensed : 4'bxxxx;
            end
        join
    endtask

endmodule
