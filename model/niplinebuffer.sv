`timescale 1ns/1ps

// Real-number model of the line buffer macro, with the pins of the transistor top.
// A read returns the word as it stood at the rising edge, after the sum of the clock,
// read-enable, sense and output delays, and each cycle costs the energy of an idle
// cycle plus that of its read and write. The sleep sequencer is the RTL itself, so
// entry and wake take its edges, and every parameter comes in as a plusarg.
module niplinebuffer (
    input  wire       CLK,
    input  wire       RE,
    input  wire [5:0] RA,
    input  wire       WE,
    input  wire [5:0] WA,
    input  wire [3:0] D,
    input  wire       SLEEP,
    input  wire       RST_N,
    output wire [3:0] Q,
    output wire       READY,
    inout  wire       VPWR,
    inout  wire       VSS
);

    // Fitted parameters
    real supply_v;
    real period_ns;
    real t_clock_ns;
    real t_enable_ns;
    real t_sense_ns;
    real t_wordline_ns;
    real t_bitline_ns;
    real t_output_rise_ns;
    real t_output_fall_ns;
    real t_vddp_ns;
    real e_idle_pj;
    real e_read_pj;
    real e_write_pj;
    real e_wake_pj;
    real i_awake_ua;
    real i_sleep_ua;

    task automatic take(input string name, output real value);
        string format;
        format = {name, "=%f"};
        if (!$value$plusargs(format, value)) begin
            $display("niplinebuffer model: parameter %s is not given", name);
            $fatal(1);
        end
    endtask

    initial begin
        take("supply_v", supply_v);
        take("period_ns", period_ns);
        take("t_clock_ns", t_clock_ns);
        take("t_enable_ns", t_enable_ns);
        take("t_sense_ns", t_sense_ns);
        take("t_wordline_ns", t_wordline_ns);
        take("t_bitline_ns", t_bitline_ns);
        take("t_output_rise_ns", t_output_rise_ns);
        take("t_output_fall_ns", t_output_fall_ns);
        take("t_vddp_ns", t_vddp_ns);
        take("e_idle_pj", e_idle_pj);
        take("e_read_pj", e_read_pj);
        take("e_write_pj", e_write_pj);
        take("e_wake_pj", e_wake_pj);
        take("i_awake_ua", i_awake_ua);
        take("i_sleep_ua", i_sleep_ua);
    end

    // Read path
    // The output register is clocked by the sense enable, so the bitline path only
    // sets the access when it is later, and then the register takes the old level.
    function automatic real sense_ns();
        return (t_sense_ns > t_wordline_ns + t_bitline_ns) ? t_sense_ns : t_wordline_ns + t_bitline_ns;
    endfunction

    function automatic real read_margin_ns();
        return t_sense_ns - (t_wordline_ns + t_bitline_ns);
    endfunction

    function automatic real access_ns(input bit rising);
        return t_clock_ns + t_enable_ns + sense_ns() + (rising ? t_output_rise_ns : t_output_fall_ns);
    endfunction

    // Sleep sequencer
    wire header_off;
    wire clamp;

    nlb_sleep_seq sequencer (
        .CLK(CLK),
        .RST_N(RST_N),
        .SLEEP(SLEEP),
        .HEADER_OFF(header_off),
        .CLAMP(clamp),
        .READY(READY)
    );

    // Accounting, from the first edge with READY high
    bit     counting = 1'b0;
    real    energy_pj = 0.0;
    real    last_edge_ns = 0.0;
    longint cycles = 0;
    longint sleep_cycles = 0;
    longint reads = 0;
    longint writes = 0;
    longint late_reads = 0;

    // VDDP charges from the header turning on
    real vddp_ready_ns = 0.0;

    always @(negedge header_off) begin
        vddp_ready_ns = $realtime + t_vddp_ns;
        if (counting)
            energy_pj = energy_pj + e_wake_pj;
    end

    // Array and output register
    logic [3:0] memory [0:63];
    logic [3:0] q_register = 4'b0000;

    assign Q = clamp ? 4'b0000 : q_register;

    // Output bits land with the number of their read
    // The clamps clear the output register and abort a read in flight, so a bit
    // of a read taken before the clamps last came on is dropped when it lands.
    logic [3:0][64:0] landing;
    longint           cleared_after = 0;

    always @(posedge clamp) begin
        cleared_after = reads;
        q_register <= 4'b0000;
    end

    for (genvar index = 0; index < 4; index++) begin : output_bit
        always @(landing[index])
            if (landing[index][64:1] > cleared_after)
                q_register[index] <= landing[index][0];
    end

    // Accesses
    // The enable registers load only while READY is high and are cleared while the
    // clamps are on, as in the periphery.
    always @(posedge CLK) begin : access
        bit         read;
        bit         write;
        logic [3:0] word;
        real        start;
        real        gap;

        read = RE && READY && !clamp;
        write = WE && READY && !clamp;
        gap = $realtime - last_edge_ns;
        last_edge_ns = $realtime;
        if (READY)
            counting = 1'b1;

        if (counting) begin
            cycles = cycles + 1;
            if (header_off) begin
                sleep_cycles = sleep_cycles + 1;
                energy_pj = energy_pj + 1e-3 * i_sleep_ua * supply_v * gap;
            end else begin
                energy_pj = energy_pj + e_idle_pj;
                if (gap > period_ns)
                    energy_pj = energy_pj + 1e-3 * i_awake_ua * supply_v * (gap - period_ns);
                if (read)
                    energy_pj = energy_pj + e_read_pj;
                if (write)
                    energy_pj = energy_pj + e_write_pj;
            end
        end

        if (read) begin
            reads = reads + 1;
            word = memory[RA];
            if (read_margin_ns() < 0.0) begin
                word = 4'bxxxx;
                late_reads = late_reads + 1;
            end
            start = (vddp_ready_ns > $realtime) ? vddp_ready_ns - $realtime : 0.0;
            for (int bit_index = 0; bit_index < 4; bit_index++)
                if (word[bit_index] !== q_register[bit_index])
                    landing[bit_index] <= #(start + access_ns(word[bit_index] === 1'b1)) {reads, word[bit_index]};
        end

        // read before write
        if (write) begin
            writes = writes + 1;
            memory[WA] = D;
        end
    end

endmodule
