`timescale 1ns / 1fs

// Divide by ratio (6 to 12), high for the first half of each cycle. The ratio
// is taken when a cycle ends, and the first rising output edge comes ratio
// input edges after rst falls. While step is high every output edge comes
// divider_step_ns later.
module divider (
    input  logic       clk,
    input  logic [3:0] ratio,
    input  logic       rst,
    input  logic       step,
    output logic       out
);
    import spanlock_params::*;

    logic [3:0] count, length;
    logic counted;

    initial begin
        out = 1'b0;
        counted = 1'b0;
        count = 4'd0;
        length = 4'd12;
    end

    always @(posedge clk or posedge rst) begin
        if (rst) begin
            counted <= 1'b0;
            count <= 4'd0;
            length <= ratio;
        end else if (count + 4'd1 >= length) begin
            counted <= 1'b1;
            count <= 4'd0;
            length <= ratio;
        end else begin
            count <= count + 4'd1;
            if (count + 4'd1 == length / 2) counted <= 1'b0;
        end
    end

    // switched output delay
    always @(counted) begin
        if (step) out <= #(divider_step_ns) counted;
        else out <= counted;
    end

endmodule
