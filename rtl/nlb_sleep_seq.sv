`timescale 1ns/1ps

// Sleep sequencer of the line buffer, on the always-on supply. Entry takes three
// rising edges (READY off, clamps on, header off) and wake takes two (header on,
// clamps off with READY on). CLAMP and READY change at the falling edge, half a cycle
// away from where the periphery samples them. The sequencer's clock is held high in
// the two stable states, so a running CLK costs no flop power while idle or asleep.
module nlb_sleep_seq (
    input  logic CLK,
    input  logic RST_N,
    input  logic SLEEP,
    output logic HEADER_OFF,
    output logic CLAMP,
    output logic READY
);

    // Bit 2 is set in ASLEEP alone, so HEADER_OFF is one gate and drops as soon as
    // SLEEP falls. Unused codes return through WAKE.
    typedef enum logic [2:0] {
        AWAKE  = 3'b000,
        ENTRY1 = 3'b001,
        ENTRY2 = 3'b011,
        ASLEEP = 3'b111,
        WAKE   = 3'b010
    } state_t;

    state_t state;
    state_t state_next;
    logic   hold;
    logic   gclk;
    logic   clamp_q;
    logic   ready_q;

    // Clock hold
    // hold comes from settled states and SLEEP alone, which change only while CLK is
    // high. The gate therefore opens and closes in the high phase, with no runt.
    assign hold = (state == AWAKE && !SLEEP) || (state == ASLEEP && SLEEP);

`ifdef SYNTHESIS
    (* keep *)
    sg13g2_or2_1 clock_gate (.X(gclk), .A(CLK), .B(hold));
`else
    assign gclk = CLK | hold;
`endif

    // Next state, WAKE unless stated
    // WAKE is left only once its falling edge has been taken. A reset released in
    // the low phase would otherwise reach AWAKE, hold the clock and leave CLAMP on.
    always_comb begin
        state_next = WAKE;
        case (state)
            AWAKE:   if (SLEEP) state_next = ENTRY1;
                     else       state_next = AWAKE;
            ENTRY1:  if (SLEEP) state_next = ENTRY2;
            ENTRY2:  if (SLEEP) state_next = ASLEEP;
            ASLEEP:  if (SLEEP) state_next = ASLEEP;
            WAKE:    if (ready_q && !clamp_q) state_next = AWAKE;
            default: ;
        endcase
    end

    // Reset enters WAKE, like an ordinary wake
    always_ff @(posedge gclk or negedge RST_N)
        if (!RST_N)
            state <= WAKE;
        else
            state <= state_next;

    // Falling-edge outputs
    always_ff @(negedge gclk or negedge RST_N)
        if (!RST_N) begin
            clamp_q <= 1'b1;
            ready_q <= 1'b0;
        end else begin
            clamp_q <= (state == ENTRY2) || (state == ASLEEP);
            ready_q <= (state == AWAKE) || (state == WAKE);
        end

    assign HEADER_OFF = state[2] & SLEEP;
    assign CLAMP      = clamp_q;
    assign READY      = ready_q;

endmodule
