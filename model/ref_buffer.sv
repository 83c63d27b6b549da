`timescale 1ns / 1fs

module ref_buffer (
    input  logic \ref ,
    output logic ref_p,
    output logic ref_n
);
    import spanlock_params::*;

    initial begin
        ref_p = 1'b0;
        ref_n = 1'b1;
    end

    always @(posedge \ref ) fork
        begin #(ref_p_delay_ns) ref_p = 1'b1; end
        begin #(ref_n_delay_ns) ref_n = 1'b0; end
    join_none

    always @(negedge \ref ) fork
        begin #(ref_p_delay_ns) ref_p = 1'b0; end
        begin #(ref_n_delay_ns) ref_n = 1'b1; end
    join_none

endmodule
