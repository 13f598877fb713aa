// Plain behavioural stand-in for the macro

`timescale 1ns / 1ps

module khaps (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    input  logic       RET,
    output logic [3:0] Q
);

    localparam real HOLD_NS = 0.5;
    localparam real Q_HOLD_NS = 0.5;
    localparam real ACCESS_NS = 5.0;
    localparam real ENTRY_NS = 10.0;
    localparam real WAKE_NS = 10.0;

    logic [3:0] mem [0:63];
    logic [3:0] word;
    logic idle = 1'b1;
    logic early;
    integer violations = 0;
    integer entries = 0;
    realtime edge_at = -1.0e9;
    realtime access_at = -1.0e9;
    realtime wake_at = -1.0e9;

    // Count input changes inside the hold time
    always @(CE, WE, A, D)
        if ($realtime - edge_at < HOLD_NS) violations = violations + 1;

    // Hold Q low in retention, and count an entry without an idle edge or too soon after an access
    always @(RET) begin
        if (RET === 1'b1) begin
            entries = entries + 1;
            Q = 4'b0000;
            if (!idle || $realtime - access_at < ENTRY_NS) violations = violations + 1;
        end else if (RET === 1'b0) begin
            wake_at = $realtime;
        end
    end

    // Drive Q of a read unless retention began after its edge
    task automatic read(input logic [3:0] value, input integer entry);
        #(Q_HOLD_NS);
        if (entries == entry) Q = 4'bxxxx;
        #(ACCESS_NS - Q_HOLD_NS);
        if (entries == entry) Q = value;
    endtask

    // Write, or read with Q unknown from its hold time to the specification's access time
    // An access less than the 10 ns wake limit after RET falls is counted and spoils its word or Q.
    always @(posedge CLK) begin
        if (RET === 1'b0) begin
            edge_at = $realtime;
            idle = CE === 1'b0;
            if (!idle) access_at = edge_at;
            early = !idle && edge_at - wake_at < WAKE_NS;
            if (early) violations = violations + 1;
            if (CE === 1'b1 && WE === 1'b1) begin
                mem[A] = early ? 4'bxxxx : D;
            end else if (CE === 1'b1 && WE === 1'b0) begin
                word = early ? 4'bxxxx : mem[A];
                fork
                    read(word, entries);
                join_none
            end
        end
    end

endmodule
