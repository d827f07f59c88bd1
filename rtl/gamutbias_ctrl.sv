// -----------------------------------------------------------------------------
// gamutbias_ctrl.sv    wake-up sequencer, offset SAR, lambda decoder
// -----------------------------------------------------------------------------

module gamutbias_ctrl (
    input  logic        clk,
    input  logic        en,
    input  logic        ready,
    input  logic        cmp,
    input  logic        lam_sign,
    input  logic [2:0]  lam_mag,
    output logic        loop_en,
    output logic        cal,
    output logic        cc_en,
    output logic        cmp_clk,
    output logic [5:0]  trim,
    output logic [15:0] steer,
    output logic        done
);

    typedef enum logic [2:0] {
        SETTLE = 3'd0,
        TRY    = 3'd1,
        TEST   = 3'd2,
        FINAL  = 3'd3,
        DONE   = 3'd4,
        RETRY  = 3'd5,
        RETEST = 3'd6
    } state_t;

    localparam logic [5:0] MID_CODE = 6'b100000;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------

    logic       arst_n;
    logic [1:0] sync_q;
    logic       rst_n;

    assign arst_n = en & ready;

    always_ff @(posedge clk or negedge arst_n) begin
        if (!arst_n) sync_q <= 2'b00;
        else         sync_q <= {sync_q[0], 1'b1};
    end

    assign rst_n = sync_q[1];

    // -------------------------------------------------------------------------
    // Sequencer and SAR
    // -------------------------------------------------------------------------

    state_t     state;
    logic [1:0] count;
    logic [2:0] bit_index;
    logic [5:0] code;
    logic       testing;
    logic       strobe;
    logic [5:0] found;
    logic       upward;
    logic [5:0] decided;

    // code after the decision of bit 0
    assign decided = {code[5:1], ~cmp};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SETTLE;
            count     <= 2'd2;
            bit_index <= 3'd5;
            code      <= MID_CODE;
            testing   <= 1'b0;
            strobe    <= 1'b0;
            found     <= MID_CODE;
            upward    <= 1'b0;
        end else begin
            case (state)
                SETTLE: begin
                    if (count == 2'd0) begin
                        state           <= TRY;
                        code[bit_index] <= 1'b1;
                    end else begin
                        count <= count - 2'd1;
                    end
                end

                TRY: begin
                    if (count != 2'd0) begin
                        count <= count - 2'd1;
                    end else begin
                        state   <= TEST;
                        testing <= 1'b1;
                        // the two last decisions get a second TEST cycle
                        if (bit_index < 3'd2) begin
                            count  <= 2'd1;
                            strobe <= 1'b0;
                        end else begin
                            count  <= 2'd0;
                            strobe <= 1'b1;
                        end
                    end
                end

                TEST: begin
                    if (count == 2'd0) begin
                        testing         <= 1'b0;
                        strobe          <= 1'b0;
                        code[bit_index] <= ~cmp;
                        if (bit_index != 3'd0) begin
                            state                  <= TRY;
                            bit_index              <= bit_index - 3'd1;
                            code[bit_index - 3'd1] <= 1'b1;
                            // The first two TESTs can end with ota_out some
                            // 600 mV from pg, so the loop closes with a kick
                            // on a code 16 or 8 steps away. Their TRYs get a
                            // second cycle, because one left the core ringing
                            // into the next TEST at slow_cold.
                            count                  <= bit_index >= 3'd4 ? 2'd1 : 2'd0;
                        end else begin
                            // A boundary of the found code was decided by the
                            // short TEST of a higher bit. It is tried again
                            // with the long integration: code + 1 for an odd
                            // code, the code itself for an even one.
                            found <= decided;
                            if (decided[0] && decided != 6'd63) begin
                                state  <= RETRY;
                                upward <= 1'b1;
                                code   <= decided + 6'd1;
                            end else if (!decided[0] && decided != 6'd0) begin
                                state  <= RETRY;
                                upward <= 1'b0;
                            end else begin
                                state <= FINAL;
                                count <= 2'd3;
                            end
                        end
                    end else begin
                        count  <= count - 2'd1;
                        strobe <= 1'b1;
                    end
                end

                RETRY: begin
                    state   <= RETEST;
                    testing <= 1'b1;
                    count   <= 2'd2;
                    strobe  <= 1'b0;
                end

                RETEST: begin
                    if (count == 2'd0) begin
                        testing <= 1'b0;
                        strobe  <= 1'b0;
                        state   <= FINAL;
                        count   <= 2'd3;
                        if (upward) code <= cmp ? found : found + 6'd1;
                        else        code <= cmp ? found - 6'd1 : found;
                    end else begin
                        count  <= count - 2'd1;
                        strobe <= count == 2'd1;
                    end
                end

                FINAL: begin
                    if (count == 2'd0) begin
                        state <= DONE;
                    end else begin
                        count <= count - 2'd1;
                    end
                end

                default: state <= DONE;
            endcase
        end
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    assign loop_en = ~testing;
    assign cal     = testing;
    assign cc_en   = ~testing;
    assign trim    = code;
    assign done    = state == DONE;

    // strobe only changes while clk is high, so the gated strobe has no glitch
    assign cmp_clk = strobe & ~clk;

    assign steer = 16'd1 << {lam_sign, lam_mag};

endmodule
