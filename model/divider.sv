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

    // Switched output delay, one process for each edge: Verilator applied the
    // delay of a shared delayed assignment to both branches.
    always @(posedge counted) begin
        if (step) #(divider_step_ns) out = 1'b1;
        else out = 1'b1;
    end

    always @(negedge counted) begin
        if (step) #(divider_step_ns) out = 1'b0;
        else out = 1'b0;
    end

endmodule
