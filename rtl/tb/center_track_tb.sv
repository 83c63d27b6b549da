`timescale 1ns / 1ps

// Testbench of center_track: direction, dither on the least bit, fast gear
// arming and end, ends of the range
module center_track_tb;

    localparam int FRAC_BITS = 12;

    logic                 clk = 1'b0;
    logic                 rst_n = 1'b0;
    logic                 lead2 = 1'b0, wide2 = 1'b0, track_en = 1'b0, pull = 1'b0;
    logic                 arm = 1'b0, disarm = 1'b0, fast_allow = 1'b0, load = 1'b0;
    logic [10:0]          preset = '0;
    logic [10:0]          code, held;
    logic [FRAC_BITS-1:0] frac;
    logic                 at_end, fast_armed;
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

    task automatic arm_gear();
        @(negedge clk);
        arm = 1'b1;
        @(negedge clk);
        arm = 1'b0;
    endtask

    task automatic fast_track(input bit sign, input bit wide, input int cycles);
        @(negedge clk);
        {lead2, wide2, fast_allow, track_en} = {sign, wide, 1'b1, 1'b1};
        repeat (cycles) @(negedge clk);
        {track_en, fast_allow, wide2} = '0;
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

        // fast gear, 4 LSB a cycle while armed and wide2 is set
        check("not armed after reset", !fast_armed);
        preset_to(1000);
        fast_track(1'b0, 1'b1, 3);
        check("unarmed gear is slow", held == 11'd1000 && frac == 12'd3);
        preset_to(1000);
        arm_gear();
        check("armed", fast_armed);
        fast_track(1'b0, 1'b1, 3);
        check("fast gear up 12 LSB", held == 11'd1012 && frac == '0);
        fast_track(1'b1, 1'b1, 4);
        check("fast gear halves on the first reversal, down 8 LSB", held == 11'd1004 && frac == '0);
        check("armed after 7 steps", fast_armed);
        fast_track(1'b0, 1'b1, 1);
        check("and again on the second, up 1 LSB", held == 11'd1005 && frac == '0);
        check("gear ends after 8 steps", !fast_armed);
        fast_track(1'b0, 1'b1, 2);
        check("spent gear is slow", held == 11'd1005 && frac == 12'd2);

        // a new arming after 8 steps takes half the last step
        arm_gear();
        fast_track(1'b0, 1'b1, 2);
        check("half step after the gear is spent, up 1 LSB", held == 11'd1006 && frac == 12'd2);
        fast_track(1'b1, 1'b1, 1);
        fast_track(1'b0, 1'b1, 2);
        check("no finer than half an LSB", held == 11'd1006 && frac == 12'd2050);
        fast_track(1'b0, 1'b0, 4);
        check("fast gear without wide2 is slow", held == 11'd1006 && frac == 12'd2054);

        // the halving outlives a new arming and ends with a disarm
        fast_track(1'b0, 1'b1, 3);
        check("spent again after 8 steps", !fast_armed);
        arm_gear();
        fast_track(1'b0, 1'b1, 1);
        check("halving kept through a new arming", held == 11'd1008 && frac == 12'd2054);
        @(negedge clk);
        disarm = 1'b1;
        @(negedge clk);
        disarm = 1'b0;
        arm_gear();
        fast_track(1'b0, 1'b1, 1);
        check("full step after a disarm", held == 11'd1012 && frac == 12'd2054);

        // the gear ends after 16 cycles with wide2 clear, and wide2 restarts that count
        preset_to(1000);
        arm_gear();
        @(negedge clk);
        wide2 = 1'b0;
        repeat (10) @(negedge clk);
        wide2 = 1'b1;
        @(negedge clk);
        wide2 = 1'b0;
        repeat (15) @(negedge clk);
        check("armed through 15 clear cycles", fast_armed);
        @(negedge clk);
        check("gear ends after 16 clear cycles", !fast_armed);
        fast_track(1'b0, 1'b1, 2);
        check("ended gear is slow", held == 11'd1000 && frac == 12'd2);

        // a disarm wins over the arming
        arm_gear();
        @(negedge clk);
        {arm, disarm} = 2'b11;
        @(negedge clk);
        {arm, disarm} = 2'b00;
        check("disarm wins", !fast_armed);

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
