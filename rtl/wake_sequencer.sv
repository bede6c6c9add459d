// Power-down and wake-up sequencer of the slateladder filter core.

`timescale 1ns / 1ps

module wake_sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       EN,
    input  logic       RANGE,
    input  logic [3:0] CODE,
    output logic       PARK,
    output logic       BIAS_ON,
    output logic       READY,
    output logic       RANGE_Q,
    output logic [3:0] CODE_Q
);

    // SETTLE LENGTH PER RANGE AND CODE
    // Entry n is the number of SETTLE cycles for {RANGE_Q, CODE_Q} = n. The
    // 5 MHz range is set from the startup bench with margin. The low range is
    // that range scaled by 97.6, the ratio of the settling times after PARK
    // falls at code 15 on the wake bench at tt (44.76 us against 0.459 us),
    // rounded up to 10 cycles, so it keeps the same margin (2.6 at code 15).
    // Code 0 never reaches SETTLE. The counter is as wide as the longest
    // entry. The table is one flat vector because Icarus does not take packed
    // array parameters.
    localparam int COUNT_BITS = 14;
    localparam logic [32*COUNT_BITS-1:0] SETTLE_CYCLES = {
        // low range, codes 15 to 0
        14'd2350,  14'd2450,  14'd2540,  14'd2740,  14'd2930,  14'd3130,  14'd3520,  14'd3910,
        14'd4300,  14'd4690,  14'd5470,  14'd6250,  14'd7820,  14'd9770,  14'd13670, 14'd13670,
        // 5 MHz range, codes 15 to 0
        14'd24,    14'd25,    14'd26,    14'd28,    14'd30,    14'd32,    14'd36,    14'd40,
        14'd44,    14'd48,    14'd56,    14'd64,    14'd80,    14'd100,   14'd140,   14'd140
    };

    localparam logic [COUNT_BITS-1:0] BIAS_CYCLES = COUNT_BITS'(4);

    function automatic logic [COUNT_BITS-1:0] settle_start_count(input logic [4:0] select);
        return SETTLE_CYCLES[COUNT_BITS * select +: COUNT_BITS] - COUNT_BITS'(1);
    endfunction

    // STATE ENCODING
    // The bits are the outputs themselves {READY, ~PARK, BIAS_ON}, each gated
    // only by awake_n, so a cleared state register gives SLEEP.
    localparam logic [2:0] STATE_SLEEP  = 3'b000;
    localparam logic [2:0] STATE_BIAS   = 3'b001;
    localparam logic [2:0] STATE_SETTLE = 3'b011;
    localparam logic [2:0] STATE_READY  = 3'b111;

    logic       reset_n;                 // RST_N, the clear of the code pipeline
    logic       awake_n;                 // asynchronous clear of the EN synchroniser and the state
    logic       code_busy;               // the code pipeline has not settled
    logic       clock_enable, clock_open, gated_clock;
    logic       en_meta, en_sync;
    logic [4:0] select;                  // {RANGE, CODE}
    logic [4:0] code_meta, code_sync, code_last, code_q;
    logic       code_load, code_zero;
    logic [4:0] code_next;
    logic [2:0] state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;

    // ASYNCHRONOUS SLEEP
    // EN low or RST_N low clears the EN synchroniser and the state register at
    // once and gates every output, so the core parks even with the clock
    // stopped. Release goes through the synchroniser, and the state register's
    // D is SLEEP while awake_n is low, so the release needs no timing either.
    // Both clears are written as always_comb because that runs once at time 0,
    // after the registers' processes have started. A clear that is low from
    // power-up then still makes the edge that clears them in simulation, and
    // an RST_N pulse with EN already low finds them cleared.
    always_comb reset_n = RST_N;
    always_comb awake_n = RST_N & EN;

    // CLOCK GATE
    // The kit's dlclkp has no clear, so its latch holds X from power-up until
    // the first low phase of CLK, which a reset inside one high phase never
    // reaches. The gate is built instead from a latch that RST_N clears and an
    // AND. It is open while awake outside READY and while the code pipeline
    // has not settled, so RANGE_Q and CODE_Q follow their pins asleep and in
    // READY. Whenever it is closed, every register's D equals its Q.
    assign select = {RANGE, CODE};
    assign code_busy = (select != code_meta) || (code_meta != code_sync) ||
                       (code_sync != code_last) || (code_last != code_q);
    assign clock_enable = (awake_n & ~state[2]) | code_busy;

    sky130_fd_sc_hd__dlrtn_1 clock_latch (
        .D       (clock_enable),
        .GATE_N  (CLK),
        .RESET_B (RST_N),
        .Q       (clock_open)
    );

    sky130_fd_sc_hd__and2_1 clock_and (
        .A (CLK),
        .B (clock_open),
        .X (gated_clock)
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
    // RANGE and CODE pass as one 5-bit vector. A new value is taken only when
    // two successive synchronised samples agree, so a multi-bit change caught
    // between bits never reaches RANGE_Q and CODE_Q.
    always_ff @(posedge gated_clock or negedge reset_n) begin
        if (!reset_n) begin
            code_meta <= 5'd0;
            code_sync <= 5'd0;
            code_last <= 5'd0;
            code_q    <= 5'd0;
        end else begin
            code_meta <= select;
            code_sync <= code_meta;
            code_last <= code_sync;
            code_q    <= code_next;
        end
    end

    assign code_load = (code_sync == code_last) && (code_sync != code_q);
    assign code_next = code_load ? code_sync : code_q;
    assign code_zero = code_next[3:0] == 4'd0;
    assign {RANGE_Q, CODE_Q} = code_q;

    // NEXT STATE
    // A load of a new code or range in SETTLE or READY restarts the full count
    // for the new entry, and wins over the count expiring on the same edge.
    always_comb begin
        state_next = state;
        count_next = count;

        if (!en_sync || code_zero) begin
            state_next = STATE_SLEEP;
            count_next = '0;
        end else begin
            case (state)
                STATE_SLEEP: begin
                    state_next = STATE_BIAS;
                    count_next = BIAS_CYCLES - COUNT_BITS'(1);
                end

                STATE_BIAS: begin
                    if (count == '0) begin
                        state_next = STATE_SETTLE;
                        count_next = settle_start_count(code_next);
                    end else begin
                        count_next = count - COUNT_BITS'(1);
                    end
                end

                STATE_SETTLE: begin
                    if (code_load) begin
                        count_next = settle_start_count(code_next);
                    end else if (count == '0) begin
                        state_next = STATE_READY;
                    end else begin
                        count_next = count - COUNT_BITS'(1);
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
                    count_next = '0;
                end
            endcase
        end
    end

    // STATE REGISTER
    always_ff @(posedge gated_clock or negedge awake_n) begin
        if (!awake_n) begin
            state <= STATE_SLEEP;
            count <= '0;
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
