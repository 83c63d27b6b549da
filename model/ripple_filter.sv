`timescale 1ns / 1fs

// Loaded ladder as its two measured poles, stepped every 1 ns. The input is
// taken as its mean level over each step, so the charge of pulses shorter
// than a step is kept exactly and only their place within the step is lost.
module ripple_filter (
    input  logic in,
    output real  out
);
    import spanlock_params::*;

    localparam real STEP_NS = 1.0;
    localparam real TWO_PI = 6.283185307179586;

    real mid, high_ns, changed_at;

    initial begin
        mid = 0.0;
        out = 0.0;
        high_ns = 0.0;
        changed_at = 0.0;
    end

    always @(in) begin
        if (!in) high_ns = high_ns + $realtime - changed_at;
        changed_at = $realtime;
    end

    // exact step of two real poles for a constant input
    task step();
        real drive, a, b, decay_a, decay_b, mid_dev, out_dev, gain;
        if (in) high_ns = high_ns + $realtime - changed_at;
        changed_at = $realtime;
        drive = vdd * high_ns / STEP_NS;
        high_ns = 0.0;

        a = TWO_PI * filter_pole1_mhz * 1e-3;
        b = TWO_PI * filter_pole2_mhz * 1e-3;
        if (b - a < 1e-9 * a && a - b < 1e-9 * a) b = a * (1.0 + 1e-6);
        decay_a = $exp(-a * STEP_NS);
        decay_b = $exp(-b * STEP_NS);
        mid_dev = mid - drive;
        out_dev = out - drive;
        gain = b * mid_dev / (b - a);
        mid = drive + mid_dev * decay_a;
        out = drive + out_dev * decay_b + gain * (decay_a - decay_b);
    endtask

    initial forever begin
        #(STEP_NS);
        step();
    end

endmodule
