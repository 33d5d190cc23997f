// =============================================================================
// step_ctrl_bench.sv  step test controller around the LDO model
// =============================================================================

`timescale 1ns / 1ps

module step_ctrl_bench;

    // -------------------------------------------------------------------------
    // Bench settings
    // -------------------------------------------------------------------------

    localparam real PERIOD       = 100.0;      // ns, 10 MHz
    localparam real SUPPLY       = 1.8;        // V
    localparam real LIGHT_LOAD   = 0.5e-3;     // A
    localparam real HEAVY_LOAD   = 5.0e-3;     // A
    localparam real MINIMUM_LOAD = 50e-6;      // A
    localparam real LOST_LOAD    = 1.0;        // A, beyond the pass device
    localparam real VREF_LOW     = 1.19;       // V
    localparam real QUIET        = 1000.0;     // ns without a comparator decision
    localparam real SETTLE_LIMIT = 200000.0;   // ns
    localparam real TEST_LIMIT   = 40000.0;    // ns
    localparam real BENCH_LIMIT  = 50.0e6;     // ns

    localparam int HOLD_CYCLES = 8;
    localparam int SYNC_STAGES = 2;
    localparam int FULL_SCALE  = 256;          // count 255 with overflow
    localparam int NO_REENTRY  = 1000;

    // -------------------------------------------------------------------------
    // Model and controller
    // -------------------------------------------------------------------------

    logic clk     = 1'b0;
    logic en      = 1'b0;
    logic rst_n   = 1'b0;
    logic start   = 1'b0;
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

    always #(PERIOD / 2) clk = ~clk;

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

    // comparator lines between model and controller
    logic above_from_model = 1'b1;
    logic below_from_model = 1'b1;
    logic above_inject     = 1'b0;
    logic below_drive      = 1'b0;

    wire above = (above_from_model ? model_above : 1'b0) | above_inject;
    wire below = below_from_model ? model_below : below_drive;

    step_ctrl #(.HOLD_CYCLES(HOLD_CYCLES)) dut (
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
    // Line history
    // -------------------------------------------------------------------------

    real below_times  [$];
    bit  below_levels [$];
    real above_times  [$];
    bit  above_levels [$];

    real last_decision = 0.0;
    real start_edge    = 0.0;
    real load_rise     = -1.0;
    real load_fall     = -1.0;
    real done_rise     = -1.0;
    int  load_edges    = 0;

    initial begin
        below_times.push_back(0.0);
        below_levels.push_back(1'b0);
        above_times.push_back(0.0);
        above_levels.push_back(1'b0);
    end

    always @(below) begin
        below_times.push_back($realtime);
        below_levels.push_back(below === 1'b1);
    end

    always @(above) begin
        above_times.push_back($realtime);
        above_levels.push_back(above === 1'b1);
    end

    always @(model_above or model_below) last_decision = $realtime;

    // the last edge that sampled start opens the test
    always @(posedge clk) if (start === 1'b1) start_edge = $realtime;

    always @(load_on) begin
        load_edges++;
        if (load_on === 1'b1) load_rise = $realtime;
        if (load_on === 1'b0) load_fall = $realtime;
    end

    always @(posedge done) done_rise = $realtime;

    // Level of a line at time t. With at_edge set, a change at exactly t is
    // already seen, which is how a zero-delay sample may resolve that race.
    // Icarus 13 crashes on a return from inside nested loops, so the searches
    // below run their loops to the end.
    function automatic bit below_level(input real t, input bit at_edge);
        bit level = below_levels[0];
        foreach (below_times[i])
            if (below_times[i] < t || (at_edge && below_times[i] == t))
                level = below_levels[i];
        return level;
    endfunction

    function automatic bit above_level(input real t, input bit at_edge);
        bit level = above_levels[0];
        foreach (above_times[i])
            if (above_times[i] < t || (at_edge && above_times[i] == t))
                level = above_levels[i];
        return level;
    endfunction

    task automatic forget_before(input real t);
        while (below_times.size() > 1 && below_times[1] < t) begin
            void'(below_times.pop_front());
            void'(below_levels.pop_front());
        end
        while (above_times.size() > 1 && above_times[1] < t) begin
            void'(above_times.pop_front());
            void'(above_levels.pop_front());
        end
    endtask

    // -------------------------------------------------------------------------
    // Expected results from the line history
    // -------------------------------------------------------------------------

    // First clock edge, counted from the start edge, that sees below low
    // after an edge from the one before the start edge on has seen it high.
    // NO_REENTRY when there is none before the count runs out.
    function automatic int reentry_edge(input bit at_edge);
        bit seen  = 1'b0;
        int first = NO_REENTRY;
        for (int j = -1; j <= FULL_SCALE + 1; j++) begin
            if (below_level(start_edge + j * PERIOD, at_edge))
                seen = 1'b1;
            else if (seen && first == NO_REENTRY)
                first = j;
        end
        return first;
    endfunction

    // the fall of below just before that edge
    function automatic real reentry_fall(input bit at_edge);
        int  first = reentry_edge(at_edge);
        real limit = start_edge + first * PERIOD;
        real fall  = -1.0;
        if (first != NO_REENTRY)
            foreach (below_times[i])
                if (i > 0 && !below_levels[i] && below_levels[i - 1] &&
                    (below_times[i] < limit || (at_edge && below_times[i] == limit)))
                    fall = below_times[i];
        return fall;
    endfunction

    // Whole clock periods from the start edge to the fall. A fall exactly on
    // an edge belongs to the earlier period once that edge has seen it.
    function automatic int expected_count(input bit at_edge);
        real fall = reentry_fall(at_edge);
        int  periods;
        if (fall < 0.0)
            periods = FULL_SCALE;
        else if (at_edge)
            periods = int'($ceil((fall - start_edge) / PERIOD)) - 1;
        else
            periods = int'($floor((fall - start_edge) / PERIOD));
        if (periods < 0)
            periods = 0;
        return periods > FULL_SCALE ? FULL_SCALE : periods;
    endfunction

    // load_on holds for the synchroniser, the hold and the freeze after the
    // edge that sees re-entry, or falls after the freeze on overflow
    function automatic real expected_load_fall(input bit at_edge);
        int first = reentry_edge(at_edge);
        if (first == NO_REENTRY || first > FULL_SCALE)
            return start_edge + (FULL_SCALE + SYNC_STAGES + 1) * PERIOD;
        return start_edge + (first + SYNC_STAGES + HOLD_CYCLES + 1) * PERIOD;
    endfunction

    // above high anywhere from the start edge to the freeze, one period
    // before load_on fell
    function automatic bit expected_flag(input bit at_edge);
        real freeze  = load_fall - PERIOD;
        bit  tripped = above_level(start_edge, 1'b1) || (at_edge && above_level(start_edge, 1'b0));
        foreach (above_times[i])
            if (above_levels[i] && ((above_times[i] > start_edge && above_times[i] < freeze) ||
                                    (at_edge && above_times[i] == freeze)))
                tripped = 1'b1;
        return tripped;
    endfunction

    // first upward crossing of VREF_LOW by vout after the start edge
    real vout_entry = -1.0;
    bit  vout_low   = 1'b0;

    always @(vout) begin
        if (vout < VREF_LOW)
            vout_low = 1'b1;
        else if (vout_low && vout_entry < 0.0 && $realtime > start_edge)
            vout_entry = $realtime;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, message);
        end
    endtask

    // The flag must be frozen a whole cycle before load_on falls, because a
    // zero-delay bench cannot see the race when both change on one edge.
    logic armed_before_edge;

    always @(posedge clk) armed_before_edge = dut.armed;

    always @(negedge load_on)
        if (rst_n === 1'b1)
            check(armed_before_edge === 1'b0, "flag still armed on the edge that drops load_on");

    // -------------------------------------------------------------------------
    // Test steps
    // -------------------------------------------------------------------------

    real settle_time = 0.0;

    // Wait until the model's comparators have been quiet for QUIET with the
    // output in the dead zone.
    task automatic settle(input string name);
        real begun = $realtime;
        while ($realtime - begun < SETTLE_LIMIT &&
               !(model_above === 1'b0 && model_below === 1'b0 &&
                 $realtime - last_decision >= QUIET))
            #(PERIOD);
        settle_time = $realtime - begun;
        check(model_above === 1'b0 && model_below === 1'b0 && $realtime - last_decision >= QUIET,
              $sformatf("%s: model not settled at %0.3g mA within %0.0f us",
                        name, i_bench * 1e3, SETTLE_LIMIT / 1000.0));
    endtask

    task automatic pulse_start();
        @(posedge clk) #5 start = 1'b1;
        @(posedge clk) #5 start = 1'b0;
    endtask

    task automatic wait_done();
        fork : watchdog
            @(posedge done) disable watchdog;
            #(TEST_LIMIT) disable watchdog;
        join
        #1;
    endtask

    task automatic open_test();
        load_fall  = -1.0;
        done_rise  = -1.0;
        load_edges = 0;
        vout_entry = -1.0;
        vout_low   = 1'b0;
        pulse_start();
        forget_before(start_edge - 2.0 * PERIOD);
    endtask

    // Compare the finished test with what the lines showed. restarted means
    // load_on stayed high across a later start edge.
    task automatic close_test(input string name, input bit restarted);
        int         count_before, count_after, result;
        bit         flag_before, flag_after;
        logic [7:0] count_done;
        logic       overflow_done;
        logic       flag_done;
        real        fall;

        wait_done();
        check(done === 1'b1, $sformatf("%s: done never rose", name));
        check(load_on === 1'b0, $sformatf("%s: load_on still high at done", name));
        check(load_edges == (restarted ? 1 : 2) && load_fall > start_edge &&
              (restarted || load_rise == start_edge),
              $sformatf("%s: load_on not one pulse from the start edge (%0d edges)",
                        name, load_edges));
        check(done_rise == load_fall + PERIOD,
              $sformatf("%s: done at %0.1f ns, load_on fell at %0.1f ns", name, done_rise,
                        load_fall));

        count_before = expected_count(1'b0);
        count_after  = expected_count(1'b1);
        flag_before  = expected_flag(1'b0);
        flag_after   = expected_flag(1'b1);
        result       = overflow === 1'b1 ? FULL_SCALE : int'(count);
        fall         = reentry_fall(1'b0);

        check(count_before == result || count_after == result,
              $sformatf("%s: count %0d overflow %b, expected %s (below fell %0.1f ns after start)",
                        name, count, overflow, describe(count_before), fall - start_edge));
        check((^{load_on, count, overflow, flag, done}) !== 1'bx,
              $sformatf("%s: unknown output at done", name));
        check(overflow !== 1'b1 || count === 8'd255,
              $sformatf("%s: count %0d with overflow", name, count));
        check(flag === flag_before || flag === flag_after,
              $sformatf("%s: flag %b, expected %b", name, flag, flag_before));

        check(load_fall == expected_load_fall(1'b0) || load_fall == expected_load_fall(1'b1),
              $sformatf("%s: load_on fell %0.1f ns after start, expected %0.1f ns",
                        name, load_fall - start_edge, expected_load_fall(1'b0) - start_edge));

        $display({"%-44s count %3d  overflow %b  flag %b  below fell %8.1f ns  ",
                  "vout in %8.1f ns  settled in %6.1f us"},
                 name, count, overflow, flag, fall < 0.0 ? -1.0 : fall - start_edge,
                 vout_entry < 0.0 ? -1.0 : vout_entry - start_edge, settle_time / 1000.0);
        settle_time = 0.0;

        // results hold from done until the next start
        count_done    = count;
        overflow_done = overflow;
        flag_done     = flag;
        #(4.0 * PERIOD);
        check({count_done, overflow_done, flag_done, done} === {count, overflow, flag, 1'b1},
              $sformatf("%s: outputs changed after done", name));
    endtask

    function automatic string describe(input int expected);
        if (expected == FULL_SCALE)
            return "255 with overflow";
        return $sformatf("%0d", expected);
    endfunction

    // -------------------------------------------------------------------------
    // Line stimuli
    // -------------------------------------------------------------------------

    task automatic inject_above(input real delay, input real width);
        #(delay) above_inject = 1'b1;
        #(width) above_inject = 1'b0;
    endtask

    task automatic inject_after_load(input real delay, input real width);
        @(posedge load_on);
        inject_above(delay, width);
    endtask

    // above pulse placed against the freeze edge, which follows the first
    // clock edge after re-entry by the synchroniser and the hold
    task automatic inject_at_freeze(input real offset, input real width);
        wait (below === 1'b1);
        @(negedge below);
        @(posedge clk);
        inject_above((SYNC_STAGES + HOLD_CYCLES) * PERIOD + offset, width);
    endtask

    // below as an ideal comparator sees one load step; negative re-entry
    // keeps it high
    task automatic drive_below(input real reentry);
        @(posedge load_on);
        #20 below_drive = 1'b1;
        if (reentry >= 0.0)
            #(reentry - 20.0) below_drive = 1'b0;
    endtask

    task automatic connect_model(input bit connected);
        above_from_model = connected;
        below_from_model = connected;
        below_drive      = 1'b0;
    endtask

    // -------------------------------------------------------------------------
    // Test cases
    // -------------------------------------------------------------------------

    // count within one of the whole periods until vout itself re-entered
    task automatic normal_test(input real load, input string name);
        int periods;
        i_bench = load;
        settle(name);
        open_test();
        close_test(name, 1'b0);
        periods = int'($floor((vout_entry - start_edge) / PERIOD));
        check(vout_entry >= 0.0 && int'(count) >= periods - 1 && int'(count) <= periods + 1,
              $sformatf("%s: count %0d, vout re-entered %0.1f ns after start", name, count,
                        vout_entry - start_edge));
    endtask

    // above pulse at a delay after the start edge, with the model's below
    task automatic trip_test(input real delay, input real width, input string name);
        settle(name);
        fork
            open_test();
            inject_after_load(delay, width);
        join
        close_test(name, 1'b0);
        check(expected_flag(1'b0), $sformatf("%s: pulse outside the armed window", name));
    endtask

    task automatic freeze_test(input real offset, input real width, input bit armed,
                               input string name);
        settle(name);
        fork
            open_test();
            inject_at_freeze(offset, width);
        join
        close_test(name, 1'b0);
        check(expected_flag(1'b0) == armed,
              $sformatf("%s: pulse not where intended against the freeze", name));
    endtask

    task automatic release_test(input real offset, input real width, input string name);
        settle(name);
        fork
            open_test();
            begin
                @(negedge load_on);
                inject_above(offset, width);
            end
        join
        close_test(name, 1'b0);
    endtask

    // bench load falls during the settling, so the output overshoots
    task automatic load_drop_test(input real drop_at, input string name);
        bit tripped;
        i_bench = HEAVY_LOAD;
        settle(name);
        fork
            open_test();
            begin
                @(posedge load_on);
                #(drop_at) i_bench = MINIMUM_LOAD;
            end
        join
        close_test(name, 1'b0);
        tripped = expected_flag(1'b0);
        check(tripped, $sformatf("%s: the model never tripped above while armed", name));
        i_bench = LIGHT_LOAD;
    endtask

    task automatic restart_test(input real delay, input string name);
        settle(name);
        open_test();
        #(delay);
        open_test();
        close_test(name, 1'b1);
    endtask

    task automatic restart_after_trip_test(input string name);
        settle(name);
        fork
            open_test();
            inject_after_load(PERIOD + 21.0, 30.0);
        join
        #(3.0 * PERIOD);
        open_test();
        close_test(name, 1'b1);
    endtask

    // Reset halfway through the settling: outputs clear at once, and the
    // controller stays idle until the next start.
    task automatic reset_test(input real delay, input bit tripped, input string name);
        settle(name);
        fork
            open_test();
            if (tripped) inject_after_load(PERIOD + 21.0, 30.0);
        join_none
        @(posedge load_on);
        #(delay);
        if (tripped)
            check(flag === 1'b1, $sformatf("%s: flag not set before the reset", name));
        rst_n = 1'b0;
        #1;
        check({load_on, count, overflow, flag, done} === '0,
              $sformatf("%s: outputs not cleared by reset", name));
        #(3.0 * PERIOD + 17.0) rst_n = 1'b1;
        wait fork;
        #(20.0 * PERIOD);
        check({load_on, count, overflow, flag, done} === '0,
              $sformatf("%s: controller left idle after reset", name));
        normal_test(LIGHT_LOAD, {name, ", next test"});
    endtask

    // ideal lines, re-entry at a fixed time after load_on
    task automatic driven_test(input real reentry, input real trip_delay, input bit overshoot,
                               input string name);
        connect_model(1'b0);
        fork
            open_test();
            drive_below(reentry);
            if (trip_delay >= 0.0) begin
                @(posedge load_on);
                inject_above(trip_delay, 30.0);
            end
            if (overshoot) begin
                @(negedge load_on);
                inject_above(0.0, 250.0);
            end
        join_none
        @(posedge load_on);
        close_test(name, 1'b0);
        wait fork;
        connect_model(1'b1);
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------

    real widths   [] = '{10.0, 30.0, 60.0};
    real offsets  [] = '{0.5, 20.5, 40.5, 60.5, 80.5, 99.5};
    real reentries[] = '{137.0, 150.0, 263.0, 455.0, 650.0, 999.0, 2345.0};

    initial begin
        // reset, then start-up of the model
        #(2.0 * PERIOD + 13.0);
        check({load_on, count, overflow, flag, done} === '0, "outputs not cleared by reset");
        en = 1'b1;
        #(10.0 * PERIOD);
        rst_n = 1'b1;

        // normal tests
        normal_test(LIGHT_LOAD, "normal, 0.5 mA");
        check(overflow === 1'b0 && flag === 1'b0, "normal, 0.5 mA: not a clean settle");
        normal_test(MINIMUM_LOAD, "normal, 50 uA");
        normal_test(HEAVY_LOAD, "normal, 5 mA");
        i_bench = LIGHT_LOAD;

        // upper comparator trips through the model
        load_drop_test(250.0, "bench load falls before re-entry");
        load_drop_test(400.0, "bench load falls during the hold");

        // overflow
        i_bench = LIGHT_LOAD;
        settle("load beyond the loop");
        fork
            open_test();
            begin
                @(posedge load_on);
                #(PERIOD) i_bench = LOST_LOAD;
            end
        join
        close_test("load beyond the loop", 1'b0);
        check(overflow === 1'b1, "load beyond the loop: no overflow");
        i_bench = LIGHT_LOAD;

        // start again during a test
        restart_test(2.0 * PERIOD + 30.0, "restart during the settling");
        restart_test(7.0 * PERIOD + 30.0, "restart during the hold");
        check(overflow === 1'b1, "restart during the hold: below rose again");
        restart_after_trip_test("restart clears an earlier trip");

        // reset in the middle of a test
        reset_test(2.0 * PERIOD + 37.0, 1'b0, "reset during the settling");
        reset_test(3.0 * PERIOD + 37.0, 1'b1, "reset after a trip");

        // short above pulses during the settling, then at the freeze and release
        foreach (widths[w]) begin
            foreach (offsets[o])
                trip_test(2.0 * PERIOD + offsets[o], widths[w],
                          $sformatf("%0.0f ns trip at %0.1f ns", widths[w], offsets[o]));
            freeze_test(-(widths[w] + 1.0), widths[w], 1'b1,
                        $sformatf("%0.0f ns trip ending before the freeze", widths[w]));
            freeze_test(-widths[w] / 2.0, widths[w], 1'b1,
                        $sformatf("%0.0f ns trip across the freeze", widths[w]));
            freeze_test(1.0, widths[w], 1'b0,
                        $sformatf("%0.0f ns trip after the freeze", widths[w]));
            release_test(0.0, widths[w],
                         $sformatf("%0.0f ns trip with the release", widths[w]));
            release_test(PERIOD + 10.0, widths[w],
                         $sformatf("%0.0f ns trip after done", widths[w]));
        end

        // trip while idle leaves the next test clean
        settle("trip while idle");
        inject_above(33.0, 60.0);
        #(5.0 * PERIOD);
        check(flag === 1'b0, "flag set by a trip while idle");
        normal_test(LIGHT_LOAD, "clean test after an idle trip");

        // ideal lines: re-entry sweep, saturation and release overshoot
        foreach (reentries[i])
            driven_test(reentries[i], -1.0, 1'b0,
                        $sformatf("ideal re-entry at %0.0f ns", reentries[i]));
        foreach (reentries[i])
            driven_test(reentries[i], -1.0, 1'b1,
                        $sformatf("ideal re-entry at %0.0f ns, overshoot", reentries[i]));
        driven_test(25550.0, -1.0, 1'b1, "ideal re-entry at 255.5 periods");
        driven_test(25650.0, -1.0, 1'b1, "ideal re-entry at 256.5 periods");
        driven_test(-1.0, -1.0, 1'b1, "ideal lines, no re-entry");
        driven_test(650.0, 650.0 + 4.0 * PERIOD, 1'b0, "ideal lines, trip during the hold");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(BENCH_LIMIT);
        failures++;
        $display("FAIL at %0.1f ns: bench time limit reached", $realtime);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
