`timescale 1ns / 1ps

// Controller of the spanlock loop, clocked by the 50 MHz reference. It holds
// the registers, the sequencer, both trim trackers and the lock detector. The
// divider and the integrating ring are counted in their own clocks and read
// on the reference falling edge.
module spanlock_ctrl #(
    parameter int BIAS_CYCLES = 7500,
    // Sum of 8 counts from a 0.25 ns divider step to the first sign change
    // of lead at a 1.4 MHz crossover, at N = 6 and N = 12. The model bench
    // prints the mean count as gain_target_nN_cycles (11.84 and 11.65 at tt,
    // counted from a nulled static error, 11.6 to 12.0 over the corners) and
    // fails when this target is more than a code away. The stand-in of the
    // logic bench gives about 11.0, so the target sits between the two.
    parameter int GAIN_SUM_N6 = 90,
    parameter int GAIN_SUM_N12 = 88,
    parameter int CENTER_SLOW_STEP = 1,
    // Fast gear of the integrator trim in calibration and after a restart,
    // 2^-8 fine step a cycle. The coarse count leaves up to about 30 fine
    // steps, which this removes in 8k cycles, against 31k at the loop deck's
    // 2^-10.
    parameter int TRIM_FAST_STEP = 1 << 10,
    parameter int WAKE_STEP = 1 << 15,
    parameter int WAKE_FROM = 50
) (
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
    output logic        hold,
    output logic        step,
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

    logic        enable, standby, calibrate;
    logic [3:0]  ratio_request, lock_windows, lose_windows;
    logic        itrim_load;
    logic [7:0]  itrim_coarse;
    logic [5:0]  itrim_fine;
    logic [17:0] itrim_frac, trim_frac;
    logic [5:0]  trim_fine;
    logic        busy, band_failed, gain_failed, gain_end, itrim_failed, center_end;
    logic        store_band_we, store_gain_we;
    logic [2:0]  store_band_slot, store_gain_slot, store_gain;
    logic [3:0]  store_band;
    logic [10:0] store_center;
    logic [3:0]  band_of [7];
    logic [10:0] center_of [7];
    logic [2:0]  gain_of [7];
    logic [11:0] div_count, ring_count, center_frac;
    logic        lead_seen, wide_seen, lead2_seen, wide2_seen, side2;
    logic        trim_load, trim_track, trim_fast, trim_boost;
    logic [7:0]  trim_preset;
    logic        center_load, center_track, center_pull, center_arm, center_disarm;
    logic        center_allow;
    logic        loop_closed;
    logic [10:0] center_preset, center_held;
    logic        lock_enable, loop_locked;

    ctrl_regs regs (
        .clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
        .enable, .standby, .calibrate, .ratio(ratio_request), .lock_windows, .lose_windows,
        .itrim_load, .itrim_coarse, .itrim_fine, .itrim_frac,
        .locked, .busy, .band_failed, .gain_failed, .gain_end, .itrim_failed, .center_end,
        .trim_coarse(trim), .trim_fine(trim_fine), .trim_frac,
        .center_code(center_held), .center_frac,
        .store_band_we, .store_band_slot, .store_band, .store_center,
        .store_gain_we, .store_gain_slot, .store_gain,
        .band_of, .center_of, .gain_of
    );

    // PFD flags, each sampled half a period after its comparison
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lead_seen <= 1'b0;
            wide_seen <= 1'b0;
        end else begin
            lead_seen <= lead;
            wide_seen <= wide;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lead2_seen <= 1'b0;
            wide2_seen <= 1'b0;
        end else begin
            lead2_seen <= lead2;
            wide2_seen <= wide2;
        end
    end

    // counters in the counted clocks
    edge_count #(.WIDTH(12)) div_counter (.clk, .rst_n, .sig(div), .count(div_count));
    edge_count #(.WIDTH(12)) ring_counter (.clk, .rst_n, .sig(iring), .count(ring_count));

    ctrl_seq #(
        .BIAS_CYCLES(BIAS_CYCLES),
        .GAIN_SUM_N6(GAIN_SUM_N6),
        .GAIN_SUM_N12(GAIN_SUM_N12),
        .WAKE_FROM(WAKE_FROM)
    ) seq (
        .clk, .rst_n,
        .enable, .standby, .calibrate, .ratio_request, .band_of, .center_of, .gain_of,
        .div_count, .ring_count, .lead_seen, .wide_seen, .lead2_seen, .wide2_seen,
        .center_held,
        .bias_en, .en, .run, .gear, .step, .loop_closed, .rst_main, .rst_pfd2, .rst_div, .ratio, .band, .code,
        .trim_load, .trim_preset, .trim_track, .trim_fast, .trim_boost,
        .center_load, .center_preset, .center_track, .center_pull, .center_arm, .center_disarm,
        .center_fast(center_allow),
        .store_band_we, .store_band_slot, .store_band, .store_center,
        .store_gain_we, .store_gain_slot, .store_gain,
        .busy, .band_failed, .gain_failed, .gain_end, .itrim_failed, .lock_enable
    );

    // integrator trim, the register write wins over the sequencer
    trim_tracker #(
        .FAST_STEP(TRIM_FAST_STEP),
        .BOOST_STEP(WAKE_STEP)
    ) integrator_trim (
        .clk, .rst_n,
        .lead(lead_seen),
        .track_en(trim_track),
        .fast_gear(trim_fast),
        .boost(trim_boost),
        .load(itrim_load || trim_load),
        .preset_coarse(itrim_load ? itrim_coarse : trim_preset),
        .preset_fine(itrim_load ? itrim_fine : 6'd32),
        .preset_frac(itrim_load ? itrim_frac : 18'd0),
        .coarse(trim),
        .fine,
        .held_fine(trim_fine),
        .frac(trim_frac)
    );

    // A held ring re-arms the fast gear out of lock. Otherwise a hop that swings
    // back past the span after the gear has ended stalls there on the slow gear.
    center_track #(.SLOW_STEP(CENTER_SLOW_STEP)) centering (
        .clk, .rst_n,
        .lead2(side2),
        .wide2(wide2_seen),
        .track_en(center_track),
        .pull(center_pull),
        .arm(center_arm || (hold && !loop_locked)),
        .disarm(center_disarm),
        .fast_allow(center_allow),
        .load(center_load),
        .preset(center_preset),
        .code(center),
        .held(center_held),
        .frac(center_frac),
        // the gear's state is for testbenches only
        /* verilator lint_off PINCONNECTEMPTY */
        .fast_armed(),
        /* verilator lint_on PINCONNECTEMPTY */
        .at_end(center_end)
    );

    lock_detect lock (
        .clk, .rst_n,
        .enable(lock_enable),
        .div_count,
        .wide_seen,
        .lock_windows,
        .lose_windows,
        .locked(loop_locked)
    );

    // anti-windup of the integrating ring whenever the loop is closed
    ring_hold ring_hold (
        .clk, .rst_n,
        .enable(loop_closed),
        .lead_seen,
        .lead2_seen,
        .wide2_seen,
        .side2,
        .hold
    );

    // a failed calibration never reports lock
    assign locked = loop_locked && lock_enable && !(band_failed || gain_failed || itrim_failed);

endmodule
