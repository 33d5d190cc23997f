// =============================================================================
// step_ctrl_tb.sv  self-checking Icarus testbench of step_ctrl
// =============================================================================

`timescale 1ns / 1ps

module step_ctrl_tb;

    // -------------------------------------------------------------------------
    // Device under test
    // -------------------------------------------------------------------------

    localparam real PERIOD = 100.0;

    logic       clk   = 1'b0;
    logic       rst_n;
    logic       start = 1'b0;
    logic       above = 1'b0;
    logic       below = 1'b0;
    logic       load_on;
    logic [7:0] count;
    logic       overflow;
    logic       flag;
    logic       done;

    step_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    int checks   = 0;
    int failures = 0;

    logic [7:0] count_at_done;
    logic       overflow_at_done;
    logic       flag_at_done;

    // -------------------------------------------------------------------------
    // Helpers
    // -------------------------------------------------------------------------

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // Icarus 13 reports a concatenation as unknown in $isunknown, so the
    // outputs are reduced with XOR instead, which is X when any bit is.
    function automatic bit outputs_known();
        return (^{load_on, count, overflow, flag, done}) !== 1'bx;
    endfunction

    task automatic pulse_start();
        @(posedge clk) #5 start = 1'b1;
        @(posedge clk) #5 start = 1'b0;
    endtask

    task automatic wait_done(input real timeout);
        fork : watchdog
            @(posedge done) disable watchdog;
            #(timeout) disable watchdog;
        join
    endtask

    // Drive below as the lower comparator sees one load step: it rises soon
    // after load_on and falls at re-entry. A negative re-entry keeps it high.
    task automatic drive_below(input real reentry);
        @(posedge load_on);
        #20 below = 1'b1;
        if (reentry >= 0) begin
            #(reentry - 20) below = 1'b0;
        end
    endtask

    task automatic drive_above(input real at, input real width);
        @(posedge load_on);
        #(at) above = 1'b1;
        #(width) above = 1'b0;
    endtask

    // Emulate the release overshoot: above rises together with load_on's fall.
    task automatic drive_release(input real width);
        @(negedge load_on);
        above = 1'b1;
        #(width) above = 1'b0;
    endtask

    // One complete test. at < 0 means no trip during the settling.
    task automatic run_test(input real reentry, input real at, input real width,
                            input bit overshoot);
        below = 1'b0;
        above = 1'b0;
        fork
            pulse_start();
            drive_below(reentry);
            if (at >= 0) drive_above(at, width);
            if (overshoot) drive_release(250.0);
        join_none
        @(posedge load_on);
        wait_done(40000.0);
        #1;
        check(done === 1'b1, "done never rose");
        check(load_on === 1'b0, "load_on still high at done");
        count_at_done    = count;
        overflow_at_done = overflow;
        flag_at_done     = flag;
        wait fork;
        #1000;
    endtask

    // Results are checked at done and again after the release has ended.
    task automatic expect_result(input int expected_count, input bit expected_overflow,
                                 input bit expected_flag, input string name);
        check({count_at_done, overflow_at_done, flag_at_done} === {count, overflow, flag},
              $sformatf("%s: outputs changed after done", name));
        check(count === 8'(expected_count),
              $sformatf("%s: count %0d, expected %0d", name, count, expected_count));
        check(overflow === expected_overflow,
              $sformatf("%s: overflow %b, expected %b", name, overflow, expected_overflow));
        check(flag === expected_flag,
              $sformatf("%s: flag %b, expected %b", name, flag, expected_flag));
    endtask

    // -------------------------------------------------------------------------
    // Freeze before release
    // -------------------------------------------------------------------------

    // The flag must be frozen a whole cycle before load_on falls, because a
    // zero-delay bench cannot see the race when both change on one edge.
    logic armed_before_edge;

    always @(posedge clk) armed_before_edge = dut.armed;

    always @(negedge load_on)
        if (rst_n === 1'b1)
            check(armed_before_edge === 1'b0, "flag still armed on the edge that drops load_on");

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    real reentry_times [] = '{137.0, 150.0, 263.0, 455.0, 650.0, 999.0, 2345.0, 10050.0};
    real pulse_widths  [] = '{10.0, 30.0, 60.0};

    initial begin
        // reset from unknown
        #10  rst_n = 1'b0;
        #240;
        check(outputs_known(), "unknown output in reset");
        check({load_on, count, overflow, flag, done} === '0, "outputs not cleared by reset");
        rst_n = 1'b1;
        #300;
        check(outputs_known(), "unknown output after reset");

        // count against re-entry, clean settle
        foreach (reentry_times[i]) begin
            run_test(reentry_times[i], -1.0, 0.0, 1'b0);
            expect_result(int'($floor(reentry_times[i] / PERIOD)), 1'b0, 1'b0,
                          $sformatf("re-entry %0.0f ns", reentry_times[i]));
        end

        // short trips at ten offsets within the clock period
        foreach (pulse_widths[w]) begin
            for (int offset = 0; offset < 10; offset++) begin
                run_test(650.0, 200.0 + 10.0 * offset + 1.0, pulse_widths[w], 1'b0);
                expect_result(6, 1'b0, 1'b1,
                              $sformatf("%0.0f ns trip at offset %0d", pulse_widths[w], offset));

                // the next clean test must clear the flag
                run_test(650.0, -1.0, 0.0, 1'b0);
                expect_result(6, 1'b0, 1'b0, "clean test after a trip");
            end
        end

        // trip during the hold after re-entry
        run_test(650.0, 650.0 + 4.0 * PERIOD, 30.0, 1'b0);
        expect_result(6, 1'b0, 1'b1, "trip during the hold");

        // release overshoot alone
        foreach (reentry_times[i]) begin
            run_test(reentry_times[i], -1.0, 0.0, 1'b1);
            expect_result(int'($floor(reentry_times[i] / PERIOD)), 1'b0, 1'b0,
                          $sformatf("release overshoot, re-entry %0.0f ns", reentry_times[i]));
        end

        // trip while idle
        #333 above = 1'b1;
        #60  above = 1'b0;
        #500;
        check(flag === 1'b0, "flag set by a trip while idle");

        // saturation
        run_test(25550.0, -1.0, 0.0, 1'b1);
        expect_result(255, 1'b0, 1'b0, "re-entry at 255 cycles");
        run_test(25650.0, -1.0, 0.0, 1'b1);
        expect_result(255, 1'b1, 1'b0, "re-entry at 256 cycles");
        run_test(-1.0, -1.0, 0.0, 1'b0);
        expect_result(255, 1'b1, 1'b0, "no re-entry");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
