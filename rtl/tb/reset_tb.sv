`timescale 1ns / 1ps

// Reset test: every controller output must be known after reset
module reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        psel, penable, pwrite;
    logic [5:0]  paddr;
    logic [31:0] pwdata;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        lead, wide, lead2, wide2, div, iring;
    logic        bias_en, en, run, gear, hold, step, rst_main, rst_pfd2, rst_div;
    logic [3:0]  ratio, band;
    logic [2:0]  code;
    logic [7:0]  trim;
    logic [5:0]  fine;
    logic [10:0] center;
    logic        locked;

    int unknown = 0;
    int checks = 0;

    spanlock_ctrl dut (.*);

    // Icarus gives a wrong $isunknown on a concatenation, so each output is
    // tested on its own.
    task automatic probe(input string name, input bit is_unknown);
        checks++;
        if (is_unknown) begin
            unknown++;
            $display("unknown output %s at %0t", name, $time);
        end
    endtask

    task automatic check_outputs();
        probe("prdata", $isunknown(prdata));
        probe("pready", $isunknown(pready));
        probe("pslverr", $isunknown(pslverr));
        probe("bias_en", $isunknown(bias_en));
        probe("en", $isunknown(en));
        probe("run", $isunknown(run));
        probe("gear", $isunknown(gear));
        probe("hold", $isunknown(hold));
        probe("step", $isunknown(step));
        probe("rst_main", $isunknown(rst_main));
        probe("rst_pfd2", $isunknown(rst_pfd2));
        probe("rst_div", $isunknown(rst_div));
        probe("ratio", $isunknown(ratio));
        probe("band", $isunknown(band));
        probe("code", $isunknown(code));
        probe("trim", $isunknown(trim));
        probe("fine", $isunknown(fine));
        probe("center", $isunknown(center));
        probe("locked", $isunknown(locked));
    endtask

    initial begin
        // reset alone, no clock edge yet
        rst_n = 1'b0;
        {psel, penable, pwrite, paddr, pwdata} = '0;
        {lead, wide, lead2, wide2, div, iring} = '0;
        #5;
        check_outputs();

        // clocks and counted signals running in reset
        repeat (8) begin
            #10 clk = ~clk;
            div = ~div;
            iring = ~iring;
        end
        check_outputs();

        // released, idle bus, every register read back
        rst_n = 1'b1;
        repeat (8) #10 clk = ~clk;
        check_outputs();
        for (int address = 0; address < 64; address++) begin
            paddr = 6'(address);
            psel = 1'b1;
            #10 clk = ~clk;
            penable = 1'b1;
            #1;
            check_outputs();
            #9 clk = ~clk;
            {psel, penable} = '0;
        end

        $display("reset_unknown_outputs = %0d", unknown);
        if (checks == 0 || unknown > 0)
            $fatal(1, "reset test");
        $finish(0);
    end

endmodule
