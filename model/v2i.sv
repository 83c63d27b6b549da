`timescale 1ns / 1fs

// The model carries the two control currents as what they set in the main
// ring: ictl_p is the PFD2 offset in ns that the filtered difference stands
// for, and ictl_n is the centering DAC's fractional frequency shift.
module v2i (
    input  real         ib,
    input  real         inp,
    input  real         inn,
    input  logic [10:0] center,
    output real         ictl_p,
    output real         ictl_n
);
    import spanlock_params::*;

    always @(inp or inn or center or ib) begin
        ictl_p = (inp - inn) / vdd * 1e3 / f_ref_mhz;
        if (center >= 11'd1024)
            ictl_n = (center - 1024.0) / 1023.0 * center_span_high_pct * 1e-2;
        else
            ictl_n = (center - 1024.0) / 1024.0 * center_span_low_pct * 1e-2;
        if (ib <= 0.0) begin
            ictl_p = 0.0;
            ictl_n = 0.0;
        end
    end

endmodule
