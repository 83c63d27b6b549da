`timescale 1ns / 1fs

// Tri-state detector with its reset delay. lead is fb sampled at the ref
// edge. wide is set when up or dn is still high the instance's threshold after
// the earlier edge (pfd_wide_ns, or pfd2_wide_ns for PFD2), and a short
// pulse's reset clears it again, as the latch in the circuit.
module pfd #(
    parameter bit SECOND = 1'b0
) (
    input  logic \ref ,
    input  logic fb,
    input  logic rst,
    output logic up,
    output logic dn,
    output logic upb,
    output logic dnb,
    output logic lead,
    output logic wide
);
    import spanlock_params::*;

    real start, threshold;
    real reset_at;
    int  pulses;

    initial begin
        up = 1'b0;
        dn = 1'b0;
        lead = 1'b0;
        wide = 1'b0;
        start = 0.0;
        reset_at = -1.0;
        pulses = 0;
        threshold = 0.0;
    end

    assign upb = ~up;
    assign dnb = ~dn;

    always @(posedge \ref ) begin
        lead = fb;
        if (!rst) begin
            if (!up && !dn) begin_pulse();
            up = 1'b1;
            if (dn) end_pulse();
        end
    end

    always @(posedge fb) begin
        if (!rst) begin
            if (!up && !dn) begin_pulse();
            dn = 1'b1;
            if (up) end_pulse();
        end
    end

    always @(posedge rst) begin
        up = 1'b0;
        dn = 1'b0;
        reset_at = -1.0;
    end

    task begin_pulse();
        pulses = pulses + 1;
        start = $realtime;
        threshold = SECOND ? pfd2_wide_ns : pfd_wide_ns;
        fork begin
            #(threshold);
            if ((up || dn) && $realtime - start > threshold - 1e-6) wide = 1'b1;
        end join_none
    endtask

    task end_pulse();
        reset_at = $realtime + pfd_reset_ns;
        fork begin
            #(pfd_reset_ns);
            if (reset_at > 0.0 && $realtime > reset_at - 1e-6) begin
                if ($realtime - start < threshold) wide = 1'b0;
                up = 1'b0;
                dn = 1'b0;
                reset_at = -1.0;
            end
        end join_none
    endtask

endmodule
