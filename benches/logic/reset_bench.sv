// =============================================================================
// reset_bench.sv  unknown controller outputs during and after reset
// =============================================================================

`timescale 1ns / 1ps

module reset_bench;

    // -------------------------------------------------------------------------
    // Bench settings
    // -------------------------------------------------------------------------

    localparam real PERIOD      = 100.0;       // ns, 10 MHz
    localparam real SUPPLY      = 1.8;         // V
    localparam real LIGHT_LOAD  = 0.5e-3;      // A
    localparam real SAMPLE      = 1.0;         // ns
    localparam real TEST_LIMIT  = 30000.0;     // ns
    localparam int  LISTED      = 20;          // unknown samples printed

    // -------------------------------------------------------------------------
    // Model and controller
    // -------------------------------------------------------------------------

    logic clk;
    logic clk_run = 1'b0;
    logic en      = 1'b0;
    logic rst_n;
    logic start;
    real  i_bench = LIGHT_LOAD;
    real  vin     = SUPPLY;

    logic       model_above;
    logic       model_below;
    real        vout;
    real        vg;
    logic       load_on;
    logic [7:0] count;
    logic       overflow;
    logic       flag;
    logic       done;

    // clk stays unknown until it is started
    always @(posedge clk_run) begin
        clk = 1'b0;
        while (clk_run) begin
            #(PERIOD / 2) clk = ~clk;
        end
    end

    vashi_model model (
        .clk     (clk),
        .en      (en),
        .load_on (load_on),
        .i_bench (i_bench),
        .vin     (vin),
        .above   (model_above),
        .below   (model_below),
        .vout    (vout),
        .vg      (vg)
    );

    // comparator lines unknown until the model drives them
    logic lines_known = 1'b0;

    wire above = lines_known ? model_above : 1'bx;
    wire below = lines_known ? model_below : 1'bx;

    step_ctrl dut (
        .clk      (clk),
        .rst_n    (rst_n),
        .start    (start),
        .above    (above),
        .below    (below),
        .load_on  (load_on),
        .count    (count),
        .overflow (overflow),
        .flag     (flag),
        .done     (done)
    );

    // -------------------------------------------------------------------------
    // Sampling
    // -------------------------------------------------------------------------

    int  samples  = 0;
    int  unknowns = 0;
    bit  sampling = 1'b0;

    // Icarus 13 reports a concatenation as unknown in $isunknown, so the
    // outputs are reduced with XOR instead, which is X when any bit is.
    task automatic sample(input string when);
        samples++;
        if ((^{load_on, count, overflow, flag, done}) === 1'bx) begin
            unknowns++;
            if (unknowns <= LISTED)
                $display({"FAIL at %0.3f ns: unknown output %s ",
                          "(load_on %b count %b overflow %b flag %b done %b)"},
                         $realtime, when, load_on, count, overflow, flag, done);
        end
    endtask

    always #(SAMPLE) if (sampling) sample("on the sample grid");

    always @(load_on or count or overflow or flag or done)
        if (sampling) sample("at an output change");

    // -------------------------------------------------------------------------
    // Test steps
    // -------------------------------------------------------------------------

    task automatic pulse_start();
        @(posedge clk) #5 start = 1'b1;
        @(posedge clk) #5 start = 1'b0;
    endtask

    task automatic run_test();
        pulse_start();
        fork : watchdog
            @(posedge done) disable watchdog;
            #(TEST_LIMIT) disable watchdog;
        join
        #(5.0 * PERIOD);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    initial begin
        // everything unknown, then reset without a clock
        #50 rst_n = 1'b0;
        #1  sampling = 1'b1;

        // clock starts under reset with unknown inputs
        #(69.0) clk_run = 1'b1;
        #(10.0 * PERIOD);

        // inputs known, model enabled, reset released just after an edge
        start       = 1'b0;
        lines_known = 1'b1;
        en          = 1'b1;
        #(20.0 * PERIOD);
        @(posedge clk) #0.3 rst_n = 1'b1;
        #(60.0 * PERIOD);

        // a test, then reset in its middle with start unknown
        run_test();
        fork
            pulse_start();
        join_none
        @(posedge load_on);
        #(3.0 * PERIOD + 41.0) rst_n = 1'b0;
        start = 1'bx;
        #(2.0 * PERIOD) start = 1'b0;
        @(posedge clk) #(PERIOD / 2) rst_n = 1'b1;
        #(40.0 * PERIOD);

        // reset shorter than a clock period, and with the clock stopped
        @(posedge clk) #20 rst_n = 1'b0;
        #30 rst_n = 1'b1;
        #(20.0 * PERIOD);
        clk_run = 1'b0;
        #(2.0 * PERIOD) rst_n = 1'b0;
        #(2.0 * PERIOD) rst_n = 1'b1;
        #(2.0 * PERIOD) clk_run = 1'b1;

        // a last test after all of that
        #(40.0 * PERIOD);
        run_test();

        if (unknowns > LISTED)
            $display("FAIL: %0d further unknown samples not listed", unknowns - LISTED);
        $display("reset_samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
