// -----------------------------------------------------------------------------
// gamutbias_ctrl_power_tb.v    routed controller through one wake-up
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module gamutbias_ctrl_power_tb;

    localparam real PERIOD      = 30518.0;
    localparam real READY_DELAY = 90000.0;
    localparam int  IDLE_CYCLES = 64;
    localparam int  DONE_LIMIT  = 40;

    reg         clk = 1'b0;
    reg         en = 1'b0;
    reg         ready = 1'b0;
    reg         cmp = 1'b0;
    reg         lam_sign = 1'b0;
    reg  [2:0]  lam_mag = 3'd3;
    reg         window = 1'b0;
    wire        loop_en, cal, cc_en, cmp_clk, done;
    wire [5:0]  trim;
    wire [15:0] steer;

    reg [8*8-1:0]    name;
    reg [8*1024-1:0] vcd;
    integer          target;
    integer          cycles;

    gamutbias_ctrl dut (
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
        .trim     (trim),
        .steer    (steer),
        .done     (done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // comparator answer
    always @(posedge cmp_clk) cmp <= trim > target;

    // -------------------------------------------------------------------------
    // Dump windows
    // -------------------------------------------------------------------------

    // Each window opens and closes a quarter period after a clock edge, where
    // no net moves, and the marker toggles at both ends so that the first and
    // last time stamps of the VCD bound it. The wake-up window therefore ends
    // a quarter period into DONE.
    task open_window;
        begin
            $dumpfile(vcd);
            $dumpvars(0, dut);
            $dumpvars(1, window);
            window = 1'b1;
        end
    endtask

    task close_window;
        begin
            window = 1'b0;
            $dumpflush;
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        if (!$value$plusargs("window=%s", name) || !$value$plusargs("vcd=%s", vcd) ||
            !$value$plusargs("target=%d", target)) begin
            $display("power_tb: +window=wake|idle, +vcd=FILE and +target=CODE are required");
            $finish;
        end

        // en, then ready after the core start-up
        repeat (3) @(negedge clk);
        #(PERIOD / 4);
        if (name == "wake") open_window();
        #1;
        en = 1'b1;
        #(READY_DELAY);
        ready = 1'b1;

        // cycles from ready to done
        cycles = 0;
        while (done !== 1'b1 && cycles < DONE_LIMIT) begin
            @(posedge clk);
            #(PERIOD / 4);
            cycles = cycles + 1;
        end
        if (name == "wake") close_window();
        $display("wake_cycles = %0d", cycles);
        $display("code = %0d", trim);

        // idle with the clock running
        if (name == "idle") begin
            open_window();
            repeat (IDLE_CYCLES) #(PERIOD);
            close_window();
        end
        $display("window = %0s", name);
        $finish;
    end

endmodule
