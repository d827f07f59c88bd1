// -----------------------------------------------------------------------------
// gamutbias_ctrl_cosim.sv    controller wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

// vlnggen reorders scalar ports, so every signal travels in one of two
// vectors. d_cosim maps its first port to the most significant bit.
module gamutbias_ctrl_cosim (
    input  logic [7:0]  ins,
    output logic [26:0] outs
);

    logic        clk, en, ready, cmp, lam_sign;
    logic [2:0]  lam_mag;
    logic        loop_en, cal, cc_en, cmp_clk, done;
    logic [5:0]  sar_trim, trim;
    logic [15:0] steer;

    assign {clk, en, ready, cmp, lam_sign, lam_mag} = ins;

    gamutbias_ctrl ctrl (
        .clk      (clk),
        .en       (en),
        .ready    (ready),
        .cmp      (cmp),
        .lam_sign (lam_sign),
        .lam_mag  (lam_mag),
        .loop_en  (loop_en),
        .cal      (cal),
        .cc_en    (cc_en),
        .cmp_clk  (cmp_clk),
        .trim     (sar_trim),
        .steer    (steer),
        .done     (done)
    );

    // -------------------------------------------------------------------------
    // Held code for temperature runs
    // -------------------------------------------------------------------------

    // A file named hold_after_done in the working folder, holding a decimal
    // code from 0 to 63, forces that code from the second cycle after done
    // to the end of the run, so that one run reads the found code and then
    // a held one. The shell reads the file and ends the simulator on a file
    // that does not hold such a code, because the d_cosim shim frees the
    // context of the model that $fopen and $fatal need. Exit status 254
    // means no file.
    localparam string READ_LATE_HOLD =
        {"test -f hold_after_done || exit 254; ",
         "v=$(tr -d ' \\n\\r' < hold_after_done); ",
         "case \"$v\" in ''|*[!0-9]*) v=64;; esac; ",
         "[ \"$v\" -le 63 ] && exit \"$v\"; ",
         "echo 'hold_after_done does not hold a code from 0 to 63' >&2; ",
         "kill -TERM $PPID; exit 255"};

    logic       late_hold;
    logic [5:0] late_code;

    initial begin
        integer status;
        late_hold = 1'b0;
        late_code = 6'd0;
        status    = $system(READ_LATE_HOLD);
        if (status >= 0 && status <= 63) begin
            late_hold = 1'b1;
            late_code = status[5:0];
            $display("gamutbias_ctrl_cosim: trim held at %0d after done", status);
        end
    end

    // -------------------------------------------------------------------------
    // Closed-loop step probe
    // -------------------------------------------------------------------------

    // A file named probe_trim holding a code c from 0 to 62 forces c for four
    // cycles from the eighth cycle after done, then c + 1 for four cycles,
    // then returns the SAR result, so a bench can read the closed-loop offset
    // at both codes of one step.
    localparam string READ_PROBE =
        {"test -f probe_trim || exit 254; ",
         "v=$(tr -d ' \\n\\r' < probe_trim); ",
         "case \"$v\" in ''|*[!0-9]*) v=64;; esac; ",
         "[ \"$v\" -le 62 ] && exit \"$v\"; ",
         "echo 'probe_trim does not hold a code from 0 to 62' >&2; ",
         "kill -TERM $PPID; exit 255"};

    logic       probe;
    logic [5:0] probe_code;
    logic [4:0] after_done;

    initial begin
        integer status;
        probe      = 1'b0;
        probe_code = 6'd0;
        status     = $system(READ_PROBE);
        if (status >= 0 && status <= 62) begin
            probe      = 1'b1;
            probe_code = status[5:0];
            $display("gamutbias_ctrl_cosim: step probe at %0d", status);
        end
    end

    always_ff @(posedge clk or negedge en) begin
        if (!en)                            after_done <= 5'd0;
        else if (done && after_done != 5'd31) after_done <= after_done + 5'd1;
    end

    logic probe_low, probe_high;
    assign probe_low  = probe && after_done >= 5'd8  && after_done < 5'd12;
    assign probe_high = probe && after_done >= 5'd12 && after_done < 5'd16;

    logic late_held;
    assign late_held = late_hold && after_done >= 5'd2;

    assign trim = late_held  ? late_code :
                  probe_low  ? probe_code :
                  probe_high ? probe_code + 6'd1 :
                  sar_trim;

    // -------------------------------------------------------------------------
    // Output vector
    // -------------------------------------------------------------------------

    assign outs = {loop_en, cal, cc_en, cmp_clk, trim, steer, done};

endmodule
