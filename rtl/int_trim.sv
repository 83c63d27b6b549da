`timescale 1ns / 1ps

// The integrator trim tracker and the ring's anti-windup as the loop deck's
// d_cosim image sees them, with the wake boost held off.
module int_trim #(
    parameter int FRAC_BITS = 18,
    parameter int SLOW_STEP = 1,
    parameter int FAST_STEP = 256
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 lead,
    input  logic                 track_en,
    input  logic                 fast_gear,
    input  logic                 load,
    input  logic [7:0]           preset_coarse,
    input  logic [5:0]           preset_fine,
    input  logic [FRAC_BITS-1:0] preset_frac,
    output logic [7:0]           coarse,
    output logic [5:0]           fine,
    input  logic                 lead2,
    input  logic                 wide2,
    input  logic                 hold_en,
    output logic                 hold
);

    logic [5:0]           held_fine;
    logic [FRAC_BITS-1:0] frac;

    trim_tracker #(
        .FRAC_BITS(FRAC_BITS),
        .SLOW_STEP(SLOW_STEP),
        .FAST_STEP(FAST_STEP)
    ) tracker (
        .clk, .rst_n, .lead, .track_en, .fast_gear,
        .boost(1'b0),
        .load, .preset_coarse, .preset_fine, .preset_frac,
        .coarse, .fine, .held_fine, .frac
    );

    // PFD2's flags are latched at the falling edge, so they are settled here
    ring_hold anti_windup (
        .clk, .rst_n,
        .enable(hold_en),
        .lead_seen(lead),
        .lead2_seen(lead2),
        .wide2_seen(wide2),
        .side2(),
        .hold
    );

endmodule
