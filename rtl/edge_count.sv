`timescale 1ns / 1ps

// Gray count of a fast signal, read in the reference domain
module edge_count #(
    parameter int WIDTH = 12
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic             sig,
    output logic [WIDTH-1:0] count
);

    logic [WIDTH-1:0] binary, gray, captured, synced;

    // counter in the counted clock
    always_ff @(posedge sig or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray <= '0;
        end else begin
            binary <= binary + 1'b1;
            gray <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
        end
    end

    // Capture on the falling reference edge, half a period away from the
    // divider edges in lock. Only one Gray bit moves per edge, so a capture
    // during a free-running ring's edge is off by one count at most.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            captured <= '0;
        else
            captured <= gray;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            synced <= '0;
        else
            synced <= captured;
    end

    // Gray to binary
    always_comb
        for (int i = 0; i < WIDTH; i++)
            count[i] = ^(synced >> i);

endmodule
