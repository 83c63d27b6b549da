`timescale 1ns / 1ps

// Anti-windup of the integrating ring. While PFD2 is beyond its fine span
// (wide2) on the side towards which the ring's steering pushes it, the ring
// stops integrating, so it cannot wind up while the fine span is slewing. The
// main PFD steers su (ring faster, delayed edge earlier, UP2) when lead is low
// and sd when lead is high, and lead2 is low for UP2 and high for DN2, so the
// two push the same way when lead equals lead2.
//
// PFD2's side (side2) is lead2, except that it is frozen from the cycle
// after wide2 is set until wide2 clears. Past half a period the sampled lead2
// reads the wrong side while the detector still drives the right one, and
// the hold and the centering fast gear would then both push PFD2 further out.
module ring_hold (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic lead_seen,
    input  logic lead2_seen,
    input  logic wide2_seen,
    output logic side2,
    output logic hold
);

    logic side_q, wide2_was;

    assign side2 = (wide2_seen && wide2_was) ? side_q : lead2_seen;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            side_q <= 1'b0;
            wide2_was <= 1'b0;
            hold <= 1'b0;
        end else begin
            side_q <= side2;
            wide2_was <= wide2_seen;
            hold <= enable && wide2_seen && (lead_seen == side2);
        end
    end

endmodule
