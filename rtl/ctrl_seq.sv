`timescale 1ns / 1ps

// Sequencer of the loop. After enable it starts the bias, sets the coarse
// integrator trim by counting the free-running ring, and calibrates every
// ratio in turn (band search, loop closed with fast trackers, gain trim),
// then runs at the requested ratio. When the nearest band misses its ratio
// by more than the fine span takes, the centering code is searched in that
// band before the loop closes.
// In run it handles standby, wake and ratio hops, each of which restarts the
// integrating ring at a reference rising edge so that the control starts at
// mid-range.
module ctrl_seq #(
    // The bias shorts the ring's low-pass for up to 80 us after enable, and
    // the trim search wants the ring bias within 0.1 % of settled.
    parameter int BIAS_CYCLES = 7500,
    parameter int SETTLE_CYCLES = 16,
    parameter int RING_WINDOW = 1024,
    parameter int RING_TOLERANCE = 6,
    parameter int BAND_WINDOW = 256,
    parameter int BAND_TOLERANCE = 20,
    // A band that misses by more than 2 counts in 256 (0.8 %) gets a
    // centering search, because the fine span is only about 1 % at K_t -20 %.
    // Closing the loop on a larger error drives PFD2 past half a period,
    // where lead2 reads the wrong sign and the fast gear runs away.
    parameter int CENTER_FROM = 2,
    parameter int GEAR_CYCLES = 50,
    // The wake boost waits for the pull-in, which sets wide for many cycles
    // when the main ring has drifted, with the ring's own trim still right.
    parameter int WAKE_FROM = 50,
    parameter int WAKE_CYCLES = 1024,
    parameter int CONVERGE_WINDOW = 256,
    parameter int CONVERGE_TOGGLES = 4,
    parameter int CONVERGE_TRIES = 128,
    parameter int GAIN_SETTLE = 256,
    parameter int GAIN_LIMIT = 255,
    // An end code is taken only when the sum has moved by this much from the
    // walk's first code, so a flat count fails instead of clamping.
    parameter int GAIN_FLAT = 8,
    // A new gain code moves the pulse generator's offsets and so the static
    // error, which the slow tracker would take tens of microseconds to remove.
    // The tracker's fast gear runs this long before every code is counted.
    parameter int GAIN_RETUNE = 1024,
    // Sum of the 8 counts from a divider step to the first sign change of
    // lead, at N = 6 and N = 12, interpolated for the ratios between
    parameter int GAIN_SUM_N6 = 90,
    parameter int GAIN_SUM_N12 = 88
) (
    input  logic        clk,
    input  logic        rst_n,

    // register fields
    input  logic        enable,
    input  logic        standby,
    input  logic        calibrate,
    input  logic [3:0]  ratio_request,
    input  logic [3:0]  band_of [7],
    input  logic [10:0] center_of [7],
    input  logic [2:0]  gain_of [7],

    // loop observations
    input  logic [11:0] div_count,
    input  logic [11:0] ring_count,
    input  logic        lead_seen,
    input  logic        wide_seen,
    input  logic        lead2_seen,
    input  logic        wide2_seen,
    input  logic [10:0] center_held,

    // core pins
    output logic        bias_en,
    output logic        en,
    output logic        run,
    output logic        gear,
    output logic        step,
    output logic        loop_closed,
    output logic        rst_main,
    output logic        rst_pfd2,
    output logic        rst_div,
    output logic [3:0]  ratio,
    output logic [3:0]  band,
    output logic [2:0]  code,

    // trackers
    output logic        trim_load,
    output logic [7:0]  trim_preset,
    output logic        trim_track,
    output logic        trim_fast,
    output logic        trim_boost,
    output logic        center_load,
    output logic [10:0] center_preset,
    output logic        center_track,
    output logic        center_pull,
    output logic        center_arm,
    output logic        center_disarm,
    output logic        center_fast,

    // code store and status
    output logic        store_band_we,
    output logic [2:0]  store_band_slot,
    output logic [3:0]  store_band,
    output logic [10:0] store_center,
    output logic        store_gain_we,
    output logic [2:0]  store_gain_slot,
    output logic [2:0]  store_gain,
    output logic        busy,
    output logic        band_failed,
    output logic        gain_failed,
    output logic        gain_end,
    output logic        itrim_failed,
    output logic        lock_enable
);

    typedef enum logic [4:0] {
        OFF,
        BIAS,
        TRIM_TRY,
        TRIM_DECIDE,
        BAND_TRY,
        BAND_DECIDE,
        CENTER_TRY,
        CENTER_DECIDE,
        MEASURE,
        RESTART_STOP,
        RESTART_GO,
        RESTART_PFD2,
        CONVERGE,
        GAIN_SETTLE_WAIT,
        GAIN_STEP,
        GAIN_COUNT,
        GAIN_DECIDE,
        NEXT_RATIO,
        RUN,
        STANDBY,
        HOP_SAVE,
        LOAD_WAIT,
        HOP_LOAD,
        FAIL
    } state_t;

    state_t state, after_measure, after_restart;

    logic [15:0] timer;
    logic [11:0] start_count, measured;
    logic        measure_ring;
    logic [15:0] measure_window;

    // Search shared by the coarse trim, the band and the centering code. It
    // tries one bit at a time from the top, then the code found and the code
    // above it, and keeps the nearest count (the earliest on a tie).
    typedef struct packed {
        logic [10:0] step;
        logic [10:0] code;
        logic [10:0] best;
        logic [11:0] best_error;
        logic [1:0]  phase;
    } search_t;

    search_t     search, search_after;
    logic [11:0] error_now;
    logic        search_keep, search_done;
    logic [10:0] search_last, search_trial;

    // calibration
    logic [2:0]  slot;
    logic [3:0]  running_ratio;
    logic [2:0]  gain_code, gain_previous;
    logic [11:0] gain_sum, gain_previous_sum, gain_first_sum;
    logic [2:0]  gain_step;
    logic        gain_first, gain_up, gain_armed, gain_retune;
    logic [7:0]  gain_cycles;
    logic [7:0]  converge_tries;
    logic [8:0]  toggles, toggles2;
    logic        last_lead, last_lead2, quiet;
    logic        step_request;
    logic [11:0] gain_target;

    // run
    logic [15:0] since_restart;
    logic        rst_main_request;
    logic [3:0]  ratio_request_q, ratio_next;
    logic        hop_carry, waking;
    logic signed [12:0] drift, shifted;
    logic [2:0]  target_slot;

    localparam logic [11:0] RING_TARGET = 12'(RING_WINDOW);
    localparam logic [11:0] BAND_TARGET = 12'(BAND_WINDOW);

    // gain target of a slot, on the line between N = 6 and N = 12
    function automatic logic [11:0] gain_sum_at(input int slot_index);
        return 12'(GAIN_SUM_N6 + ((GAIN_SUM_N12 - GAIN_SUM_N6) * slot_index + 3) / 6);
    endfunction

    always_comb
        case (slot)
            3'd0: gain_target = gain_sum_at(0);
            3'd1: gain_target = gain_sum_at(1);
            3'd2: gain_target = gain_sum_at(2);
            3'd3: gain_target = gain_sum_at(3);
            3'd4: gain_target = gain_sum_at(4);
            3'd5: gain_target = gain_sum_at(5);
            default: gain_target = gain_sum_at(6);
        endcase

    localparam logic [2:0] GAIN_START = 3'd4;

    logic        too_slow, move_up, crossed, at_end, counts_rise, counts_flat, gain_done, take_previous;
    logic [11:0] previous_error, present_error;

    function automatic logic [11:0] distance(input logic [11:0] a, input logic [11:0] b);
        return (a > b) ? a - b : b - a;
    endfunction

    function automatic search_t search_start(input logic [10:0] top);
        search_t fresh;
        fresh = '0;
        fresh.step = top;
        fresh.best_error = '1;
        return fresh;
    endfunction

    // one decision, with the count of the code just tried
    function automatic search_t search_next(input search_t present, input logic [10:0] trial,
                                            input logic keep, input logic [11:0] error,
                                            input logic [10:0] last);
        search_t next;
        next = present;
        if (error < present.best_error) begin
            next.best_error = error;
            next.best = trial;
        end
        case (present.phase)
            2'd0: begin
                if (keep)
                    next.code = present.code | present.step;
                next.step = present.step >> 1;
                if (present.step == 11'h001)
                    next.phase = 2'd1;
            end
            2'd1: begin
                next.phase = 2'd2;
                if (present.code != last)
                    next.code = present.code + 1'b1;
            end
            default: ;
        endcase
        return next;
    endfunction

    // A higher trim or centering code runs faster, so its bit is kept while
    // the count stays at or below the window. A higher band runs slower, so
    // its bit is kept while the count stays at or above it.
    always_comb begin
        search_keep = measured >= BAND_TARGET;
        search_last = 11'h00f;
        case (state)
            TRIM_DECIDE: begin
                search_keep = measured <= RING_TARGET;
                search_last = 11'h0ff;
            end
            CENTER_DECIDE: begin
                search_keep = measured <= BAND_TARGET;
                search_last = 11'h7ff;
            end
            default: ;
        endcase
    end

    assign search_trial = (search.phase == 2'd0) ? (search.code | search.step) : search.code;
    assign search_after = search_next(search, search_trial, search_keep, error_now, search_last);
    assign search_done = search.phase != 2'd0 && (search.phase == 2'd2 || search.code == search_last);

    assign measure_window = measure_ring ? 16'(RING_WINDOW) : 16'(BAND_WINDOW);
    assign error_now = distance(measured, (state == TRIM_DECIDE) ? RING_TARGET : BAND_TARGET);
    assign busy = !(state == OFF || state == RUN || state == STANDBY || state == FAIL);
    assign lock_enable = state == RUN;
    assign loop_closed = state == RESTART_PFD2 || state == CONVERGE || state == GAIN_SETTLE_WAIT
                         || state == GAIN_STEP || state == GAIN_COUNT || state == GAIN_DECIDE
                         || state == RUN;
    // The calibration pull centres PFD2 before the codes are stored. The
    // fast gear runs only from a restart until wide2 has stayed clear, so a
    // step in lock or the gain trim's own step never reaches it.
    assign center_pull = state == CONVERGE;
    assign center_arm = state == RESTART_PFD2;
    assign center_disarm = state == RESTART_STOP || state == GAIN_SETTLE_WAIT || state == FAIL;
    assign center_fast = state == CONVERGE || state == RUN;
    // The boost holds off while PFD2 is wide. The main ring is then far from
    // its stored frequency and its pull-in, not the ring's trim, sets wide.
    assign trim_boost = state == RUN && waking && since_restart >= 16'(WAKE_FROM)
                        && since_restart < 16'(WAKE_CYCLES) && wide_seen && !wide2_seen;

    // gain walk
    assign too_slow = gain_sum > gain_target;
    assign move_up = gain_first ? too_slow : gain_up;
    assign crossed = gain_sum == gain_target || (!gain_first && too_slow != gain_up);
    assign at_end = move_up ? gain_code == 3'd7 : gain_code == 3'd0;
    // A corner whose target lies beyond the code's range takes the end code
    // and reports gain_end. The counts must still fall with the code: a sum
    // that moves against the walk between two codes, or an end code whose sum
    // lies within GAIN_FLAT of the first code's, fails the trim.
    assign counts_rise = !gain_first
                         && (gain_up ? gain_sum > gain_previous_sum + 12'(GAIN_FLAT)
                                     : gain_previous_sum > gain_sum + 12'(GAIN_FLAT));
    assign counts_flat = gain_first
                         || (gain_up ? gain_first_sum < gain_sum + 12'(GAIN_FLAT)
                                     : gain_sum < gain_first_sum + 12'(GAIN_FLAT));
    assign gain_done = crossed || at_end;
    // a tie keeps the lower code, so that the walk's direction never matters
    assign previous_error = distance(gain_previous_sum, gain_target);
    assign present_error = distance(gain_sum, gain_target);
    assign take_previous = !gain_first && gain_sum != gain_target
                           && (previous_error < present_error
                               || (previous_error == present_error && gain_previous < gain_code));

    // drift of the running ratio's centering code, carried into a hop
    assign drift = 13'(center_held) - 13'(center_of[slot]);
    assign target_slot = 3'(ratio_request_q - 4'd6);
    assign shifted = 13'(center_of[target_slot]) + drift;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            after_measure <= OFF;
            after_restart <= OFF;
            timer <= '0;
            start_count <= '0;
            measured <= '0;
            measure_ring <= 1'b0;
            search <= search_start('0);
            slot <= '0;
            running_ratio <= 4'd12;
            gain_code <= 3'd4;
            gain_previous <= 3'd4;
            gain_sum <= '0;
            gain_previous_sum <= '0;
            gain_first_sum <= '0;
            gain_step <= '0;
            gain_first <= 1'b1;
            gain_up <= 1'b0;
            gain_armed <= 1'b0;
            gain_retune <= 1'b0;
            gain_cycles <= '0;
            converge_tries <= '0;
            toggles <= '0;
            toggles2 <= '0;
            last_lead <= 1'b0;
            last_lead2 <= 1'b0;
            quiet <= 1'b1;
            since_restart <= '0;
            ratio_request_q <= 4'd12;
            ratio_next <= 4'd12;
            hop_carry <= 1'b0;
            waking <= 1'b0;
            bias_en <= 1'b0;
            en <= 1'b0;
            run <= 1'b0;
            gear <= 1'b0;
            rst_main_request <= 1'b1;
            rst_pfd2 <= 1'b1;
            rst_div <= 1'b1;
            band <= 4'd8;
            code <= 3'd4;
            trim_load <= 1'b0;
            trim_preset <= 8'd128;
            trim_track <= 1'b0;
            trim_fast <= 1'b0;
            center_load <= 1'b0;
            center_preset <= 11'd1024;
            center_track <= 1'b0;
            step_request <= 1'b0;
            store_band_we <= 1'b0;
            store_band_slot <= '0;
            store_band <= '0;
            store_center <= '0;
            store_gain_we <= 1'b0;
            store_gain_slot <= '0;
            store_gain <= '0;
            band_failed <= 1'b0;
            gain_failed <= 1'b0;
            gain_end <= 1'b0;
            itrim_failed <= 1'b0;
        end else begin
            timer <= timer + 1'b1;
            trim_load <= 1'b0;
            center_load <= 1'b0;
            store_band_we <= 1'b0;
            store_gain_we <= 1'b0;
            ratio_request_q <= ratio_request;
            if (since_restart != '1)
                since_restart <= since_restart + 1'b1;
            if (since_restart == 16'(GEAR_CYCLES - 1))
                gear <= 1'b0;

            case (state)
                OFF: begin
                    {bias_en, en, run, gear, step_request} <= '0;
                    {rst_main_request, rst_pfd2, rst_div} <= '1;
                    {trim_track, center_track} <= '0;
                    if (enable) begin
                        bias_en <= 1'b1;
                        timer <= '0;
                        state <= BIAS;
                    end
                end

                // bias settles, then the coarse trim search starts
                BIAS:
                    if (timer == 16'(BIAS_CYCLES)) begin
                        {band_failed, gain_failed, gain_end, itrim_failed} <= '0;
                        search <= search_start(11'h080);
                        state <= TRIM_TRY;
                    end

                // coarse trim, free-running ring with the main PFD in reset
                TRIM_TRY: begin
                    {en, rst_div} <= 2'b01;
                    {rst_main_request, rst_pfd2} <= 2'b11;
                    run <= 1'b1;
                    {trim_track, center_track, gear} <= '0;
                    trim_load <= 1'b1;
                    trim_preset <= 8'(search_trial);
                    measure_ring <= 1'b1;
                    after_measure <= TRIM_DECIDE;
                    timer <= '0;
                    state <= MEASURE;
                end

                TRIM_DECIDE: begin
                    search <= search_after;
                    state <= TRIM_TRY;
                    if (search_done) begin
                        trim_load <= 1'b1;
                        trim_preset <= 8'(search_after.best);
                        run <= 1'b0;
                        if (search_after.best_error >= 12'(RING_TOLERANCE)) begin
                            itrim_failed <= 1'b1;
                            state <= FAIL;
                        end else begin
                            slot <= '0;
                            state <= NEXT_RATIO;
                        end
                    end
                end

                // count over a window after a settling time
                MEASURE: begin
                    if (timer == 16'(SETTLE_CYCLES))
                        start_count <= measure_ring ? ring_count : div_count;
                    if (timer == 16'(SETTLE_CYCLES) + measure_window) begin
                        measured <= (measure_ring ? ring_count : div_count) - start_count;
                        state <= after_measure;
                    end
                end

                // start the calibration of one ratio
                NEXT_RATIO: begin
                    search <= search_start(11'h008);
                    center_load <= 1'b1;
                    center_preset <= center_of[slot];
                    state <= BAND_TRY;
                end

                // band search with PFD2 in reset, so the control sits at mid-range
                BAND_TRY: begin
                    {en, run, rst_div} <= 3'b100;
                    {rst_main_request, rst_pfd2} <= 2'b11;
                    {trim_track, center_track, gear} <= '0;
                    running_ratio <= 4'(slot) + 4'd6;
                    ratio_next <= 4'(slot) + 4'd6;
                    band <= 4'(search_trial);
                    measure_ring <= 1'b0;
                    after_measure <= BAND_DECIDE;
                    timer <= '0;
                    state <= MEASURE;
                end

                BAND_DECIDE: begin
                    search <= search_after;
                    state <= BAND_TRY;
                    if (search_done) begin
                        band <= 4'(search_after.best);
                        if (search_after.best_error > 12'(CENTER_FROM)) begin
                            search <= search_start(11'h400);
                            state <= CENTER_TRY;
                        end else begin
                            code <= GAIN_START;
                            gain_code <= GAIN_START;
                            after_restart <= CONVERGE;
                            converge_tries <= '0;
                            timer <= '0;
                            state <= RESTART_STOP;
                        end
                    end
                end

                // Centering search in the chosen band, when that band misses
                // the ratio at the stored code. The band tolerance holds at
                // the code found.
                CENTER_TRY: begin
                    {en, run, rst_div} <= 3'b100;
                    {rst_main_request, rst_pfd2} <= 2'b11;
                    {trim_track, center_track, gear} <= '0;
                    center_load <= 1'b1;
                    center_preset <= search_trial;
                    measure_ring <= 1'b0;
                    after_measure <= CENTER_DECIDE;
                    timer <= '0;
                    state <= MEASURE;
                end

                CENTER_DECIDE: begin
                    search <= search_after;
                    state <= CENTER_TRY;
                    if (search_done) begin
                        center_load <= 1'b1;
                        center_preset <= search_after.best;
                        if (search_after.best_error > 12'(BAND_TOLERANCE)) begin
                            band_failed <= 1'b1;
                            state <= FAIL;
                        end else begin
                            code <= GAIN_START;
                            gain_code <= GAIN_START;
                            after_restart <= CONVERGE;
                            converge_tries <= '0;
                            timer <= '0;
                            state <= RESTART_STOP;
                        end
                    end
                end

                // Restart. Ring, main ring and divider start together at a
                // rising edge, the main PFD follows at the falling edge (set
                // on the output side), and PFD2 at the next rising edge. That
                // is half a period before the first delayed ring edge, so PFD2
                // never sees a reference edge without its partner.
                // The main ring is stopped here, not before. A ring left
                // running meets the divider's release at any phase, which
                // puts up to a whole output period (3.3 ns at N = 6) into the
                // first main pulse. Stopped any earlier, a hop's new ratio
                // would reach a divider with no clock to take it.
                RESTART_STOP: begin
                    {en, run, gear} <= '0;
                    {rst_main_request, rst_pfd2, rst_div} <= '1;
                    {trim_track, center_track, step_request} <= '0;
                    if (timer >= 16'd2) begin
                        en <= 1'b1;
                        run <= 1'b1;
                        rst_div <= 1'b0;
                        rst_main_request <= 1'b0;
                        gear <= 1'b1;
                        since_restart <= '0;
                        state <= RESTART_GO;
                    end
                end

                RESTART_GO: begin
                    rst_pfd2 <= 1'b0;
                    timer <= '0;
                    state <= RESTART_PFD2;
                end

                // trackers start once each PFD has made its first comparison
                RESTART_PFD2: begin
                    trim_track <= 1'b1;
                    center_track <= 1'b1;
                    timer <= '0;
                    toggles <= '0;
                    toggles2 <= '0;
                    quiet <= 1'b1;
                    state <= after_restart;
                end

                // Both trackers in fast gear until wide and wide2 stay clear
                // and both signs toggle over a whole window.
                CONVERGE: begin
                    trim_fast <= 1'b1;
                    last_lead <= lead_seen;
                    last_lead2 <= lead2_seen;
                    if (lead_seen != last_lead && toggles != '1)
                        toggles <= toggles + 1'b1;
                    if (lead2_seen != last_lead2 && toggles2 != '1)
                        toggles2 <= toggles2 + 1'b1;
                    if (wide_seen || wide2_seen)
                        quiet <= 1'b0;
                    if (timer == 16'(CONVERGE_WINDOW)) begin
                        timer <= '0;
                        toggles <= '0;
                        toggles2 <= '0;
                        quiet <= 1'b1;
                        converge_tries <= converge_tries + 1'b1;
                        if (quiet && toggles >= 9'(CONVERGE_TOGGLES)
                            && toggles2 >= 9'(CONVERGE_TOGGLES)) begin
                            trim_fast <= 1'b0;
                            store_band_we <= 1'b1;
                            store_band_slot <= slot;
                            store_band <= band;
                            store_center <= center_held;
                            gain_first <= 1'b1;
                            gain_retune <= 1'b1;
                            gain_step <= '0;
                            gain_sum <= '0;
                            state <= GAIN_SETTLE_WAIT;
                        end else if (converge_tries == 8'(CONVERGE_TRIES - 1)) begin
                            band_failed <= 1'b1;
                            state <= FAIL;
                        end
                    end
                end

                // Gain trim, with the centering code held. Each step moves
                // the divider's switched delay (about 0.25 ns), raised on the
                // even steps and lowered on the odd ones, so the phase step
                // stays inside the loop's linear range at every code.
                GAIN_SETTLE_WAIT: begin
                    center_track <= 1'b0;
                    trim_fast <= gain_retune && timer < 16'(GAIN_RETUNE);
                    if (timer >= 16'(GAIN_SETTLE) + (gain_retune ? 16'(GAIN_RETUNE) : 16'd0)) begin
                        gain_retune <= 1'b0;
                        state <= GAIN_STEP;
                    end
                end

                GAIN_STEP: begin
                    step_request <= !gain_step[0];
                    gain_armed <= 1'b0;
                    gain_cycles <= '0;
                    state <= GAIN_COUNT;
                end

                // a raised step makes the divider late, so lead goes low
                // first and the count ends when it comes back high
                GAIN_COUNT: begin
                    gain_cycles <= gain_cycles + 1'b1;
                    if (!gain_armed && gain_cycles != '0 && lead_seen == gain_step[0])
                        gain_armed <= 1'b1;
                    if (gain_armed && lead_seen != gain_step[0]) begin
                        gain_sum <= gain_sum + 12'(gain_cycles);
                        gain_step <= gain_step + 1'b1;
                        timer <= '0;
                        if (gain_step == 3'd7)
                            state <= GAIN_DECIDE;
                        else
                            state <= GAIN_SETTLE_WAIT;
                    end else if (gain_cycles == 8'(GAIN_LIMIT)) begin
                        gain_failed <= 1'b1;
                        state <= FAIL;
                    end
                end

                // Too many cycles means too little gain, so the code moves
                // up. The walk stops when the sum crosses the target and
                // keeps the nearer of the last two codes, or at the end of
                // the code's range.
                GAIN_DECIDE: begin
                    gain_previous <= gain_code;
                    gain_previous_sum <= gain_sum;
                    gain_first <= 1'b0;
                    gain_sum <= '0;
                    gain_step <= '0;
                    timer <= '0;
                    state <= GAIN_SETTLE_WAIT;
                    if (gain_first) begin
                        gain_up <= too_slow;
                        gain_first_sum <= gain_sum;
                    end
                    if (counts_rise || (!crossed && at_end && counts_flat)) begin
                        gain_failed <= 1'b1;
                        state <= FAIL;
                    end else if (gain_done) begin
                        if (!crossed)
                            gain_end <= 1'b1;
                        store_gain_we <= 1'b1;
                        store_gain_slot <= slot;
                        store_gain <= take_previous ? gain_previous : gain_code;
                        code <= take_previous ? gain_previous : gain_code;
                        slot <= slot + 1'b1;
                        state <= NEXT_RATIO;
                        if (slot == 3'd6) begin
                            hop_carry <= 1'b0;
                            state <= LOAD_WAIT;
                        end
                    end else begin
                        gain_retune <= 1'b1;
                        gain_code <= move_up ? gain_code + 1'b1 : gain_code - 1'b1;
                        code <= move_up ? gain_code + 1'b1 : gain_code - 1'b1;
                    end
                end

                // The trim runs in its fast gear for a while after every
                // restart, so that what the wake boost leaves (up to about
                // 0.15 ns) is gone in microseconds, not in the slow gear's
                // tens of microseconds.
                RUN: begin
                    trim_fast <= since_restart < 16'(WAKE_CYCLES);
                    if (!enable)
                        state <= OFF;
                    else if (calibrate) begin
                        {band_failed, gain_failed, gain_end, itrim_failed} <= '0;
                        search <= search_start(11'h080);
                        state <= TRIM_TRY;
                    end else if (standby) begin
                        {en, run, gear} <= '0;
                        {rst_main_request, rst_pfd2, rst_div} <= '1;
                        {trim_track, center_track} <= '0;
                        state <= STANDBY;
                    end else if (ratio_request_q != running_ratio)
                        state <= HOP_SAVE;
                end

                // Everything stops and every code and tracker state is kept.
                // The bias keeps running, or the ring's mirrors would settle
                // for hundreds of nanoseconds after every restart.
                STANDBY: begin
                    if (!enable)
                        state <= OFF;
                    else if (!standby) begin
                        waking <= 1'b1;
                        after_restart <= RUN;
                        timer <= '0;
                        state <= RESTART_STOP;
                    end
                end

                // A hop writes the running ratio's present centering code
                // back and starts the target from its own code plus the same
                // drift, which is written too, so that drift is never counted
                // twice.
                HOP_SAVE: begin
                    waking <= 1'b0;
                    {run, gear} <= '0;
                    {rst_main_request, rst_pfd2, rst_div} <= '1;
                    {trim_track, center_track} <= '0;
                    store_band_we <= 1'b1;
                    store_band_slot <= slot;
                    store_band <= band_of[slot];
                    store_center <= center_held;
                    hop_carry <= 1'b1;
                    state <= LOAD_WAIT;
                    if (shifted < 0)
                        center_preset <= 11'd0;
                    else if (shifted > 13'sd2047)
                        center_preset <= 11'd2047;
                    else
                        center_preset <= 11'(shifted);
                end

                // the store takes its write on this edge
                LOAD_WAIT:
                    state <= HOP_LOAD;

                HOP_LOAD: begin
                    slot <= target_slot;
                    running_ratio <= ratio_request_q;
                    ratio_next <= ratio_request_q;
                    band <= band_of[target_slot];
                    code <= gain_of[target_slot];
                    center_load <= 1'b1;
                    if (hop_carry) begin
                        store_band_we <= 1'b1;
                        store_band_slot <= target_slot;
                        store_band <= band_of[target_slot];
                        store_center <= center_preset;
                    end else
                        center_preset <= center_of[target_slot];
                    hop_carry <= 1'b0;
                    after_restart <= RUN;
                    timer <= '0;
                    state <= RESTART_STOP;
                end

                FAIL: begin
                    {en, run, gear} <= '0;
                    {rst_main_request, rst_pfd2, rst_div} <= '1;
                    {trim_track, center_track, trim_fast, step_request} <= '0;
                    if (!enable)
                        state <= OFF;
                    else if (calibrate) begin
                        {band_failed, gain_failed, gain_end, itrim_failed} <= '0;
                        bias_en <= 1'b1;
                        search <= search_start(11'h080);
                        state <= TRIM_TRY;
                    end
                end

                default: state <= OFF;
            endcase
        end
    end

    // main PFD reset and ratio change on the falling edge, half a period away
    // from the divider edges
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_main <= 1'b1;
            ratio <= 4'd12;
        end else begin
            rst_main <= rst_main_request;
            ratio <= ratio_next;
        end
    end

    // The divider samples step on its own falling edge, which lies near the
    // reference's falling edge in lock, so step changes on the rising edge.
    assign step = step_request;

endmodule
