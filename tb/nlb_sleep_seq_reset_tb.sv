`timescale 1ns/1ps

// Reset test of the sleep sequencer with SLEEP at 0, 1 and X
module nlb_sleep_seq_reset_tb;

    localparam realtime PERIOD = 10.0;
    localparam int      CASES = 3;

    logic             CLK = 1'b1;
    logic             RST_N;
    logic [CASES-1:0] sleep;
    wire  [CASES-1:0] header_off;
    wire  [CASES-1:0] clamp;
    wire  [CASES-1:0] ready;

    int reset_unknowns = 0;

    // One sequencer for each SLEEP value
    for (genvar index = 0; index < CASES; index++) begin : sequencer
        nlb_sleep_seq dut (
            .CLK(CLK), .RST_N(RST_N), .SLEEP(sleep[index]),
            .HEADER_OFF(header_off[index]), .CLAMP(clamp[index]), .READY(ready[index])
        );
    end

    // CLK starts high, so the falling-edge registers see no edge before 5 ns
    always #(PERIOD / 2) CLK = ~CLK;

    task automatic count(input string what);
        reset_unknowns++;
        if (reset_unknowns <= 20)
            $display("FAIL %0.2f ns: %s", $realtime, what);
    endtask

    // Every output known once reset is applied
    // The check uses a reduction XOR, because Icarus reports $isunknown true for a
    // concatenation of known wire bits.
    initial begin
        #0.1;
        forever begin
            for (int index = 0; index < CASES; index++)
                if (^{header_off[index], clamp[index], ready[index]} === 1'bx)
                    count($sformatf("SLEEP case %0d: HEADER_OFF %b CLAMP %b READY %b", index,
                                    header_off[index], clamp[index], ready[index]));
            #0.5;
        end
    end

    // Levels held in reset and through the wake sequence
    // A wake sequence that does not complete counts as well, so the figure is zero
    // only for a clean reset.
    task automatic expect_outputs(input logic header_value, input logic clamp_value,
                                  input logic ready_value, input string where);
        for (int index = 0; index < CASES; index++)
            if (header_off[index] !== header_value || clamp[index] !== clamp_value
                || ready[index] !== ready_value)
                count($sformatf("SLEEP case %0d %s: HEADER_OFF %b CLAMP %b READY %b", index, where,
                                header_off[index], clamp[index], ready[index]));
    endtask

    // Reset released at a given time, then the wake sequence up to its falling edge
    task automatic reset_and_wake(input realtime release_time, input realtime first_fall,
                                  input string where);
        #(release_time - 0.2 - $realtime) expect_outputs(1'b0, 1'b1, 1'b0, {"in reset ", where});
        #0.2 RST_N = 1'b1;
        sleep[2] = 1'b0;
        #(first_fall - 0.1 - $realtime)
            expect_outputs(1'b0, 1'b1, 1'b0, {"before the wake falling edge ", where});
        #0.2 expect_outputs(1'b0, 1'b0, 1'b1, {"after the wake falling edge ", where});
    endtask

    // SLEEP low stays awake and SLEEP high goes to sleep
    task automatic expect_settled(input string where);
        for (int index = 0; index < CASES; index++)
            if ({header_off[index], clamp[index], ready[index]} !== (index == 1 ? 3'b110 : 3'b001))
                count($sformatf("SLEEP case %0d %s: HEADER_OFF %b CLAMP %b READY %b", index, where,
                                header_off[index], clamp[index], ready[index]));
    endtask

    initial begin
        RST_N = 1'b0;
        sleep = 3'bx10;

        // Power-on reset released in the high phase
        reset_and_wake(22.3, 25.0, "after power-on");
        #(PERIOD * 8);
        expect_settled("after power-on");

        // Second reset released in the low phase, so WAKE waits one more rising edge
        #(140.3 - $realtime) RST_N = 1'b0;
        sleep[2] = 1'bx;
        reset_and_wake(157.3, 165.0, "after a low-phase release");
        #(PERIOD * 8);
        expect_settled("after a low-phase release");

        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
