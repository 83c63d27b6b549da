`timescale 1ns / 1ps

// Lock is declared after a number of good 64-cycle windows in a row, where a
// good window has exactly 64 divider edges and never a wide main PFD pulse.
// It is dropped after a number of failing windows in a row. The length of a
// lead run plays no part, because the trim tracker's limit cycle makes runs
// of 50 to 100 cycles in a quiet loop.
module lock_detect #(
    parameter int COUNT_BITS = 12
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  enable,
    input  logic [COUNT_BITS-1:0] div_count,
    input  logic                  wide_seen,
    input  logic [3:0]            lock_windows,
    input  logic [3:0]            lose_windows,
    output logic                  locked
);

    localparam logic [COUNT_BITS-1:0] WINDOW = COUNT_BITS'(64);

    logic [5:0]            cycle;
    logic [COUNT_BITS-1:0] start_count;
    logic                  wide_in_window, primed;
    logic [3:0]            good_run, bad_run;
    logic                  window_end, window_good;

    assign window_end = enable && primed && cycle == 6'd63;
    assign window_good = !wide_in_window && !wide_seen && (div_count - start_count == WINDOW);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= '0;
            start_count <= '0;
            wide_in_window <= 1'b0;
            primed <= 1'b0;
            good_run <= '0;
            bad_run <= '0;
            locked <= 1'b0;
        end else if (!enable) begin
            cycle <= '0;
            primed <= 1'b0;
            good_run <= '0;
            bad_run <= '0;
            locked <= 1'b0;
        end else begin
            cycle <= cycle + 1'b1;
            wide_in_window <= (wide_in_window || wide_seen) && !(cycle == 6'd63);

            // first window opens one cycle after enable
            if (!primed || cycle == 6'd63) begin
                start_count <= div_count;
                wide_in_window <= 1'b0;
                primed <= 1'b1;
                if (!primed)
                    cycle <= '0;
            end

            if (window_end) begin
                if (window_good) begin
                    bad_run <= '0;
                    if (good_run != 4'hf)
                        good_run <= good_run + 1'b1;
                    if ({1'b0, good_run} + 5'd1 >= {1'b0, lock_windows})
                        locked <= 1'b1;
                end else begin
                    good_run <= '0;
                    if (bad_run != 4'hf)
                        bad_run <= bad_run + 1'b1;
                    if ({1'b0, bad_run} + 5'd1 >= {1'b0, lose_windows})
                        locked <= 1'b0;
                end
            end
        end
    end

endmodule
