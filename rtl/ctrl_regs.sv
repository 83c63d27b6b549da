`timescale 1ns / 1ps

// Register block on an APB-style port with the per-ratio code store
module ctrl_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    // control fields
    output logic        enable,
    output logic        standby,
    output logic        calibrate,
    output logic [3:0]  ratio,
    output logic [3:0]  lock_windows,
    output logic [3:0]  lose_windows,
    output logic        itrim_load,
    output logic [7:0]  itrim_coarse,
    output logic [5:0]  itrim_fine,
    output logic [17:0] itrim_frac,

    // status and present state
    input  logic        locked,
    input  logic        busy,
    input  logic        band_failed,
    input  logic        gain_failed,
    input  logic        gain_end,
    input  logic        itrim_failed,
    input  logic        center_end,
    input  logic [7:0]  trim_coarse,
    input  logic [5:0]  trim_fine,
    input  logic [17:0] trim_frac,
    input  logic [10:0] center_code,
    input  logic [11:0] center_frac,

    // code store, one slot per ratio (slot 0 is N = 6)
    input  logic        store_band_we,
    input  logic [2:0]  store_band_slot,
    input  logic [3:0]  store_band,
    input  logic [10:0] store_center,
    input  logic        store_gain_we,
    input  logic [2:0]  store_gain_slot,
    input  logic [2:0]  store_gain,
    output logic [3:0]  band_of [7],
    output logic [10:0] center_of [7],
    output logic [2:0]  gain_of [7]
);

    localparam logic [5:0] ADDR_CTRL = 6'h00;
    localparam logic [5:0] ADDR_STATUS = 6'h01;
    localparam logic [5:0] ADDR_LOCKCFG = 6'h02;
    localparam logic [5:0] ADDR_ITRIM = 6'h03;
    localparam logic [5:0] ADDR_CENTER = 6'h04;
    localparam logic [5:0] ADDR_BAND0 = 6'h08;
    localparam logic [5:0] ADDR_GAIN0 = 6'h10;

    logic       access, write, refused;
    logic       is_band, is_gain, mapped, read_only, ratio_ok;
    logic [2:0] slot;

    assign access = psel && penable;
    assign write = access && pwrite;
    assign pready = 1'b1;

    // decode
    assign is_band = paddr >= ADDR_BAND0 && paddr < ADDR_BAND0 + 6'd7;
    assign is_gain = paddr >= ADDR_GAIN0 && paddr < ADDR_GAIN0 + 6'd7;
    assign slot = is_band ? 3'(paddr - ADDR_BAND0) : 3'(paddr - ADDR_GAIN0);
    assign mapped = paddr <= ADDR_CENTER || is_band || is_gain;
    assign read_only = paddr == ADDR_CENTER;
    assign ratio_ok = pwdata[7:4] >= 4'd6 && pwdata[7:4] <= 4'd12;
    assign pslverr = access && (!mapped || (pwrite && read_only)
                                || (pwrite && paddr == ADDR_CTRL && !ratio_ok));

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b0;
            standby <= 1'b0;
            calibrate <= 1'b0;
            ratio <= 4'd12;
            refused <= 1'b0;
            lock_windows <= 4'd4;
            lose_windows <= 4'd2;
            itrim_load <= 1'b0;
            itrim_coarse <= 8'd128;
            itrim_fine <= 6'd32;
            itrim_frac <= '0;
            for (int i = 0; i < 7; i++) begin
                band_of[i] <= 4'd8;
                center_of[i] <= 11'd1024;
                gain_of[i] <= 3'd4;
            end
        end else begin
            calibrate <= 1'b0;
            itrim_load <= 1'b0;

            if (write) begin
                case (paddr)
                    ADDR_CTRL: begin
                        enable <= pwdata[0];
                        standby <= pwdata[1];
                        calibrate <= pwdata[2];
                        if (ratio_ok)
                            ratio <= pwdata[7:4];
                        else
                            refused <= 1'b1;
                    end
                    ADDR_STATUS:
                        if (pwdata[6])
                            refused <= 1'b0;
                    ADDR_LOCKCFG: begin
                        lock_windows <= pwdata[3:0];
                        lose_windows <= pwdata[7:4];
                    end
                    ADDR_ITRIM: begin
                        itrim_load <= 1'b1;
                        itrim_coarse <= pwdata[7:0];
                        itrim_fine <= pwdata[13:8];
                        itrim_frac <= pwdata[31:14];
                    end
                    default: ;
                endcase
                if (is_band) begin
                    band_of[slot] <= pwdata[3:0];
                    center_of[slot] <= pwdata[14:4];
                end
                if (is_gain)
                    gain_of[slot] <= pwdata[2:0];
            end

            // the calibration and hops write after the bus, so they win
            if (store_band_we && store_band_slot < 3'd7) begin
                band_of[store_band_slot] <= store_band;
                center_of[store_band_slot] <= store_center;
            end
            if (store_gain_we && store_gain_slot < 3'd7)
                gain_of[store_gain_slot] <= store_gain;
        end
    end

    // reads
    always_comb begin
        prdata = '0;
        case (paddr)
            ADDR_CTRL: prdata = {24'd0, ratio, 1'b0, 1'b0, standby, enable};
            ADDR_STATUS: prdata = {24'd0, gain_end, refused, center_end, itrim_failed, gain_failed,
                                   band_failed, busy, locked};
            ADDR_LOCKCFG: prdata = {24'd0, lose_windows, lock_windows};
            ADDR_ITRIM: prdata = {trim_frac, trim_fine, trim_coarse};
            ADDR_CENTER: prdata = {8'd0, center_frac, 1'b0, center_code};
            default: ;
        endcase
        if (is_band)
            prdata = {17'd0, center_of[slot], band_of[slot]};
        if (is_gain)
            prdata = {29'd0, gain_of[slot]};
    end

endmodule
