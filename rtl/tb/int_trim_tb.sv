`timescale 1ns / 1ps

// Self-checking testbench for int_trim
module int_trim_tb;

    localparam int FRAC_BITS = 18;
    localparam int FRAC_ONE = 1 << FRAC_BITS;

    logic                 clk = 1'b0;
    logic                 rst_n;
    logic                 lead, track_en, fast_gear, load;
    logic [7:0]           preset_coarse;
    logic [5:0]           preset_fine;
    logic [FRAC_BITS-1:0] preset_frac;
    logic [7:0]           coarse;
    logic [5:0]           fine;
    logic                 lead2, wide2, hold_en, hold;

    int passed = 0;
    int failed = 0;

    int_trim #(.FRAC_BITS(FRAC_BITS)) dut (.*);

    always #10 clk = ~clk;

    task automatic check(input string name, input bit ok);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL %s: coarse %0d fine %0d at %0t", name, coarse, fine, $time);
        end
    endtask

    // Icarus gives a wrong $isunknown on a concatenation, so each output is
    // tested on its own.
    wire known = !$isunknown(coarse) && !$isunknown(fine) && !$isunknown(hold);

    // Inputs change on the falling edge, so every count below is in rising edges.
    task automatic run(input int count);
        repeat (count) @(posedge clk);
        @(negedge clk);
    endtask

    task automatic preset(input int coarse_code, input int fine_code, input int frac);
        track_en = 1'b0;
        load = 1'b1;
        preset_coarse = coarse_code;
        preset_fine = fine_code;
        preset_frac = frac;
        run(1);
        load = 1'b0;
    endtask

    // Run with the tracker on and check that the combined code coarse x 32 +
    // fine never moves by more than two fine steps (one from the level, one
    // from the dither), which catches a carry that updates coarse and fine on
    // different edges.
    task automatic track(input int count, input bit sign, input bit fast, output bit smooth);
        int code, last;
        lead = sign;
        fast_gear = fast;
        track_en = 1'b1;
        smooth = 1'b1;
        last = 32 * int'(coarse) + int'(fine);
        repeat (count) begin
            @(posedge clk);
            #1;
            code = 32 * int'(coarse) + int'(fine);
            if (code - last > 2 || last - code > 2)
                smooth = 1'b0;
            last = code;
        end
        @(negedge clk);
        track_en = 1'b0;
    endtask

    // ones on fine[0] from an even fine preset
    task automatic dither_count(input int frac, input int cycles, output int ones, output bit in_range);
        preset(8'd100, 6'd20, frac);
        ones = 0;
        in_range = 1'b1;
        repeat (cycles) begin
            @(posedge clk);
            #1;
            ones += fine[0];
            if (fine[5:1] != 5'd10 || coarse != 8'd100)
                in_range = 1'b0;
        end
        @(negedge clk);
    endtask

    initial begin
        int ones, expected;
        bit in_range, smooth, steady;
        real fractions[4];

        fractions = '{0.25, 0.002, 0.998, 0.5};

        // reset with unknown inputs
        rst_n = 1'b0;
        {lead, track_en, fast_gear, load} = 'x;
        {preset_coarse, preset_fine, preset_frac} = 'x;
        {lead2, wide2, hold_en} = 'x;
        #1;
        check("reset outputs known", known);
        run(4);
        check("reset outputs held", known && coarse == 8'd128 && fine == 6'd32 && !hold);
        {lead, track_en, fast_gear, load} = '0;
        {lead2, wide2, hold_en} = '0;
        {preset_coarse, preset_fine, preset_frac} = '0;
        run(2);
        rst_n = 1'b1;
        run(4);
        check("outputs after reset", known && coarse == 8'd128 && fine == 6'd32);

        // preset load and hold
        preset(8'd77, 6'd41, 0);
        steady = 1'b1;
        lead = 1'b1;
        repeat (64) begin
            @(posedge clk);
            #1;
            lead = ~lead;
            if (coarse != 8'd77 || fine != 6'd41)
                steady = 1'b0;
        end
        @(negedge clk);
        check("preset held with tracker off", steady);

        // dither average
        foreach (fractions[i]) begin
            expected = $rtoi(1024.0 * fractions[i] + 0.5);
            dither_count($rtoi(fractions[i] * FRAC_ONE), 1024, ones, in_range);
            $display("dither frac %.3f: %0d ones in 1024 (expected %0d)", fractions[i], ones, expected);
            check("dither count", ones >= expected - 1 && ones <= expected + 1);
            check("dither on finest bit only", in_range);
        end

        // tracking direction, fast gear (2^-10 fine step a cycle)
        preset(8'd100, 6'd32, 0);
        track(2048, 1'b1, 1'b1, smooth);
        check("lead high moves fine down", coarse == 8'd100 && fine == 6'd30);
        run(16);
        check("tracker off holds", coarse == 8'd100 && fine == 6'd30);
        preset(8'd100, 6'd32, 0);
        track(2048, 1'b0, 1'b1, smooth);
        check("lead low moves fine up", coarse == 8'd100 && fine == 6'd34);

        // slow gear, 2^-18 fine step a cycle
        preset(8'd100, 6'd32, 0);
        track(FRAC_ONE, 1'b0, 1'b0, smooth);
        check("slow gear one step up", coarse == 8'd100 && fine == 6'd33);
        preset(8'd100, 6'd32, 0);
        track(FRAC_ONE, 1'b1, 1'b0, smooth);
        check("slow gear one step down", coarse == 8'd100 && fine == 6'd31);

        // carry up at 56, lands at 24
        preset(8'd100, 6'd54, 0);
        track(2047, 1'b0, 1'b1, smooth);
        check("no carry below 56", coarse == 8'd100 && (fine == 6'd55 || fine == 6'd56));
        track(1, 1'b0, 1'b1, smooth);
        check("carry up", coarse == 8'd101 && fine == 6'd24);
        track(1024, 1'b0, 1'b1, smooth);
        check("carry up continues", coarse == 8'd101 && fine == 6'd25 && smooth);

        // carry down below 8, lands at 39
        preset(8'd100, 6'd9, 0);
        track(2048, 1'b1, 1'b1, smooth);
        check("carry down", coarse == 8'd99 && fine == 6'd39 && smooth);

        // saturation at the top
        preset(8'd254, 6'd50, 0);
        track(64 * 1024, 1'b0, 1'b1, smooth);
        check("saturates high", coarse == 8'hff && fine == 6'd63 && smooth);
        track(2048, 1'b1, 1'b1, smooth);
        check("leaves high end", coarse == 8'hff && (fine == 6'd61 || fine == 6'd62));

        // saturation at the bottom
        preset(8'd1, 6'd12, 0);
        track(64 * 1024, 1'b1, 1'b1, smooth);
        check("saturates low", coarse == 8'h00 && fine == 6'd0 && smooth);
        track(1024, 1'b0, 1'b1, smooth);
        check("leaves low end", coarse == 8'h00 && fine == 6'd1);

        // Anti-windup: hold only with wide2 set and both signs pushing the
        // same way, one edge after the flags, and never while disabled
        for (int flags = 0; flags < 16; flags++) begin
            bit wanted;
            {hold_en, wide2, lead, lead2} = 4'(flags);
            wanted = hold_en && wide2 && (lead == lead2);
            @(posedge clk);
            #1;
            check($sformatf("hold for en %b wide2 %b lead %b lead2 %b", hold_en, wide2, lead, lead2),
                  hold == wanted);
            // a fresh wide2 for each case, so that PFD2's side is not frozen
            @(negedge clk);
            wide2 = 1'b0;
            @(posedge clk);
            @(negedge clk);
        end

        // PFD2's side freezes while wide2 stays set, so a lead2 that flips
        // past half a period neither releases nor flips the hold
        {hold_en, wide2, lead, lead2} = 4'b1100;
        @(posedge clk);
        @(posedge clk);
        #1;
        check("hold with the side taken at wide2", hold);
        lead2 = 1'b1;
        @(posedge clk);
        @(posedge clk);
        #1;
        check("side frozen while wide2 stays set", hold);
        lead = 1'b1;
        @(posedge clk);
        #1;
        check("lead against the frozen side releases", !hold);
        wide2 = 1'b0;
        @(posedge clk);
        wide2 = 1'b1;
        @(posedge clk);
        #1;
        check("side follows lead2 again after wide2 clears", hold);
        {hold_en, wide2, lead, lead2} = '0;
        @(posedge clk);
        @(negedge clk);
        {hold_en, wide2, lead, lead2} = 4'b1110;
        @(posedge clk);
        #1;
        {hold_en, wide2, lead, lead2} = 4'b1100;
        check("hold not before the edge", !hold);
        @(posedge clk);
        #1;
        check("hold after the edge", hold);
        {hold_en, wide2, lead, lead2} = '0;
        run(1);
        check("hold released", !hold);

        // load wins over tracking
        lead = 1'b0;
        fast_gear = 1'b1;
        track_en = 1'b1;
        load = 1'b1;
        preset_coarse = 8'd90;
        preset_fine = 6'd17;
        preset_frac = 0;
        run(3);
        check("load over tracking", coarse == 8'd90 && fine == 6'd17);
        {track_en, load} = '0;

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "int_trim bench");
        $finish(0);
    end

endmodule
