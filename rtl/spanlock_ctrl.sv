`timescale 1ns / 1ps

// Controller of the spanlock loop, clocked by the 50 MHz reference.
module spanlock_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    input  logic        lead,
    input  logic        wide,
    input  logic        lead2,
    input  logic        wide2,
    input  logic        div,
    input  logic        iring,
    output logic        bias_en,
    output logic        en,
    output logic        run,
    output logic        gear,
    output logic        rst_main,
    output logic        rst_pfd2,
    output logic        rst_div,
    output logic [3:0]  ratio,
    output logic [3:0]  band,
    output logic [2:0]  code,
    output logic [7:0]  trim,
    output logic [5:0]  fine,
    output logic [10:0] center,
    output logic        locked
);

    assign prdata = '0;
    assign pready = 1'b1;
    assign pslverr = 1'b0;
    assign {bias_en, en, run, gear} = '0;
    assign {rst_main, rst_pfd2, rst_div} = '1;
    assign ratio = 4'd12;
    assign band = 4'd8;
    assign code = 3'd4;
    assign trim = 8'd128;
    assign fine = 6'd32;
    assign center = 11'd1024;
    assign locked = 1'b0;

endmodule
