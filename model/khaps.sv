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
    parameter real WRITE_PULSE_NS = 1.957,
    // The wake time is a typical value within its 10 ns limit until the wake block run gives it.
    parameter real T_WAKE_NS = 5.0
) (
    input logic CLK,
    input logic CE,
    input logic WE,
    input logic [5:0] A,
    input logic [3:0] D,
    input logic RET,
    output logic [3:0] Q
);

    localparam real SETUP_NS = 1.0;
    localparam real HOLD_NS = 0.5;
    localparam real NEVER = -1.0e9;
    localparam real ENTRY_NS = 10.0;
    localparam real WAKE_LIMIT_NS = 10.0;

    // split at sense enable, developed from the far wordline's rise
    localparam real SPLIT_MV = SPLIT_RATE_MV_PER_NS * (CLOCK_TO_SENSE_NS - CLOCK_TO_WORDLINE_NS);

    logic [3:0] mem [0:63];
    integer violations = 0;

    // input registers
    // The edges before the first are taken as idle, so RET may rise before any cycle.
    logic ce_r = 1'b0;
    logic we_r;
    logic [5:0] a_r;
    logic [3:0] d_r;

    realtime edge_at = NEVER;
    realtime ce_at = NEVER, we_at = NEVER, a_at = NEVER, d_at = NEVER;

    // retention state
    logic retained = 1'b0;
    integer entries = 0;
    realtime access_at = NEVER, wake_at = NEVER;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // check the figures once
    initial begin
        if (CLOCK_TO_WORDLINE_NS <= 0.0 || CLOCK_TO_SENSE_NS <= HOLD_NS || SPLIT_RATE_MV_PER_NS <= 0.0
                || SENSE_TO_Q_NS <= 0.0 || WRITE_NS <= 0.0 || WRITE_PULSE_NS <= 0.0
                || T_WAKE_NS <= 0.0 || T_WAKE_NS > WAKE_LIMIT_NS)
            $fatal(1, "khaps: a block figure is out of range");
        Q = 'x;
        #0 retention_level();
    end

    // enter and leave retention
    // An unknown RET counts as high, since it may have stopped the macro.
    task automatic retention_level;
        if (RET !== 1'b0 && !retained) begin
            retained = 1'b1;
            entries = entries + 1;
            if (ce_r !== 1'b0 || $realtime - access_at < ENTRY_NS) violations = violations + 1;
        end else if (RET === 1'b0 && retained) begin
            retained = 1'b0;
            wake_at = $realtime;
        end
        if (RET === 1'b1)
            Q = 4'b0000;
        else if (RET !== 1'b0)
            Q = 4'bxxxx;
    endtask

    always @(RET) retention_level();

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
    // Every edge is ignored while RET is high, so inputs may move freely in retention.
    always @(posedge CLK) begin
        if (RET !== 1'b1) begin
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

            // mark the cycle possibly stopped by an unknown RET
            if (RET !== 1'b0) ce_r = 'x;
            if (ce_r !== 1'b0) access_at = edge_at;

            fork
                access(edge_at, entries);
            join_none
        end
    end

    task automatic access(input realtime started, input integer entry);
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

        // count an access before the wake time and spoil what it touches
        if (ce !== 1'b0 && started - wake_at < T_WAKE_NS) begin
            violations = violations + 1;
            certain = 1'b0;
        end

        fork
            // write: the cell flips only if the write pulse outlasts its write time, both counted
            // from the far wordline's rise
            // A retention entered before the cell flips cuts the write, and the word is unknown.
            if (may_write) begin
                #(CLOCK_TO_WORDLINE_NS + WRITE_NS - HOLD_NS);
                if (!certain || entries != entry) begin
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
                // leave Q low if retention began during the read
                #(SENSE_TO_Q_NS);
                if (entries == entry) Q = certain ? sensed : 4'bxxxx;
            end
        join
    endtask

endmodule
