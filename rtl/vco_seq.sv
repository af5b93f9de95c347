`timescale 1ns/1ps

module vco_seq #(
    parameter int N = 8
) (
    input  logic PD,
    input  logic CLK,
    output logic READY
);

    localparam int WIDTH = $clog2(N + 1);
    localparam logic [WIDTH-1:0] LAST = WIDTH'(N);

    logic enable;
    logic gated_clock;
    logic [1:0] sync;
    logic [WIDTH-1:0] count;

    // clock gate: a latch open while CLK is low, then an AND. PD also holds the latch open, so
    // in power-down CLK toggles no more than one input of each gate.
    always_latch begin
        if (PD || !CLK) enable = !PD;
    end

    assign gated_clock = CLK && enable;

    // release synchroniser
    always_ff @(posedge gated_clock or posedge PD) begin
        if (PD) sync <= '0;
        else sync <= {sync[0], 1'b1};
    end

    // count N clocks, then hold
    always_ff @(posedge gated_clock or posedge PD) begin
        if (PD) count <= '0;
        else if (sync[1] && count != LAST) count <= count + 1'b1;
    end

    always_ff @(posedge gated_clock or posedge PD) begin
        if (PD) READY <= 1'b0;
        else if (count == LAST) READY <= 1'b1;
    end

endmodule
