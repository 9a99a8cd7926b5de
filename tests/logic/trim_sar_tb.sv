// Trim sequencer testbench

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD    = 10.0;
    localparam real SETTLE    = 2.0 * PERIOD;
    localparam real HO_DELAY  = 4.0;
    localparam real PD_DELAY  = 0.3;
    localparam real TOLERANCE = 0.001;
    localparam int  MAX_START_TO_DONE = 32;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test = 1'b0;
    logic       start = 1'b0;
    logic       sign = 1'b0;
    logic       pulse;
    logic [3:0] code;
    logic       busy;
    logic       done;

    trim_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .test  (test),
        .start (start),
        .sign  (sign),
        .pulse (pulse),
        .code  (code),
        .busy  (busy),
        .done  (done)
    );

    always #(PERIOD / 2.0) clk = !clk;

    int failures = 0;
    int cases = 0;
    int seed = 7;

    task automatic fail(input string message);
        failures++;
        $display("  FAIL at %0.3f ns: %s", $realtime, message);
    endtask

    // Model the delay paths and phase detector
    // SIGN is driven x outside the window in which the detector output is
    // valid, so a decision taken on a wrong sample turns the code unknown.
    real step_ns = 0.2;
    real offset_ns = 0.0;
    int  best = 8;
    real lo_delay = HO_DELAY;
    int  generation = 0;

    function automatic real skew_ns(input int trial_code);
        return step_ns * (trial_code - best) + offset_ns;
    endfunction

    function automatic real magnitude(input real value);
        return (value < 0.0) ? -value : value;
    endfunction

    function automatic int least_skew_code();
        int found = 0;
        for (int trial_code = 1; trial_code < 16; trial_code++)
            if (magnitude(skew_ns(trial_code)) < magnitude(skew_ns(found)))
                found = trial_code;
        return found;
    endfunction

    always @(posedge pulse) begin : detector_rise
        int  this_generation;
        real both_high;

        generation++;
        this_generation = generation;
        lo_delay = HO_DELAY + skew_ns(code);
        both_high = (lo_delay > HO_DELAY ? lo_delay : HO_DELAY) + PD_DELAY;
        sign = 1'bx;
        #(both_high);
        if (generation == this_generation && pulse)
            sign = (lo_delay > HO_DELAY);
    end

    always @(negedge pulse) begin : detector_fall
        int this_generation;

        this_generation = generation;
        #(lo_delay < HO_DELAY ? lo_delay : HO_DELAY);
        if (generation == this_generation)
            sign = 1'bx;
    end

    // Watch the code against TPULSE
    realtime last_code_change = 0.0;
    realtime last_test_rise = 0.0;
    realtime last_clock_rise = 0.0;
    realtime last_pulse_rise = -1.0;
    realtime last_pulse_fall = -1.0;
    logic    cut_allowed = 1'b0;
    int      pulses = 0;
    logic [3:0] first_pulse_code;

    always @(posedge clk) last_clock_rise = $realtime;
    always @(code) last_code_change = $realtime;
    always @(posedge test) last_test_rise = $realtime;

    always @(posedge pulse) begin
        if ($realtime - last_code_change < SETTLE - TOLERANCE)
            fail($sformatf("code changed %0.3f ns before TPULSE rose",
                           $realtime - last_code_change));
        if ($realtime - last_test_rise < SETTLE - TOLERANCE)
            fail($sformatf("test rose %0.3f ns before TPULSE rose",
                           $realtime - last_test_rise));
        if ($realtime - last_clock_rise > TOLERANCE)
            fail("TPULSE rose away from a TCK edge");
        if (!busy)
            fail("TPULSE rose while not busy");
        if (pulses > 0 && !cut_allowed &&
            ($realtime - last_pulse_rise > 6.0 * PERIOD + TOLERANCE ||
             $realtime - last_pulse_rise < 6.0 * PERIOD - TOLERANCE))
            fail($sformatf("decision took %0.3f ns", $realtime - last_pulse_rise));
        if (last_pulse_fall >= 0.0 && $realtime - last_pulse_fall < 4.0 * PERIOD - TOLERANCE)
            fail($sformatf("TPULSE low for only %0.3f ns", $realtime - last_pulse_fall));
        if (pulses == 0)
            first_pulse_code = code;
        pulses++;
        last_pulse_rise = $realtime;
    end

    always @(negedge pulse) begin
        last_pulse_fall = $realtime;
        if (!cut_allowed && test &&
            ($realtime - last_pulse_rise > SETTLE + TOLERANCE ||
             $realtime - last_pulse_rise < SETTLE - TOLERANCE))
            fail($sformatf("TPULSE high for %0.3f ns", $realtime - last_pulse_rise));
    end

    always @(posedge pulse)
        if (test !== 1'b1)
            fail("TPULSE rose outside test mode");

    always @(negedge test) begin
        #0.01;
        if (pulse !== 1'b0)
            fail("TPULSE still high after test fell");
    end

    // Drive start at a random phase of TCK
    task automatic raise_start();
        #({$random(seed)} % 10000 / 1000.0);
        start = 1'b1;
    endtask

    task automatic drop_start();
        #({$random(seed)} % 10000 / 1000.0);
        start = 1'b0;
    endtask

    // Wait for the launch and then for done
    // Cycles are counted from the TCK edge after start was raised.
    task automatic wait_done(output int cycles);
        cycles = 0;
        while (done !== 1'b0 && cycles < 10) begin
            @(posedge clk);
            cycles++;
        end
        while (done !== 1'b1 && cycles < 200) begin
            @(posedge clk);
            cycles++;
        end
        #1;
    endtask

    // Check a found code against the least-skew code
    task automatic check_code(input string what);
        int expected;

        expected = least_skew_code();
        if ($isunknown(code) || int'(code) - expected > 1 || expected - int'(code) > 1)
            fail($sformatf("%s gave code %0d, least skew at %0d", what, code, expected));
    endtask

    // Run one search and check the result
    task automatic run_search(input int best_code, input real offset, input real step);
        int      cycles;
        int      expected;
        logic [3:0] held;

        best = best_code;
        offset_ns = offset;
        step_ns = step;
        expected = least_skew_code();
        cases++;
        pulses = 0;
        last_pulse_fall = -1.0;

        raise_start();
        wait_done(cycles);
        drop_start();

        if (done !== 1'b1 || busy !== 1'b0)
            fail("search did not finish");
        if (cycles > MAX_START_TO_DONE)
            fail($sformatf("search took %0d cycles", cycles));
        if (pulses != 4)
            fail($sformatf("%0d TPULSEs in one search", pulses));
        if (first_pulse_code !== 4'b1000)
            fail($sformatf("first trial code %b", first_pulse_code));
        check_code("search");

        // Check that the result holds
        held = code;
        pulses = 0;
        repeat (20) @(posedge clk);
        if (code !== held || pulses != 0 || done !== 1'b1 || busy !== 1'b0)
            fail("result did not hold after done");

        $display("case %0d: best %0d offset %0.3f ns step %0.3f ns -> code %0d (least skew %0d, skew %0.3f ns), %0d cycles",
                 cases, best_code, offset, step, code, expected, skew_ns(code), cycles);
    endtask

    // Run the test sequence
    real offsets [5] = '{-0.45, -0.2, 0.0, 0.25, 0.45};
    real steps [2] = '{0.15, 0.25};
    int  cycles;

    initial begin
        $display("trim_sar_tb: reset and enter test mode");
        #(3.3 * PERIOD) rst_n = 1'b1;
        repeat (3) @(posedge clk);
        if (code !== 4'b1000 || busy !== 1'b0 || done !== 1'b0 || pulse !== 1'b0)
            fail("outputs not at their reset values");
        #2.7 test = 1'b1;
        repeat (5) @(posedge clk);

        // Sweep the least-skew code and offset
        $display("trim_sar_tb: sweep of best code, offset and step");
        foreach (steps[s])
            foreach (offsets[o])
                for (int b = 0; b < 16; b++)
                    run_search(b, offsets[o] * steps[s], steps[s]);

        // Start while not in test mode
        $display("trim_sar_tb: start outside test mode");
        #3.1 test = 1'b0;
        repeat (5) @(posedge clk);
        pulses = 0;
        start = 1'b1;
        repeat (40) @(posedge clk);
        if (pulses != 0 || busy !== 1'b0 || done !== 1'b0 || code !== 4'b1000)
            fail("start acted outside test mode");

        // Enter test mode with start already high
        $display("trim_sar_tb: enter test mode with start high");
        best = 3;
        offset_ns = 0.05;
        step_ns = 0.2;
        pulses = 0;
        #4.4 test = 1'b1;
        wait_done(cycles);
        if (done !== 1'b1 || pulses != 4)
            fail($sformatf("search on entry ended after %0d pulses", pulses));
        check_code("search on entry");
        $display("  search on entry: code %0d after %0d cycles", code, cycles);

        // Hold start high after done
        $display("trim_sar_tb: start held high after done");
        pulses = 0;
        repeat (60) @(posedge clk);
        if (pulses != 0 || done !== 1'b1)
            fail("search ran again with start held high");
        drop_start();
        repeat (3) @(posedge clk);

        // Restart during a search
        $display("trim_sar_tb: restart during a search");
        for (int delay = 3; delay < 30; delay += 4) begin
            best = 12;
            offset_ns = -0.07;
            cut_allowed = 1'b1;
            raise_start();
            repeat (delay) @(posedge clk);
            drop_start();
            repeat (2) @(posedge clk);
            best = 5;
            raise_start();
            repeat (3) @(posedge clk);
            #1;
            pulses = 0;
            cut_allowed = 1'b0;
            wait_done(cycles);
            drop_start();
            if (done !== 1'b1 || pulses != 4 || first_pulse_code !== 4'b1000)
                fail($sformatf("restart after %0d cycles ended after %0d pulses", delay, pulses));
            check_code("restart");
            $display("  restart after %0d cycles: code %0d", delay, code);
            repeat (3) @(posedge clk);
        end

        // Leave test mode during a search
        $display("trim_sar_tb: leave test mode during a search");
        for (int delay = 4; delay < 30; delay += 5) begin
            best = 9;
            offset_ns = 0.0;
            cut_allowed = 1'b1;
            raise_start();
            repeat (delay) @(posedge clk);
            #1.3 test = 1'b0;
            repeat (3) @(posedge clk);
            #1;
            if (busy !== 1'b0 || done !== 1'b0 || code !== 4'b1000)
                fail("search not abandoned on leaving test mode");
            drop_start();
            repeat (3) @(posedge clk);
            cut_allowed = 1'b0;
            #2.2 test = 1'b1;
            repeat (4) @(posedge clk);
            run_search(9, 0.0, 0.2);
        end

        // Reset during a search
        $display("trim_sar_tb: reset during a search");
        cut_allowed = 1'b1;
        raise_start();
        repeat (17) @(posedge clk);
        #2.6 rst_n = 1'b0;
        #0.1;
        if (pulse !== 1'b0 || busy !== 1'b0 || done !== 1'b0 || code !== 4'b1000)
            fail("reset did not clear the outputs");
        drop_start();
        #(3.0 * PERIOD) rst_n = 1'b1;
        repeat (4) @(posedge clk);
        cut_allowed = 1'b0;
        run_search(14, 0.08, 0.2);

        $display("trim_sar_tb: %0d searches checked", cases);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a hung run
    initial begin
        #2ms;
        fail("watchdog timeout");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
