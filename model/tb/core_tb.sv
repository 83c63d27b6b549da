`timescale 1ns / 1fs

// Testbench of the analog core model. The pin sequences here stand in for the
// controller: presets come in as plusargs, the integrator trim runs through
// int_trim, the ring's anti-windup through ring_hold, the centering fast gear
// through the controller's own center_track, and restarts follow the standby
// exit of the architecture. Every reference and divider rising edge is written to the
// +edges file, which the model bench turns into phase errors.
module core_tb;
    import spanlock_params::*;

    localparam real RING_FM_STEP_NS = 5.0;

    logic ref_clk, bias_en, en, run, gear, hold, step, rst_main, rst_pfd2, rst_div;
    logic [3:0] ratio, band;
    logic [2:0] code;
    logic [7:0] trim;
    logic [5:0] fine;
    logic [10:0] center;
    logic clk_out, div, lead, wide, lead2, wide2, iring;

    spanlock_core core (
        .\ref (ref_clk), .bias_en, .en, .run, .gear, .hold, .step, .rst_main, .rst_pfd2, .rst_div,
        .ratio, .band, .code, .trim, .fine, .center,
        .clk_out, .div, .lead, .wide, .lead2, .wide2, .iring
    );

    // integrator trim tracker, clocked half a period after lead is sampled
    logic trim_rst_n, track_en, fast_gear, trim_load;
    logic [7:0] preset_trim;
    logic [5:0] preset_fine;
    logic [17:0] preset_frac;

    int_trim tracker (
        .clk(~ref_clk), .rst_n(trim_rst_n), .lead, .track_en, .fast_gear, .load(trim_load),
        .preset_coarse(preset_trim), .preset_fine, .preset_frac, .coarse(trim), .fine
    );

    // anti-windup, on the flags as the controller samples them
    logic lead_seen, lead2_seen, wide2_seen, side2, hold_en;
    always_ff @(posedge ref_clk) begin
        lead_seen <= lead;
        lead2_seen <= lead2;
        wide2_seen <= wide2;
    end

    ring_hold antiwindup (
        .clk(ref_clk), .rst_n(trim_rst_n), .enable(hold_en && run), .lead_seen, .lead2_seen,
        .wide2_seen, .side2, .hold
    );

    // Centering fast gear of the controller, armed by every restart. Only
    // the fast gear moves the code here (no slow gear), so a preset stays
    // exact.
    logic center_load, center_arm, center_fast_armed;
    logic [10:0] center_preset, center_held;
    logic [11:0] center_frac;
    int center_fast;
    real pfd2_peak_ns;

    center_track centering (
        .clk(ref_clk), .rst_n(trim_rst_n), .lead2(side2), .wide2(wide2_seen),
        .track_en(center_fast_armed && wide2_seen && !rst_pfd2), .pull(1'b0), .arm(center_arm || hold),
        .disarm(!run),
        .fast_allow(1'b1), .load(center_load), .preset(center_preset), .code(center),
        .held(center_held), .frac(center_frac), .fast_armed(center_fast_armed), .at_end()
    );

    task set_center(int value);
        center_preset = 11'(value);
        center_load = 1'b1;
        @(posedge ref_clk);
        #0.001;
        center_load = 1'b0;
    endtask

    // run settings
    string params_path, edges_path;
    int edges_fd;
    real stop_us, main_delay_ns, gear_us, fast_us;
    real fstep_ppm, fstep_at_us, pm_khz, pm_ps;
    real hop_at_us, main_release_ns;
    int  preset_ratio, preset_band, preset_center, preset_code, track;
    int  hop_ratio, hop_band, hop_center, hop_code, standby_at_us_x10, wake_after_ns;
    int  pm_rise_only, frac_value, trim_value, fine_value, ref_edges, div_edges, restarts;
    real period_ns;

    function automatic real real_arg(string name, real fallback);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    function automatic int int_arg(string name, int fallback);
        int value;
        if ($value$plusargs({name, "=%d"}, value)) return value;
        return fallback;
    endfunction

    // reference source: period steps at fstep_at_us, phase modulated by pm_ps
    real ref_phase_ns;
    initial begin
        ref_clk = 1'b0;
        ref_phase_ns = 0.0;
        #1;
        forever begin
            real now, next_edge, pm_now, pm_next;
            now = $realtime;
            if (fstep_at_us > 0.0 && now >= fstep_at_us * 1e3)
                period_ns = 1e3 / f_ref_mhz / (1.0 + fstep_ppm * 1e-6);
            pm_now = pm_ps * 1e-3 * $sin(6.283185307179586 * pm_khz * 1e-6 * ref_phase_ns);
            ref_phase_ns = ref_phase_ns + period_ns;
            pm_next = pm_ps * 1e-3 * $sin(6.283185307179586 * pm_khz * 1e-6 * ref_phase_ns);
            next_edge = period_ns + pm_next - pm_now;
            ref_clk = 1'b1;
            ref_edges = ref_edges + 1;
            if (edges_fd != 0) $fdisplay(edges_fd, "r %.6f", now);
            // +pm_rise_only keeps the falling edges on the unmodulated grid
            if (pm_rise_only != 0) begin
                #(period_ns / 2.0 - pm_now);
                ref_clk = 1'b0;
                #(period_ns / 2.0 + pm_next);
            end else begin
                #(next_edge / 2.0);
                ref_clk = 1'b0;
                #(next_edge / 2.0);
            end
        end
    end

    // integrating ring frequency modulated by ring_fm_ppm at ring_fm_khz
    initial begin
        real amplitude, frequency, base;
        #2;
        amplitude = real_arg("ring_fm_ppm", 0.0);
        frequency = real_arg("ring_fm_khz", 0.0);
        base = ring_offset_ppm;
        if (amplitude != 0.0 && frequency > 0.0) begin
            forever begin
                #(RING_FM_STEP_NS);
                ring_offset_ppm = base + amplitude * $sin(6.283185307179586 * frequency * 1e-6 * $realtime);
            end
        end
    end

    always @(posedge div) begin
        div_edges = div_edges + 1;
        if (edges_fd != 0) $fdisplay(edges_fd, "d %.6f", $realtime);
    end

    task wait_ref_rise();
        @(posedge ref_clk);
    endtask

    // Leave standby at a reference rising edge: main ring, divider and
    // integrating ring together, main PFD on the next falling edge, PFD2 a
    // quarter period before the first delayed ring edge, gear for gear_us.
    // main_delay_ns holds the main ring and divider back to set a start error.
    // A negative main_delay_ns starts the main ring and divider that much
    // before the reference edge.
    task restart(real main_delay_ns);
        wait_ref_rise();
        if (main_delay_ns < 0.0) begin
            #(period_ns + main_delay_ns);
            en = 1'b1;
            rst_div = 1'b0;
            wait_ref_rise();
        end
        restarts = restarts + 1;
        $display("restart_%0d_ns = %.6f", restarts, $realtime);
        run = 1'b1;
        gear = gear_us > 0.0;
        center_arm = center_fast != 0;
        pfd2_peak_ns = 0.0;
        fork
            begin if (main_delay_ns >= 0.0) begin #(main_delay_ns); en = 1'b1; rst_div = 1'b0; end end
            begin #(main_release_ns); rst_main = 1'b0; end
            begin #(1.25 * period_ns); rst_pfd2 = 1'b0; end
            begin @(posedge ref_clk); #0.001; center_arm = 1'b0; end
            begin
                if (gear_us > 0.0) begin #(gear_us * 1e3); gear = 1'b0; end
            end
            begin
                if (track != 0) begin
                    #(period_ns / 2.0);
                    track_en = 1'b1;
                    fast_gear = 1'b1;
                    #(fast_us * 1e3);
                    fast_gear = 1'b0;
                end
            end
        join_none
    endtask

    task stop();
        rst_main = 1'b1;
        rst_pfd2 = 1'b1;
        rst_div = 1'b1;
        run = 1'b0;
        en = 1'b0;
        gear = 1'b0;
        track_en = 1'b0;
    endtask

    // per-cycle trace for debugging, +trace=file
    int trace_fd = 0;
    real pfd2_last_ns = 0.0;
    always @(posedge ref_clk)
        if (trace_fd != 0)
            $fdisplay(trace_fd, "%.3f %.3f %b %b %b %b %0d %b %b", $realtime, pfd2_last_ns, wide2_seen,
                      lead2_seen, side2, hold, center, center_fast_armed, lead_seen);

    // largest PFD2 pulse since the last restart, signed by its side
    always @(negedge core.up2 or negedge core.dn2) begin
        real width;
        if (!core.up2 && !core.dn2 && !rst_pfd2) begin
            width = $realtime - core.pulse2_start - pfd_reset_ns;
            if (width > (pfd2_peak_ns < 0.0 ? -pfd2_peak_ns : pfd2_peak_ns))
                pfd2_peak_ns = core.up2_first ? width : -width;
            pfd2_last_ns = core.up2_first ? width : -width;
        end
    end

    initial begin
        step = 1'b0;
        center_load = 1'b0;
        center_arm = 1'b0;
        center_preset = 11'd1024;
        pfd2_peak_ns = 0.0;
        ref_edges = 0;
        div_edges = 0;
        restarts = 0;
        edges_fd = 0;
        if (!$value$plusargs("params=%s", params_path)) begin
            $display("core_tb: no +params file");
            $fatal(1);
        end
        if (spanlock_params::load(params_path) < 0) begin
            $display("core_tb: parameter file %s incomplete", params_path);
            $fatal(1);
        end
        period_ns = 1e3 / f_ref_mhz;
        main_release_ns = real_arg("main_release_ns", period_ns / 2.0);

        stop_us = real_arg("stop_us", 4.0);
        main_delay_ns = real_arg("main_delay_ns", 0.0);
        gear_us = real_arg("gear_us", 1.0);
        fast_us = real_arg("fast_us", 1.0);
        fstep_ppm = real_arg("fstep_ppm", 0.0);
        fstep_at_us = real_arg("fstep_at_us", 0.0);
        pm_khz = real_arg("pm_khz", 0.0);
        pm_ps = real_arg("pm_ps", 0.0);
        pm_rise_only = int_arg("pm_rise_only", 0);
        hop_at_us = real_arg("hop_at_us", 0.0);
        main_offset_ppm = real_arg("main_offset_ppm", 0.0);
        line_scale = real_arg("line_scale", 1.0);
        ring_offset_ppm = real_arg("ring_offset_ppm", 0.0);
        kt_scale = real_arg("kt_scale", 1.0);
        hold_en = int_arg("hold", 1) != 0;
        center_fast = int_arg("center_fast", 0);
        preset_ratio = int_arg("ratio", 12);
        preset_band = int_arg("band", 8);
        preset_center = int_arg("center", 1024);
        preset_code = int_arg("code", 5);
        trim_value = int_arg("trim", 128);
        fine_value = int_arg("fine", 32);
        frac_value = int_arg("frac", 0);
        track = int_arg("track", 1);
        hop_ratio = int_arg("hop_ratio", 0);
        hop_band = int_arg("hop_band", 0);
        hop_center = int_arg("hop_center", 1024);
        hop_code = int_arg("hop_code", 5);
        wake_after_ns = int_arg("standby_ns", 0);
        if ($value$plusargs("trace=%s", edges_path))
            trace_fd = $fopen(edges_path, "w");
        if ($value$plusargs("edges=%s", edges_path)) begin
            edges_fd = $fopen(edges_path, "w");
            if (edges_fd == 0) begin
                $display("core_tb: cannot write %s", edges_path);
                $fatal(1);
            end
        end

        // presets in standby
        bias_en = 1'b1;
        stop();
        ratio = 4'(preset_ratio);
        band = 4'(preset_band);
        code = 3'(preset_code);
        preset_trim = 8'(trim_value);
        preset_fine = 6'(fine_value);
        preset_frac = 18'(frac_value);
        track_en = 1'b0;
        fast_gear = 1'b0;
        trim_load = 1'b0;
        trim_rst_n = 1'b0;
        #2 trim_rst_n = 1'b1;
        set_center(preset_center);
        trim_load = 1'b1;
        @(negedge ref_clk);
        @(negedge ref_clk);
        trim_load = 1'b0;

        // first start
        repeat (2) wait_ref_rise();
        restart(main_delay_ns);

        // standby and wake with kept codes
        if (wake_after_ns > 0) begin
            #(real_arg("standby_at_us", 2.0) * 1e3);
            wait_ref_rise();
            #(period_ns / 4.0);
            stop();
            #(wake_after_ns);
            main_offset_ppm = real_arg("wake_offset_ppm", 0.0);
            restart(real_arg("wake_delay_ns", 0.0));
        end

        // gain trim phase steps through the divider's step input, on a
        // reference falling edge so that no divider edge is in flight
        if (real_arg("pstep_at_us", 0.0) > 0.0) begin
            #(real_arg("pstep_at_us", 0.0) * 1e3 - $realtime);
            @(negedge ref_clk);
            step = 1'b1;
            $display("pstep_up_ns = %.6f", $realtime);
            #(real_arg("pstep_back_us", 0.0) * 1e3 - $realtime);
            @(negedge ref_clk);
            step = 1'b0;
            $display("pstep_down_ns = %.6f", $realtime);
        end

        // one centering LSB up, as a tracker that steps whole LSBs would
        if (real_arg("center_step_at_us", 0.0) > 0.0) begin
            #(real_arg("center_step_at_us", 0.0) * 1e3 - $realtime);
            set_center(preset_center + 1);
            $display("center_step_ns = %.6f", $realtime);
        end

        // one divider cycle of ratio + dstep_sign, as the gain trim's step
        if (real_arg("dstep_at_us", 0.0) > 0.0) begin
            #(real_arg("dstep_at_us", 0.0) * 1e3 - $realtime);
            @(posedge div);
            ratio = 4'(preset_ratio + int_arg("dstep_sign", 1));
            @(posedge div);
            $display("dstep_ns = %.6f", $realtime);
            ratio = 4'(preset_ratio);
        end

        // ratio hop with the target's stored codes
        if (hop_at_us > 0.0) begin
            #(hop_at_us * 1e3 - $realtime);
            wait_ref_rise();
            #(period_ns / 4.0);
            stop();
            ratio = 4'(hop_ratio);
            band = 4'(hop_band);
            set_center(hop_center);
            code = 3'(hop_code);
            restart(0.0);
        end

        #(stop_us * 1e3 - $realtime);
        if (edges_fd != 0) $fclose(edges_fd);
        $display("ref_edges = %0d", ref_edges);
        $display("div_edges = %0d", div_edges);
        $display("dr6_first_pulses = %0d", core.first_pulses);
        $display("dr6_last_pulse_ns = %.4f", core.first_pulse_ns);
        $display("dr6_last_expected_ns = %.4f", core.expected_ns);
        $display("v2i_range_events = %0d", core.range_events);
        $display("line_rising_most = %0d", core.xvcdl.most_rising);
        $display("pfd2_peak_ns = %.4f", pfd2_peak_ns);
        $display("assert_failures = %0d", core.failures);
        $finish;
    end

endmodule
