`timescale 1ns / 1ps

// Anti-windup of the integrating ring. While PFD2 is beyond its fine span
// (wide2) on the side towards which the ring's steering pushes it, the ring
// stops integrating, so it cannot wind up while the fine span is slewing. The
// main PFD steers su (ring faster, delayed edge earlier, UP2) when lead is low
// and sd when lead is high, and lead2 is low for UP2 and high for DN2, so the
// two push the same way when lead equals lead2.
module ring_hold (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic lead_seen,
    input  logic lead2_seen,
    input  logic wide2_seen,
    output logic hold
);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) hold <= 1'b0;
        else hold <= enable && wide2_seen && (lead_seen == lead2_seen);
    end

endmodule
