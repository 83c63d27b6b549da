`timescale 1ns / 1fs

// Delay line that keeps every edge in transit. progress is the integral of
// the line's speed in units of its whole delay, so an edge leaves when
// progress has grown by 1 since it entered. su and sd change the speed of
// whatever is held at that moment and of nothing else. Each acts only while
// the other is low, as in the circuit.
module vcdl (
    input  real        ib,
    input  logic [7:0] trim,
    input  logic [5:0] fine,
    input  logic       su,
    input  logic       sd,
    input  logic       in,
    output logic       out
);
    import spanlock_params::*;

    localparam int SLOTS = 8;

    real  entered[SLOTS];
    logic level[SLOTS];
    int   head, tail, held, rising_inside, most_rising;
    real  progress, banked_at, speed, next_exit;
    logic armed;
    int   exits;

    initial begin
        out = 1'b0;
        head = 0;
        tail = 0;
        held = 0;
        rising_inside = 0;
        most_rising = 0;
        progress = 0.0;
        banked_at = 0.0;
        speed = 0.0;
        next_exit = -1.0;
        armed = 1'b0;
        exits = 0;
    end

    function automatic real present_speed();
        real delay_ns, share;
        if (ib <= 0.0) return 0.0;
        delay_ns = d_over_t * line_scale * 1e3 / ring_mhz_biased(trim, fine, ib);
        // overlapping su and sd cancel in the line's steering gates
        share = (su && !sd) ? r_d_up : (sd && !su) ? -r_d_dn : 0.0;
        return (1.0 + share) / delay_ns;
    endfunction

    task bank();
        progress = progress + ($realtime - banked_at) * speed;
        banked_at = $realtime;
    endtask

    task schedule();
        armed = 1'b0;
        if (held == 0 || speed <= 0.0) return;
        next_exit = $realtime + (entered[head] + 1.0 - progress) / speed;
        armed = 1'b1;
        fork begin
            #(next_exit - $realtime);
            if (armed && $realtime > next_exit - 1e-6 && $realtime < next_exit + 1e-6) begin
                armed = 1'b0;
                exits = exits + 1;
            end
        end join_none
    endtask

    always @(in) begin
        bank();
        if (held == SLOTS) begin
            $display("ERROR: " , "vcdl: more than %0d edges in transit", SLOTS);
        end else begin
            entered[tail] = progress;
            level[tail] = in;
            tail = (tail + 1) % SLOTS;
            held = held + 1;
            if (in) rising_inside = rising_inside + 1;
            if (rising_inside > most_rising) most_rising = rising_inside;
        end
        speed = present_speed();
        schedule();
    end

    always @(su or sd or trim or fine or ib) begin
        bank();
        speed = present_speed();
        schedule();
    end

    always @(exits) if (exits != 0) begin
        bank();
        out = level[head];
        if (level[head]) rising_inside = rising_inside - 1;
        head = (head + 1) % SLOTS;
        held = held - 1;
        schedule();
    end

endmodule
