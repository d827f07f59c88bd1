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
        SYNC   = 3'd0,
        SETTLE = 3'd1,
        TRY    = 3'd2,
        TEST   = 3'd3,
        FINAL  = 3'd4,
        DONE   = 3'd5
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

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state     <= SYNC;
            count     <= 2'd1;
            bit_index <= 3'd5;
            code      <= MID_CODE;
            testing   <= 1'b0;
            strobe    <= 1'b0;
        end else begin
            case (state)
                SYNC: begin
                    if (count == 2'd0) begin
                        state <= SETTLE;
                        count <= 2'd2;
                    end else begin
                        count <= count - 2'd1;
                    end
                end

                SETTLE: begin
                    if (count == 2'd0) begin
                        state           <= TRY;
                        code[bit_index] <= 1'b1;
                    end else begin
                        count <= count - 2'd1;
                    end
                end

                TRY: begin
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

                TEST: begin
                    if (count == 2'd0) begin
                        testing         <= 1'b0;
                        strobe          <= 1'b0;
                        code[bit_index] <= ~cmp;
                        if (bit_index == 3'd0) begin
                            state <= FINAL;
                            count <= 2'd3;
                        end else begin
                            state                  <= TRY;
                            bit_index              <= bit_index - 3'd1;
                            code[bit_index - 3'd1] <= 1'b1;
                        end
                    end else begin
                        count  <= count - 2'd1;
                        strobe <= 1'b1;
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
