`timescale 1ns / 1ps

// The centering code is held with a fraction and moved by a small step each
// reference cycle against the sign of PFD2 (lead2), so that the loop settles
// at zero PFD2 offset and its ripple stays at two reset-width pulses. A
// first-order sigma-delta modulator adds its carry to the integer code, so
// only the least bit of the DAC toggles and its average is the fraction.
// The fast gear is armed by a restart and ends after FAST_STEPS steps or
// once wide2 has stayed clear for FAST_CLEAR_CYCLES; the model bench runs
// this same module.
module center_track #(
    parameter int FRAC_BITS = 12,
    // One LSB of the DAC moves the output by about 0.016 %, which is 25 to
    // 39 ps of phase. Slow 2^-12 LSB a cycle keeps each step near 0.01 ps;
    // the calibration pull of 2^-4 slews half a band step (256 LSB) in
    // about 80 us.
    parameter int SLOW_STEP = 1,
    parameter int PULL_STEP = 256,
    // Fast gear of 4 LSB (0.0625 %) a cycle, only while wide2 is set. The
    // gear sees the phase, not the frequency, so a larger step winds up
    // and overshoots by several times the restart error.
    parameter int FAST_STEP = 4 << 12,
    parameter int FAST_CLEAR_CYCLES = 16,
    // Each reversal of the fast gear halves its step, down to half an LSB,
    // because the gear stops only once the main loop has unwound its phase
    // and so overshoots by tens of LSB after a restart of 2 %. The halving is
    // kept when hold arms the gear again, and only a disarm (a restart)
    // restores the full step.
    parameter int FAST_HALVINGS = 3,
    // After a restart of 2 % wide2 stays set while the main loop unwinds the
    // phase of the pull-in, long after the code has passed its target. The
    // gear therefore ends after 8 steps and halves its step, and a held ring
    // arms it again with the smaller step, so its travel follows a falling
    // series instead of running on until wide2 clears.
    parameter int FAST_STEPS = 8
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 lead2,
    input  logic                 wide2,
    input  logic                 track_en,
    input  logic                 pull,
    input  logic                 arm,
    input  logic                 disarm,
    input  logic                 fast_allow,
    input  logic                 load,
    input  logic [10:0]          preset,
    output logic [10:0]          code,
    output logic [10:0]          held,
    output logic [FRAC_BITS-1:0] frac,
    output logic                 fast_armed,
    output logic                 at_end
);

    localparam int LEVEL_BITS = 11 + FRAC_BITS;
    localparam logic [LEVEL_BITS-1:0] LEVEL_MAX = '1;

    logic [LEVEL_BITS-1:0] level_q, level_d, step;
    logic [FRAC_BITS-1:0]  sd_q, sd_d;
    logic                  dither;
    logic [11:0]           code_sum;
    logic                  fast_now;
    logic [4:0]            wide2_clear;
    logic [1:0]            fast_shift, shift_now, shift_d;
    logic                  fast_side, fast_moved, reversal, spent;
    logic [5:0]            fast_left;

    assign fast_now = fast_armed && fast_allow && wide2;
    assign reversal = fast_now && track_en && fast_moved && lead2 != fast_side;
    assign spent = fast_now && track_en && fast_left == 6'd1;
    assign shift_now = (reversal && fast_shift != 2'(FAST_HALVINGS)) ? fast_shift + 1'b1 : fast_shift;
    assign shift_d = (spent && shift_now != 2'(FAST_HALVINGS)) ? shift_now + 1'b1 : shift_now;

    always_comb begin
        if (fast_now)
            step = LEVEL_BITS'(FAST_STEP) >> shift_now;
        else if (pull)
            step = LEVEL_BITS'(PULL_STEP);
        else
            step = LEVEL_BITS'(SLOW_STEP);
    end

    // lead2 high means the delayed edge is late, so the band runs fast
    always_comb begin
        level_d = level_q;
        if (load)
            level_d = {preset, {FRAC_BITS{1'b0}}};
        else if (track_en) begin
            if (lead2)
                level_d = (level_q < step) ? '0 : level_q - step;
            else
                level_d = (LEVEL_MAX - level_q < step) ? LEVEL_MAX : level_q + step;
        end
    end

    // first-order modulator
    assign {dither, sd_d} = {1'b0, load ? '0 : sd_q} + {1'b0, level_d[FRAC_BITS-1:0]};
    assign code_sum = {1'b0, level_d[LEVEL_BITS-1 -: 11]} + 12'(dither);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            level_q <= LEVEL_BITS'(1024) << FRAC_BITS;
            sd_q <= '0;
            code <= 11'd1024;
            fast_armed <= 1'b0;
            wide2_clear <= '0;
            fast_shift <= '0;
            fast_side <= 1'b0;
            fast_moved <= 1'b0;
            fast_left <= '0;
        end else begin
            level_q <= level_d;
            sd_q <= sd_d;
            code <= code_sum[11] ? 11'd2047 : code_sum[10:0];

            // step halving, kept until the next restart
            if (disarm || load) begin
                fast_shift <= '0;
                fast_moved <= 1'b0;
            end else if (fast_now && track_en) begin
                fast_shift <= shift_d;
                fast_side <= lead2;
                fast_moved <= 1'b1;
            end

            // arming and its end
            if (disarm)
                fast_armed <= 1'b0;
            else if (arm && !fast_armed) begin
                fast_armed <= 1'b1;
                wide2_clear <= '0;
                fast_left <= 6'(FAST_STEPS);
            end else if (fast_armed) begin
                if (fast_now && track_en)
                    fast_left <= fast_left - 1'b1;
                if (spent)
                    fast_armed <= 1'b0;
                else if (wide2)
                    wide2_clear <= '0;
                else if (wide2_clear == 5'(FAST_CLEAR_CYCLES - 1))
                    fast_armed <= 1'b0;
                else
                    wide2_clear <= wide2_clear + 1'b1;
            end
        end
    end

    assign held = level_q[LEVEL_BITS-1 -: 11];
    assign frac = level_q[FRAC_BITS-1:0];
    assign at_end = (held == 11'd0) || (held == 11'd2047);

endmodule
