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

    real up_rise, dn_rise, su_stop, sd_stop;

    initial begin
        su = 1'b0;
        sd = 1'b0;
        up_rise = 0.0;
        dn_rise = 0.0;
        su_stop = -1.0;
        sd_stop = -1.0;
    end

    assign sub = ~su;
    assign sdb = ~sd;

    function automatic real length(real width, real k_s, real offset);
        real scaled;
        scaled = k_s * width + offset;
        return scaled < pgen_end_ns ? scaled : pgen_end_ns;
    endfunction

    // A scheduled end acts only if it is still the channel's latest one.
    task end_su();
        fork begin
            #(su_stop - $realtime);
            if ($realtime > su_stop - 1e-6 && $realtime < su_stop + 1e-6) su = 1'b0;
        end join_none
    endtask

    task end_sd();
        fork begin
            #(sd_stop - $realtime);
            if ($realtime > sd_stop - 1e-6 && $realtime < sd_stop + 1e-6) sd = 1'b0;
        end join_none
    endtask

    always @(posedge up) begin
        up_rise = $realtime;
        if (ib > 0.0) begin
            su = 1'b1;
            su_stop = $realtime + pgen_end_ns;
            end_su();
        end
    end

    always @(negedge up) begin
        if (su) begin
            su_stop = up_rise + length($realtime - up_rise, pgen_ks_up[code], pgen_offset_up_ns[code]);
            if (su_stop <= $realtime) su = 1'b0;
            else end_su();
        end
    end

    always @(posedge dn) begin
        dn_rise = $realtime;
        if (ib > 0.0) begin
            sd = 1'b1;
            sd_stop = $realtime + pgen_end_ns;
            end_sd();
        end
    end

    always @(negedge dn) begin
        if (sd) begin
            sd_stop = dn_rise + length($realtime - dn_rise, pgen_ks_dn[code], pgen_offset_dn_ns[code]);
            if (sd_stop <= $realtime) sd = 1'b0;
            else end_sd();
        end
    end

endmodule
