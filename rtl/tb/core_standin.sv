`timescale 1ns / 1ps

// Behavioural stand-in of the analog core for the controller testbench. The
// main PFD pairs real reference and divider edges, the integrating ring keeps
// its phase as the advance of the delayed edge over the reference falling
// edge, and the VCO phase runs from the filtered PFD2 offset. Figures from it
// are stand-in figures, not model or schematic figures.
module core_standin (
    input  logic        \ref ,
    input  logic        bias_en,
    input  logic        en,
    input  logic        run,
    input  logic        gear,
    input  logic        hold,
    input  logic        step,
    input  logic        rst_main,
    input  logic        rst_pfd2,
    input  logic        rst_div,
    input  logic [3:0]  ratio,
    input  logic [3:0]  band,
    input  logic [2:0]  code,
    input  logic [7:0]  trim,
    input  logic [5:0]  fine,
    input  logic [10:0] center,
    output logic        clk_out,
    output logic        div,
    output logic        lead,
    output logic        wide,
    output logic        lead2,
    output logic        wide2,
    output logic        iring
);

    localparam real PERIOD = 20.0;
    localparam real HALF = 10.0;
    // controller outputs are read this long after each reference edge
    localparam real SAMPLE = 0.2;
    localparam real WIDE_NS = 0.5;
    localparam real WIDE2_NS = 5.0;

    // loop constants (ns and fractions)
    localparam real PULSE_CAP_NS = 7.0;
    localparam real R_D = 0.9;
    localparam real R_I = 0.04;
    localparam real KT_PER_NS = 0.0018;
    localparam real SPAN_NS = 7.0;
    localparam real STEP_NS = 0.25;
    // two ripple filter poles of 13.5 MHz, one update a period
    localparam real FILTER_ALPHA = 0.817;

    // Process and temperature knobs, written by the testbench
    real ring_scale = 1.0;
    real ring_drift = 0.0;
    real vco_scale = 1.0;
    real vco_drift = 0.0;
    real kt_scale = 1.0;
    real ks_scale = 1.0;

    // observed state
    real phase_error_ns = 0.0;
    real advance_ns = 0.0;
    real control_ns = 0.0;
    real filtered_ns = 0.0;
    real vco_ghz = 0.0;
    real first_pfd2_ns = 0.0;
    real pfd2_ns = 0.0;
    int  pfd2_pulses = 0;
    int  held_cycles = 0;

    real bias_on_at = -1.0;
    real up_at, down_at, proportional_ns = 0.0, ring_steer_ns = 0.0;
    bit  up_pending = 0, down_pending = 0;
    real vco_phase = 0.0, vco_updated_at = 0.0, next_edge_phase = 0.0;
    bit  divider_held = 1, ring_started = 0;
    real run_at = 0.0, rise_at = 0.0;
    int  divider_count = 12;

    wire ref_clk = \ref ;

    assign clk_out = 1'b0;

    // ring bias over the bias start-up, its low-pass bypass ended by 90 us at worst
    function automatic real ring_ghz();
        real bias, since;
        since = $realtime - bias_on_at;
        if (bias_on_at < 0.0 || since < 1000.0)
            bias = 0.5;
        else if (since < 90000.0)
            bias = 0.998;
        else
            bias = 1.0;
        return bias * 0.05 * ring_scale * (1.0 + ring_drift)
               * (1.0 + 0.3 * (real'(trim) - 128.0) / 128.0 + 73.0e-6 * (real'(fine) - 32.0));
    endfunction

    function automatic real band_ghz();
        return vco_scale * (1.0 + vco_drift) * 0.83 * 1.075 ** (-real'(band))
               * (1.0 + 0.16 * (real'(center) - 1024.0) / 1024.0);
    endfunction

    // step of PFD2 offset to VCO frequency, a little larger in the fast bands
    function automatic real kt_at(input int band_code);
        return kt_scale * KT_PER_NS * (1.0 + 0.01 * (8.0 - real'(band_code)));
    endfunction

    function automatic real kt();
        return kt_at(int'(band));
    endfunction

    // k_s of the time amplifier over the gain code
    function automatic real ks_at(input int gain_code);
        case (gain_code)
            0: return ks_scale * 3.5;
            1: return ks_scale * 4.0;
            2: return ks_scale * 4.6;
            3: return ks_scale * 5.2;
            4: return ks_scale * 6.0;
            5: return ks_scale * 6.8;
            6: return ks_scale * 7.8;
            default: return ks_scale * 9.0;
        endcase
    endfunction

    function automatic real vco_now();
        real control;
        if (!en)
            return 0.0;
        control = control_ns > SPAN_NS ? SPAN_NS : (control_ns < -SPAN_NS ? -SPAN_NS : control_ns);
        return band_ghz() * (1.0 + kt() * control);
    endfunction

    always @(posedge bias_en) bias_on_at = $realtime;
    always @(negedge bias_en) bias_on_at = -1.0;

    // Main PFD on real edges. The pulse generator amplifies the width by
    // k_s and ends every pulse by 7 ns. The ring's share waits for the
    // falling edge, where hold (set at the rising edge) decides it.
    task automatic steer(input real error_ns);
        real width;
        width = ks_at(int'(code)) * error_ns;
        if (width > PULSE_CAP_NS)
            width = PULSE_CAP_NS;
        if (width < -PULSE_CAP_NS)
            width = -PULSE_CAP_NS;
        phase_error_ns = error_ns;
        wide = (error_ns > WIDE_NS || error_ns < -WIDE_NS);
        if (ring_started)
            ring_steer_ns += R_I * (gear ? 2.0 : 1.0) * width;
        proportional_ns += R_D * width;
    endtask

    always @(posedge ref_clk) begin
        if (rst_main) begin
            {up_pending, down_pending} = '0;
            {lead, wide} = '0;
        end else begin
            lead = div;
            if (down_pending) begin
                down_pending = 0;
                steer(down_at - $realtime);
            end else if (!up_pending) begin
                up_pending = 1;
                up_at = $realtime;
            end
        end
    end

    always @(posedge div) begin
        if (!rst_main) begin
            if (up_pending) begin
                up_pending = 0;
                steer($realtime - up_at);
            end else if (!down_pending) begin
                down_pending = 1;
                down_at = $realtime;
            end
        end
    end

    // a pulse still open after the wide limit sets wide on its own
    always @(posedge ref_clk) begin
        #(WIDE_NS + 0.1);
        if (!rst_main && (up_pending || down_pending))
            wide = 1'b1;
    end

    // VCO phase and the divider edges up to the next sample
    task automatic advance_vco();
        real ghz, wait_ns, start;
        ghz = vco_now();
        vco_phase += vco_ghz * ($realtime - vco_updated_at);
        vco_updated_at = $realtime;
        vco_ghz = ghz;
        if (rst_div || !en) begin
            divider_held = 1;
            div = 1'b0;
            return;
        end
        if (divider_held) begin
            divider_held = 0;
            next_edge_phase = vco_phase + real'(ratio);
        end
        if (ghz <= 0.0)
            return;
        start = 0.0;
        forever begin
            wait_ns = (next_edge_phase - vco_phase) / ghz;
            if (wait_ns >= HALF)
                break;
            if (wait_ns < start)
                wait_ns = start;
            divider_count = ratio;
            // the switched delay of the divider's output
            div <= #(wait_ns + (step ? STEP_NS : 0.0)) 1'b1;
            div <= #(wait_ns + (step ? STEP_NS : 0.0) + 0.5 * real'(divider_count) / ghz) 1'b0;
            next_edge_phase += real'(divider_count);
            start = wait_ns;
        end
    endtask

    // rising edge: restart of the integrating ring, codes
    always @(posedge ref_clk) begin
        rise_at = $realtime;
        #(SAMPLE);
        if (run && !ring_started) begin
            ring_started = 1;
            run_at = $realtime;
            // first ring edge half a ring period after run, then one
            // period in the line, against the falling edge 1.5 periods on
            advance_ns = (rise_at + 1.5 * PERIOD) - (run_at + 1.5 / ring_ghz());
        end
        if (!run)
            ring_started = 0;
        advance_vco();
    end

    // falling edge: PFD2, filter, ring drift against the reference
    always @(negedge ref_clk) begin
        real offset;
        #(SAMPLE);
        if (hold && ring_steer_ns != 0.0)
            held_cycles++;
        if (ring_started && !hold)
            advance_ns += ring_steer_ns;
        ring_steer_ns = 0.0;
        offset = advance_ns + proportional_ns;
        proportional_ns = 0.0;
        if (offset > HALF)
            offset = HALF;
        if (offset < -HALF)
            offset = -HALF;
        // A live PFD2 with no delayed edge due sees the reference edge alone
        // and holds DN2 for most of a period.
        if (!rst_pfd2 && (!ring_started || $realtime < run_at + 1.5 / ring_ghz() - HALF))
            offset = -HALF;
        // PFD2's span ends at +-7 ns, where the V-to-I clips
        if (rst_pfd2) begin
            {lead2, wide2} = '0;
            pfd2_ns = 0.0;
            filtered_ns += FILTER_ALPHA * (0.0 - filtered_ns);
        end else begin
            if (pfd2_pulses == 0)
                first_pfd2_ns = offset;
            pfd2_pulses++;
            pfd2_ns = offset;
            lead2 = offset < 0.0;
            wide2 = offset > WIDE2_NS || offset < -WIDE2_NS;
            filtered_ns += FILTER_ALPHA * (offset - filtered_ns);
        end
        control_ns += FILTER_ALPHA * (filtered_ns - control_ns);
        if (ring_started)
            advance_ns += PERIOD - 1.0 / ring_ghz();
        advance_vco();
    end

    // integrating ring output, counted by the controller
    initial begin
        iring = 1'b0;
        forever begin
            wait (run === 1'b1);
            while (run === 1'b1) begin
                #(0.5 / ring_ghz());
                iring = run ? ~iring : 1'b0;
            end
            iring = 1'b0;
        end
    end

endmodule
