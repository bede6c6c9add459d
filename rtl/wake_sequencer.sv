// Power-down and wake-up sequencer of the slateladder filter core.

`timescale 1ns / 1ps

module wake_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic [3:0] CODE,
    output logic       PARK,
    output logic       BIAS_ON,
    output logic       READY,
    output logic [3:0] CODE_Q
);

    // SETTLE LENGTH PER CODE
    // Byte n is the number of SETTLE cycles at code n, taken from the startup
    // bench with margin. Code 0 never reaches SETTLE. The table is one flat
    // vector because Icarus does not take packed array parameters.
    localparam logic [127:0] SETTLE_CYCLES = {
        8'd24, 8'd25, 8'd26, 8'd28, 8'd30, 8'd32,  8'd36,  8'd40,   // codes 15 to 8
        8'd44, 8'd48, 8'd56, 8'd64, 8'd80, 8'd100, 8'd140, 8'd140   // codes 7 to 0
    };

    localparam logic [7:0] BIAS_CYCLES = 8'd4;

    function automatic logic [7:0] settle_start_count(input logic [3:0] code);
        return SETTLE_CYCLES[8 * code +: 8] - 8'd1;
    endfunction

    // STATE ENCODING
    // The bits are the outputs themselves {READY, ~PARK, BIAS_ON}, each gated
    // only by awake_n, so a cleared state register gives SLEEP.
    localparam logic [2:0] STATE_SLEEP  = 3'b000;
    localparam logic [2:0] STATE_BIAS   = 3'b001;
    localparam logic [2:0] STATE_SETTLE = 3'b011;
    localparam logic [2:0] STATE_READY  = 3'b111;

    logic       awake_n;                 // asynchronous clear of the EN synchroniser and the state
    logic       code_busy;               // the code pipeline has not settled
    logic       clock_enable, gated_clock;
    logic       en_meta, en_sync;
    logic [3:0] code_meta, code_sync, code_last;
    logic       code_load;
    logic [3:0] code_next;
    logic [2:0] state, state_next;
    logic [7:0] count, count_next;

    // ASYNCHRONOUS SLEEP
    // EN low or RST_N low clears the EN synchroniser and the state register at
    // once and gates every output, so the core parks even with the clock
    // stopped. Release goes through the synchroniser. While awake_n is low the
    // state register's D is SLEEP, so its release needs no timing either.
    assign awake_n = RST_N & EN;

    // CLOCK GATE
    // The kit's latch-based gate stops every flip-flop and the clock tree
    // while asleep. Besides EN, it stays open until the code pipeline has
    // settled, so CODE_Q follows CODE asleep and every register's D equals
    // its Q whenever the gate can close or open without a clock edge. A
    // shortened pulse at an EN or CODE edge then reaches no register that
    // would change, except the synchronisers' first stages.
    assign code_busy = (CODE != code_meta) || (code_meta != code_sync) ||
                       (code_sync != code_last) || (code_last != CODE_Q);
    assign clock_enable = awake_n | code_busy;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (CLK),
        .GATE (clock_enable),
        .GCLK (gated_clock)
    );

    // EN SYNCHRONISER
    always_ff @(posedge gated_clock or negedge awake_n) begin
        if (!awake_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
        end else begin
            en_meta <= 1'b1;
            en_sync <= en_meta;
        end
    end

    // CODE SYNCHRONISER AND ACCEPTANCE
    // A new code is taken only when two successive synchronised samples agree,
    // so a multi-bit change caught between bits never reaches CODE_Q.
    always_ff @(posedge gated_clock or negedge RST_N) begin
        if (!RST_N) begin
            code_meta <= 4'd0;
            code_sync <= 4'd0;
            code_last <= 4'd0;
            CODE_Q    <= 4'd0;
        end else begin
            code_meta <= CODE;
            code_sync <= code_meta;
            code_last <= code_sync;
            CODE_Q    <= code_next;
        end
    end

    assign code_load = (code_sync == code_last) && (code_sync != CODE_Q);
    assign code_next = code_load ? code_sync : CODE_Q;

    // NEXT STATE
    // A code load in SETTLE or READY restarts the full count for the new code,
    // and wins over the count expiring on the same edge.
    always_comb begin
        state_next = state;
        count_next = count;

        if (!en_sync || code_next == 4'd0) begin
            state_next = STATE_SLEEP;
            count_next = 8'd0;
        end else begin
            case (state)
                STATE_SLEEP: begin
                    state_next = STATE_BIAS;
                    count_next = BIAS_CYCLES - 8'd1;
                end

                STATE_BIAS: begin
                    if (count == 8'd0) begin
                        state_next = STATE_SETTLE;
                        count_next = settle_start_count(code_next);
                    end else begin
                        count_next = count - 8'd1;
                    end
                end

                STATE_SETTLE: begin
                    if (code_load) begin
                        count_next = settle_start_count(code_next);
                    end else if (count == 8'd0) begin
                        state_next = STATE_READY;
                    end else begin
                        count_next = count - 8'd1;
                    end
                end

                STATE_READY: begin
                    if (code_load) begin
                        state_next = STATE_SETTLE;
                        count_next = settle_start_count(code_next);
                    end
                end

                default: begin
                    state_next = STATE_SLEEP;
                    count_next = 8'd0;
                end
            endcase
        end
    end

    // STATE REGISTER
    always_ff @(posedge gated_clock or negedge awake_n) begin
        if (!awake_n) begin
            state <= STATE_SLEEP;
            count <= 8'd0;
        end else begin
            state <= state_next;
            count <= count_next;
        end
    end

    // OUTPUTS
    // awake_n reaches the outputs through one gate, ahead of the clear of the
    // state register. It also gives known outputs in simulation when EN is low
    // from power-up, where awake_n makes no edge to clear the state.
    assign READY   = state[2] & awake_n;
    assign PARK    = ~(state[1] & awake_n);
    assign BIAS_ON = state[0] & awake_n;

endmodule
