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

    // Unused codes and every code with bit 2 set keep the clamps on, and only
    // ASLEEP turns the header off, so a state upset or a SLEEP change racing bits 2
    // and 0 at an edge can cost a wake but never leaves the header off unclamped.
    typedef enum logic [2:0] {
        AWAKE  = 3'b000,
        ENTRY1 = 3'b001,
        ENTRY2 = 3'b011,
        ASLEEP = 3'b111,
        WAKE   = 3'b010
    } state_t;

    state_t state;
    state_t state_next;
    logic   awake_settled;
    logic   asleep_settled;
    logic   hold;
    logic   gclk;
    logic   clamp_q;
    logic   ready_q;
    logic   asleep_clamped;

    // Clock hold
    // hold comes from rising-edge registers and SLEEP alone, which change only while
    // CLK is high, so the gate opens and closes in the high phase with no runt. The
    // settled flags hold the clock only once the falling-edge outputs match the
    // stable state, which an upset into AWAKE or ASLEEP would otherwise freeze.
    assign hold = (state == AWAKE && !SLEEP && awake_settled)
               || (state == ASLEEP && SLEEP && asleep_settled);

`ifdef SYNTHESIS
    (* keep *)
    sg13g2_or2_1 clock_gate (.X(gclk), .A(CLK), .B(hold));
`else
    assign gclk = CLK | hold;
`endif

    // Next state, WAKE unless stated
    // WAKE is left only once its falling edge has been taken. A reset released in
    // the low phase would otherwise reach AWAKE with CLAMP still on.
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
        if (!RST_N) begin
            state <= WAKE;
            awake_settled <= 1'b0;
            asleep_settled <= 1'b0;
        end else begin
            state <= state_next;
            awake_settled <= state_next == AWAKE && ready_q && !clamp_q;
            asleep_settled <= state_next == ASLEEP && clamp_q && !ready_q;
        end

    // Falling-edge outputs
    always_ff @(negedge gclk or negedge RST_N)
        if (!RST_N) begin
            clamp_q <= 1'b1;
            ready_q <= 1'b0;
        end else begin
            clamp_q <= state[2] || state == ENTRY2;
            ready_q <= state == AWAKE || state == WAKE;
        end

    // Header gate
    // The clamp register gates the header too, so no forced code turns it off
    // before the clamps are on. CLAMP falls only outside ASLEEP, where HEADER_OFF
    // is already low. The last gate is a kit cell taking SLEEP, so the header
    // turns on one gate after SLEEP falls whatever abc makes of the decode.
    assign asleep_clamped = state == ASLEEP && clamp_q;

`ifdef SYNTHESIS
    (* keep *)
    sg13g2_and2_1 header_gate (.X(HEADER_OFF), .A(SLEEP), .B(asleep_clamped));
`else
    assign HEADER_OFF = SLEEP && asleep_clamped;
`endif

    assign CLAMP      = clamp_q;
    assign READY      = ready_q;

endmodule
