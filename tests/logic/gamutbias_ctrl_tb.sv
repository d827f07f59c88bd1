// -----------------------------------------------------------------------------
// gamutbias_ctrl_tb.sv    self-checking testbench of the wake-up controller
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gamutbias_ctrl_tb;

    localparam real PERIOD = 30518.0;

    // cycles from the first clock edge after release, by the edge that starts them
    localparam int FIRST_TRY  = 7;
    localparam int FIRST_DONE = 25;
    localparam int RETEST_ADD = 4;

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

    always #(PERIOD / 2) clk = ~clk;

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
    // One wake-up, checked cycle by cycle
    // -------------------------------------------------------------------------

    // Releases reset at a random point of the cycle, then checks the outputs
    // in both halves of every cycle against a reference sequencer. A nonzero
    // abort_cycle drops en, or ready when abort_by_ready is set, at a random
    // point of that cycle and checks the reset values.
    typedef enum {WAIT, TRY, TEST, RETRY, RETEST, FINAL, DONE} step_t;

    task automatic wake(input int code_target, input int abort_cycle, input bit abort_by_ready,
                        input bit first_wrong = 1'b0);
        step_t      step;
        logic [5:0] code, found;
        int         k, left, cycle, done_cycle;
        bit         testing, strobe, aborted, wrong, upward, high;

        target = code_target;
        flip   = first_wrong;
        wrong  = first_wrong;
        done_cycle = FIRST_DONE;
        @(negedge clk);
        #($urandom(seed) % 10000);
        en    = 1'b1;
        ready = 1'b1;
        #1;
        check_reset_values("reset values just after release");

        step = WAIT;
        code = 6'b100000;
        k    = 5;
        left    = 0;
        aborted = 1'b0;
        for (cycle = 1; cycle <= FIRST_DONE + RETEST_ADD + 3 && !aborted; cycle++) begin
            @(posedge clk);

            // reference sequencer
            case (step)
                WAIT: if (cycle == FIRST_TRY) begin
                    step    = TRY;
                    code[k] = 1'b1;
                end
                TRY: begin
                    step = TEST;
                    left = k < 2 ? 2 : 1;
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

            if (abort_cycle == cycle) begin
                #(1000 + $urandom(seed) % int'(PERIOD - 2000));
                if (abort_by_ready) ready = 1'b0;
                else                en    = 1'b0;
                #1;
                check_reset_values(abort_by_ready ? "reset by ready" : "reset by en");
                #(PERIOD * (1 + $urandom(seed) % 3));
                check_reset_values("reset values held");
                aborted = 1'b1;
            end else begin
                #(PERIOD / 4);
                check(cmp_clk === 1'b0, $sformatf("cmp_clk low in cycle %0d, first half", cycle));
                check_outputs(testing, code, step == DONE, $sformatf("cycle %0d, first half", cycle));

                #(PERIOD / 2);
                check(cmp_clk === strobe, $sformatf("cmp_clk in cycle %0d, second half", cycle));
                check_outputs(testing, code, step == DONE, $sformatf("cycle %0d, second half", cycle));
            end
        end
        // After a wrong first decision the re-test mends only a code one step
        // from the null, such as 31 for 32, and the reference checks the rest.
        if (!aborted && (!first_wrong || target == 31 || target == 32))
            check(trim === target[5:0], $sformatf("final code %0d for target %0d", trim, target));
    endtask

    task automatic power_down;
        en = 1'b0;
        #1;
        check_reset_values("power-down");
        #(PERIOD * 2);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        int i, code_target;

        // lambda decode, in reset and after a wake-up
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

        // steer follows the inputs with done high
        wake(11, 0, 1'b0);
        for (i = 0; i < 16; i++) begin
            {lam_sign, lam_mag} = i[3:0];
            #10;
            check(steer === 16'd1 << i, $sformatf("steer for lambda code %0d after done", i));
        end

        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    end

endmodule
