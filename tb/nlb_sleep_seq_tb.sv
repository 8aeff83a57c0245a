`timescale 1ns/1ps

// Self-checking testbench of the sleep sequencer, on the RTL or, with MODEL defined,
// at the pins of the macro model
`ifdef MODEL
`define SEQUENCER dut.sequencer
`else
`define SEQUENCER dut
`endif
`define GATED_CLOCK `SEQUENCER.gclk

module nlb_sleep_seq_tb;

    localparam realtime PERIOD = 10.0;
    localparam realtime LAUNCH = 0.5;

    logic CLK = 1'b0;
    logic RST_N;
    logic SLEEP = 1'b0;
    wire  HEADER_OFF;
    wire  CLAMP;
    wire  READY;

    int failures = 0;
    int served = 0;
    int gclk_falls = 0;

`ifdef MODEL
    logic       RE = 1'b0;
    logic [5:0] RA = 6'd0;
    logic       WE = 1'b0;
    logic [5:0] WA = 6'd0;
    logic [3:0] D = 4'd0;
    wire  [3:0] Q;
    wire        VPWR = 1'b1;
    wire        VSS = 1'b0;

    niplinebuffer dut (
        .CLK(CLK), .RE(RE), .RA(RA), .WE(WE), .WA(WA), .D(D), .SLEEP(SLEEP), .RST_N(RST_N),
        .Q(Q), .READY(READY), .VPWR(VPWR), .VSS(VSS)
    );

    assign HEADER_OFF = dut.header_off;
    assign CLAMP = dut.clamp;
`else
    nlb_sleep_seq dut (
        .CLK(CLK), .RST_N(RST_N), .SLEEP(SLEEP),
        .HEADER_OFF(HEADER_OFF), .CLAMP(CLAMP), .READY(READY)
    );
`endif

    // CLK rises at 5 ns and falls on every multiple of the period
    always #(PERIOD / 2) CLK = ~CLK;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("FAIL %0.2f ns: %s", $realtime, what);
    endtask

    // Reference model
    // It counts the rising edges that saw SLEEP high and leaves the wake step only
    // after a falling edge, written apart from the RTL's state encoding. A stray
    // step stands for an unused code, which keeps the clamps on and starts a wake.
    int   level = 0;
    bit   waking = 1'b1;
    bit   woken = 1'b0;
    bit   stray = 1'b0;
    logic ready_model = 1'b0;
    logic clamp_model = 1'b1;
    wire  header_model = (level == 3) && SLEEP && clamp_model;

    always @(negedge RST_N) begin
        level = 0;
        waking = 1'b1;
        woken = 1'b0;
        stray = 1'b0;
        ready_model = 1'b0;
        clamp_model = 1'b1;
    end

    always @(posedge CLK)
        if (RST_N === 1'b1) begin
            if (stray) begin
                stray = 1'b0;
                level = 0;
                waking = 1'b1;
                woken = 1'b0;
            end else if (waking) begin
                if (woken)
                    waking = 1'b0;
            end else if (SLEEP) begin
                if (level < 3)
                    level++;
            end else if (level != 0) begin
                level = 0;
                waking = 1'b1;
                woken = 1'b0;
            end
        end

    task automatic model_fall();
        ready_model = (level == 0);
        clamp_model = (level >= 2);
        if (waking)
            woken = 1'b1;
    endtask

    always @(negedge CLK)
        if (RST_N === 1'b1)
            model_fall();

    // Model step for a code written into the state register. A forced WAKE
    // leaves at the next rising edge if READY and CLAMP already show a wake.
    task automatic model_follow(input logic [2:0] code);
        stray = 1'b0;
        waking = 1'b0;
        woken = 1'b0;
        case (code)
            3'b000: level = 0;
            3'b001: level = 1;
            3'b011: level = 2;
            3'b111: level = 3;
            3'b010: begin
                level = 0;
                waking = 1'b1;
                woken = ready_model && !clamp_model;
            end
            default: begin
                level = 2;
                stray = 1'b1;
            end
        endcase
    endtask

    // Output comparison, ten samples a cycle, clear of every stimulus instant
    initial begin
        #0.25;
        forever begin
            if (HEADER_OFF !== header_model || CLAMP !== clamp_model || READY !== ready_model)
                fail($sformatf("outputs HEADER_OFF %b CLAMP %b READY %b, model %b %b %b",
                               HEADER_OFF, CLAMP, READY, header_model, clamp_model, ready_model));
            #1.0;
        end
    end

    // Served accesses
    // An access taken at a rising edge with READY high writes in the low phase and
    // its read is captured at the next rising edge, so CLAMP and HEADER_OFF must stay
    // low from the one edge to the other.
    realtime access_end = -1.0;
    bit      access_at_edge;

    always @(posedge CLK) begin
        if (RST_N === 1'b1 && $realtime == access_end && CLAMP !== 1'b0)
            fail("clamps on before a served read was captured");
        access_at_edge = (RST_N === 1'b1 && READY === 1'b1);
        if (access_at_edge) begin
            served++;
            if (CLAMP !== 1'b0 || HEADER_OFF !== 1'b0)
                fail("access served with the periphery clamped or off");
            access_end = $realtime + PERIOD;
        end
    end

    always @(CLAMP or HEADER_OFF)
        if (RST_N === 1'b1 && $realtime < access_end && (CLAMP !== 1'b0 || HEADER_OFF !== 1'b0))
            fail("clamps or header off during a served access");

    always @(negedge RST_N)
        access_end = -1.0;

    // The header may be off only with the clamps on
    always @(CLK)
        if (RST_N === 1'b1 && HEADER_OFF !== 1'b0 && CLAMP !== 1'b1)
            fail($sformatf("HEADER_OFF %b with CLAMP %b", HEADER_OFF, CLAMP));

    // Clock gate
    // A low phase of the gated clock shorter than CLK's is a runt, and a falling
    // edge away from CLK's falling edge shortens the high phase. Both are checked
    // outside reset and state upsets, which may drop the gate at any instant.
    realtime gclk_fall = -1.0;
    realtime upset_time = -1.0;
    bit      fall_excused;

    always @(negedge `GATED_CLOCK) begin
        gclk_falls++;
        gclk_fall = $realtime;
        fall_excused = (RST_N !== 1'b1) || $realtime == upset_time;
        if (!fall_excused && $realtime - PERIOD * $floor($realtime / PERIOD) > 0.001)
            fail("gated clock fell away from a CLK falling edge");
    end

    always @(posedge `GATED_CLOCK)
        if (RST_N === 1'b1 && !fall_excused && gclk_fall >= 0.0
            && $realtime - gclk_fall < PERIOD / 2 - 0.001)
            fail($sformatf("gated clock low for %0.3f ns only", $realtime - gclk_fall));

    // State upset
    // The code is written bit by bit, which the enum type of the register needs.
    // An upset may clamp an access in flight, as a reset may, and a gate that it
    // opens in the low phase gives a falling edge at once, which the model takes
    // as well.
    task automatic upset(input logic [2:0] code);
        upset_time = $realtime;
        access_end = -1.0;
        model_follow(code);
        for (int bit_index = 0; bit_index < 3; bit_index++)
            `SEQUENCER.state[bit_index] = code[bit_index];
        #0.01;
        if (gclk_fall == upset_time)
            model_fall();
    endtask

`ifdef MODEL
    // Data path of the model
    // The reference memory takes every served access at the rising edge, reads
    // before writes. Q must show a served read's word at the next edge, and must
    // read 0000 from a clamp until the next read. A write in a cycle that a reset
    // clamps may be cut short by the transistors, so its word becomes unknown and
    // is not checked until it is written again.
    logic [3:0] reference [0:63];
    logic [3:0] expected_q = 4'b0000;
    logic [3:0] read_word;
    bit         read_open = 1'b0;
    bit         write_open = 1'b0;
    logic [5:0] write_address;
    int         reads_checked = 0;
    int         traffic_seed = 20240917;

    function automatic int pick(input int limit);
        return $unsigned($random(traffic_seed)) % limit;
    endfunction

    initial
        for (int address = 0; address < 64; address++) begin
            reference[address] = pick(16);
            dut.memory[address] = reference[address];
        end

    // Random accesses, launched with SLEEP
    always @(posedge CLK) begin
        #(LAUNCH);
        RE = pick(4) != 0;
        RA = pick(64);
        WE = pick(4) != 0;
        WA = pick(4) == 0 ? RA : pick(64);
        D = pick(16);
    end

    always @(posedge CLK) begin
        if (read_open) begin
            expected_q = read_word;
            read_open = 1'b0;
            if (^read_word !== 1'bx)
                reads_checked++;
        end
        write_open = 1'b0;
        if (^expected_q !== 1'bx && Q !== expected_q)
            fail($sformatf("Q is %b, expected %b", Q, expected_q));

        if (RST_N === 1'b1 && READY === 1'b1) begin
            if (RE) begin
                read_word = reference[RA];
                read_open = 1'b1;
            end
            if (WE) begin
                reference[WA] = D;
                write_address = WA;
                write_open = 1'b1;
            end
        end
    end

    always @(posedge CLAMP) begin
        expected_q = 4'b0000;
        read_open = 1'b0;
        if (write_open)
            reference[write_address] = 4'bxxxx;
    end

    // Stored words, through every sleep and wake
    always @(negedge CLK)
        for (int address = 0; address < 64; address++)
            if (^reference[address] !== 1'bx && dut.memory[address] !== reference[address])
                fail($sformatf("word %0d holds %b, expected %b", address, dut.memory[address],
                               reference[address]));

    initial begin
        #0.35;
        forever begin
            if (CLAMP === 1'b1 && Q !== 4'b0000)
                fail($sformatf("Q is %b while clamped", Q));
            #1.0;
        end
    end
`endif

    // Stimulus helpers
    task automatic launch(input logic value);
        @(posedge CLK);
        #(LAUNCH) SLEEP = value;
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge CLK);
    endtask

    task automatic expect_idle(input int count, input string where);
        int falls;
        falls = gclk_falls;
        cycles(count);
        if (gclk_falls != falls)
            fail($sformatf("gated clock ran while %s", where));
    endtask

    task automatic expect_awake(input string where);
        if (READY !== 1'b1 || CLAMP !== 1'b0 || HEADER_OFF !== 1'b0)
            fail($sformatf("not awake %s", where));
    endtask

    task automatic check_level(input logic value, input logic expected, input string name);
        if (value !== expected)
            fail($sformatf("%s is %b, expected %b", name, value, expected));
    endtask

    // Scenarios
    realtime start;
    int      pattern [8] = '{1, 0, 1, 1, 1, 0, 1, 1};
    int      random_seed = 20240611;

    function automatic int draw(input int limit);
        return $unsigned($random(random_seed)) % limit;
    endfunction

    initial begin
        RST_N = 1'b0;

        // Power-on reset released in the high phase
        #17.0 RST_N = 1'b1;
        cycles(3);
        expect_awake("after reset");
        expect_idle(5, "awake with SLEEP low");

        // Entry and wake, with the timing of each step
        launch(1'b1);
        start = $realtime - LAUNCH;
        #(start + 1.5 * PERIOD - 0.2 - $realtime) check_level(READY, 1'b1, "READY before E1 fall");
        #0.4 check_level(READY, 1'b0, "READY after E1 fall");
        #(start + 2.5 * PERIOD - 0.2 - $realtime) check_level(CLAMP, 1'b0, "CLAMP before E2 fall");
        #0.4 check_level(CLAMP, 1'b1, "CLAMP after E2 fall");
        #(start + 3.0 * PERIOD - 0.2 - $realtime) check_level(HEADER_OFF, 1'b0, "HEADER_OFF before E3");
        #0.4 check_level(HEADER_OFF, 1'b1, "HEADER_OFF after E3");
        cycles(1);
        expect_idle(6, "asleep with SLEEP high");
        launch(1'b0);
        start = $realtime - LAUNCH;
        #0.1 check_level(HEADER_OFF, 1'b0, "HEADER_OFF just after SLEEP fell");
        #(start + 1.5 * PERIOD - 0.2 - $realtime) check_level(CLAMP, 1'b1, "CLAMP before wake E1 fall");
        check_level(READY, 1'b0, "READY before wake E1 fall");
        #0.4 check_level(CLAMP, 1'b0, "CLAMP after wake E1 fall");
        check_level(READY, 1'b1, "READY after wake E1 fall");
        cycles(2);
        expect_idle(4, "awake after wake");

        // Abort after one, two and three rising edges with SLEEP high
        for (int steps = 1; steps <= 3; steps++) begin
            repeat (steps) launch(1'b1);
            launch(1'b0);
            cycles(3);
            expect_awake($sformatf("after abort at E%0d", steps + 1));
            expect_idle(3, "awake after abort");
        end

        // SLEEP raised again during wake
        repeat (4) launch(1'b1);
        launch(1'b0);
        launch(1'b1);
        repeat (4) launch(1'b1);
        check_level(HEADER_OFF, 1'b1, "HEADER_OFF after re-entry");
        launch(1'b0);
        cycles(3);
        expect_awake("after re-entry and wake");

        // SLEEP toggling every cycle
        // The access at each rising edge is checked against the expected pattern.
        for (int index = 0; index <= 8; index++) begin
            launch(index < 8 ? index % 2 == 0 : 1'b0);
            if (index > 0 && access_at_edge != pattern[index - 1])
                fail($sformatf("toggling: access at E%0d served %b, expected %0d",
                               index, access_at_edge, pattern[index - 1]));
        end
        cycles(3);
        expect_awake("after toggling");

        // Reset at every quarter cycle of an entry, a sleep and a wake
        for (int offset = 0; offset < 36; offset++) begin
            cycles(1);
            start = $realtime;
            fork
                begin
                    launch(1'b1);
                    repeat (4) launch(1'b1);
                    launch(1'b0);
                end
                begin
                    #(0.3 + 2.5 * offset) RST_N = 1'b0;
                    #11.1 RST_N = 1'b1;
                end
            join
            cycles(4);
            expect_awake($sformatf("after reset at %0.1f ns into the sequence", 0.3 + 2.5 * offset));
        end

        // Every code written into the state register awake, in each entry step,
        // asleep and in the wake step, in the high and the low phase. With SLEEP
        // low the sequencer must serve again within three rising edges, hold its
        // clock, and then sleep and wake as usual.
        for (int context_index = 0; context_index < 5; context_index++)
            for (logic [3:0] code = 0; code < 8; code++)
                for (int phase = 0; phase < 2; phase++) begin
                    case (context_index)
                        1: launch(1'b1);
                        2: repeat (2) launch(1'b1);
                        3: begin
                            repeat (4) launch(1'b1);
                            cycles(2);
                        end
                        4: begin
                            repeat (4) launch(1'b1);
                            cycles(2);
                            launch(1'b0);
                        end
                        default: ;
                    endcase
                    cycles(1);
                    #(phase == 0 ? 1.3 : 6.3) upset(code[2:0]);
                    launch(1'b0);
                    cycles(3);
                    expect_awake($sformatf("3 cycles after an upset to %03b in context %0d, phase %0d",
                                           code[2:0], context_index, phase));
                    expect_idle(2, "awake after an upset");
                    repeat (4) launch(1'b1);
                    if (HEADER_OFF !== 1'b1 || CLAMP !== 1'b1 || READY !== 1'b0)
                        fail($sformatf("not asleep after an upset to %03b", code[2:0]));
                    launch(1'b0);
                    cycles(3);
                    expect_awake($sformatf("after the sleep that followed an upset to %03b", code[2:0]));
                end

        // Random SLEEP with occasional resets
        for (int cycle = 0; cycle < 400; cycle++) begin
            launch(draw(4) != 0 ? SLEEP : ~SLEEP);
            if (draw(50) == 0) begin
                #(1.3 + draw(7)) RST_N = 1'b0;
                #(2.1 + draw(13)) RST_N = 1'b1;
            end
        end
        launch(1'b0);
        cycles(4);
        expect_awake("after the random run");

        $display("served accesses = %0d", served);
`ifdef MODEL
        $display("reads_checked = %0d", reads_checked);
`endif
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
