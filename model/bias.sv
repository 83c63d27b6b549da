`timescale 1ns / 1fs

// Bias sinks in uA. After en rises the ring and line sinks follow the start-up
// measured on the bias at the corner, a table of ns after en and fraction of
// the settled current (+bias_start=FILE, written by scripts/params.py). The
// other sinks are unfiltered and settle within the core's few microseconds,
// long before the sequencer uses them, so they step to their full current.
// +bias_settled steps every sink, for runs that start with the bias running.
module bias (
    input  logic en,
    output real  ib_iring,
    output real  ib_vcdl,
    output real  ib_v2i,
    output real  ib_pgen,
    output real  ib_buf
);
    import spanlock_params::*;

    localparam int ROWS = 8192;

    real  start_ns[ROWS], start_ring[ROWS], start_line[ROWS];
    int   rows;
    bit   settled;
    int   generation;

    task automatic set_sinks(real ring, real line, real others);
        ib_iring = ring;
        ib_vcdl = line;
        ib_v2i = others;
        ib_pgen = others;
        ib_buf = others;
    endtask

    initial begin
        string path, line;
        int fd, got;
        real t_ns, ring, bias_line;

        rows = 0;
        generation = 0;
        settled = $test$plusargs("bias_settled");
        if ($value$plusargs("bias_start=%s", path)) begin
            if (settled) begin
                $display("bias: +bias_start and +bias_settled both given");
                $fatal(1);
            end
            fd = $fopen(path, "r");
            if (fd == 0) begin
                $display("bias: cannot open %s", path);
                $fatal(1);
            end
            while (!$feof(fd)) begin
                line = "";
                if ($fgets(line, fd) == 0) break;
                if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
                got = $sscanf(line, "%f %f %f", t_ns, ring, bias_line);
                if (got != 3 || rows == ROWS || (rows > 0 && t_ns <= start_ns[rows - 1])
                    || (rows == 0 && t_ns != 0.0)) begin
                    $display("bias: bad row %0d in %s", rows + 1, path);
                    $fatal(1);
                end
                start_ns[rows] = t_ns;
                start_ring[rows] = ring;
                start_line[rows] = bias_line;
                rows++;
            end
            $fclose(fd);
            if (rows < 2) begin
                $display("bias: %s holds fewer than two rows", path);
                $fatal(1);
            end
        end else if (!settled) begin
            $display("bias: give +bias_start=FILE or +bias_settled");
            $fatal(1);
        end
        set_sinks(0.0, 0.0, 0.0);
    end

    // table playback, dropped when en falls
    always @(posedge en) begin
        int mine;
        real started;

        generation++;
        mine = generation;
        started = $realtime;
        if (settled)
            set_sinks(sink_ua, sink_ua, sink_ua);
        else begin
            set_sinks(0.0, 0.0, sink_ua);
            fork
                for (int row = 0; row < rows && mine == generation; row++) begin
                    #(started + start_ns[row] - $realtime);
                    if (mine == generation) begin
                        ib_iring = sink_ua * start_ring[row];
                        ib_vcdl = sink_ua * start_line[row];
                    end
                end
            join_none
        end
    end

    always @(negedge en) begin
        generation++;
        set_sinks(0.0, 0.0, 0.0);
    end

endmodule
