// -----------------------------------------------------------------------------
// gamutbias_ctrl_tb.sv    self-checking testbench of the wake-up controller
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gamutbias_ctrl_tb;

    localparam real PERIOD = 30518.0;

    // cycles from the first clock edge after release, by the edge that starts them
    localparam int FIRST_SETTLE = 2;
    localparam int FIRST_TRY    = 5;
    localparam int FIRST_DONE   = 25;
    localparam int RETEST_ADD   = 4;

    // rising edges from the first one with en and ready high to the one that
    // raises done, in a wake-up with the re-test
    localparam int WAKE_EDGES   = 28;

    logic        clk = 1'b0;
    logic        en = 1'b0;
    logic        ready = 1'b0;
    logic        cmp = 1'b0;
    logic        lam_sign = 1'b0;
    logic [2:0]  lam_mag = 3'd0;
    logic        loop_en, cal, cc_en, cmp_clk, done;
    logic [5:0]  trim;
    logic [15:0] steer;

    int checks   = 0;
    int failures = 0;
    int seed     = 20261;
    int target   = 0;
    bit flip     = 1'b0;

    gamutbias_ctrl dut (.*);

    // -------------------------------------------------------------------------
    // Clock
    // -------------------------------------------------------------------------

    // A held clock skips its edges on the same grid, so it stops at its
    // level and resumes with the edge it would have made.
    bit clock_held = 1'b0;

    always #(PERIOD / 2) if (!clock_held) clk = ~clk;

    // -------------------------------------------------------------------------
    // Comparator model
    // -------------------------------------------------------------------------

    // ota_out ends above pg when the trial code is above the part's own code.
    // flip makes the next decision wrong once, as noise can.
    always @(posedge cmp_clk) begin
        cmp  <= (trim > target[5:0]) ^ flip;
        flip <= 1'b0;
    end

    // -------------------------------------------------------------------------
    // Output activity
    // -------------------------------------------------------------------------

    int loop_events   = 0;
    int result_events = 0;
    int strobes       = 0;
    int releases      = 0;

    always @(loop_en, cal, cc_en, cmp_clk) loop_events++;
    always @(trim, done) result_events++;
    always @(posedge cmp_clk) strobes++;

    // The release itself has no output of its own, so it is watched inside.
    always @(posedge dut.rst_n) releases++;

    // -------------------------------------------------------------------------
    // Wake-up length
    // -------------------------------------------------------------------------

    // Rising edges are counted from the first one with en and ready high, and
    // done_edge keeps the count at the edge that raised done. This is kept
    // apart from the reference sequencer, so that both must agree.
    int ready_edges = 0;
    int done_edge   = 0;

    always @(posedge clk or negedge en or negedge ready)
        if (en && ready) ready_edges++;
        else             ready_edges = 0;

    always @(posedge done) done_edge = ready_edges;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %0t ns: %s (loop_en %b cal %b cc_en %b cmp_clk %b trim %b done %b)",
                     $time, what, loop_en, cal, cc_en, cmp_clk, trim, done);
        end
    endtask

    task automatic check_outputs(input bit testing, input logic [5:0] code,
                                 input bit finished, input string what);
        check(loop_en === ~testing && cc_en === ~testing && cal === testing &&
              trim === code && done === finished, what);
    endtask

    task automatic check_reset_values(input string what);
        check(loop_en === 1'b1 && cal === 1'b0 && cc_en === 1'b1 &&
              cmp_clk === 1'b0 && trim === 6'b100000 && done === 1'b0, what);
    endtask

    // -------------------------------------------------------------------------
    // Planned mode change
    // -------------------------------------------------------------------------

    typedef enum {RELEASE, SETTLE, TRY, TEST, RETRY, RETEST, FINAL, DONE} step_t;
    typedef enum {NO_CHANGE, EN_LOW, READY_LOW, CLOCK_STOP_HIGH, CLOCK_STOP_LOW} change_t;

    // The change acts once, in cycle change_cycle of the state change_step
    // (counted from 0, and of bit change_bit for TRY and TEST). A drop of en
    // or ready starts change_offset periods after the rising edge of that
    // cycle and lasts change_length periods. A clock stop lasts change_length
    // whole periods.
    change_t change        = NO_CHANGE;
    step_t   change_step   = TEST;
    int      change_bit    = 0;
    int      change_cycle  = 0;
    real     change_offset = 0.0;
    real     change_length = 0.0;
    bit      change_made   = 1'b0;

    // Stops the clock at its level for change_length and checks that the
    // state holds and that cmp_clk stays at cmp_level.
    task automatic stop_clock(input bit testing, input logic [5:0] code, input bit finished,
                              input logic cmp_level);
        logic level;
        int   loop_mark, result_mark;

        level       = clk;
        clock_held  = 1'b1;
        loop_mark   = loop_events;
        result_mark = result_events;
        repeat ($rtoi(2 * change_length)) begin
            #(PERIOD / 2);
            check(clk === level && cmp_clk === cmp_level,
                  $sformatf("cmp_clk %b with the clock stopped %s", cmp_level, level ? "high" : "low"));
            check_outputs(testing, code, finished,
                          $sformatf("state held with the clock stopped %s", level ? "high" : "low"));
        end
        check(loop_events == loop_mark && result_events == result_mark,
              "no output moved with the clock stopped");
        clock_held = 1'b0;
        change     = NO_CHANGE;
    endtask

    // -------------------------------------------------------------------------
    // One wake-up, checked cycle by cycle
    // -------------------------------------------------------------------------

    // Releases reset at a random point of the low half of a cycle.
    task automatic release_reset;
        @(negedge clk);
        #($urandom(seed) % 10000);
        en    = 1'b1;
        ready = 1'b1;
        #1;
        check_reset_values("reset values just after release");
    endtask

    // Checks the outputs in both halves of every cycle from the first clock
    // edge after release against a reference sequencer. A nonzero
    // abort_cycle drops en, or ready when abort_by_ready is set, at a random
    // point of that cycle and checks the reset values. A planned change acts
    // where it is placed, and a drop returns with interrupted set once en
    // and ready are high again.
    task automatic follow(input int code_target, input int abort_cycle, input bit abort_by_ready,
                          input bit first_wrong, output bit interrupted);
        step_t      step, last_step;
        logic [5:0] code, found;
        int         k, last_k, left, cycle, done_cycle, step_cycle, loop_mark, result_mark,
                    strobe_mark;
        bit         testing, strobe, aborted, wrong, upward, high, here;

        target = code_target;
        flip   = first_wrong;
        wrong  = first_wrong;
        done_cycle = FIRST_DONE;

        step = RELEASE;
        code = 6'b100000;
        k    = 5;
        left = 0;
        step_cycle  = 0;
        aborted     = 1'b0;
        interrupted = 1'b0;
        done_edge   = 0;
        for (cycle = 1; cycle <= FIRST_DONE + RETEST_ADD + 3 && !aborted && !interrupted; cycle++) begin
            @(posedge clk);
            last_step = step;
            last_k    = k;

            // reference sequencer
            case (step)
                RELEASE: if (cycle == FIRST_SETTLE) step = SETTLE;
                SETTLE: if (cycle == FIRST_TRY) begin
                    step    = TRY;
                    code[k] = 1'b1;
                    left    = 1;
                end
                TRY: begin
                    left--;
                    if (left == 0) begin
                        step = TEST;
                        left = k < 2 ? 2 : 1;
                    end
                end
                TEST: begin
                    left--;
                    if (left == 0) begin
                        if ((code > target[5:0]) ^ wrong) code[k] = 1'b0;
                        wrong = 1'b0;
                        k--;
                        if (k >= 0) begin
                            step    = TRY;
                            code[k] = 1'b1;
                            left    = k >= 3 ? 2 : 1;
                        end else if (code[0] && code != 6'd63) begin
                            step   = RETRY;
                            found  = code;
                            upward = 1'b1;
                            code   = code + 6'd1;
                        end else if (!code[0] && code != 6'd0) begin
                            step   = RETRY;
                            found  = code;
                            upward = 1'b0;
                        end else begin
                            step = FINAL;
                            left = 4;
                        end
                        if (step == RETRY) done_cycle = FIRST_DONE + RETEST_ADD;
                    end
                end
                RETRY: begin
                    step = RETEST;
                    left = 3;
                end
                RETEST: begin
                    left--;
                    if (left == 0) begin
                        high = code > target[5:0];
                        if (upward) code = high ? found : found + 6'd1;
                        else        code = high ? found - 6'd1 : found;
                        step = FINAL;
                        left = 4;
                    end
                end
                FINAL: begin
                    left--;
                    if (left == 0) step = DONE;
                end
                default: ;
            endcase
            testing = step == TEST || step == RETEST;
            strobe  = testing && left == 1;
            check((step == DONE) == (cycle >= done_cycle), $sformatf("sequence length, cycle %0d", cycle));

            // place of the planned change
            step_cycle = step == last_step && k == last_k ? step_cycle + 1 : 0;
            here = change != NO_CHANGE && step == change_step && step_cycle == change_cycle &&
                   (k == change_bit || !(step == TRY || step == TEST));
            if (here) begin
                change_made = 1'b1;
                strobe_mark = strobes;
            end

            if (abort_cycle == cycle) begin
                #(1000 + $urandom(seed) % int'(PERIOD - 2000));
                if (abort_by_ready) ready = 1'b0;
                else                en    = 1'b0;
                #1;
                check_reset_values(abort_by_ready ? "reset by ready" : "reset by en");
                #(PERIOD * (1 + $urandom(seed) % 3));
                check_reset_values("reset values held");
                aborted = 1'b1;
            end else if (here && (change == EN_LOW || change == READY_LOW)) begin
                // the outputs just before the drop, then the reset values
                #(change_offset * PERIOD - 1);
                check(cmp_clk === (strobe && change_offset > 0.5),
                      $sformatf("cmp_clk before the drop in %s", step.name()));
                check_outputs(testing, code, step == DONE, $sformatf("outputs before the drop in %s", step.name()));
                if (change == EN_LOW) en    = 1'b0;
                else                  ready = 1'b0;
                #1;
                check_reset_values($sformatf("reset values at once after the drop in %s", step.name()));
                loop_mark   = loop_events;
                result_mark = result_events;
                #(change_length * PERIOD - 2);
                check_reset_values("reset values at the end of the drop");
                en    = 1'b1;
                ready = 1'b1;
                #1;
                check_reset_values("reset values just after the return");
                check(loop_events == loop_mark && result_events == result_mark,
                      "no output moved while en or ready was low");
                change      = NO_CHANGE;
                interrupted = 1'b1;
            end else begin
                #(PERIOD / 4);
                check(cmp_clk === 1'b0, $sformatf("cmp_clk low in cycle %0d, first half", cycle));
                check_outputs(testing, code, step == DONE, $sformatf("cycle %0d, first half", cycle));

                if (here && change == CLOCK_STOP_HIGH) stop_clock(testing, code, step == DONE, 1'b0);

                @(negedge clk);
                #(PERIOD / 4);
                check(cmp_clk === strobe, $sformatf("cmp_clk in cycle %0d, second half", cycle));
                check_outputs(testing, code, step == DONE, $sformatf("cycle %0d, second half", cycle));

                // cmp_clk stays high through a stop in the low half of a strobe cycle
                if (here && change == CLOCK_STOP_LOW) stop_clock(testing, code, step == DONE, strobe);

                if (here && (change_step == TEST || change_step == RETEST))
                    check(strobes - strobe_mark == strobe, "one comparator strobe in a strobe cycle only");
            end
        end

        // codes 0 and 63 skip the re-test
        if (!aborted && !interrupted)
            check(done_edge - 1 == WAKE_EDGES - (done_cycle == FIRST_DONE ? RETEST_ADD : 0),
                  $sformatf("done %0d rising edges after the first with en and ready high",
                            done_edge - 1));

        // After a wrong first decision the re-test mends only a code one step
        // from the null, such as 31 for 32, and the reference checks the rest.
        if (!aborted && !interrupted && (!first_wrong || target == 31 || target == 32))
            check(trim === target[5:0], $sformatf("final code %0d for target %0d", trim, target));
    endtask

    task automatic wake(input int code_target, input int abort_cycle, input bit abort_by_ready,
                        input bit first_wrong = 1'b0);
        bit interrupted;

        release_reset();
        follow(code_target, abort_cycle, abort_by_ready, first_wrong, interrupted);
    endtask

    // One wake-up through a planned change, then a power-down. A drop
    // restarts the calibration, which must run its whole count again.
    task automatic wake_through(input change_t kind, input step_t step, input int bit_index,
                                input int cycle, input real offset, input real length,
                                input int code_target);
        bit interrupted;

        change        = kind;
        change_step   = step;
        change_bit    = bit_index;
        change_cycle  = cycle;
        change_offset = offset;
        change_length = length;
        change_made   = 1'b0;

        release_reset();
        follow(code_target, 0, 1'b0, 1'b0, interrupted);
        check(change_made, $sformatf("%s reached in %s", kind.name(), step.name()));
        if (interrupted) follow(code_target, 0, 1'b0, 1'b0, interrupted);
        check(!interrupted && done === 1'b1 && trim === code_target[5:0],
              $sformatf("done with code %0d after %s", code_target, kind.name()));
        change = NO_CHANGE;
        power_down();
    endtask

    task automatic power_down;
        en = 1'b0;
        #1;
        check_reset_values("power-down");
        #(PERIOD * 2);
    endtask

    // -------------------------------------------------------------------------
    // Short en pulse from power-down
    // -------------------------------------------------------------------------

    // The pulse starts start ns after a rising clock edge. ready either stays
    // high, so that en alone holds the reset, or is set after en and cleared
    // with it as the core's latch is.
    task automatic en_pulse(input real start, input real width, input bit ready_follows);
        int loop_mark, result_mark, release_mark;

        ready = ~ready_follows;
        @(posedge clk);
        #(start);
        check_reset_values("power-down before a short en pulse");
        loop_mark    = loop_events;
        result_mark  = result_events;
        release_mark = releases;

        en = 1'b1;
        if (ready_follows) begin
            #(width / 2);
            ready = 1'b1;
            #(width / 2);
        end else begin
            #(width);
        end
        en = 1'b0;
        if (ready_follows) ready = 1'b0;

        repeat (8) begin
            #(PERIOD / 2);
            check_reset_values("reset values after a short en pulse");
        end
        check(loop_events == loop_mark && result_events == result_mark,
              $sformatf("no output moved for an en pulse of %0.0f ns", width));
        check(releases == release_mark, $sformatf("no release for an en pulse of %0.0f ns", width));
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        int i, code_target, loop_mark, result_mark;
        logic [5:0] kept;

        // lambda decode in reset
        for (i = 0; i < 16; i++) begin
            {lam_sign, lam_mag} = i[3:0];
            #10;
            check(steer === 16'd1 << i, $sformatf("steer for lambda code %0d in reset", i));
        end

        // chosen targets, then random ones
        for (i = 0; i < 24; i++) begin
            case (i)
                0: code_target = 0;
                1: code_target = 63;
                2: code_target = 32;
                3: code_target = 31;
                4: code_target = 37;
                5: code_target = 42;
                6: code_target = 21;
                7: code_target = 1;
                default: code_target = $urandom(seed) % 64;
            endcase
            wake(code_target, 0, 1'b0);
            power_down();
        end

        // a wrong first decision, which only the re-test of the found
        // code's boundary can mend (31|32 is decided by bit 5)
        for (i = 0; i < 8; i++) begin
            case (i)
                0: code_target = 32;
                1: code_target = 31;
                2: code_target = 33;
                3: code_target = 30;
                default: code_target = $urandom(seed) % 64;
            endcase
            wake(code_target, 0, 1'b0, 1'b1);
            power_down();
        end

        // resets by en and by ready at random points
        for (i = 0; i < 12; i++) begin
            wake($urandom(seed) % 64, 1 + $urandom(seed) % (FIRST_DONE + RETEST_ADD + 2), i[0]);
            en    = 1'b1;
            ready = 1'b1;
            power_down();
            wake($urandom(seed) % 64, 0, 1'b0);
            power_down();
        end

        // en glitches, after done and mid-sequence, then a checked restart
        wake(50, 0, 1'b0);
        for (i = 0; i < 4; i++) begin
            @(posedge clk);
            #(PERIOD / 8);
            en = 1'b0;
            #200;
            check_reset_values("en glitch resets");
            en = 1'b1;
            wake(i == 3 ? 63 : $urandom(seed) % 64, i < 3 ? 10 + 5 * i : 0, 1'b0);
            en    = 1'b1;
            ready = 1'b1;
        end
        power_down();

        // en pulses shorter than a period from power-down, some across a
        // rising edge, which sets only the first synchroniser flop
        for (i = 0; i < 7; i++) begin
            case (i)
                0: en_pulse(PERIOD / 4, 50.0, 1'b0);
                1: en_pulse(PERIOD / 4, PERIOD / 2, 1'b0);
                2: en_pulse(PERIOD / 4, PERIOD - 500, 1'b0);
                3: en_pulse(PERIOD - 100, 50.0, 1'b0);
                4: en_pulse(PERIOD - 100, PERIOD / 2, 1'b0);
                5: en_pulse(PERIOD - 100, PERIOD - 500, 1'b0);
                default: en_pulse(PERIOD / 4, PERIOD - 500, 1'b1);
            endcase
        end
        wake(44, 0, 1'b0);
        power_down();

        // en low for less than a period during the search (offset and
        // length in periods)
        //           change           state   bit cycle offset length target
        wake_through(EN_LOW,          TRY,    4,  0,    0.125, 0.05,  37);
        wake_through(EN_LOW,          TEST,   3,  0,    0.75,  0.5,   42);
        wake_through(EN_LOW,          TEST,   0,  1,    0.6,   0.85,  21);
        wake_through(EN_LOW,          RETEST, 0,  2,    0.8,   0.5,   32);

        // brown-outs: ready low, then high again
        wake_through(READY_LOW,       SETTLE, 0,  1,    0.3,   0.4,   29);
        wake_through(READY_LOW,       TEST,   2,  0,    0.7,   3.5,   13);
        wake_through(READY_LOW,       TEST,   1,  1,    0.9,   0.5,   50);
        wake_through(READY_LOW,       RETEST, 0,  2,    0.75,  0.6,   31);
        wake_through(READY_LOW,       FINAL,  0,  3,    0.55,  2.3,   6);
        wake_through(READY_LOW,       DONE,   0,  1,    0.2,   1.7,   58);

        // clock stopped in TEST, in strobe cycles and in a cycle without one
        wake_through(CLOCK_STOP_HIGH, TEST,   4,  0,    0.0,   8.0,   37);
        wake_through(CLOCK_STOP_LOW,  TEST,   4,  0,    0.0,   8.0,   37);
        wake_through(CLOCK_STOP_HIGH, TEST,   1,  0,    0.0,   20.0,  26);
        wake_through(CLOCK_STOP_LOW,  TEST,   1,  0,    0.0,   20.0,  26);
        wake_through(CLOCK_STOP_HIGH, TEST,   0,  1,    0.0,   8.0,   26);
        wake_through(CLOCK_STOP_LOW,  TEST,   0,  1,    0.0,   8.0,   26);

        // lambda changes after done, with the clock running
        wake(11, 0, 1'b0);
        kept        = trim;
        loop_mark   = loop_events;
        result_mark = result_events;
        for (i = 0; i < 48; i++) begin
            #($urandom(seed) % int'(PERIOD));
            {lam_sign, lam_mag} = i < 16 ? i[3:0] : $urandom(seed) % 16;
            #1;
            check(steer === 16'd1 << {lam_sign, lam_mag},
                  $sformatf("steer for lambda code %0d after done", {lam_sign, lam_mag}));
            check(done === 1'b1 && trim === kept, "done and trim kept through a lambda change");
        end
        check(loop_events == loop_mark, "no loop signal moved through the lambda changes");
        check(result_events == result_mark, "trim and done still through the lambda changes");

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
