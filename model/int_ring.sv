`timescale 1ns / 1fs

// Integrating ring as a phase accumulator. The phase runs from 0 to 0.5
// between output toggles, at the trimmed frequency raised by r_i_up while su
// is high and lowered by r_i_dn while sd is high (both doubled by gear, none
// while hold is high). The trimmed frequency follows the bias sink's current.
// Every control change banks the phase at the old rate and reschedules the
// toggle.
module int_ring (
    input  real        ib,
    input  logic [7:0] trim,
    input  logic [5:0] fine,
    input  logic       su,
    input  logic       sd,
    input  logic       gear,
    input  logic       hold,
    input  logic       run,
    output logic       out
);
    import spanlock_params::*;

    real phase, banked_at, rate, next_toggle;
    logic armed;
    int toggles;

    initial begin
        out = 1'b0;
        phase = 0.0;
        banked_at = 0.0;
        rate = 0.0;
        next_toggle = -1.0;
        armed = 1'b0;
        toggles = 0;
    end

    function automatic real present_rate();
        real share;
        if (!run || ib <= 0.0) return 0.0;
        if (hold) return ring_mhz_biased(trim, fine, ib) * 1e-3;
        share = (gear ? 2.0 : 1.0) * ((su ? r_i_up : 0.0) - (sd ? r_i_dn : 0.0));
        return ring_mhz_biased(trim, fine, ib) * 1e-3 * (1.0 + share);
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

    // start T/2 after run
    always @(posedge run) begin
        out = 1'b0;
        phase = -ring_first_edge_err_ns * ring_mhz_biased(trim, fine, ib) * 1e-3;
        banked_at = $realtime;
        rate = present_rate();
        schedule();
    end

    always @(negedge run) begin
        out = 1'b0;
        phase = 0.0;
        rate = 0.0;
        armed = 1'b0;
    end

    always @(su or sd or gear or hold or trim or fine or ib or ring_offset_ppm) begin
        if (run) begin
            phase = phase + ($realtime - banked_at) * rate;
            banked_at = $realtime;
            rate = present_rate();
            schedule();
        end
    end

    always @(toggles) if (toggles != 0) begin
        out = ~out;
        phase = 0.0;
        banked_at = $realtime;
        schedule();
    end

endmodule
