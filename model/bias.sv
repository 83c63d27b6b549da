`timescale 1ns / 1fs

// Bias sinks as on/off currents in uA
module bias (
    input  logic en,
    output real  ib_iring,
    output real  ib_vcdl,
    output real  ib_v2i,
    output real  ib_pgen,
    output real  ib_buf
);

    assign ib_iring = en ? 10.0 : 0.0;
    assign ib_vcdl = en ? 10.0 : 0.0;
    assign ib_v2i = en ? 10.0 : 0.0;
    assign ib_pgen = en ? 10.0 : 0.0;
    assign ib_buf = en ? 10.0 : 0.0;

endmodule
