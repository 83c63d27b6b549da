`timescale 1ns / 1ps

// The integrating ring's trim level is held as a fine code with a fraction,
// which the tracker moves by one step a reference cycle against the sign of
// the main phase error and carries into the coarse trim when it leaves the
// middle of the fine range. A first-order sigma-delta modulator adds its carry
// to the fine integer, so only the finest bit toggles and its average is the
// fraction. A wake boost steps the level faster while the controller corrects
// the trim after standby.
module trim_tracker #(
    parameter int FRAC_BITS = 18,
    // Steps are in units of 2^-FRAC_BITS fine steps. One fine step (80 ppm) is
    // held by 128 ps of static error, and lead, a sign seen over a ripple of
    // about 1.6 ps, has a gain of at most 1/(1.6 ps). The loop gain per cycle
    // is then at most 80 x the step. Slow 2^-18 gives a time constant of 65 us
    // (2.4 kHz). Fast 2^-10 gives 0.26 us and slews one fine step in 20 us.
    parameter int SLOW_STEP = 1,
    parameter int FAST_STEP = 256,
    // Wake correction, an eighth of a fine step for each cycle with wide set.
    // Larger steps overshoot, because the static error answers a trim change
    // only after the integral time constant of about 40 cycles.
    parameter int BOOST_STEP = 1 << (FRAC_BITS - 3)
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 lead,
    input  logic                 track_en,
    input  logic                 fast_gear,
    input  logic                 boost,
    input  logic                 load,
    input  logic [7:0]           preset_coarse,
    input  logic [5:0]           preset_fine,
    input  logic [FRAC_BITS-1:0] preset_frac,
    output logic [7:0]           coarse,
    output logic [5:0]           fine,
    output logic [5:0]           held_fine,
    output logic [FRAC_BITS-1:0] frac
);

    localparam int LEVEL_BITS = 6 + FRAC_BITS;
    localparam logic [LEVEL_BITS-1:0] LEVEL_MAX = '1;
    localparam logic [LEVEL_BITS-1:0] ONE_COARSE = LEVEL_BITS'(32) << FRAC_BITS;

    // Fine integer 8..55 is the middle window. A carry lands about 16 steps
    // inside the opposite edge, so the tracker settles without carrying back
    // and forth for any real coarse step below 48 fine steps (32 nominal).
    localparam logic [5:0] CARRY_UP_AT = 6'd56;
    localparam logic [5:0] CARRY_DOWN_AT = 6'd7;

    logic [7:0]            coarse_q, coarse_d;
    logic [LEVEL_BITS-1:0] level_q, level_d;
    logic [FRAC_BITS-1:0]  sd_q, sd_d;
    logic [LEVEL_BITS-1:0] step, tracked;
    logic [5:0]            tracked_int, level_int;
    logic                  dither;
    logic [6:0]            fine_sum;

    always_comb begin
        if (boost)
            step = LEVEL_BITS'(BOOST_STEP);
        else if (fast_gear)
            step = LEVEL_BITS'(FAST_STEP);
        else
            step = LEVEL_BITS'(SLOW_STEP);
    end

    // track against the lead sign
    always_comb begin
        tracked = level_q;
        if (track_en) begin
            if (lead)
                tracked = (level_q < step) ? '0 : level_q - step;
            else
                tracked = (LEVEL_MAX - level_q < step) ? LEVEL_MAX : level_q + step;
        end
    end

    // carry into coarse
    assign tracked_int = tracked[LEVEL_BITS-1 -: 6];

    always_comb begin
        coarse_d = coarse_q;
        level_d = tracked;
        if (track_en) begin
            if (tracked_int >= CARRY_UP_AT && coarse_q != 8'hff) begin
                coarse_d = coarse_q + 8'd1;
                level_d = tracked - ONE_COARSE;
            end else if (tracked_int <= CARRY_DOWN_AT && coarse_q != 8'h00) begin
                coarse_d = coarse_q - 8'd1;
                level_d = tracked + ONE_COARSE;
            end
        end
        if (load) begin
            coarse_d = preset_coarse;
            level_d = {preset_fine, preset_frac};
        end
    end

    // first-order modulator on the new level
    // The fine output is taken from the new level, not the registered one, so
    // that a carry moves coarse and fine on the same edge.
    assign level_int = level_d[LEVEL_BITS-1 -: 6];
    assign {dither, sd_d} = {1'b0, load ? '0 : sd_q} + {1'b0, level_d[FRAC_BITS-1:0]};
    assign fine_sum = {1'b0, level_int} + 7'(dither);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            coarse_q <= 8'd128;
            level_q <= LEVEL_BITS'(32) << FRAC_BITS;
            sd_q <= '0;
            fine <= 6'd32;
        end else begin
            coarse_q <= coarse_d;
            level_q <= level_d;
            sd_q <= sd_d;
            fine <= fine_sum[6] ? 6'd63 : fine_sum[5:0];
        end
    end

    assign coarse = coarse_q;
    assign held_fine = level_q[LEVEL_BITS-1 -: 6];
    assign frac = level_q[FRAC_BITS-1:0];

endmodule
