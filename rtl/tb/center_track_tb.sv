`timescale 1ns / 1ps

// Testbench of center_track: direction, dither on the least bit, ends
module center_track_tb;

    localparam int FRAC_BITS = 12;

    logic                 clk = 1'b0;
    logic                 rst_n = 1'b0;
    logic                 lead2 = 1'b0, wide2 = 1'b0, track_en = 1'b0, pull = 1'b0;
    logic                 fast_gear = 1'b0, load = 1'b0;
    logic [10:0]          preset = '0;
    logic [10:0]          code, held;
    logic [FRAC_BITS-1:0] frac;
    logic                 at_end;
    int                   failed = 0;

    center_track #(.FRAC_BITS(FRAC_BITS)) dut (.*);

    always #10 clk = ~clk;

    task automatic check(input string name, input bit ok);
        if (!ok) begin
            failed++;
            $display("FAIL %s: code %0d held %0d frac %0d", name, code, held, frac);
        end
    endtask

    task automatic preset_to(input int value);
        @(negedge clk);
        {track_en, load} = 2'b01;
        preset = 11'(value);
        @(negedge clk);
        load = 1'b0;
    endtask

    task automatic track(input bit sign, input bit fast, input int cycles);
        @(negedge clk);
        {lead2, pull, track_en} = {sign, fast, 1'b1};
        repeat (cycles) @(negedge clk);
        {track_en, pull} = '0;
    endtask

    task automatic fast_track(input bit sign, input bit wide, input int cycles);
        @(negedge clk);
        {lead2, wide2, fast_gear, track_en} = {sign, wide, 1'b1, 1'b1};
        repeat (cycles) @(negedge clk);
        {track_en, fast_gear, wide2} = '0;
    endtask

    initial begin
        int ones, low;

        #35 rst_n = 1'b1;
        @(negedge clk);
        check("reset code mid-range", code == 11'd1024 && held == 11'd1024);

        // lead2 low raises the code, calibration pull 1/16 LSB a cycle
        preset_to(1000);
        track(1'b0, 1'b1, 64);
        check("lead2 low moves up 4 LSB", held == 11'd1004 && frac == '0);
        track(1'b1, 1'b1, 32);
        check("lead2 high moves down 2 LSB", held == 11'd1002 && frac == '0);

        // slow gear, 1/4096 LSB a cycle
        track(1'b0, 1'b0, 1024);
        check("slow gear a quarter LSB", held == 11'd1002 && frac == 12'd1024);

        // dither of a quarter: the least bit toggles, ones a quarter of the time
        ones = 0;
        low = 0;
        repeat (1024) begin
            @(posedge clk);
            #1;
            ones += (code == 11'd1003);
            low += (code == 11'd1002);
        end
        $display("dither at 0.25: %0d of 1024 cycles one LSB up", ones);
        check("dither a quarter", ones >= 255 && ones <= 257 && ones + low == 1024);

        // fast gear, 16 LSB a cycle while wide2 is set, slow gear without it
        preset_to(1000);
        fast_track(1'b0, 1'b1, 3);
        check("fast gear up 48 LSB", held == 11'd1048 && frac == '0);
        fast_track(1'b0, 1'b0, 4);
        check("fast gear without wide2 is slow", held == 11'd1048 && frac == 12'd4);
        preset_to(1000);
        fast_track(1'b1, 1'b1, 5);
        check("fast gear down 80 LSB", held == 11'd920 && frac == '0);

        // each reversal halves the fast step, and a new arming restores it
        @(negedge clk);
        {wide2, fast_gear, track_en} = 3'b111;
        lead2 = 1'b0;
        repeat (2) @(negedge clk);
        lead2 = 1'b1;
        repeat (2) @(negedge clk);
        lead2 = 1'b0;
        repeat (2) @(negedge clk);
        lead2 = 1'b1;
        repeat (2) @(negedge clk);
        {track_en, fast_gear, wide2} = '0;
        check("reversals from the second halve the fast step, to a quarter",
              held == 11'd920 + 32 - 32 + 16 - 8 && frac == '0);
        fast_track(1'b0, 1'b1, 1);
        check("new arming at full step", held == 11'd944 && frac == '0);

        // ends of the range
        preset_to(2046);
        track(1'b0, 1'b1, 64);
        check("top end held", held == 11'd2047 && at_end);
        preset_to(1);
        track(1'b1, 1'b1, 64);
        check("bottom end held", held == 11'd0 && code == 11'd0 && at_end);
        preset_to(512);
        check("inside the range", !at_end);

        $display("center_track: %0d failed", failed);
        if (failed != 0)
            $fatal(1, "center_track bench");
        $finish(0);
    end

endmodule
