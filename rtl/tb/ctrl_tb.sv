`timescale 1ns / 1ps

`ifndef CORE
`define CORE core_standin
`define STANDIN
`endif

// Self-checking testbench of the controller around the core
module ctrl_tb;

    localparam real PERIOD = 20.0;

    // register map
    localparam logic [5:0] CTRL = 6'h00;
    localparam logic [5:0] STATUS = 6'h01;
    localparam logic [5:0] LOCKCFG = 6'h02;
    localparam logic [5:0] ITRIM = 6'h03;
    localparam logic [5:0] CENTER = 6'h04;
    localparam logic [5:0] BAND0 = 6'h08;
    localparam logic [5:0] GAIN0 = 6'h10;

    localparam int LOCKED = 0;
    localparam int BUSY = 1;
    localparam int BAND_FAILED = 2;
    localparam int GAIN_FAILED = 3;
    localparam int ITRIM_FAILED = 4;
    localparam int REFUSED = 6;
    localparam int GAIN_END = 7;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        lead, wide, lead2, wide2, div, iring, clk_out;
    logic        bias_en, en, run, gear, hold, step, rst_main, rst_pfd2, rst_div;
    logic [3:0]  ratio, band;
    logic [2:0]  code;
    logic [7:0]  trim;
    logic [5:0]  fine;
    logic [10:0] center;
    logic        locked;

    int failures = 0;
    int checks = 0;

    // Both the stand-in and the model run the controller's own bias wait and
    // gain targets.
    spanlock_ctrl #(
        // faster than in silicon, so that a drift reaches the centering
        // code within the run
        .CENTER_SLOW_STEP(64)
    ) dut (.*);

    `CORE core (
        .\ref (clk), .bias_en, .en, .run, .gear, .hold, .step, .rst_main, .rst_pfd2, .rst_div,
        .ratio, .band, .code, .trim, .fine, .center,
        .clk_out, .div, .lead, .wide, .lead2, .wide2, .iring
    );

    always #(PERIOD / 2.0) clk = ~clk;

`ifndef STANDIN
    // the model reads its block parameters from the corner's file
    initial begin
        string path;
        if (!$value$plusargs("params=%s", path) || spanlock_params::load(path) < 0)
            $fatal(1, "ctrl_tb: no usable +params file for the model");
    end
`endif

    task automatic check(input string name, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %t", name, $realtime);
        end
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
    endtask

    // bus
    task automatic apb_write(input logic [5:0] address, input logic [31:0] data,
                             output logic error);
        @(negedge clk);
        {psel, pwrite, paddr, pwdata} = {1'b1, 1'b1, address, data};
        @(negedge clk);
        penable = 1'b1;
        #1;
        error = pslverr;
        @(negedge clk);
        {psel, penable, pwrite} = '0;
    endtask

    task automatic apb_read(input logic [5:0] address, output logic [31:0] data);
        @(negedge clk);
        {psel, pwrite, paddr} = {1'b1, 1'b0, address};
        @(negedge clk);
        penable = 1'b1;
        #1;
        data = prdata;
        @(negedge clk);
        {psel, penable} = '0;
    endtask

    function automatic logic [31:0] ctrl_word(input bit enable, input bit standby,
                                              input bit calibrate, input int n);
        return {24'd0, 4'(n), 1'b0, calibrate, standby, enable};
    endfunction

    // Phase error at every divider edge. Around the model it is taken at the
    // main PFD's own reference, behind the core's reference buffer.
`ifdef STANDIN
    wire pfd_ref = clk;
`else
    wire pfd_ref = core.ref_p;
`endif
    real last_rise = 0.0, clock_rise = 0.0, error_ns = 0.0, restart_at = 0.0, first_error_ns = 0.0;
    real last_outside = 0.0;
    bit  first_taken = 1'b1;

    always @(posedge pfd_ref) last_rise = $realtime;
    always @(posedge clk) clock_rise = $realtime;

    always @(posedge div) begin
        error_ns = $realtime - last_rise;
        if (error_ns > PERIOD / 2.0)
            error_ns -= PERIOD;
        if (!first_taken && !rst_main) begin
            first_error_ns = error_ns;
            first_taken = 1'b1;
        end
        if (error_ns > 0.1 || error_ns < -0.1)
            last_outside = $realtime;
    end

    // sequence of every restart, timed from run
    real run_rise = -1.0, div_release = -1.0, en_rise = -1.0, main_release = -1.0;
    real pfd2_release = -1.0, gear_fall = -1.0;
    bit  run_on_rise = 1'b0;

    always @(posedge run) begin
        run_rise = $realtime;
        run_on_rise = clk === 1'b1 && clock_rise == $realtime;
        restart_at = $realtime;
        first_taken = 1'b0;
        div_release = -1.0;
        main_release = -1.0;
        pfd2_release = -1.0;
        gear_fall = -1.0;
    end
    always @(negedge rst_div) div_release = $realtime;
    always @(posedge en) en_rise = $realtime;
    always @(negedge rst_main) main_release = $realtime;
    always @(negedge rst_pfd2) pfd2_release = $realtime;
    always @(negedge gear) gear_fall = $realtime;

    task automatic check_restart(input string name);
        $display("%s: first main pulse %.3f ns", name, first_error_ns);
        check({name, ": ring and divider start together"}, div_release == run_rise);
        check({name, ": start on a rising edge"}, run_on_rise);
        check({name, ": main PFD half a period later"}, main_release == run_rise + PERIOD / 2.0);
        check({name, ": PFD2 one period later"}, pfd2_release == run_rise + PERIOD);
        check({name, ": first main pulse under 3 ns"}, first_taken
              && first_error_ns < 3.0 && first_error_ns > -3.0);
`ifdef STANDIN
        check({name, ": first PFD2 pulse under 1 ns"},
              core.first_pfd2_ns < 1.0 && core.first_pfd2_ns > -1.0);
`endif
    endtask

    // settling to within 100 ps after the latest restart, in ns, or -1
    task automatic settle_time(input int window, output real settled);
        real start;
        start = restart_at;
        last_outside = $realtime;
        cycles(window);
        settled = (last_outside < $realtime - 40.0 * PERIOD) ? last_outside - start : -1.0;
    endtask

    task automatic wait_idle(input int limit, output logic [31:0] status);
        int waited;
        waited = 0;
        do begin
            cycles(500);
            waited += 500;
            apb_read(STATUS, status);
        end while (status[BUSY] && waited < limit);
    endtask

    // Ring and main ring frequency offsets, as fractions. The ring's offset
    // is its process part (ring_base) plus a drift that the cases change.
    real ring_base = 0.0;

`ifndef STANDIN
    import spanlock_params::ring_offset_ppm;
    import spanlock_params::main_offset_ppm;
`endif

    task automatic set_ring_drift(input real fraction);
`ifdef STANDIN
        core.ring_drift = ring_base + fraction;
`else
        ring_offset_ppm = (ring_base + fraction) * 1.0e6;
`endif
    endtask

    task automatic set_main_offset(input real fraction);
`ifdef STANDIN
        core.vco_drift = fraction;
`else
        main_offset_ppm = fraction * 1.0e6;
`endif
    endtask

    // one coarse trim step of the ring, as a fraction
    function automatic real coarse_step();
`ifdef STANDIN
        return 0.3 / 128.0;
`else
        return spanlock_params::ring_coarse_step_ppm * 1.0e-6;
`endif
    endfunction

    // coarse code that brings the ring to the reference at mid fine trim
    function automatic real ideal_coarse();
`ifdef STANDIN
        return 128.0 + (1.0 / (1.0 + ring_base) - 1.0) / coarse_step();
`else
        real fine_part;
        fine_part = spanlock_params::ring_fine_step_ppm * 1.0e-6
                    * (32.0 - spanlock_params::ring_fine - spanlock_params::ring_frac);
        return spanlock_params::ring_trim
               + ((spanlock_params::f_ref_mhz / spanlock_params::ring_f_mhz)
                  / ((1.0 + ring_base) * (1.0 + fine_part)) - 1.0) / coarse_step();
`endif
    endfunction

    // mid-range frequency of a band, MHz
    function automatic real band_mhz(input int b);
`ifdef STANDIN
        return 830.0 * 1.075 ** (-real'(b));
`else
        return spanlock_params::band_mid_mhz[b];
`endif
    endfunction

    task automatic restart_all();
        rst_n = 1'b0;
`ifdef STANDIN
        core.kt_scale = 1.0;
`endif
        ring_base = 0.0;
        set_ring_drift(0.0);
        set_main_offset(0.0);
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
    endtask

    // lock must never show while calibrating or after a failure
    bit  no_lock_expected = 1'b0;
    int  wrong_lock_cycles = 0;
    int  lost_lock_cycles = 0;
    bit  lock_watch = 1'b0;

    always @(posedge clk) begin
        if (locked && (dut.seq.busy || no_lock_expected))
            wrong_lock_cycles++;
        if (lock_watch && !locked)
            lost_lock_cycles++;
    end

    // the ring is counted only while it runs free, both PFDs held
    int  ring_counted_steered = 0;

    always @(posedge clk)
        if (dut.seq.state == dut.seq.MEASURE && dut.seq.measure_ring
            && (!run || !rst_main || !rst_pfd2))
            ring_counted_steered++;

    // The centering fast gear never runs in lock or in the gain trim, and
    // the divider step never outside the gain trim.
    wire in_gain_trim = dut.seq.state == dut.seq.GAIN_SETTLE_WAIT
                        || dut.seq.state == dut.seq.GAIN_STEP
                        || dut.seq.state == dut.seq.GAIN_COUNT
                        || dut.seq.state == dut.seq.GAIN_DECIDE;
    int  fast_gear_wrong = 0, step_wrong = 0, center_moved_in_trim = 0;
    int  hold_cycles = 0;
    logic [10:0] trim_center = '0;

    always @(posedge clk) begin
        if ((dut.centering.fast_armed && dut.center_allow) && (locked || in_gain_trim))
            fast_gear_wrong++;
        if (step && !in_gain_trim)
            step_wrong++;
        if (dut.seq.state == dut.seq.GAIN_STEP)
            trim_center = dut.center_held;
        else if (in_gain_trim && dut.seq.state != dut.seq.GAIN_SETTLE_WAIT
                 && dut.center_held != trim_center)
            center_moved_in_trim++;
        if (hold)
            hold_cycles++;
    end

    // largest PFD2 offset and fast gear cycles since the latest restart
    real pfd2_peak = 0.0;
    int  fast_wide_cycles = 0;

    always @(posedge run) begin
        pfd2_peak = 0.0;
        fast_wide_cycles = 0;
    end

    always @(posedge clk)
        if ((dut.centering.fast_armed && dut.center_allow) && dut.wide2_seen)
            fast_wide_cycles++;

`ifdef STANDIN
    always @(negedge clk) begin
        #1;
        if (!rst_pfd2 && (core.pfd2_ns > pfd2_peak || -core.pfd2_ns > pfd2_peak))
            pfd2_peak = core.pfd2_ns > 0.0 ? core.pfd2_ns : -core.pfd2_ns;
    end

    // Crossover of the stand-in's loop at a gain code and band, from its own
    // per-period equations: ring r_I/(1 - 1/z) plus line r_D behind k_s,
    // two one-pole filter updates, and the VCO's 1/(1 - 1/z) with kt T.
    function automatic real standin_gain(input real f_mhz, input int gain_code, input int b);
        real theta, d, re, im, a, h;
        theta = 2.0 * 3.14159265358979 * f_mhz * 1.0e-3 * PERIOD;
        d = 2.0 * $sin(theta / 2.0);
        re = core.R_D + 0.5 * core.R_I;
        im = -0.5 * core.R_I * $cos(theta / 2.0) / $sin(theta / 2.0);
        a = core.FILTER_ALPHA;
        h = a * a / (1.0 - 2.0 * (1.0 - a) * $cos(theta) + (1.0 - a) * (1.0 - a));
        return core.ks_at(gain_code) * core.kt_at(b) * PERIOD * $sqrt(re * re + im * im) * h / d;
    endfunction

    function automatic real standin_crossover_mhz(input int gain_code, input int b);
        real low, high, middle;
        low = 0.01;
        high = 20.0;
        repeat (60) begin
            middle = $sqrt(low * high);
            if (standin_gain(middle, gain_code, b) > 1.0)
                low = middle;
            else
                high = middle;
        end
        return low;
    endfunction

    function automatic int nearest_gain_code(input int b);
        real error, best;
        best = 1.0e9;
        nearest_gain_code = 0;
        for (int c = 0; c < 8; c++) begin
            error = standin_crossover_mhz(c, b) - 1.4;
            if (error < 0.0)
                error = -error;
            if (error < best) begin
                best = error;
                nearest_gain_code = c;
            end
        end
    endfunction
`endif

    // Gain trim counts, kept from the first calibration so that the second
    // one can be held to them at every ratio and code that both measured.
    real first_count [7][8];
    bit  second_calibration = 1'b0;
    int  count_pairs = 0, count_mismatches = 0;

    initial
        foreach (first_count[i, j])
            first_count[i][j] = -1.0;

    always @(posedge clk)
        if (dut.seq.state == dut.seq.GAIN_DECIDE) begin
            real mean, slot_ratio;
            int  slot, gain_code;
            slot = int'(dut.seq.slot);
            gain_code = int'(dut.seq.gain_code);
            mean = real'(dut.seq.gain_sum) / 8.0;
`ifdef STANDIN
            $display("gain trim at N = %0d: code %0d, mean count %.2f, crossover %.2f MHz",
                     slot + 6, gain_code, mean, standin_crossover_mhz(gain_code, int'(band)));
`else
            $display("gain trim at N = %0d: code %0d, mean count %.2f", slot + 6, gain_code, mean);
`endif
            if (!second_calibration)
                first_count[slot][gain_code] = mean;
            else if (first_count[slot][gain_code] > 0.0) begin
                count_pairs++;
                slot_ratio = mean / first_count[slot][gain_code];
                if (slot_ratio > 1.05 || slot_ratio < 0.95)
                    count_mismatches++;
            end
        end

    // mean phase error over the divider edges since the last clear
    real error_sum = 0.0;
    int  error_count = 0;

    always @(posedge div) begin
        #0;
        error_sum += error_ns;
        error_count++;
    end

    task automatic mean_error(input int count, output real mean);
        error_sum = 0.0;
        error_count = 0;
        cycles(count);
        mean = (error_count > 0) ? error_sum / real'(error_count) : 1.0e9;
    endtask

    task automatic wait_lock(input int limit, output bit got);
        int waited;
        waited = 0;
        while (!locked && waited < limit) begin
            cycles(1);
            waited++;
        end
        got = locked;
    endtask

    // band whose mid-range frequency is nearest N x 50 MHz
    function automatic int nearest_band(input int n);
        real best, distance_now;
        nearest_band = 0;
        best = 1.0e9;
        for (int b = 0; b < 16; b++) begin
            distance_now = band_mhz(b) - 50.0 * real'(n);
            if (distance_now < 0.0)
                distance_now = -distance_now;
            if (distance_now < best) begin
                best = distance_now;
                nearest_band = b;
            end
        end
    endfunction

    // Distance of a band from N f_ref in counts of the 256-cycle window. Two
    // bands within a count of each other are a tie for the band search.
    function automatic real band_count_error(input int b, input int n);
        real error;
        error = 256.0 * band_mhz(b) / (50.0 * real'(n)) - 256.0;
        return error < 0.0 ? -error : error;
    endfunction

    // centering code that puts band b at target_mhz with the main ring offset
    function automatic real center_for(input int b, input real target_mhz, input real offset);
        real shift;
        shift = target_mhz / (band_mhz(b) * (1.0 + offset)) - 1.0;
`ifdef STANDIN
        return 1024.0 + shift / 0.16 * 1024.0;
`else
        if (shift >= 0.0)
            return 1024.0 + shift / (spanlock_params::center_span_high_pct * 1.0e-2) * 1023.0;
        return 1024.0 + shift / (spanlock_params::center_span_low_pct * 1.0e-2) * 1024.0;
`endif
    endfunction

    // centering codes in 0.5 % of frequency
    function automatic real center_tolerance();
`ifdef STANDIN
        return 0.005 / 0.16 * 1024.0;
`else
        return 0.005 / (spanlock_params::center_span_low_pct * 1.0e-2) * 1024.0;
`endif
    endfunction

    task automatic wait_restart(input int limit, output bit seen);
        real previous;
        previous = run_rise;
        seen = 1'b0;
        repeat (limit) begin
            cycles(1);
            if (run_rise != previous) begin
                seen = 1'b1;
                break;
            end
        end
        cycles(4);
    endtask

    initial begin
        logic [31:0] status, word, band_word, gain_word, center_word, ctrl_read;
        logic [31:0] before_itrim, before_center, running_word, target_word, after_word;
        logic        error;
        real         settled, mean, fast_offset, wanted_center, ns_per_drift;
        bit          got, seen;
        int          running, expected_center, present_center, waited;
        logic [3:0]  held_band;
        logic [2:0]  held_code;
        logic [2:0]  first_gain [7];

        $timeformat(-9, 1, " ns", 12);
        restart_all();
        // ring half a coarse step off, the worst that the coarse count leaves
        ring_base = 0.5 * coarse_step();
        set_ring_drift(0.0);

        // start-up and calibration of every ratio
        apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
        check("enable write accepted", !error);
        cycles(100);
        apb_read(STATUS, status);
        check("busy while calibrating", status[BUSY]);
        wait_idle(1000000, status);
        $display("calibration done at %t", $realtime);
        check("calibration finished", !status[BUSY]);
        check("no calibration failed", status[4:2] == 3'b000);
        check("gain target inside the code", !status[GAIN_END]);
        check("centering inside its range", !status[5]);
        apb_read(ITRIM, word);
        $display("integrator trim coarse %0d fine %0d (ideal coarse %.2f)", word[7:0], word[13:8],
                 ideal_coarse());
        check("coarse trim at 50 MHz", real'(word[7:0]) >= ideal_coarse() - 1.5
              && real'(word[7:0]) <= ideal_coarse() + 1.5);
        for (int n = 6; n <= 12; n++) begin
            apb_read(BAND0 + 6'(n - 6), band_word);
            apb_read(GAIN0 + 6'(n - 6), gain_word);
            $display("N = %0d: band %0d center %0d gain %0d", n, band_word[3:0],
                     band_word[14:4], gain_word[2:0]);
            check($sformatf("band nearest at N = %0d", n),
                  band_count_error(band_word[3:0], n) <= band_count_error(nearest_band(n), n) + 1.0);
            check($sformatf("gain code inside 1 to 6 at N = %0d", n),
                  gain_word[2:0] >= 3'd1 && gain_word[2:0] <= 3'd6);
            first_gain[n - 6] = gain_word[2:0];
        end
        wait_lock(1000, got);
        check("lock after calibration", got);
        check("running at the requested ratio", ratio == 4'd12);
        apb_read(BAND0 + 6'd6, band_word);
        apb_read(GAIN0 + 6'd6, gain_word);
        check("running with the stored codes", band == band_word[3:0] && code == gain_word[2:0]);

        // the trim leaves its fast gear 1024 cycles after the restart
        cycles(1100);
        mean_error(256, mean);
        $display("static error after calibration %.3f ns", mean);
        check("static error under 100 ps", mean < 0.1 && mean > -0.1);

        // Static error per unit of ring drift, T/(k_s r_I), measured on a
        // small drift, so that the drifts below give the same errors
        // whatever the core's loop gain split.
        set_ring_drift(1.0e-4);
        cycles(256);
        mean_error(512, mean);
        ns_per_drift = -mean / 1.0e-4;
        $display("static error per ring drift %.1f ns", ns_per_drift);
        check("static error per ring drift measured", ns_per_drift > 10.0 && ns_per_drift < 5000.0);
        set_ring_drift(0.0);
        cycles(256);

        // lock holds with a small static error of either sign
        lock_watch = 1'b1;
        for (int sign = 1; sign >= -1; sign -= 2) begin
            lost_lock_cycles = 0;
            set_ring_drift(0.15 / ns_per_drift * real'(sign));
            cycles(256);
            mean_error(512, mean);
            $display("ring drift for %0d x 0.15 ns: static error %.3f ns", sign, mean);
            check($sformatf("static error follows the ring, drift %0d", sign),
                  (sign > 0) ? (mean < -0.03 && mean > -0.5) : (mean > 0.03 && mean < 0.5));
            check($sformatf("lock kept with a small error, drift %0d", sign), lost_lock_cycles == 0);
        end
        lock_watch = 1'b0;

        // lock lost with a large static error of either sign, and found again
        for (int sign = 1; sign >= -1; sign -= 2) begin
            set_ring_drift(0.9 / ns_per_drift * real'(sign));
            cycles(512);
            $display("ring drift for %0d x 0.9 ns: error %.3f ns, locked %b", sign, error_ns, locked);
            check($sformatf("lock lost with a large error, drift %0d", sign), !locked);
            check($sformatf("large error has the ring's sign, drift %0d", sign),
                  (sign > 0) ? error_ns < -0.5 : error_ns > 0.5);
            set_ring_drift(0.0);
            wait_lock(1000, got);
            check($sformatf("lock found again, drift %0d", sign), got);
        end

        // refused ratios keep the old one
        for (int n = 0; n < 16; n += 5) begin
            int bad;
            bad = (n == 10) ? 13 : n;
            apb_write(CTRL, ctrl_word(1, 0, 0, bad), error);
            check($sformatf("ratio %0d write flagged on the bus", bad), error);
            apb_read(CTRL, ctrl_read);
            check($sformatf("ratio %0d refused, old ratio kept", bad), ctrl_read[7:4] == 4'd12);
        end
        apb_read(STATUS, status);
        check("refused write in status", status[REFUSED]);
        cycles(100);
        check("no hop after a refused ratio", ratio == 4'd12 && locked);
        apb_write(STATUS, 32'h40, error);
        apb_read(STATUS, status);
        check("refused flag cleared", !status[REFUSED]);

        // standby keeps every code
        held_band = band;
        held_code = code;
        apb_write(CTRL, ctrl_word(1, 1, 0, 12), error);
        cycles(4);
        apb_read(ITRIM, before_itrim);
        apb_read(CENTER, before_center);
        check("standby stops both rings", !en && !run);
        check("standby holds both PFDs and the divider", rst_main && rst_pfd2 && rst_div);
        check("bias runs through standby", bias_en);
        check("no lock in standby", !locked);
        cycles(500);
        apb_read(ITRIM, word);
        apb_read(CENTER, center_word);
        check("integrator trim kept", word == before_itrim);
        check("centering code kept", center_word == before_center);
        check("band and gain kept", band == held_band && code == held_code);

        // wake with kept codes
        apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
        wait_restart(100, seen);
        check("wake restarts the ring", seen);
        check("main ring enabled with the ring", en_rise == run_rise);
        check_restart("wake");
        settle_time(400, settled);
        $display("wake: within 100 ps after %.0f ns", settled);
        check("wake settles within 3 us", settled >= 0.0 && settled <= 3000.0);
        check("gear on for 1 us", gear_fall == run_rise + 1000.0);
        wait_lock(1000, got);
        check("lock after wake", got);

        // wake after the ring drifted in standby, both signs
        for (int step = 0; step < 2; step++) begin
            apb_write(CTRL, ctrl_word(1, 1, 0, 12), error);
            cycles(200);
            set_ring_drift((step == 0) ? 1.0e-3 : 0.0);
            apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
            wait_restart(100, seen);
            settle_time(1000, settled);
            $display("wake after a ring step of %s0.1 %%: within 100 ps after %.0f ns",
                     (step == 0) ? "+" : "-", settled);
            check($sformatf("wake after ring drift settles, step %0d", step), settled >= 0.0);
            wait_lock(1000, got);
            check($sformatf("lock after drift in standby, step %0d", step), got);
        end

        // Wake after the main ring drifted in standby, both signs. The
        // pull-in sets wide for many cycles with the ring's trim right, and
        // must not leave a static error behind. The second wake takes the
        // ring back to its own frequency, which is 2 % slow for the codes
        // kept from the first.
        for (int sign = 1; sign >= -1; sign -= 2) begin
            cycles(1100);
            apb_write(CTRL, ctrl_word(1, 1, 0, 12), error);
            cycles(200);
            set_main_offset(sign > 0 ? 0.02 : 0.0);
            apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
            hold_cycles = 0;
            wait_restart(100, seen);
            settle_time(400, settled);
            $display("wake after a main ring step of %0d x 2 %%: within 100 ps after %.0f ns",
                     sign, settled);
            check($sformatf("wake after a main ring step settles within 3 us, sign %0d", sign),
                  settled >= 0.0 && settled <= 3000.0);
`ifdef STANDIN
            // Beyond the fine span of 1.2 %, so the ring's steering is held
            // and the centering fast gear takes the rest (R4-6)
            $display("  hold for %0d cycles, fast gear for %0d, PFD2 peak %.2f ns", hold_cycles,
                     fast_wide_cycles, pfd2_peak);
            check($sformatf("hold rises in the 2 %% relock, sign %0d", sign), hold_cycles > 0);
            check($sformatf("centering fast gear acts in the 2 %% relock, sign %0d", sign),
                  fast_wide_cycles > 0);
            check($sformatf("PFD2 within 8 ns in the 2 %% relock, sign %0d", sign),
                  pfd2_peak > 0.0 && pfd2_peak <= 8.0);
`endif
            cycles(1100);
            mean_error(256, mean);
            $display("static error after the wake window %.3f ns", mean);
            check($sformatf("no static error after a main ring step, sign %0d", sign),
                  mean < 0.05 && mean > -0.05);
        end
        set_main_offset(0.0);
        wait_lock(2000, got);

        // Temperature drift moves the centering code before the hops. It
        // comes after the wake window, whose boost would take the step for
        // a trim error.
        cycles(1000);
        set_main_offset(0.01);
        cycles(8000);

        // hops to every ratio and back
        running = 12;
        for (int step = 0; step < 7; step++) begin
            int target;
            target = (step < 6) ? 6 + step : 12;
                apb_read(CENTER, center_word);
            apb_read(BAND0 + 6'(running - 6), running_word);
            apb_read(BAND0 + 6'(target - 6), target_word);
            present_center = int'(center_word[10:0]);
            expected_center = int'(target_word[14:4]) + present_center - int'(running_word[14:4]);
            apb_write(CTRL, ctrl_word(1, 0, 0, target), error);
            wait_restart(100, seen);
            check($sformatf("hop %0d to %0d restarts the ring", running, target), seen);
            check_restart($sformatf("hop %0d to %0d", running, target));
            check($sformatf("hop to %0d loads the codes", target),
                  ratio == 4'(target) && band == target_word[3:0]);
            apb_read(GAIN0 + 6'(target - 6), gain_word);
            check($sformatf("hop to %0d loads the gain", target), code == gain_word[2:0]);
            apb_read(BAND0 + 6'(running - 6), after_word);
            check($sformatf("hop from %0d writes its centering code back", running),
                  int'(after_word[14:4]) - present_center <= 1
                  && present_center - int'(after_word[14:4]) <= 1);
            apb_read(BAND0 + 6'(target - 6), after_word);
            check($sformatf("hop to %0d carries the drift", target),
                  int'(after_word[14:4]) - expected_center <= 1
                  && expected_center - int'(after_word[14:4]) <= 1);
            settle_time(500, settled);
            $display("hop %0d to %0d: within 100 ps after %.0f ns", running, target, settled);
            check($sformatf("hop to %0d settles within 5 us", target),
                  settled >= 0.0 && settled <= 5000.0);
            wait_lock(1000, got);
            check($sformatf("lock after the hop to %0d", target), got);
            running = target;
        end
        check("no lock while calibrating", wrong_lock_cycles == 0);
        check("ring counted only while free", ring_counted_steered == 0);
        $display("hold cycles in all, %0d", hold_cycles);
        check("centering fast gear never in lock or gain trim", fast_gear_wrong == 0);
        check("divider step only in the gain trim", step_wrong == 0);
        check("centering code held in the gain trim", center_moved_in_trim == 0);

        // Calibration again with the ring off the other way. The gain trim
        // waits for the tracker, so the static error at the loop's closing
        // must not move any gain code.
        set_main_offset(0.0);
        ring_base = -0.4 * coarse_step();
        set_ring_drift(0.0);
        second_calibration = 1'b1;
        apb_write(CTRL, ctrl_word(1, 0, 1, 12), error);
        cycles(100);
        wait_idle(1000000, status);
        check("second calibration finished", !status[BUSY] && status[4:2] == 3'b000);
        $display("second calibration: %0d gain counts compared, %0d off by over 5 %%",
                 count_pairs, count_mismatches);
        check("gain counts independent of the ring offset", count_pairs >= 7
              && count_mismatches == 0);
        for (int n = 6; n <= 12; n++) begin
            apb_read(GAIN0 + 6'(n - 6), gain_word);
            check($sformatf("gain code within one of the first at N = %0d", n),
                  int'(gain_word[2:0]) - int'(first_gain[n - 6]) <= 1
                  && int'(first_gain[n - 6]) - int'(gain_word[2:0]) <= 1);
        end
        wait_lock(1000, got);
        check("lock after the second calibration", got);
        check("no lock during the second calibration", wrong_lock_cycles == 0);

`ifdef STANDIN
        // Gain trim at K_t -20 % and +20 %: every ratio lands within one code
        // of the code whose crossover is nearest 1.4 MHz (R4-5)
        for (int sign = -1; sign <= 1; sign += 2) begin
            restart_all();
            core.kt_scale = 1.0 + 0.2 * real'(sign);
            apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
            cycles(100);
            wait_idle(1000000, status);
            check($sformatf("K_t %0d x 20 %%: calibration finished", sign),
                  !status[BUSY] && status[4:2] == 3'b000);
            for (int n = 6; n <= 12; n++) begin
                int best;
                apb_read(BAND0 + 6'(n - 6), band_word);
                apb_read(GAIN0 + 6'(n - 6), gain_word);
                best = nearest_gain_code(int'(band_word[3:0]));
                $display("K_t %0d x 20 %%, N = %0d: gain %0d (%.2f MHz), nearest 1.4 MHz %0d (%.2f MHz)",
                         sign, n, gain_word[2:0],
                         standin_crossover_mhz(int'(gain_word[2:0]), int'(band_word[3:0])), best,
                         standin_crossover_mhz(best, int'(band_word[3:0])));
                check($sformatf("K_t %0d x 20 %%: gain within one code of the best at N = %0d", sign, n),
                      int'(gain_word[2:0]) - best <= 1 && best - int'(gain_word[2:0]) <= 1);
            end
        end

        // Gain trim whose target lies beyond either end of the code: k_s
        // scaled so that code 7 is still too slow, then so that code 0 is
        // still too fast. The trim clamps, reports gain_end and the loop
        // locks at the end code.
        for (int high = 0; high <= 1; high++) begin
            logic [2:0] end_code;
            restart_all();
            core.ks_scale = high ? 1.8 : 0.45;
            end_code = high ? 3'd0 : 3'd7;
            apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
            cycles(100);
            wait_idle(1000000, status);
            check($sformatf("k_s x %.2f: calibration finished without a failure", core.ks_scale),
                  !status[BUSY] && status[4:2] == 3'b000);
            check($sformatf("k_s x %.2f: gain_end set", core.ks_scale), status[GAIN_END]);
            for (int n = 6; n <= 12; n++) begin
                apb_read(GAIN0 + 6'(n - 6), gain_word);
                check($sformatf("k_s x %.2f: end code %0d at N = %0d", core.ks_scale, end_code, n),
                      gain_word[2:0] == end_code);
            end
            wait_lock(1000, got);
            check($sformatf("k_s x %.2f: lock at the end code", core.ks_scale), got);
            core.ks_scale = 1.0;
        end
`endif

        // A ring that never reaches 50 MHz. Full trim gains up to 82 % at
        // the fast corner's parameters, so the ring runs 60 % slow.
        restart_all();
        wrong_lock_cycles = 0;
        no_lock_expected = 1'b1;
        ring_base = -0.6;
        set_ring_drift(0.0);
        apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
        wait_idle(1000000, status);
        cycles(2000);
        apb_read(STATUS, status);
        check("slow ring: integrator trim failed", status[ITRIM_FAILED] && !status[BUSY]);
        check("slow ring: loop stopped", !run && !en);
        check("slow ring: never locked", wrong_lock_cycles == 0 && !status[LOCKED]);

        // a main ring that never reaches 300 MHz
        restart_all();
        set_main_offset(-0.7);
        apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
        wait_idle(1000000, status);
        cycles(2000);
        apb_read(STATUS, status);
        check("slow main ring: band search failed", status[BAND_FAILED] && !status[BUSY]);
        check("slow main ring: never locked", wrong_lock_cycles == 0 && !status[LOCKED]);
        no_lock_expected = 1'b0;

        // A main ring so fast that even the slowest band misses N = 6 at mid
        // code. N = 6 is calibrated first, and its stored codes are all this
        // case needs, so the run stops there to save the other six ratios.
        restart_all();
        fast_offset = 351.0 / band_mhz(15) - 1.0;
        wanted_center = center_for(15, 300.0, fast_offset);
        set_main_offset(fast_offset);
        apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
        waited = 0;
        do begin
            cycles(100);
            waited += 100;
        end while (dut.seq.slot == 3'd0 && dut.seq.busy && waited < 1000000);
        apb_read(STATUS, status);
        check("fast main ring: N = 6 calibrated", dut.seq.slot == 3'd1 && status[4:2] == 3'b000);
        apb_read(BAND0, band_word);
        apb_read(GAIN0, gain_word);
        $display("fast main ring, N = 6: band %0d center %0d (expected %.1f) gain %0d", band_word[3:0],
                 band_word[14:4], wanted_center, gain_word[2:0]);
        check("fast main ring: slowest band at N = 6", band_word[3:0] == 4'd15);
        check("fast main ring: centering code found at N = 6",
              real'(band_word[14:4]) >= wanted_center - center_tolerance()
              && real'(band_word[14:4]) <= wanted_center + center_tolerance());
        check("fast main ring: gain code inside 1 to 6 at N = 6",
              gain_word[2:0] >= 3'd1 && gain_word[2:0] <= 3'd6);
        apb_write(CTRL, ctrl_word(0, 0, 0, 12), error);

`ifndef STANDIN
        check("model's own checks", core.failures == 0);
`endif

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (checks == 0 || failures > 0)
            $fatal(1, "controller bench");
        $finish(0);
    end

endmodule
