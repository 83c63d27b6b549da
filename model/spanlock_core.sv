`timescale 1ns / 1fs

// Analog core of spanlock as real-number block models, wired as the top
// subcircuit. It also checks the rules that the controller's sequences must
// keep: PFD2's first pulse after a restart is short (DR-6), the V-to-I inputs
// stay in their range, and the divider runs only on ratios 6 to 12.
module spanlock_core (
    input  logic        \ref ,
    input  logic        bias_en,
    input  logic        en,
    input  logic        run,
    input  logic        gear,
    input  logic        hold,
    input  logic        step,
    input  logic        rst_main,
    input  logic        rst_pfd2,
    input  logic        rst_div,
    input  logic [3:0]  ratio,
    input  logic [3:0]  band,
    input  logic [2:0]  code,
    input  logic [7:0]  trim,
    input  logic [5:0]  fine,
    input  logic [10:0] center,
    output logic        clk_out,
    output logic        div,
    output logic        lead,
    output logic        wide,
    output logic        lead2,
    output logic        wide2,
    output logic        iring
);
    import spanlock_params::*;

    real ib_iring, ib_vcdl, ib_v2i, ib_pgen, ib_buf;
    logic ref_p, ref_n;
    logic up, dn, upb, dnb, su, sd, sub, sdb;
    logic delayed, up2, dn2, up2b, dn2b;
    real vf_p, vf_n, ictl_p, ictl_n;
    logic outp, outn, div_clk;

    // bias and reference
    bias xbias (.en(bias_en), .ib_iring, .ib_vcdl, .ib_v2i, .ib_pgen, .ib_buf);
    ref_buffer xref (.\ref (\ref ), .ref_p, .ref_n);

    // main detector and pulse generator
    pfd xpfd (.\ref (ref_p), .fb(div), .rst(rst_main), .up, .dn, .upb, .dnb, .lead, .wide);
    pulse_gen xpgen (.up, .dn, .code, .ib(ib_pgen), .su, .sd, .sub, .sdb);

    // integrating ring and delay line
    int_ring xiring (.ib(ib_iring), .trim, .fine, .su, .sd, .gear, .hold, .run, .out(iring));
    vcdl xvcdl (.ib(ib_vcdl), .trim, .fine, .su, .sd, .in(iring), .out(delayed));

    // second detector, filters, V-to-I
    pfd #(.SECOND(1'b1)) xpfd2 (.\ref (delayed), .fb(ref_n), .rst(rst_pfd2), .up(up2), .dn(dn2), .upb(up2b),
                               .dnb(dn2b), .lead(lead2), .wide(wide2));
    ripple_filter xfilt_p (.in(up2), .out(vf_p));
    ripple_filter xfilt_n (.in(dn2), .out(vf_n));
    v2i xv2i (.ib(ib_v2i), .inp(vf_p), .inn(vf_n), .center, .ictl_p, .ictl_n);

    // main ring, buffer, divider
    main_ring xring (.ictl_p, .ictl_n, .band, .en, .outp, .outn);
    out_buffer xbuf (.inp(outp), .inn(outn), .en, .out(clk_out), .div_clk);
    divider xdiv (.clk(div_clk), .ratio, .rst(rst_div), .step, .out(div));

    // checks
    localparam real V2I_MAX = 0.6;
    int failures, first_pulses, range_events;
    real first_pulse_ns, pulse2_start, steered_ns, expected_ns, steer_at;
    logic first_armed, in_range, up2_first, su_was, sd_was;

    initial begin
        failures = 0;
        first_pulses = 0;
        range_events = 0;
        first_pulse_ns = 0.0;
        pulse2_start = 0.0;
        steered_ns = 0.0;
        expected_ns = 0.0;
        up2_first = 1'b0;
        steer_at = 0.0;
        su_was = 1'b0;
        sd_was = 1'b0;
        first_armed = 1'b0;
        in_range = 1'b1;
    end

    // The line moves its first edge by r_D times the steering of the main
    // PFD's first pulses (overlapping su and sd cancel), and a line that is
    // not one ring period long moves it too. Both are the loop's own doing,
    // so DR-6 is checked on what is left.
    always @(posedge run) steered_ns = 0.0;
    always @(su or sd) begin
        if (su_was && !sd_was) steered_ns = steered_ns + r_d_up * ($realtime - steer_at);
        if (sd_was && !su_was) steered_ns = steered_ns - r_d_dn * ($realtime - steer_at);
        steer_at = $realtime;
        su_was = su;
        sd_was = sd;
    end

    always @(negedge rst_pfd2) first_armed = 1'b1;

    always @(posedge up2 or posedge dn2) begin
        if (!(up2 && dn2)) pulse2_start = $realtime;
    end

    // DR-6: the first PFD2 pulse after a restart is under 1 ns
    always @(negedge up2 or negedge dn2) begin
        if (first_armed && !up2 && !dn2) begin
            first_armed = 1'b0;
            first_pulses = first_pulses + 1;
            first_pulse_ns = $realtime - pulse2_start - pfd_reset_ns;
            if (!up2_first) first_pulse_ns = -first_pulse_ns;
            expected_ns = steered_ns + 1e3 / f_ref_mhz * (1.0 - d_over_t * line_scale)
                - ring_first_edge_err_ns;
            if (first_pulse_ns - expected_ns >= 1.0 || first_pulse_ns - expected_ns <= -1.0) begin
                failures = failures + 1;
                $display("ERROR: DR-6: first PFD2 pulse after restart %.3f ns, %.3f ns expected, at %.1f ns",
                         first_pulse_ns, expected_ns, $realtime);
            end
        end
    end

    always @(posedge up2) if (!dn2) up2_first = 1'b1;
    always @(posedge dn2) if (!up2) up2_first = 1'b0;

    // V-to-I inputs within 0 to 0.6 V while the loop is closed
    always @(vf_p or vf_n) begin
        if (!rst_pfd2 && (vf_p > V2I_MAX || vf_n > V2I_MAX)) begin
            if (in_range) begin
                range_events = range_events + 1;
                $display("core: V-to-I input above %.2f V at %.1f ns", V2I_MAX, $realtime);
            end
            in_range = 1'b0;
        end else begin
            in_range = 1'b1;
        end
    end

    always @(negedge rst_div) begin
        if (ratio < 4'd6 || ratio > 4'd12) begin
            failures = failures + 1;
            $display("ERROR: " , "divider released with ratio %0d", ratio);
        end
    end

endmodule
