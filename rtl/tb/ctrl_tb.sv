`timescale 1ns / 1ps

`ifndef CORE
`define CORE core_standin
`define STANDIN
`endif

// Self-checking testbench of the controller around the core
module ctrl_tb;

    localparam real PERIOD = 20.0;
    localparam int GAIN_TARGET = 18;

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

    logic        clk = 1'b0;
    logic        rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        lead, wide, lead2, wide2, div, iring, clk_out;
    logic        bias_en, en, run, gear, rst_main, rst_pfd2, rst_div;
    logic [3:0]  ratio, band;
    logic [2:0]  code;
    logic [7:0]  trim;
    logic [5:0]  fine;
    logic [10:0] center;
    logic        locked;

    int failures = 0;
    int checks = 0;

    spanlock_ctrl #(
        .BIAS_CYCLES(500),
        .GAIN_TARGET(GAIN_TARGET),
        // faster than in silicon, so that a drift reaches the centering
        // code within the run
        .CENTER_SLOW_STEP(64)
    ) dut (.*);

    `CORE core (
        .\ref (clk), .bias_en, .en, .run, .gear, .rst_main, .rst_pfd2, .rst_div,
        .ratio, .band, .code, .trim, .fine, .center,
        .clk_out, .div, .lead, .wide, .lead2, .wide2, .iring
    );

    always #(PERIOD / 2.0) clk = ~clk;

    task automatic check(input string name, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0t ns", name, $time);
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

    // phase error at every divider edge, from the pins
    real last_rise = 0.0, error_ns = 0.0, restart_at = 0.0, first_error_ns = 0.0;
    real last_outside = 0.0;
    bit  first_taken = 1'b1;

    always @(posedge clk) last_rise = $realtime;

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

    always @(posedge run) begin
        run_rise = $realtime;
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
        check({name, ": ring and divider start together"}, div_release == run_rise);
        check({name, ": start on a rising edge"}, clk === 1'b1 && last_rise == run_rise);
        check({name, ": main PFD half a period later"}, main_release == run_rise + PERIOD / 2.0);
        check({name, ": PFD2 one period later"}, pfd2_release == run_rise + PERIOD);
        check({name, ": first main pulse under 3 ns"}, first_taken
              && first_error_ns < 3.0 && first_error_ns > -3.0);
`ifdef STANDIN
        check({name, ": first PFD2 pulse under 1 ns"},
              core.first_pfd2_ns < 1.0 && core.first_pfd2_ns > -1.0);
`endif
    endtask

    // settling to 100 ps after the latest restart, in ns, or -1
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

    task automatic restart_all();
        rst_n = 1'b0;
`ifdef STANDIN
        core.ring_scale = 1.0;
        core.ring_drift = 0.0;
        core.vco_scale = 1.0;
        core.vco_drift = 0.0;
        core.kt_scale = 1.0;
`endif
        cycles(4);
        rst_n = 1'b1;
        cycles(4);
    endtask

    initial begin
        logic [31:0] status, word;
        logic        error;
        real         settled;

        restart_all();

        // start-up and calibration at every ratio
        apb_write(CTRL, ctrl_word(1, 0, 0, 12), error);
        check("enable write accepted", !error);
        wait_idle(600000, status);
        $display("calibration done at %0t ns, status %h", $time, status);
        for (int n = 6; n <= 12; n++) begin
            logic [31:0] band_word, gain_word;
            apb_read(BAND0 + 6'(n - 6), band_word);
            apb_read(GAIN0 + 6'(n - 6), gain_word);
            $display("N = %0d: band %0d center %0d gain %0d", n, band_word[3:0],
                     band_word[14:4], gain_word[2:0]);
        end
        apb_read(ITRIM, word);
        $display("itrim coarse %0d fine %0d", word[7:0], word[13:8]);
        cycles(2000);
        $display("locked %b error %.3f ns", locked, error_ns);

        $display("failures = %0d", failures);
        if (checks == 0 || failures > 0)
            $fatal(1, "controller bench");
        $finish(0);
    end

endmodule
