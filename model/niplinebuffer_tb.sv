`timescale 1ns/1ps

// Plays a cycle file through the model: one line a cycle, "rst_n sleep re ra we wa d
// expected", launched 50 ps after the edge before it, with expected -1 where the read is
// not checked. Edge k lies at (k+1) periods. Q is checked 0.1 ns before the next edge.
module niplinebuffer_tb;

    real period_ns;
    real launch_ns = 0.05;
    string cycle_path;
    integer wake_word;

    logic       clk = 1'b0;
    logic       re = 1'b0;
    logic [5:0] ra = 6'd0;
    logic       we = 1'b0;
    logic [5:0] wa = 6'd0;
    logic [3:0] d = 4'd0;
    logic       sleep = 1'b0;
    logic       rst_n = 1'b0;
    wire  [3:0] q;
    wire        ready;
    wire        vpwr = 1'b1;
    wire        vss = 1'b0;

    niplinebuffer dut (
        .CLK(clk), .RE(re), .RA(ra), .WE(we), .WA(wa), .D(d), .SLEEP(sleep), .RST_N(rst_n),
        .Q(q), .READY(ready), .VPWR(vpwr), .VSS(vss)
    );

    // Clock, stopped by the player
    bit running = 1'b1;

    initial begin
        if (!$value$plusargs("period_ns=%f", period_ns)) begin
            $display("niplinebuffer_tb: period_ns is not given");
            $fatal(1);
        end
        // Every edge is placed from time zero, so rounding to the time precision
        // cannot add up over a long trace.
        for (longint count = 1; running; count++) begin
            #(count * period_ns - $realtime);
            clk = 1'b1;
            #((count + 0.5) * period_ns - $realtime);
            clk = 1'b0;
        end
    end

    // Access of every read that changes Q, from its edge to the last bit change
    real edge_ns = 0.0;
    real last_change_ns = -1.0;
    real worst_access_ns = -1.0;

    always @(posedge clk) begin
        if (last_change_ns >= 0.0 && last_change_ns - edge_ns > worst_access_ns)
            worst_access_ns = last_change_ns - edge_ns;
        last_change_ns = -1.0;
        edge_ns = $realtime;
    end

    always @(q)
        if (!dut.clamp)
            last_change_ns = $realtime;

    // Wake time, from SLEEP falling to Q showing the wake word
    real release_ns = -1.0;
    real wake_ns = -1.0;

    always @(negedge sleep)
        if ($realtime > 0.0)
            release_ns = $realtime;

    always @(q)
        if (wake_word >= 0 && release_ns >= 0.0 && wake_ns < 0.0 && q === wake_word[3:0])
            wake_ns = $realtime - release_ns;

    // Player
    integer file;
    integer fields;
    integer index;
    integer values [0:7];
    integer errors = 0;
    integer checked = 0;
    integer memory_file;

    task automatic check_read(input integer expected);
        if (expected >= 0) begin
            checked = checked + 1;
            if (q !== expected[3:0])
                errors = errors + 1;
        end
    endtask

    initial begin : player
        integer expected;
        string preset_path;

        if (!$value$plusargs("cycles=%s", cycle_path)) begin
            $display("niplinebuffer_tb: no cycle file given");
            $fatal(1);
        end
        if (!$value$plusargs("wake_word=%d", wake_word))
            wake_word = -1;
        if ($value$plusargs("preset=%s", preset_path))
            $readmemh(preset_path, dut.memory);
        file = $fopen(cycle_path, "r");
        if (file == 0) begin
            $display("niplinebuffer_tb: cannot open %s", cycle_path);
            $fatal(1);
        end

        expected = -1;
        index = 0;
        while (!$feof(file)) begin
            fields = $fscanf(file, "%d %d %d %d %d %d %d %d\n", values[0], values[1], values[2],
                values[3], values[4], values[5], values[6], values[7]);
            if (fields != 8) begin
                $display("niplinebuffer_tb: line %0d of %s is not a cycle", index + 1, cycle_path);
                $fatal(1);
            end
            #(index * period_ns + launch_ns - $realtime);
            {rst_n, sleep, re, ra, we, wa, d} = {values[0][0], values[1][0], values[2][0],
                values[3][5:0], values[4][0], values[5][5:0], values[6][3:0]};
            #(period_ns - 0.1 - launch_ns);
            check_read(expected);
            expected = values[7];
            index = index + 1;
        end
        $fclose(file);
        #(launch_ns + 0.1);
        {re, we} = 2'b00;
        #(period_ns - launch_ns - 0.1);
        check_read(expected);
        #(period_ns);
        running = 1'b0;

        if (last_change_ns >= 0.0 && last_change_ns - edge_ns > worst_access_ns)
            worst_access_ns = last_change_ns - edge_ns;
        $display("cycles_played = %0d", index);
        $display("read_errors = %0d", errors);
        $display("reads_checked = %0d", checked);
        $display("access_ns = %.6f", worst_access_ns);
        $display("wake_ns = %.6f", wake_ns);
        $display("energy_pj = %.6f", dut.energy_pj);
        $display("cycles = %0d", dut.cycles);
        $display("sleep_cycles = %0d", dut.sleep_cycles);
        $display("reads = %0d", dut.reads);
        $display("writes = %0d", dut.writes);
        $display("late_reads = %0d", dut.late_reads);
        $finish;
    end

endmodule
