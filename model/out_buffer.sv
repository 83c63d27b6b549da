`timescale 1ns / 1fs

module out_buffer (
    input  logic inp,
    input  logic inn,
    input  logic en,
    output logic out,
    output logic div_clk
);

    assign out = en & inp;
    assign div_clk = en & inp;

endmodule
