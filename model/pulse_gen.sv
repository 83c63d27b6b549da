`timescale 1ns / 1fs

// Time amplifier. Each output pulse starts with its input's leading edge and
// lasts k_s(code) times the input width plus the channel's offset, but ends
// pgen_end_ns after its leading edge at the latest, also while the input is
// still high. Nothing is kept from one pulse to the next.
module pulse_gen (
    input  logic       up,
    input  logic       dn,
    input  logic [2:0] code,
    input  real        ib,
    output logic       su,
    output logic       sd,
    output logic       sub,
    output logic       sdb
);
    import spanlock_params::*;

    real up_rise, dn_rise;
    int  up_pulse, dn_pulse;

    initial begin
        su = 1'b0;
        sd = 1'b0;
        up_rise = 0.0;
        dn_rise = 0.0;
        up_pulse = 0;
        dn_pulse = 0;
    end

    assign sub = ~su;
    assign sdb = ~sd;

    function automatic real length(real width, real k_s, real offset);
        real scaled;
        scaled = k_s * width + offset;
        return scaled < pgen_end_ns ? scaled : pgen_end_ns;
    endfunction

    // up channel
    always @(posedge up) begin
        up_pulse = up_pulse + 1;
        up_rise = $realtime;
        if (ib > 0.0) begin
            su = 1'b1;
            fork
                automatic int pulse = up_pulse;
                begin
                    #(pgen_end_ns);
                    if (pulse == up_pulse) su = 1'b0;
                end
            join_none
        end
    end

    always @(negedge up) begin
        real stop_at;
        stop_at = up_rise + length($realtime - up_rise, pgen_ks_up[code], pgen_offset_up_ns[code]);
        if (stop_at <= $realtime) su = 1'b0;
        else fork
            automatic int pulse = up_pulse;
            begin
                #(stop_at - $realtime);
                if (pulse == up_pulse) su = 1'b0;
            end
        join_none
    end

    // dn channel
    always @(posedge dn) begin
        dn_pulse = dn_pulse + 1;
        dn_rise = $realtime;
        if (ib > 0.0) begin
            sd = 1'b1;
            fork
                automatic int pulse = dn_pulse;
                begin
                    #(pgen_end_ns);
                    if (pulse == dn_pulse) sd = 1'b0;
                end
            join_none
        end
    end

    always @(negedge dn) begin
        real stop_at;
        stop_at = dn_rise + length($realtime - dn_rise, pgen_ks_dn[code], pgen_offset_dn_ns[code]);
        if (stop_at <= $realtime) sd = 1'b0;
        else fork
            automatic int pulse = dn_pulse;
            begin
                #(stop_at - $realtime);
                if (pulse == dn_pulse) sd = 1'b0;
            end
        join_none
    end

endmodule
