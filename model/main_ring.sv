`timescale 1ns / 1fs

// Main ring as a phase accumulator at f = f_band (1 + ictl_n) (1 + g ictl_p),
// where g = K_t / f_out is interpolated in log frequency between the bands
// nearest 300 and 600 MHz.
module main_ring (
    input  real        ictl_p,
    input  real        ictl_n,
    input  logic [3:0] band,
    input  logic       en,
    output logic       outp,
    output logic       outn
);
    import spanlock_params::*;

    real phase, banked_at, rate, next_toggle, freq_mhz;
    logic armed;
    int toggles;

    initial begin
        outp = 1'b0;
        phase = 0.0;
        banked_at = 0.0;
        rate = 0.0;
        freq_mhz = 0.0;
        next_toggle = -1.0;
        armed = 1'b0;
        toggles = 0;
    end

    assign outn = ~outp;

    function automatic real gain_per_ns(real f_mhz);
        real g6, g12, x;
        g6 = kt_mhz_per_ns_n6 / f_n6_mhz;
        g12 = kt_mhz_per_ns_n12 / f_n12_mhz;
        x = $ln(f_mhz / f_n6_mhz) / $ln(f_n12_mhz / f_n6_mhz);
        if (x < 0.0) x = 0.0;
        if (x > 1.0) x = 1.0;
        return g6 + (g12 - g6) * x;
    endfunction

    function automatic real present_rate();
        real f_band;
        if (!en) return 0.0;
        f_band = band_mid_mhz[band];
        freq_mhz = f_band * (1.0 + main_offset_ppm * 1e-6) * (1.0 + ictl_n)
            * (1.0 + kt_scale * gain_per_ns(f_band) * ictl_p);
        return freq_mhz > 0.0 ? freq_mhz * 1e-3 : 0.0;
    endfunction

    task schedule();
        armed = 1'b0;
        if (rate <= 0.0) return;
        next_toggle = $realtime + (0.5 - phase) / rate;
        armed = 1'b1;
        fork begin
            #(next_toggle - $realtime);
            if (armed && $realtime > next_toggle - 1e-6 && $realtime < next_toggle + 1e-6) begin
                armed = 1'b0;
                toggles = toggles + 1;
            end
        end join_none
    endtask

    always @(posedge en) begin
        outp = 1'b0;
        phase = 0.0;
        banked_at = $realtime;
        rate = present_rate();
        schedule();
    end

    always @(negedge en) begin
        outp = 1'b0;
        phase = 0.0;
        rate = 0.0;
        armed = 1'b0;
    end

    always @(ictl_p or ictl_n or band) begin
        if (en) begin
            phase = phase + ($realtime - banked_at) * rate;
            banked_at = $realtime;
            rate = present_rate();
            schedule();
        end
    end

    always @(toggles) if (toggles != 0) begin
        outp = ~outp;
        phase = 0.0;
        banked_at = $realtime;
        schedule();
    end

endmodule
