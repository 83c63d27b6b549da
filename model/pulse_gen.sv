`timescale 1ns / 1fs

// Each output pulse starts when its input pulse ends and lasts
// pgen_gain (code+1)/8 of the input width plus the channel's offset.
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

    real up_rise, dn_rise, su_end, sd_end;

    initial begin
        su = 1'b0;
        sd = 1'b0;
        up_rise = 0.0;
        dn_rise = 0.0;
        su_end = -1.0;
        sd_end = -1.0;
    end

    assign sub = ~su;
    assign sdb = ~sd;

    function automatic real scaled(real width, real offset);
        return pgen_gain * (code + 1) / 8.0 * width + offset;
    endfunction

    always @(posedge up) up_rise = $realtime;
    always @(posedge dn) dn_rise = $realtime;

    always @(negedge up) begin
        if (ib > 0.0 && scaled($realtime - up_rise, pgen_offset_up_ns) > 0.0) begin
            su_end = $realtime + scaled($realtime - up_rise, pgen_offset_up_ns);
            su = 1'b1;
            fork begin
                #(su_end - $realtime);
                if ($realtime > su_end - 1e-6) su = 1'b0;
            end join_none
        end
    end

    always @(negedge dn) begin
        if (ib > 0.0 && scaled($realtime - dn_rise, pgen_offset_dn_ns) > 0.0) begin
            sd_end = $realtime + scaled($realtime - dn_rise, pgen_offset_dn_ns);
            sd = 1'b1;
            fork begin
                #(sd_end - $realtime);
                if ($realtime > sd_end - 1e-6) sd = 1'b0;
            end join_none
        end
    end

endmodule
