`timescale 1ns / 1ps

// Testbench of edge_count: a free-running ring and a divider in lock
module edge_count_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        sig = 1'b0;
    logic [11:0] count;
    real         half_period = 9.31;
    bit          aligned = 1'b0;
    int          failed = 0;

    edge_count #(.WIDTH(12)) dut (.clk, .rst_n, .sig, .count);

    always #10 clk = ~clk;

    // free-running source, or one edge on every reference rising edge
    initial forever begin
        if (aligned) begin
            @(posedge clk);
            sig = 1'b1;
            #5 sig = 1'b0;
        end else
            #(half_period) sig = ~sig;
    end

    task automatic window(input int cycles, output int counted);
        logic [11:0] start;
        @(posedge clk);
        #1 start = count;
        repeat (cycles) @(posedge clk);
        #1 counted = int'(12'(count - start));
    endtask

    initial begin
        int counted, expected;

        #35 rst_n = 1'b1;
        repeat (4) @(posedge clk);

        // 53.7 MHz against 50 MHz, over 1000 and 3000 cycles (wraps once)
        for (int length = 1000; length <= 3000; length += 2000) begin
            window(length, counted);
            expected = $rtoi(real'(length) * 20.0 / (2.0 * half_period) + 0.5);
            $display("free-running: %0d edges in %0d cycles (expected %0d)", counted, length, expected);
            if (counted < expected - 1 || counted > expected + 1) begin
                failed++;
                $display("FAIL free-running count");
            end
        end

        // edges on the rising edge, as the divider in lock
        aligned = 1'b1;
        #(2.0 * half_period);
        repeat (4) @(posedge clk);
        for (int i = 0; i < 8; i++) begin
            window(64, counted);
            if (counted != 64) begin
                failed++;
                $display("FAIL aligned count %0d in 64 cycles", counted);
            end
        end

        $display("edge_count: %0d failed", failed);
        if (failed != 0)
            $fatal(1, "edge_count bench");
        $finish(0);
    end

endmodule
