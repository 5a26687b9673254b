// Self-checking testbench of the calibration controller around a behavioural replica and latch.

`timescale 1ns / 1ps

module cal_sar_tb;

    localparam real PERIOD = 1000.0;           // 1 MHz
    localparam int STARTUP_CYCLES = 16;
    localparam int TRIAL_CYCLES = 20;
    localparam int TRIALS = 6;
    localparam int OPEN_PHASE = 14;            // memories open, one cycle before the step
    localparam int STEP_PHASE = 15;
    localparam int STROBE_PHASE = 19;          // fourth edge after the step
    localparam int SEARCH_END = STARTUP_CYCLES + TRIALS * TRIAL_CYCLES;
    localparam int FAST_END = SEARCH_END + 4;
    localparam int DONE_CYCLE = FAST_END + 2;
    localparam int RECAL_LATENCY = 3;          // two synchroniser stages and the edge register
    localparam int REQUEST_LATENCY = 3;        // the same for a restoration request
    localparam int RESTORE_CYCLES = 256;
    localparam real DONE_AFTER_RELEASE = 143500.0;
    localparam real DONE_AFTER_RECAL = 144500.0;
    localparam int REPORT_LIMIT = 20;

    // DUT AND WRAPPER
    logic       rst_n = 1'b0;

    `include "cal_sar_harness.svh"

    // BEHAVIOURAL REPLICA AND LATCH
    // A replica at a code above its target is too fast, its node ends below the dummy and the
    // latch reads low. The latch holds its output between strobes, or toggles freely while
    // scramble is set, to show that the controller ignores it outside the decision.
    logic [5:0] target = 6'd0;                 // set by the test, taken at the start of a search
    logic [5:0] search_target = 6'd0;
    logic       scramble = 1'b0;
    int unsigned scramble_state = 32'h1234_5678;

    always @(posedge cal_strobe) decision <= #50 (code <= search_target);

    always @(negedge clk) begin
        if (scramble) begin
            scramble_state = scramble_state * 1103515245 + 12345;
            decision <= #100 scramble_state[16];
        end
    end

    // EXPECTED SEQUENCE
    int  cycle = -1;                           // clock edges since the search started, -1 in reset
    int  release_edges = 0;
    int  recal_wait = 0;
    int  failures = 0;
    int  edges = 0;                            // clock edges since time zero
    int  request_edge = -100000;               // edge at which the last request opens the window
    int  earlier_request_edge = -100000;       // the one before, still open until the last arrives
    int  reported = 0;
    int  searches = 0;
    real start_time = 0.0;
    real done_after = DONE_AFTER_RELEASE;
    real pending_start = 0.0;
    real pending_after = DONE_AFTER_RELEASE;

    function automatic logic [5:0] trial_code(int trials_done, logic [5:0] goal);
        logic [5:0] settled;
        if (trials_done >= TRIALS) return goal;
        settled = 6'h3f << (6 - trials_done);
        return (goal & settled) | (6'h20 >> trials_done);
    endfunction

    function automatic logic [12:0] expected(int n, logic [5:0] goal);
        logic in_trial;
        logic at_done;
        int   phase;
        int   trials_done;

        if (n < 0) n = 0;
        in_trial = (n >= STARTUP_CYCLES) && (n < SEARCH_END);
        phase = (n - STARTUP_CYCLES) % TRIAL_CYCLES;
        trials_done = (n < STARTUP_CYCLES) ? 0 : (n - STARTUP_CYCLES) / TRIAL_CYCLES;
        at_done = n >= DONE_CYCLE;

        return {trial_code(trials_done, goal),
                at_done,
                at_done && (goal == 6'd0 || goal == 6'd63),
                !(in_trial && phase >= OPEN_PHASE),
                in_trial && phase >= STEP_PHASE,
                in_trial && phase == STROBE_PHASE,
                n < FAST_END,
                n < STARTUP_CYCLES};
    endfunction

    // The window is open through a search and RESTORE_CYCLES past done, and for RESTORE_CYCLES
    // from the edge at which a request arrives.
    function automatic logic restore_expected(int n, int edge_now);
        if (n < 0) n = 0;
        return (n < DONE_CYCLE + RESTORE_CYCLES)
            || (edge_now >= request_edge && edge_now < request_edge + RESTORE_CYCLES)
            || (edge_now >= earlier_request_edge && edge_now < earlier_request_edge + RESTORE_CYCLES);
    endfunction

    function automatic string output_name(int bit_index);
        case (bit_index)
            0:       return "cal_restore";
            1:       return "cal_start";
            2:       return "cal_fast";
            3:       return "cal_strobe";
            4:       return "cal_step";
            5:       return "cal_hold";
            6:       return "cal_limit";
            7:       return "done";
            default: return $sformatf("code[%0d]", bit_index - 8);
        endcase
    endfunction

    task automatic fail(string what);
        failures++;
        if (reported < REPORT_LIMIT) $display("FAIL at %0.1f us: %s", $realtime / 1000.0, what);
        reported++;
    endtask

    task automatic start_search();
        cycle = 0;
        search_target = target;
        start_time = pending_start;
        done_after = pending_after;
    endtask

    always @(posedge clk) edges++;

    always @(posedge clk) begin
        if (!rst_n) begin
            cycle = -1;
            release_edges = 0;
            recal_wait = 0;
        end else if (cycle < 0) begin
            release_edges++;
            if (release_edges == 2) start_search();
        end else if (recal_wait > 0) begin
            recal_wait--;
            if (recal_wait == 0) start_search();
            else cycle++;
        end else begin
            cycle++;
        end
    end

    always @(negedge rst_n) begin
        cycle = -1;
        release_edges = 0;
        recal_wait = 0;
    end

    // CYCLE CHECKS
    logic [13:0] outputs;
    assign outputs = {code, done, cal_limit, cal_hold, cal_step, cal_strobe, cal_fast, cal_start, cal_restore};

    task automatic check_outputs();
        logic [13:0] want;
        want = {expected(cycle, search_target), restore_expected(cycle, edges)};
        for (int i = 0; i < 14; i++) begin
            if (outputs[i] !== want[i])
                fail($sformatf("%s is %b, expected %b (cycle %0d, target %0d)",
                               output_name(i), outputs[i], want[i], cycle, search_target));
        end
        if (cosim_bits !== outputs)
            fail($sformatf("wrapper gives %b against %b", cosim_bits, outputs));
    endtask

    always @(negedge clk) #1 check_outputs();

    always @(posedge done) begin
        searches++;
        if ($realtime - start_time != done_after)
            fail($sformatf("done %0.1f us after the start, expected %0.1f us",
                           ($realtime - start_time) / 1000.0, done_after / 1000.0));
        if (code !== search_target)
            fail($sformatf("code %0d at done, target %0d", code, search_target));
        if (cal_limit !== (search_target == 6'd0 || search_target == 6'd63))
            fail($sformatf("cal_limit %b at code %0d", cal_limit, code));
    end

    // STIMULUS
    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic release_reset();
        @(negedge clk);
        rst_n = 1'b1;
        pending_start = $realtime;
        pending_after = DONE_AFTER_RELEASE;
    endtask

    // Raise recal at a falling clock edge and keep it high for the given cycles
    task automatic pulse_recal(logic [5:0] goal, int high_cycles);
        @(negedge clk);
        target = goal;
        recal = 1'b1;
        recal_wait = RECAL_LATENCY;
        pending_start = $realtime;
        pending_after = DONE_AFTER_RECAL;
        cycles(high_cycles);
        recal = 1'b0;
    endtask

    // Raise the restoration request at a falling clock edge and keep it high for the given cycles
    task automatic pulse_request(int high_cycles);
        @(negedge clk);
        restore_request = 1'b1;
        earlier_request_edge = request_edge;
        request_edge = edges + REQUEST_LATENCY;
        cycles(high_cycles);
        restore_request = 1'b0;
    endtask

    // Wait for the search now starting to end
    task automatic await_done();
        int waited = 0;
        while ((cycle < 0 || recal_wait > 0) && waited < 10) begin
            @(negedge clk);
            waited++;
        end
        waited = 0;
        while (done !== 1'b1 && waited < DONE_CYCLE + 10) begin
            @(negedge clk);
            waited++;
        end
        if (done !== 1'b1) fail("done never rose");
    endtask

    task automatic hold_for(int count);
        scramble = 1'b1;
        cycles(count);
        scramble = 1'b0;
    endtask

    // Assert rst_n a quarter cycle into the given cycle of the search that a recal just started
    task automatic reset_at(int search_cycle, int low_cycles);
        cycles(search_cycle + 1);
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        if (outputs !== {6'b100000, 8'b00100111})
            fail($sformatf("outputs %b 1 ns after rst_n fell", outputs));
        cycles(low_cycles);
        release_reset();
    endtask

    initial begin
        int expected_searches;

        // Power-up and the first search from reset
        target = 6'd27;
        cycles(5);
        release_reset();
        await_done();
        hold_for(200);
        expected_searches = 1;

        // Every target from hold through recal
        for (int goal = 0; goal < 64; goal++) begin
            pulse_recal(goal[5:0], 2);
            await_done();
            hold_for(30);
            expected_searches++;
        end

        // A held recal restarts once
        pulse_recal(6'd45, 300);
        hold_for(20);
        expected_searches++;

        // Recal raised in every cycle of a search
        for (int rise = 0; rise <= DONE_CYCLE; rise++) begin
            pulse_recal(6'((rise * 37 + 3) % 64), 2);
            cycles(rise);
            pulse_recal(6'((rise * 11 + 5) % 64), 2);
            await_done();
            hold_for(3);
            if (rise + RECAL_LATENCY > DONE_CYCLE) expected_searches += 2;
            else expected_searches++;
        end

        // Restoration window: closes after done, reopens on a request, a held request opens it once,
        // a request inside the window restarts the count, and one during a search changes nothing
        hold_for(RESTORE_CYCLES + 20);
        if (cal_restore !== 1'b0) fail("restoration window still open long after done");
        pulse_request(1);
        hold_for(100);
        pulse_request(2);
        hold_for(RESTORE_CYCLES + 10);
        pulse_request(RESTORE_CYCLES + 40);
        hold_for(RESTORE_CYCLES + 10);
        pulse_recal(6'd17, 2);
        cycles(40);
        pulse_request(1);
        await_done();
        hold_for(RESTORE_CYCLES + 10);
        expected_searches++;

        // Reset with the step on, at the strobe and in the fast tail
        pulse_recal(6'd20, 2);
        target = 6'd33;
        reset_at(STARTUP_CYCLES + 3 * TRIAL_CYCLES + STEP_PHASE + 1, 3);
        await_done();
        hold_for(10);
        expected_searches++;

        pulse_recal(6'd5, 2);
        target = 6'd62;
        reset_at(STARTUP_CYCLES + STROBE_PHASE, 1);
        await_done();
        expected_searches++;

        pulse_recal(6'd40, 2);
        target = 6'd0;
        reset_at(SEARCH_END + 1, 4);
        await_done();
        hold_for(10);
        expected_searches++;

        if (searches != expected_searches)
            fail($sformatf("%0d searches ended, expected %0d", searches, expected_searches));

        $display("%0d searches in %0d cycles", searches, int'($realtime / PERIOD));
        $display("bench_failures = %0d", failures);
        $finish;
    end

    // Stop a hung run without a figure, so that the bench fails.
    initial begin
        #(PERIOD * 100000);
        $display("FAIL: the bench did not reach its end");
        $fatal(1);
    end

endmodule
