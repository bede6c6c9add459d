// Self-checking testbench of wake_sequencer.

`timescale 1ns / 1ps

module wake_sequencer_tb;

    localparam int CODE_LATENCY = 4;    // edges from a CODE pin change to the CODE_Q load
    localparam int EN_LATENCY   = 3;    // edges from an EN rise to BIAS
    localparam int BIAS_CYCLES  = 4;
    localparam int RUN_LIMIT    = 14000; // edges allowed for any wait, above the longest count
    localparam logic [4:0] LOW  = 5'b10000;  // RANGE high in a {RANGE, CODE} value

    // Outputs are judged this long after an input event or a clock edge. The
    // RTL takes one small step; the routed netlist with unit delays needs a
    // few ns. It must stay under the 5 ns at which tests move inputs.
    parameter real OUTPUT_LATENCY = 0.01;

    // SETTLE LENGTH BY RANGE AND CODE
    // Index {RANGE_Q, CODE_Q}: the 5 MHz range's codes 0 to 15, then the low range's.
    int settle_cycles [32] = '{
        140, 140, 100, 80, 64, 56, 48, 44, 40, 36, 32, 30, 28, 26, 25, 24,
        13670, 13670, 9770, 7820, 6250, 5470, 4690, 4300, 3910, 3520, 3130, 2930, 2740, 2540, 2450, 2350};

    // DUT
    logic       CLK   = 1'b0;
    // EN starts low and RST_N high with no event at time 0, as at power-up
    // with the enable held off.
    logic       RST_N = 1'b1;
    logic       EN    = 1'b0;
    logic [4:0] SELECT = 5'bxxxxx;      // {RANGE, CODE}
    logic       PARK, BIAS_ON, READY, RANGE_Q;
    logic [3:0] CODE_Q;
    logic [4:0] SELECT_Q;

    assign SELECT_Q = {RANGE_Q, CODE_Q};

    wake_sequencer dut (
        .CLK     (CLK),
        .RST_N   (RST_N),
        .EN      (EN),
        .RANGE   (SELECT[4]),
        .CODE    (SELECT[3:0]),
        .PARK    (PARK),
        .BIAS_ON (BIAS_ON),
        .READY   (READY),
        .RANGE_Q (RANGE_Q),
        .CODE_Q  (CODE_Q)
    );

    // CLOCK
    // 20 MHz. Clearing clock_running holds CLK at its present level.
    logic clock_running = 1'b0;

    always #25 if (clock_running) CLK = ~CLK;

    // FAILURE COUNT
    // Every check counts and reports its failure and the run goes on, so one
    // planted fault shows in the final count with all the checks it broke.
    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    task automatic check(input logic condition, input string what);
        if (condition !== 1'b1)
            fail(what);
    endtask

    // Icarus 13 returns 1 from $isunknown on any concatenation, so the reduction
    // XOR is used, which is X when any bit is X or Z.
    function automatic logic outputs_unknown;
        return (^{PARK, BIAS_ON, READY, RANGE_Q, CODE_Q}) === 1'bx;
    endfunction

    task automatic expect_outputs(input logic park, input logic bias_on, input logic ready, input string what);
        if (PARK !== park || BIAS_ON !== bias_on || READY !== ready)
            fail($sformatf("%s: PARK BIAS_ON READY are %b %b %b, expected %b %b %b",
                           what, PARK, BIAS_ON, READY, park, bias_on, ready));
    endtask

    task automatic expect_sleep(input string what);
        expect_outputs(1'b1, 1'b0, 1'b0, what);
    endtask

    task automatic expect_known_sleep(input string what);
        if (outputs_unknown())
            fail($sformatf("%s: X or Z on an output: PARK %b BIAS_ON %b READY %b RANGE_Q %b CODE_Q %b",
                           what, PARK, BIAS_ON, READY, RANGE_Q, CODE_Q));
        expect_sleep(what);
    endtask

    task automatic expect_settle(input string what);
        expect_outputs(1'b0, 1'b1, 1'b0, what);
    endtask

    task automatic expect_ready(input string what);
        expect_outputs(1'b0, 1'b1, 1'b1, what);
    endtask

    // Waits for an asynchronous check that allows `allowance` ns on the RTL.
    task automatic wait_outputs(input real allowance);
        #(allowance > OUTPUT_LATENCY ? allowance : OUTPUT_LATENCY);
    endtask

    task automatic expect_edge(input int found, input int expected, input string what);
        if (found != expected)
            fail($sformatf("%s on edge %0d, expected edge %0d", what, found, expected));
    endtask

    // EDGE HISTORY
    // Inputs are logged as each edge samples them, eight edges deep.
    int   edge_index = 0;
    logic en_at_edge [8];
    logic [4:0] code_at_edge [8];       // {RANGE, CODE}

    always @(posedge CLK) begin
        edge_index = edge_index + 1;
        en_at_edge[edge_index % 8] = EN;
        code_at_edge[edge_index % 8] = SELECT;
    end

    // CONTINUOUS RULES
    // Checked OUTPUT_LATENCY after every edge once the reset test has passed.
    // Each rule is written from the specification, not from the RTL.
    logic       checking = 1'b0;
    logic       reset_since_sample = 1'b0;
    logic       late_reported = 1'b0;
    logic       prev_park = 1'b1, prev_bias_on = 1'b0, prev_ready = 1'b0;
    logic [4:0] prev_code_q = 5'd0;
    int         bias_rise_edge = -1, park_fall_edge = -1, ready_rise_edge = -1, code_q_load_edge = -1;
    int         settle_start_edge = -1;

    task automatic take_sample;
        prev_park = PARK;
        prev_bias_on = BIAS_ON;
        prev_ready = READY;
        prev_code_q = SELECT_Q;
        reset_since_sample = 1'b0;
    endtask

    task automatic check_edge;
        int now;
        now = edge_index;

        if (outputs_unknown())
            fail($sformatf("X or Z on an output: PARK %b BIAS_ON %b READY %b RANGE_Q %b CODE_Q %b",
                           PARK, BIAS_ON, READY, RANGE_Q, CODE_Q));

        case ({READY, PARK, BIAS_ON})
            3'b010, 3'b011, 3'b001, 3'b101: ;
            default: fail($sformatf("illegal output set READY PARK BIAS_ON %b %b %b", READY, PARK, BIAS_ON));
        endcase

        // sleep entry from a code load is an edge event, so it is judged first
        if (SELECT_Q !== prev_code_q && !reset_since_sample) begin
            code_q_load_edge = now;
            if (code_at_edge[(now - 2) % 8] !== SELECT_Q || code_at_edge[(now - 3) % 8] !== SELECT_Q)
                fail($sformatf("RANGE_Q, CODE_Q loaded %0d without two equal synchronised samples (%0d then %0d)",
                               SELECT_Q, code_at_edge[(now - 3) % 8], code_at_edge[(now - 2) % 8]));
            if (READY)
                fail("READY still high on the edge that loaded RANGE_Q, CODE_Q");
            if (!PARK) begin
                settle_start_edge = now;
                late_reported = 1'b0;
            end
        end

        if (CODE_Q == 4'd0 && !(PARK && !BIAS_ON && !READY))
            fail("CODE_Q is 0 but the outputs are not SLEEP");

        if (BIAS_ON && !prev_bias_on) begin
            bias_rise_edge = now;
            if (!(en_at_edge[(now - 2) % 8] && en_at_edge[(now - 1) % 8] && en_at_edge[now % 8]))
                fail("BIAS entered before EN had passed the synchroniser");
        end

        if (!PARK && prev_park) begin
            park_fall_edge = now;
            settle_start_edge = now;
            late_reported = 1'b0;
            if (!prev_bias_on)
                fail("PARK fell without a BIAS phase");
            else if (now - bias_rise_edge != BIAS_CYCLES)
                fail($sformatf("BIAS lasted %0d cycles, expected %0d", now - bias_rise_edge, BIAS_CYCLES));
        end

        if (READY && !prev_ready) begin
            ready_rise_edge = now;
            if (now - settle_start_edge != settle_cycles[SELECT_Q])
                fail($sformatf("READY rose %0d cycles into SETTLE at range %0d code %0d, expected %0d",
                               now - settle_start_edge, RANGE_Q, CODE_Q, settle_cycles[SELECT_Q]));
        end

        if (!READY && !PARK && !late_reported && now - settle_start_edge > settle_cycles[SELECT_Q]) begin
            fail($sformatf("READY still low %0d cycles into SETTLE at range %0d code %0d",
                           now - settle_start_edge, RANGE_Q, CODE_Q));
            late_reported = 1'b1;
        end

        take_sample();
    endtask

    always @(posedge CLK) begin
        #(OUTPUT_LATENCY);
        if (checking)
            check_edge();
    end

    always @(negedge RST_N)
        reset_since_sample = 1'b1;

    // EN low or RST_N low must reach the outputs with no clock edge. The
    // outputs are then taken as the last sample, so the next edge's rules see
    // a wake from SLEEP even when EN comes back before that edge.
    always @(negedge EN or negedge RST_N) begin
        #(OUTPUT_LATENCY);
        if (checking) begin
            expect_sleep("outputs not asleep just after EN or RST_N fell");
            prev_park = PARK;
            prev_bias_on = BIAS_ON;
            prev_ready = READY;
        end
    end

    // READY is never high once EN has been low for OUTPUT_LATENCY. en_settled
    // follows EN by that time, and starts low with EN so that time 0 makes no
    // event before the reset test.
    logic en_settled = 1'b0;

    always @(EN)
        en_settled <= #(OUTPUT_LATENCY) EN;

    always @(en_settled or READY) begin
        #0.001;
        if (en_settled === 1'b0 && EN === 1'b0 && READY !== 1'b0)
            fail($sformatf("READY is %b while EN is low", READY));
    end

    // TEST HELPERS
    // next_edges leaves the bench 5 ns after an edge, where inputs may change.
    task automatic next_edges(input int count);
        repeat (count) @(posedge CLK);
        #5;
    endtask

    task automatic goto_edge(input int target);
        for (int n = 0; n < RUN_LIMIT && edge_index < target; n++)
            next_edges(1);
        if (edge_index != target)
            fail($sformatf("bench lost its place: at edge %0d, wanted %0d", edge_index, target));
    endtask

    task automatic hold_sleep(input int count, input string what);
        for (int n = 0; n < count; n++) begin
            next_edges(1);
            expect_sleep(what);
        end
    endtask

    // Drops EN, sets the code and waits until CODE_Q holds it.
    task automatic sleep_at(input logic [4:0] code);
        EN = 1'b0;
        SELECT = code;
        next_edges(CODE_LATENCY + 2);
        check(SELECT_Q === code, $sformatf("RANGE_Q, CODE_Q are %0d after setting %0d asleep", SELECT_Q, code));
        expect_sleep("asleep before a test");
    endtask

    task automatic raise_en(output int rise_edge);
        EN = 1'b1;
        rise_edge = edge_index;
    endtask

    task automatic wait_for_ready(input string what);
        for (int n = 0; n < RUN_LIMIT && READY !== 1'b1; n++)
            next_edges(1);
        if (READY !== 1'b1)
            fail($sformatf("%s: READY never rose", what));
    endtask

    task automatic wait_for_settle(input string what);
        for (int n = 0; n < RUN_LIMIT && PARK !== 1'b0; n++)
            next_edges(1);
        if (PARK !== 1'b0)
            fail($sformatf("%s: PARK never fell", what));
    endtask

    // Full wake from an EN rise after edge rise_edge, at the code in CODE_Q.
    task automatic expect_full_wake(input int rise_edge, input string what);
        int code;
        code = SELECT_Q;
        wait_for_ready(what);
        expect_edge(bias_rise_edge, rise_edge + EN_LATENCY, {what, ": BIAS_ON rose"});
        expect_edge(park_fall_edge, rise_edge + EN_LATENCY + BIAS_CYCLES, {what, ": PARK fell"});
        expect_edge(ready_rise_edge, rise_edge + EN_LATENCY + BIAS_CYCLES + settle_cycles[code], {what, ": READY rose"});
    endtask

    // Sets CODE so that CODE_Q loads it on edge load_edge.
    task automatic load_code_at(input int load_edge, input logic [4:0] code);
        goto_edge(load_edge - CODE_LATENCY);
        SELECT = code;
    endtask

    // TESTS
    // EN low from time 0 and the clock never started: a reset pulse alone must
    // give the SLEEP outputs.
    task automatic test_reset_en_low;
        #10 RST_N = 1'b0;
        wait_outputs(1.0);
        expect_known_sleep("1 ns into reset with EN low and no clock edge");
        #9 RST_N = 1'b1;
        wait_outputs(1.0);
        expect_known_sleep("after reset with EN low and no clock edge");
    endtask

    task automatic test_reset;
        int release_edge;

        #10 RST_N = 1'b0;
        #10;
        if (outputs_unknown())
            fail($sformatf("X or Z on an output in reset with the clock stopped: %b %b %b %b",
                           PARK, BIAS_ON, READY, CODE_Q));
        expect_sleep("reset with the clock stopped");
        check(SELECT_Q === 5'd0, "CODE_Q not 0 in reset");

        EN = 1'b0;
        SELECT = 4'd15;
        clock_running = 1'b1;
        next_edges(3);
        if (outputs_unknown())
            fail("X or Z on an output in reset with the clock running");
        expect_sleep("reset with the clock running");

        RST_N = 1'b1;
        release_edge = edge_index;
        take_sample();
        checking = 1'b1;
        next_edges(CODE_LATENCY + 2);
        expect_edge(code_q_load_edge, release_edge + CODE_LATENCY, "CODE_Q loaded after reset");
        check(SELECT_Q === 5'd15, "CODE_Q not 15 after reset");
        expect_sleep("after reset with EN low");
    endtask

    task automatic test_wake_every_code;
        int rise;
        for (int range = 0; range < 2; range++) begin
            for (int code = 1; code < 16; code++) begin
                sleep_at(range ? LOW | 5'(code) : 5'(code));
                raise_en(rise);
                expect_full_wake(rise, $sformatf("wake in range %0d at code %0d", range, code));
            end
        end
        EN = 1'b0;
    endtask

    task automatic test_en_drop;
        int rise;
        string state_name [4] = '{"SLEEP while EN syncs", "BIAS", "SETTLE", "READY"};
        int offset [4] = '{1, 4, 15, 40};

        for (int n = 0; n < 4; n++) begin
            sleep_at(4'd15);
            raise_en(rise);
            goto_edge(rise + offset[n]);
            case (n)
                0: expect_sleep("EN syncing");
                1: expect_outputs(1'b1, 1'b1, 1'b0, "in BIAS");
                2: expect_settle("in SETTLE");
                3: expect_ready("in READY");
            endcase
            #7 EN = 1'b0;
            wait_outputs(0.5);
            expect_sleep({"EN dropped in ", state_name[n]});
            hold_sleep(10, {"EN low after dropping in ", state_name[n]});
            raise_en(rise);
            expect_full_wake(rise, {"wake after EN dropped in ", state_name[n]});
        end
        EN = 1'b0;
    endtask

    task automatic test_en_glitches;
        int rise, bias_before;

        // high pulse between edges, missed by the first flip-flop
        sleep_at(4'd15);
        bias_before = bias_rise_edge;
        #10 EN = 1'b1;
        #5  EN = 1'b0;
        check(en_at_edge[edge_index % 8] === 1'b0, "bench: the EN pulse between edges was sampled");
        hold_sleep(10, "EN pulse between edges");

        // high pulse across one edge, caught by the first flip-flop
        #42 EN = 1'b1;
        #6  EN = 1'b0;
        check(en_at_edge[edge_index % 8] === 1'b1, "bench: the EN pulse across one edge was not sampled");
        hold_sleep(10, "EN pulse across one edge");

        // high pulse across two edges, which reaches the second flip-flop
        #42 EN = 1'b1;
        #56 EN = 1'b0;
        check(en_at_edge[edge_index % 8] === 1'b1 && en_at_edge[(edge_index - 1) % 8] === 1'b1,
              "bench: the EN pulse across two edges was not sampled twice");
        hold_sleep(10, "EN pulse across two edges");
        expect_edge(bias_rise_edge, bias_before, "BIAS_ON rose after an EN pulse");

        // low pulse between edges while READY
        raise_en(rise);
        wait_for_ready("wake before an EN low pulse");
        #10 EN = 1'b0;
        wait_outputs(1.0);
        expect_sleep("EN low pulse in READY");
        #4  EN = 1'b1;
        rise = edge_index;
        expect_full_wake(rise, "wake after an EN low pulse in READY");

        // low pulse across an edge while in SETTLE
        goto_edge(edge_index + 1);
        EN = 1'b0;
        sleep_at(4'd15);
        raise_en(rise);
        goto_edge(rise + 12);
        #42 EN = 1'b0;
        #6  EN = 1'b1;
        rise = edge_index;
        expect_full_wake(rise, "wake after an EN low pulse in SETTLE");

        // RST_N low pulse while READY clears CODE_Q too
        #10 RST_N = 1'b0;
        wait_outputs(1.0);
        expect_sleep("RST_N low pulse in READY");
        check(SELECT_Q === 5'd0, "CODE_Q not 0 after an RST_N pulse");
        #4  RST_N = 1'b1;
        rise = edge_index;
        wait_for_ready("wake after an RST_N pulse");
        expect_edge(code_q_load_edge, rise + CODE_LATENCY, "CODE_Q reloaded after an RST_N pulse");
        expect_edge(bias_rise_edge, rise + CODE_LATENCY, "BIAS_ON rose after an RST_N pulse");
        expect_edge(ready_rise_edge, rise + CODE_LATENCY + BIAS_CYCLES + settle_cycles[15], "READY rose after an RST_N pulse");
        EN = 1'b0;
    endtask

    task automatic test_code_zero;
        int rise, load;

        // SLEEP with EN high holds until the code is nonzero
        sleep_at(4'd0);
        raise_en(rise);
        hold_sleep(20, "EN high at code 0");
        load = edge_index + CODE_LATENCY;
        SELECT = 4'd15;
        wait_for_ready("wake once code 0 is left");
        expect_edge(code_q_load_edge, load, "CODE_Q left 0");
        expect_edge(bias_rise_edge, load, "BIAS_ON rose with the code load");
        expect_edge(ready_rise_edge, load + BIAS_CYCLES + settle_cycles[15], "READY rose after leaving code 0");

        // BIAS, SETTLE and READY, each followed by a wake at code 15 with EN still high
        for (int n = 0; n < 3; n++) begin
            sleep_at(4'd15);
            raise_en(rise);
            case (n)
                0: load = rise + EN_LATENCY + 2;
                1: load = rise + EN_LATENCY + BIAS_CYCLES + 10;
                2: load = rise + EN_LATENCY + BIAS_CYCLES + settle_cycles[15] + 5;
            endcase
            load_code_at(load, 4'd0);
            goto_edge(load - 1);
            case (n)
                0: expect_outputs(1'b1, 1'b1, 1'b0, "BIAS before code 0 loads");
                1: expect_settle("SETTLE before code 0 loads");
                2: expect_ready("READY before code 0 loads");
            endcase
            next_edges(1);
            check(SELECT_Q === 5'd0, "CODE_Q did not load 0");
            expect_sleep($sformatf("code 0 loaded on edge %0d, case %0d", load, n));
            hold_sleep(5, "code 0 with EN high");

            load = edge_index + CODE_LATENCY;
            SELECT = 4'd15;
            wait_for_ready("wake after code 0");
            expect_edge(bias_rise_edge, load, "BIAS_ON rose after code 0");
            expect_edge(ready_rise_edge, load + BIAS_CYCLES + settle_cycles[15], "READY rose after code 0");
        end
        EN = 1'b0;
    endtask

    task automatic test_code_changes;
        int rise, settle, load, ready_edge;

        // SLEEP: the new code is taken and used at the next wake
        sleep_at(4'd15);
        load = edge_index + CODE_LATENCY;
        SELECT = 4'd5;
        hold_sleep(CODE_LATENCY + 2, "code change asleep");
        expect_edge(code_q_load_edge, load, "CODE_Q loaded asleep");
        raise_en(rise);
        expect_full_wake(rise, "wake at code 5 after a change asleep");

        // BIAS: inside the phase and on its last edge
        for (int n = 0; n < 2; n++) begin
            sleep_at(4'd15);
            raise_en(rise);
            load = rise + EN_LATENCY + (n == 0 ? 2 : BIAS_CYCLES);
            load_code_at(load, 4'd1);
            wait_for_ready("wake with a code change in BIAS");
            expect_edge(code_q_load_edge, load, "CODE_Q loaded in BIAS");
            expect_edge(park_fall_edge, rise + EN_LATENCY + BIAS_CYCLES, "PARK fell after a code change in BIAS");
            expect_edge(ready_rise_edge, park_fall_edge + settle_cycles[1], "READY rose after a code change in BIAS");
        end

        // SETTLE at code 15, code 1 loads on cycle 22 of 24
        sleep_at(4'd15);
        raise_en(rise);
        settle = rise + EN_LATENCY + BIAS_CYCLES;
        load = settle + 22;
        load_code_at(load, 4'd1);
        goto_edge(load);
        check(SELECT_Q === 5'd1, "CODE_Q not 1 on cycle 22");
        expect_settle("code 1 loaded on cycle 22 of 24");
        goto_edge(settle + 25);
        expect_settle("old count expired after a reload to code 1");
        wait_for_ready("wake after 15 to 1 on cycle 22");
        expect_edge(ready_rise_edge, load + 140, "READY after 15 to 1 on cycle 22");

        // SETTLE at code 15, code 14 loads on the edge where the count expires
        sleep_at(4'd15);
        raise_en(rise);
        settle = rise + EN_LATENCY + BIAS_CYCLES;
        load = settle + settle_cycles[15];
        load_code_at(load, 4'd14);
        goto_edge(load);
        check(SELECT_Q === 5'd14, "CODE_Q not 14 on the expiry edge");
        expect_settle("code loaded on the expiry edge");
        wait_for_ready("wake after a load on the expiry edge");
        expect_edge(ready_rise_edge, load + settle_cycles[14], "READY after a load on the expiry edge");

        // SETTLE at code 1, code 15 loads on cycle 60 of 140
        sleep_at(4'd1);
        raise_en(rise);
        settle = rise + EN_LATENCY + BIAS_CYCLES;
        load = settle + 60;
        load_code_at(load, 4'd15);
        goto_edge(load);
        check(SELECT_Q === 5'd15, "CODE_Q not 15 on cycle 60");
        expect_settle("code 15 loaded on cycle 60 of 140");
        next_edges(1);
        expect_settle("one cycle after 1 to 15 on cycle 60");
        wait_for_ready("wake after 1 to 15 on cycle 60");
        expect_edge(ready_rise_edge, load + settle_cycles[15], "READY after 1 to 15 on cycle 60");

        // READY: falls on the load edge, then a full settle at the new code
        ready_edge = ready_rise_edge;
        load = ready_edge + 10;
        load_code_at(load, 4'd8);
        goto_edge(load - 1);
        expect_ready("READY before the load");
        next_edges(1);
        check(SELECT_Q === 5'd8, "CODE_Q not 8 on the load edge");
        expect_settle("READY on the load edge");
        wait_for_ready("settle after a change in READY");
        expect_edge(ready_rise_edge, load + settle_cycles[8], "READY after a change in READY");

        // READY: a one-cycle code pulse is not taken
        SELECT = 4'd3;
        next_edges(1);
        SELECT = 4'd8;
        for (int n = 0; n < 10; n++) begin
            next_edges(1);
            expect_ready("code pulse of one cycle in READY");
            check(SELECT_Q === 5'd8, "CODE_Q took a one-cycle code pulse");
        end
        EN = 1'b0;
    endtask

    // Moves {RANGE, CODE} from one value to another with the given bits
    // changing 3 ns before an edge and the rest 3 ns after it.
    task automatic split_change(input logic [4:0] from, input logic [4:0] to, input logic [4:0] early_bits,
                                input string what);
        int rise, load;
        logic [4:0] seen;

        sleep_at(from);
        raise_en(rise);
        wait_for_ready({what, ": first wake"});
        #42 SELECT = (from & ~early_bits) | (to & early_bits);
        #6  SELECT = to;
        check(code_at_edge[edge_index % 8] === ((from & ~early_bits) | (to & early_bits)),
              {what, ": bench did not present the split value to an edge"});
        load = edge_index + CODE_LATENCY;
        for (int n = 0; n < CODE_LATENCY + 4; n++) begin
            next_edges(1);
            seen = SELECT_Q;
            check(seen === from || seen === to, $sformatf("%s: CODE_Q passed through %0d", what, seen));
            expect_outputs(1'b0, 1'b1, READY, {what, ": core left awake"});
        end
        expect_edge(code_q_load_edge, load, {what, ": CODE_Q loaded"});
        wait_for_ready({what, ": settle at the new code"});
        expect_edge(ready_rise_edge, load + settle_cycles[to], {what, ": READY rose"});
        EN = 1'b0;
    endtask

    // RANGE CHANGES
    // RANGE travels with CODE, so a new range is a code load: READY falls on
    // the edge that loads RANGE_Q and SETTLE restarts with the new range's count.
    task automatic range_load_in_ready(input logic [4:0] to, input string what);
        int load;
        load = ready_rise_edge + 10;
        load_code_at(load, to);
        goto_edge(load - 1);
        expect_ready({what, ": READY before the load"});
        next_edges(1);
        check(SELECT_Q === to, $sformatf("%s: RANGE_Q, CODE_Q are %0d on the load edge, expected %0d",
                                         what, SELECT_Q, to));
        expect_settle({what, ": on the load edge"});
        wait_for_ready(what);
        expect_edge(ready_rise_edge, load + settle_cycles[to], {what, ": READY rose"});
    endtask

    task automatic test_range_changes;
        int rise, settle, load;

        // asleep: taken at once and used at the next wake
        sleep_at(5'd15);
        load = edge_index + CODE_LATENCY;
        SELECT = LOW | 5'd15;
        hold_sleep(CODE_LATENCY + 2, "range change asleep");
        expect_edge(code_q_load_edge, load, "RANGE_Q loaded asleep");
        check(RANGE_Q === 1'b1, "RANGE_Q not high after a range change asleep");
        raise_en(rise);
        expect_full_wake(rise, "wake at code 15 in the low range");

        // READY, both ways
        range_load_in_ready(5'd15, "low range to 5 MHz range in READY");
        range_load_in_ready(LOW | 5'd8, "5 MHz range to low range at code 8 in READY");
        range_load_in_ready(5'd8, "low range to 5 MHz range at code 8 in READY");

        // BIAS: PARK falls on time and SETTLE takes the new range's count
        sleep_at(5'd15);
        raise_en(rise);
        load = rise + EN_LATENCY + 2;
        load_code_at(load, LOW | 5'd15);
        wait_for_ready("wake with a range change in BIAS");
        expect_edge(code_q_load_edge, load, "RANGE_Q loaded in BIAS");
        expect_edge(park_fall_edge, rise + EN_LATENCY + BIAS_CYCLES, "PARK fell after a range change in BIAS");
        expect_edge(ready_rise_edge, park_fall_edge + settle_cycles[LOW | 5'd15],
                    "READY rose after a range change in BIAS");

        // SETTLE in the low range: the 5 MHz range loads on cycle 100
        sleep_at(LOW | 5'd15);
        raise_en(rise);
        settle = rise + EN_LATENCY + BIAS_CYCLES;
        load = settle + 100;
        load_code_at(load, 5'd15);
        goto_edge(load);
        check(SELECT_Q === 5'd15, "RANGE_Q, CODE_Q not 5 MHz range code 15 on cycle 100");
        expect_settle("5 MHz range loaded on cycle 100 of the low range's count");
        wait_for_ready("wake after a range change in SETTLE");
        expect_edge(ready_rise_edge, load + settle_cycles[15], "READY after a range change in SETTLE");

        // SETTLE in the 5 MHz range: the low range loads on the expiry edge
        sleep_at(5'd15);
        raise_en(rise);
        settle = rise + EN_LATENCY + BIAS_CYCLES;
        load = settle + settle_cycles[15];
        load_code_at(load, LOW | 5'd15);
        goto_edge(load);
        expect_settle("low range loaded on the expiry edge");
        wait_for_ready("wake after a range load on the expiry edge");
        expect_edge(ready_rise_edge, load + settle_cycles[LOW | 5'd15], "READY after a range load on the expiry edge");
        EN = 1'b0;
    endtask

    task automatic test_split_codes;
        split_change(4'd7, 4'd8, 4'b1000, "7 to 8 seen as 15");
        split_change(4'd1, 4'd2, 4'b0001, "1 to 2 seen as 0");
        split_change(4'd8, 4'd7, 4'b1000, "8 to 7 seen as 0");
        split_change(4'd12, 4'd3, 4'b0011, "12 to 3 seen as 15");
        split_change(5'd14, LOW | 5'd15, LOW, "range 0 code 14 to range 1 code 15 seen as range 1 code 14");
        split_change(LOW | 5'd15, 5'd14, 5'b00001, "range 1 code 15 to range 0 code 14 seen as range 1 code 14");
    endtask

    task automatic test_stopped_clock;
        int rise, restart;

        // stopped low in READY, then EN falls
        sleep_at(4'd15);
        raise_en(rise);
        wait_for_ready("wake before stopping the clock");
        @(negedge CLK) #5 clock_running = 1'b0;
        #200 expect_ready("clock stopped low in READY");
        EN = 1'b0;
        wait_outputs(1.0);
        expect_sleep("EN fell with the clock stopped low");
        #500 expect_sleep("clock stopped low, EN low");
        EN = 1'b1;
        #500 expect_sleep("EN high again with the clock stopped");
        restart = edge_index;
        clock_running = 1'b1;
        expect_full_wake(restart, "wake after the clock restarts");

        // stopped high in SETTLE, then EN falls
        sleep_at(4'd15);
        raise_en(rise);
        goto_edge(rise + 15);
        @(posedge CLK) #5 clock_running = 1'b0;
        #200 expect_settle("clock stopped high in SETTLE");
        EN = 1'b0;
        wait_outputs(1.0);
        expect_sleep("EN fell with the clock stopped high");
        #500 expect_sleep("clock stopped high, EN low");
        clock_running = 1'b1;
        hold_sleep(10, "clock restarted with EN low");

        // stopped in READY, then RST_N falls
        raise_en(rise);
        wait_for_ready("wake before a reset with the clock stopped");
        @(negedge CLK) #5 clock_running = 1'b0;
        #100 RST_N = 1'b0;
        wait_outputs(1.0);
        expect_sleep("RST_N fell with the clock stopped");
        check(SELECT_Q === 5'd0, "CODE_Q not 0 after RST_N with the clock stopped");
        #200 RST_N = 1'b1;
        #200 expect_sleep("RST_N released with the clock stopped");
        restart = edge_index;
        clock_running = 1'b1;
        wait_for_ready("wake after reset with the clock stopped");
        expect_edge(bias_rise_edge, restart + CODE_LATENCY, "BIAS_ON rose after reset with the clock stopped");
        EN = 1'b0;
    endtask

    // EN EDGES AT EVERY PHASE OF THE CLOCK
    // EN and CODE reach the clock gate without a clock edge, so each is moved
    // at every whole ns after a rising edge, from the edge's own time step
    // (after the edge) to 1 ns before the next. Asleep, the gated clock must
    // stop once the code has settled.
    int gated_edges = 0;

    always @(posedge dut.clock_and.X)
        gated_edges++;

    task automatic expect_clock_stopped(input string what);
        int counted;
        counted = gated_edges;
        next_edges(3);
        if (gated_edges != counted)
            fail($sformatf("%s: the gated clock made %0d edges where it should be stopped", what, gated_edges - counted));
    endtask

    task automatic after_edge(input int offset);
        @(posedge CLK);
        #(offset);
    endtask

    task automatic test_en_phases;
        int rise, load, bias_before;
        logic [4:0] code;
        string at;

        for (int offset = 0; offset < 50; offset++) begin
            at = $sformatf("%0d ns after an edge", offset);

            // EN rises on the stopped clock
            sleep_at(4'd15);
            expect_clock_stopped({"asleep before EN rose ", at});
            after_edge(offset);
            raise_en(rise);
            expect_full_wake(rise, {"wake with EN rising ", at});

            // EN falls in READY with the gate closed
            expect_clock_stopped({"READY before EN fell ", at});
            after_edge(offset);
            EN = 1'b0;
            hold_sleep(2, {"EN fell in READY ", at});
            expect_clock_stopped({"EN fell in READY ", at});

            // CODE changes asleep and opens the gate until CODE_Q holds it
            code = offset % 2 ? 4'd14 : 4'd13;
            after_edge(offset);
            SELECT = code;
            load = edge_index + CODE_LATENCY;
            hold_sleep(CODE_LATENCY + 1, {"code change asleep ", at});
            expect_edge(code_q_load_edge, load, {"CODE_Q loaded asleep ", at});
            check(SELECT_Q === code, {"CODE_Q missed a code change asleep ", at});
            expect_clock_stopped({"code loaded asleep ", at});

            // EN high for one period, so the first flip-flop alone can take it
            bias_before = bias_rise_edge;
            after_edge(offset);
            EN = 1'b1;
            after_edge(offset);
            EN = 1'b0;
            hold_sleep(8, {"EN high for one period ", at});
            expect_edge(bias_rise_edge, bias_before, {"BIAS_ON rose after EN was high for one period ", at});
            expect_clock_stopped({"EN high for one period ", at});
        end
        EN = 1'b0;
    endtask

    // EVENTS IN READY AT EVERY PHASE OF THE CLOCK
    // The gate is closed in READY, so a new code or range must reopen it
    // without a clock edge. Each is moved at every whole ns after a rising
    // edge of CLK and must load on the same edge as with the clock running.
    // The range flips on every offset, so half the code changes are made in
    // the low range.
    task automatic load_in_closed_ready(input int offset, input logic [4:0] to, input string what);
        int load;
        expect_clock_stopped({what, ": READY before the change"});
        after_edge(offset);
        SELECT = to;
        load = edge_index + CODE_LATENCY;
        goto_edge(load - 1);
        expect_ready({what, ": READY before the load"});
        next_edges(1);
        check(SELECT_Q === to, $sformatf("%s: RANGE_Q, CODE_Q are %0d on edge %0d, expected %0d",
                                         what, SELECT_Q, load, to));
        expect_settle({what, ": on the load edge"});
        wait_for_ready(what);
        expect_edge(ready_rise_edge, load + settle_cycles[to], {what, ": READY rose"});
    endtask

    task automatic test_ready_phases;
        int rise;
        logic [4:0] present;
        string at;

        sleep_at(5'd15);
        raise_en(rise);
        wait_for_ready("wake before the READY sweep");
        for (int offset = 0; offset < 50; offset++) begin
            at = $sformatf("%0d ns after an edge", offset);
            present = SELECT_Q;
            load_in_closed_ready(offset, present ^ 5'd1, {"code change in READY ", at});
            load_in_closed_ready(offset, present ^ LOW, {"range change in READY ", at});
        end
        EN = 1'b0;
    endtask

    // RESETS FROM POWER-UP
    // Three more sequencers start beside the main one, each with inputs of its
    // own, because these cases need the registers and the clock gate as they
    // come from power-up. In the quiet case EN is low and CLK stopped from
    // power-up, and RST_N is low from 15.3 to 15.8 ns, where EN rises too,
    // before any clock edge. In the short case CLK runs from power-up, RST_N
    // is low from 180 to 190 ns inside one high phase of CLK, and EN rises at
    // 490 ns. In the held case RST_N is low from time 0 with no event, as a
    // power-on reset gives it, CLK runs from power-up, RST_N rises at 97 ns
    // and EN at 410 ns. No output may be X or Z from RST_N's rise, or in the
    // held case from 10 ns into its reset, and each sequencer must assert
    // READY on the edge that its first clock edges give, at code 15.
    localparam real QUIET_RELEASE = 15.8;
    localparam real QUIET_START   = 100.0;      // CLK first rises 25 ns later
    localparam real QUIET_READY   = 1675.0;     // edge 32: 4 to load the code, 4 of BIAS, 24 of SETTLE
    localparam real SHORT_RELEASE = 190.0;
    localparam real SHORT_READY   = 2025.0;     // EN at 490 ns: edge 525 ns, then 3 + 4 + 24 edges
    localparam real HELD_WATCH    = 10.0;
    localparam real HELD_READY    = 1925.0;     // EN at 410 ns: edge 425 ns, then 3 + 4 + 24 edges
    localparam real RESET_RUN     = 3490.0;     // 3 us after EN rises in the short case

    logic       quiet_clk = 1'b0, quiet_rst_n = 1'b1, quiet_en = 1'b0;
    logic       short_clk = 1'b0, short_rst_n = 1'b1, short_en = 1'b0;
    logic       held_clk = 1'b0, held_rst_n = 1'b0, held_en = 1'b0;
    logic [7:0] quiet_out, short_out, held_out; // PARK, BIAS_ON, READY, RANGE_Q, CODE_Q

    wake_sequencer reset_quiet (
        .CLK     (quiet_clk),
        .RST_N   (quiet_rst_n),
        .EN      (quiet_en),
        .RANGE   (1'b0),
        .CODE    (4'd15),
        .PARK    (quiet_out[7]),
        .BIAS_ON (quiet_out[6]),
        .READY   (quiet_out[5]),
        .RANGE_Q (quiet_out[4]),
        .CODE_Q  (quiet_out[3:0])
    );

    wake_sequencer reset_short (
        .CLK     (short_clk),
        .RST_N   (short_rst_n),
        .EN      (short_en),
        .RANGE   (1'b0),
        .CODE    (4'd15),
        .PARK    (short_out[7]),
        .BIAS_ON (short_out[6]),
        .READY   (short_out[5]),
        .RANGE_Q (short_out[4]),
        .CODE_Q  (short_out[3:0])
    );

    wake_sequencer reset_held (
        .CLK     (held_clk),
        .RST_N   (held_rst_n),
        .EN      (held_en),
        .RANGE   (1'b0),
        .CODE    (4'd15),
        .PARK    (held_out[7]),
        .BIAS_ON (held_out[6]),
        .READY   (held_out[5]),
        .RANGE_Q (held_out[4]),
        .CODE_Q  (held_out[3:0])
    );

    initial begin
        #(QUIET_START);
        forever #25 quiet_clk = ~quiet_clk;
    end

    always #25 short_clk = ~short_clk;

    always #25 held_clk = ~held_clk;

    initial begin
        #15.3 quiet_rst_n = 1'b0;
        #0.5  quiet_rst_n = 1'b1;
        quiet_en = 1'b1;
    end

    initial begin
        #180 short_rst_n = 1'b0;
        #10  short_rst_n = 1'b1;
        #300 short_en = 1'b1;
    end

    initial begin
        #97  held_rst_n = 1'b1;
        #313 held_en = 1'b1;
    end

    // Every output is sampled each ns from the start of the watch plus the
    // latency, and the first X or Z of each case is reported.
    localparam int QUIET = 0, SHORT = 1, HELD = 2;

    function automatic logic [7:0] reset_outputs(input int reset_case);
        case (reset_case)
            QUIET:   return quiet_out;
            SHORT:   return short_out;
            default: return held_out;
        endcase
    endfunction

    task automatic watch_reset(input int reset_case, input real watch_time, input real ready_time);
        string name;
        real rise_time;
        logic reported;
        logic [7:0] out;
        name = reset_case == QUIET ? "quiet" : reset_case == SHORT ? "short" : "held";
        rise_time = -1.0;
        reported = 1'b0;
        #(watch_time + OUTPUT_LATENCY - $realtime);
        while ($realtime < RESET_RUN) begin
            out = reset_outputs(reset_case);
            if ((^out) === 1'bx && !reported) begin
                fail($sformatf("%s reset: X or Z on an output: PARK %b BIAS_ON %b READY %b RANGE_Q %b CODE_Q %b",
                               name, out[7], out[6], out[5], out[4], out[3:0]));
                reported = 1'b1;
            end
            if (out[5] === 1'b1 && rise_time < 0.0)
                rise_time = $realtime;
            #1;
        end
        out = reset_outputs(reset_case);
        if (rise_time < ready_time || rise_time > ready_time + OUTPUT_LATENCY + 1.0)
            fail($sformatf("%s reset: READY rose at %0.3f ns, expected at %0.1f ns", name, rise_time, ready_time));
        if (out !== 8'b0110_1111)
            fail($sformatf("%s reset: outputs are %b at the end, expected READY at code 15", name, out));
    endtask

    logic quiet_done = 1'b0, short_done = 1'b0, held_done = 1'b0;

    initial begin
        watch_reset(QUIET, QUIET_RELEASE, QUIET_READY);
        quiet_done = 1'b1;
    end

    initial begin
        watch_reset(SHORT, SHORT_RELEASE, SHORT_READY);
        short_done = 1'b1;
    end

    initial begin
        watch_reset(HELD, HELD_WATCH, HELD_READY);
        held_done = 1'b1;
    end

    // RUN
    initial begin
        if (OUTPUT_LATENCY >= 5.0)
            fail($sformatf("OUTPUT_LATENCY of %0.2f ns reaches the 5 ns input step", OUTPUT_LATENCY));
        test_reset_en_low();
        test_reset();
        test_wake_every_code();
        test_en_drop();
        test_en_glitches();
        test_code_zero();
        test_code_changes();
        test_range_changes();
        test_split_codes();
        test_stopped_clock();
        test_en_phases();
        test_ready_phases();
        next_edges(5);
        if (!(quiet_done && short_done && held_done))
            fail("the reset cases did not finish");
        $display("failures = %0d", failures);
        $finish(0);
    end

    // A hung test still ends the run with its count.
    initial begin
        #20ms;
        fail("run did not finish within 20 ms of simulated time");
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
