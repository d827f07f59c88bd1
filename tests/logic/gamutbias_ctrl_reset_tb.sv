// -----------------------------------------------------------------------------
// gamutbias_ctrl_reset_tb.sv    unknown outputs after reset from X state
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gamutbias_ctrl_reset_tb;

    localparam real PERIOD = 30518.0;
    localparam int  TARGET = 37;

    logic        clk = 1'b0;
    logic        en = 1'b1;
    logic        ready = 1'b1;
    logic        cmp = 1'b0;
    logic        lam_sign = 1'b1;
    logic [2:0]  lam_mag = 3'd5;
    logic        loop_en, cal, cc_en, cmp_clk, done;
    logic [5:0]  trim;
    logic [15:0] steer;

    logic [26:0] outputs;
    logic [26:0] unknown = '0;
    int          samples = 0;

    gamutbias_ctrl dut (.*);

    assign outputs = {loop_en, cal, cc_en, cmp_clk, trim, steer, done};

    always #(PERIOD / 2) clk = ~clk;

    always @(posedge cmp_clk) cmp <= (trim > TARGET);

    task automatic sample;
        for (int i = 0; i < 27; i++)
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
        samples++;
    endtask

    // An FSM branch can turn an X flop into a wrong but known value after
    // release, so a wake-up that misses its done or its code also counts
    // those outputs as unknown.
    initial begin
        int unknown_outputs;

        // en falls before the first clock edge, so every flop is still X
        #(PERIOD / 4);
        en = 1'b0;
        #1;
        sample();
        repeat (4) begin
            #(PERIOD / 2);
            sample();
        end

        // the whole sequence after release
        en = 1'b1;
        repeat (120) begin
            #(PERIOD / 4);
            sample();
        end
        if (done !== 1'b1) unknown[0] = 1'b1;
        if (trim !== TARGET[5:0]) unknown[22:17] = 6'b111111;

        unknown_outputs = $countones(unknown);
        if (samples == 0) unknown_outputs = 27;
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
