`timescale 1ns / 1fs

// The controller around the core model. After start-up and calibration it
// leaves standby with the main ring started fast and slow, then hops through
// every ordered pair of ratios, each step by a register write as software
// would do it. Restart times and codes are printed; every reference and
// divider edge goes to the +edges file. With +trim_only the run ends once the
// start-up's integrator trim search has ended.
module ctrl_core_tb;
    import spanlock_params::*;

    localparam logic [5:0] CTRL = 6'h00;
    localparam logic [5:0] STATUS = 6'h01;
    localparam logic [5:0] ITRIM = 6'h03;
    localparam logic [5:0] BAND0 = 6'h08;
    localparam logic [5:0] GAIN0 = 6'h10;
    localparam int BUSY = 1;
    localparam int ITRIM_FAILED = 4;

    logic        clk, rst_n;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata, prdata;
    logic        pready, pslverr;
    logic        lead, wide, lead2, wide2, div, iring, clk_out;
    logic        bias_en, en, run, gear, hold, step, rst_main, rst_pfd2, rst_div;
    logic [3:0]  ratio, band;
    logic [2:0]  code;
    logic [7:0]  trim;
    logic [5:0]  fine;
    logic [10:0] center;
    logic        locked;

    spanlock_ctrl ctrl (.*);

    spanlock_core core (
        .\ref (clk), .bias_en, .en, .run, .gear, .hold, .step, .rst_main, .rst_pfd2, .rst_div,
        .ratio, .band, .code, .trim, .fine, .center,
        .clk_out, .div, .lead, .wide, .lead2, .wide2, .iring
    );

    string params_path, edges_path;
    int    edges_fd, restarts, ref_edges, div_edges;
    real   period_ns, offset_ppm, hold_us, final_us, ring_step_ppm;

    initial begin
        clk = 1'b0;
        #1;
        forever begin
            clk = 1'b1;
            ref_edges = ref_edges + 1;
            if (edges_fd != 0) $fdisplay(edges_fd, "r %.6f", $realtime);
            #(period_ns / 2.0);
            clk = 1'b0;
            #(period_ns / 2.0);
        end
    end

    // per-cycle trace for debugging, +trace=file
    int  trace_fd = 0;
    real pfd2_last_ns = 0.0;
    string trace_path;
    initial if ($value$plusargs("trace=%s", trace_path)) trace_fd = $fopen(trace_path, "w");
    always @(negedge core.up2 or negedge core.dn2)
        if (!core.up2 && !core.dn2 && !rst_pfd2)
            pfd2_last_ns = (core.up2_first ? 1.0 : -1.0) * ($realtime - core.pulse2_start);
    always @(posedge clk)
        if (trace_fd != 0 && run)
            $fdisplay(trace_fd, "%.3f %.3f %b %b %b %b %0d %b %b %b %0d", $realtime, pfd2_last_ns,
                      ctrl.wide2_seen, ctrl.lead2_seen, ctrl.side2, hold, center,
                      ctrl.centering.fast_armed, ctrl.lead_seen, ctrl.wide_seen, trim);

    // gain trim walk, for the log
    always @(posedge clk)
        if (ctrl.seq.state == ctrl.seq.GAIN_DECIDE)
            $display("# gain trim at N = %0d: code %0d, sum %0d, target %0d", ctrl.seq.slot + 6,
                     ctrl.seq.gain_code, ctrl.seq.gain_sum, ctrl.seq.gain_target);

    always @(posedge div) begin
        div_edges = div_edges + 1;
        if (edges_fd != 0) $fdisplay(edges_fd, "d %.6f", $realtime);
    end

    task cycles(int count);
        repeat (count) @(posedge clk);
    endtask

    task apb_write(logic [5:0] address, logic [31:0] data);
        @(negedge clk);
        psel = 1'b1;
        pwrite = 1'b1;
        paddr = address;
        pwdata = data;
        @(negedge clk);
        penable = 1'b1;
        @(negedge clk);
        psel = 1'b0;
        penable = 1'b0;
        pwrite = 1'b0;
    endtask

    task apb_read(logic [5:0] address, output logic [31:0] data);
        @(negedge clk);
        psel = 1'b1;
        pwrite = 1'b0;
        paddr = address;
        @(negedge clk);
        penable = 1'b1;
        #1;
        data = prdata;
        @(negedge clk);
        psel = 1'b0;
        penable = 1'b0;
    endtask

    function automatic logic [31:0] ctrl_word(bit standby, int n);
        return {24'd0, 4'(n), 2'b00, standby, 1'b1};
    endfunction

    // each restart is named by the step that caused it
    string step_name;
    always @(posedge run) begin
        restarts = restarts + 1;
        $display("%s_ns = %.6f", step_name, $realtime);
    end

    initial begin
        logic [31:0] status, word;
        int waited, running, target;

        ref_edges = 0;
        div_edges = 0;
        restarts = 0;
        edges_fd = 0;
        step_name = "startup";
        {psel, penable, pwrite, paddr, pwdata} = '0;
        if (!$value$plusargs("params=%s", params_path) || spanlock_params::load(params_path) < 0) begin
            $display("ctrl_core_tb: no usable +params file");
            $fatal(1);
        end
        period_ns = 1e3 / f_ref_mhz;
        if (!$value$plusargs("offset_ppm=%f", offset_ppm)) offset_ppm = 20000.0;
        if (!$value$plusargs("hold_us=%f", hold_us)) hold_us = 7.0;
        if (!$value$plusargs("final_us=%f", final_us)) final_us = 20.0;
        if (!$value$plusargs("ring_step_ppm=%f", ring_step_ppm)) ring_step_ppm = 1000.0;
        if ($value$plusargs("edges=%s", edges_path)) edges_fd = $fopen(edges_path, "w");

        // start-up and calibration at N = 12
        rst_n = 1'b0;
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
        apb_write(CTRL, ctrl_word(0, 12));
        $display("enable_ns = %.3f", $realtime);

        // start-up's coarse search alone
        if ($test$plusargs("trim_only")) begin
            wait (ctrl.seq.state == ctrl.seq.NEXT_RATIO || ctrl.seq.state == ctrl.seq.FAIL);
            $display("trim_done_ns = %.3f", $realtime);
            cycles(2);
            apb_read(STATUS, status);
            apb_read(ITRIM, word);
            $display("itrim_failed = %0d", status[ITRIM_FAILED]);
            $display("itrim_coarse = %0d", word[7:0]);
            $display("ref_edges = %0d", ref_edges);
            $display("div_edges = %0d", div_edges);
            $display("assert_failures = %0d", core.failures);
            $finish;
        end

        waited = 0;
        do begin
            cycles(500);
            waited = waited + 500;
            apb_read(STATUS, status);
        end while (status[BUSY] && waited < 400000);
        $display("calibrated_ns = %.3f", $realtime);
        $display("status = %0d", status[7:0]);
        apb_read(ITRIM, word);
        $display("itrim_coarse = %0d", word[7:0]);
        for (int n = 6; n <= 12; n++) begin
            apb_read(BAND0 + 6'(n - 6), word);
            $display("band_n%0d = %0d", n, word[3:0]);
            $display("center_n%0d = %0d", n, word[14:4]);
            apb_read(GAIN0 + 6'(n - 6), word);
            $display("gain_n%0d = %0d", n, word[2:0]);
        end
        waited = 0;
        while (!locked && waited < 5000) begin
            cycles(1);
            waited = waited + 1;
        end
        $display("locked_after_calibration = %0d", locked);
        cycles(100);

        // Wake with the main ring started fast, then slow. The ring moves
        // only in standby, so each restart error is offset_ppm against the
        // codes kept from the run before: the second wake takes the ring
        // back to its own frequency, 2 % slow for codes centred on it fast.
        for (int sign = 1; sign >= -1; sign -= 2) begin
            apb_write(CTRL, ctrl_word(1, 12));
            cycles(100);
            main_offset_ppm = sign > 0 ? offset_ppm : 0.0;
            step_name = sign > 0 ? "wake_fast" : "wake_slow";
            apb_write(CTRL, ctrl_word(0, 12));
            #(hold_us * 1e3);
            $display("%s_end_ns = %.6f", step_name, $realtime);
        end
        cycles(100);

        // Every ordered pair: for each distance d the chain 12, 12 + d, ...
        // taken modulo 7 over the ratios 6 to 12 returns to 12 after 7 hops.
        running = 12;
        for (int d = 1; d <= 6; d++) begin
            for (int k = 0; k < 7; k++) begin
                target = 6 + (running - 6 + d) % 7;
                step_name = $sformatf("hop_%0d_%0d", running, target);
                apb_write(CTRL, ctrl_word(0, target));
                #(hold_us * 1e3);
                $display("%s_end_ns = %.6f", step_name, $realtime);
                running = target;
            end
        end

        // wake after the integrating ring moved in standby, up and back (R2-2)
        for (int step = 0; step < 2; step++) begin
            apb_write(CTRL, ctrl_word(1, running));
            cycles(100);
            ring_offset_ppm = step == 0 ? ring_step_ppm : 0.0;
            step_name = step == 0 ? "wake_ring_up" : "wake_ring_back";
            apb_write(CTRL, ctrl_word(0, running));
            #(hold_us * 1e3);
            $display("%s_end_ns = %.6f", step_name, $realtime);
        end

        // long locked run for the wander with the centering tracker acting
        $display("final_hold_ns = %.6f", $realtime);
        #(final_us * 1e3);
        $display("final_hold_end_ns = %.6f", $realtime);

        if (edges_fd != 0) $fclose(edges_fd);
        $display("ref_edges = %0d", ref_edges);
        $display("div_edges = %0d", div_edges);
        $display("restarts = %0d", restarts);
        $display("dr6_first_pulses = %0d", core.first_pulses);
        $display("v2i_range_events = %0d", core.range_events);
        $display("assert_failures = %0d", core.failures);
        $finish;
    end

endmodule
