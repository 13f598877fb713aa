// Plain behavioural stand-in for the macro

`timescale 1ns / 1ps

module khaps (
    input  logic       CLK,
    input  logic       CE,
    input  logic       WE,
    input  logic [5:0] A,
    input  logic [3:0] D,
    output logic [3:0] Q
);

    localparam real HOLD_NS = 0.5;
    localparam real Q_HOLD_NS = 0.5;
    localparam real ACCESS_NS = 5.0;

    logic [3:0] mem [0:63];
    logic [3:0] word;
    integer violations = 0;
    realtime edge_at = -1.0e9;

    // Count input changes inside the hold time
    always @(CE, WE, A, D)
        if ($realtime - edge_at < HOLD_NS) violations = violations + 1;

    // Write, or read with Q unknown from its hold time to the specification's access time
    always @(posedge CLK) begin
        edge_at = $realtime;
        if (CE === 1'b1 && WE === 1'b1) begin
            mem[A] = D;
        end else if (CE === 1'b1 && WE === 1'b0) begin
            word = mem[A];
            Q <= #(Q_HOLD_NS) 4'bxxxx;
            Q <= #(ACCESS_NS) word;
        end
    end

endmodule
