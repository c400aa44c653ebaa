// Sequencer testbench against the reference model

`timescale 1ns / 1ps

module seq_tb;

    localparam real HALF_PERIOD = 12.5;
    localparam real SAMPLE_PERIOD = 2.5;
    localparam int SYNC_EDGES = 2;
    localparam int READY_EDGES = 8;

    // READY falls on this edge after running falls: the synchroniser's two
    // edges and READY's own flop
    localparam int READY_FALL_EDGES = 3;
    localparam int MAX_CYCLES = 200000;
    localparam int MAX_MESSAGES = 20;

    // pch may rise this long after run falls
    // The kit's functional models have no delay, so pch rises with run here.
    // The chain's own delay is a transistor figure.
    localparam real PCH_SETTLE = 5.0;

    logic clk40 = 1'b0;
    logic en;
    logic rst_n;
    logic running = 1'b0;
    wire run;
    wire pch;
    wire ready;
    wire expected_run;
    wire expected_ready;

    seq dut (
        .clk40(clk40),
        .en(en),
        .rst_n(rst_n),
        .running(running),
        .run(run),
        .pch(pch),
        .ready(ready)
    );

    seq_model #(.SYNC_EDGES(SYNC_EDGES), .READY_CYCLES(READY_EDGES - SYNC_EDGES)) model (
        .clk40(clk40),
        .en(en),
        .rst_n(rst_n),
        .running(running),
        .run(expected_run),
        .ready(expected_ready)
    );

    int seed = 20261;
    bit clock_on = 1'b1;
    int edges = 0;
    int half_periods = 0;
    bit armed = 1'b0;
    string scenario = "power-on reset";
    int scenarios = 0;
    int checks = 0;
    int failures = 0;
    int scenario_checks = 0;
    int scenario_failures = 0;
    int scenario_start = 0;

    // Record a check
    task automatic check(input bit ok, input string what, input string expected, input string seen);
        checks++;
        scenario_checks++;
        if (!ok) begin
            failures++;
            scenario_failures++;
            if (scenario_failures <= MAX_MESSAGES)
                $display("seq_tb: FAIL %s at %0.3f ns: %s: expected %s, saw %s (en %b rst_n %b running %b clk40 %s)",
                         scenario, $realtime, what, expected, seen, en, rst_n, running,
                         clock_on ? "running" : "stopped");
        end
    endtask

    task automatic expect_level(input string what, input logic seen, input logic expected);
        check(seen === expected, what, $sformatf("%b", expected), $sformatf("%b", seen));
    endtask

    task automatic expect_count(input string what, input int seen, input int expected);
        check(seen == expected, what, $sformatf("%0d", expected), $sformatf("%0d", seen));
    endtask

    task automatic expect_off(input string where);
        expect_level({where, ": run"}, run, 1'b0);
        expect_level({where, ": pch"}, pch, 1'b1);
        expect_level({where, ": READY"}, ready, 1'b0);
    endtask

    task automatic begin_scenario(input string name);
        scenario = name;
        scenario_checks = 0;
        scenario_failures = 0;
        scenario_start = edges;
    endtask

    task automatic end_scenario();
        string hidden;
        hidden = "";
        if (scenario_failures > MAX_MESSAGES)
            hidden = $sformatf(" (%0d not printed)", scenario_failures - MAX_MESSAGES);
        scenarios++;
        $display("seq_tb: %s: %0d checks, %0d failures%s, %0d cycles",
                 scenario, scenario_checks, scenario_failures, hidden, edges - scenario_start);
    endtask

    // Run CLK40, stoppable at either level
    // The edge count steps before the rising edge, so every process that the
    // edge wakes reads the new count. The run ends after MAX_CYCLES periods.
    initial forever begin
        #(HALF_PERIOD);
        half_periods++;
        if (half_periods > 2 * MAX_CYCLES)
            $fatal(1, "seq_tb: watchdog, no end after %0d CLK40 periods", MAX_CYCLES);
        if (clock_on) begin
            if (!clk40) edges++;
            clk40 = ~clk40;
        end
    end

    // Model the clock generator's running flag
    // running rises once run has been high and CLK4X on for running_delay,
    // and falls when either stops. Polling sits 3 ps past each nanosecond, so
    // running never changes at a CLK40 edge or at a sample.
    real running_delay = 60.0;
    real ring_start = 0.0;
    bit clock4x_on = 1'b1;

    always @(posedge run) ring_start = $realtime;

    initial begin
        #0.003;
        forever begin
            running = run === 1'b1 && clock4x_on && $realtime - ring_start >= running_delay;
            #1.0;
        end
    end

    task automatic start_clock4x();
        clock4x_on = 1'b1;
        ring_start = $realtime;
    endtask

    // Note the edge of each event
    int release_edge = 0;
    int run_rise_edge = 0;
    int running_rise_edge = 0;
    int running_fall_edge = 0;
    int ready_rise_edge = 0;

    always @(posedge en or posedge rst_n) release_edge = edges;
    always @(posedge run) run_rise_edge = edges;
    always @(posedge running) running_rise_edge = edges;
    always @(negedge running) running_fall_edge = edges;
    always @(posedge ready) ready_rise_edge = edges;

    // Compare with the model at every sample
    // Samples sit 7 ps past a 10 ps step, away from edges and stimulus.
    task automatic compare();
        expect_level("run against the model", run, expected_run);
        expect_level("READY against the model", ready, expected_ready);
        if (expected_run)
            expect_level("pch with run high", pch, 1'b0);
        else if ($realtime - model.run_fall_time >= PCH_SETTLE)
            expect_level("pch with run low", pch, 1'b1);
        else
            check(pch === 1'b0 || pch === 1'b1, "pch while it rises", "0 or 1", $sformatf("%b", pch));
        check(ready !== 1'b1 || pch === 1'b0, "READY against pch", "READY low or pch low",
              $sformatf("READY %b, pch %b", ready, pch));
        check(ready !== 1'b1 || run === 1'b1, "READY against run", "READY low or run high",
              $sformatf("READY %b, run %b", ready, run));
    endtask

    initial begin
        #0.617;
        forever begin
            if (armed) compare();
            #(SAMPLE_PERIOD);
        end
    end

    // Wait at least a time and land on the stimulus grid
    // Stimulus changes 3 ps past a 10 ps step, so it never meets a CLK40 edge
    // (on 12.5 ns steps) or a sample.
    task automatic pause(input real delay);
        longint now_ps;
        longint target_ps;
        now_ps = longint'($realtime * 1000.0 + 0.5);
        target_ps = (now_ps + longint'(delay * 1000.0 + 0.5) - 3) / 10 * 10 + 3;
        if (target_ps < now_ps) target_ps += 10;
        #((target_ps - now_ps) * 0.001);
    endtask

    task automatic at_phase(input real phase);
        @(posedge clk40);
        pause(phase);
    endtask

    // Step past edges, clear of the flops' updates
    task automatic next_edges(input int count);
        repeat (count) @(posedge clk40);
        #0.1;
    endtask

    task automatic wait_run(input int limit, output bit reached);
        for (int edge_count = 0; edge_count < limit && run !== 1'b1; edge_count++) next_edges(1);
        reached = run === 1'b1;
    endtask

    task automatic wait_ready(input int limit, output bit reached);
        for (int edge_count = 0; edge_count < limit && ready !== 1'b1; edge_count++) next_edges(1);
        reached = ready === 1'b1;
    endtask

    task automatic wait_running(input int limit, output bit reached);
        for (int edge_count = 0; edge_count < limit && running !== 1'b1; edge_count++) next_edges(1);
        reached = running === 1'b1;
    endtask

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    // Check that run follows the clear's release and READY follows running
    task automatic expect_start(input string where, input real delay);
        bit reached;
        wait_run(SYNC_EDGES + 2, reached);
        check(reached, {where, ": run"}, "high", "low");
        if (reached) expect_count({where, ": edges from the release to run"},
                                  run_rise_edge - release_edge, SYNC_EDGES);
        wait_ready(int'(delay / (2 * HALF_PERIOD)) + READY_EDGES + 4, reached);
        check(reached, {where, ": READY"}, "high", "low");
        if (reached) expect_count({where, ": edges from running to READY"},
                                  ready_rise_edge - running_rise_edge, READY_EDGES);
    endtask

    task automatic wake(input real phase, input real delay);
        running_delay = delay;
        at_phase(phase);
        en = 1'b1;
        expect_start("wake", delay);
    endtask

    task automatic sleep(input real phase);
        at_phase(phase);
        en = 1'b0;
        pause(PCH_SETTLE);
        expect_off("EN low");
        next_edges(4);
        expect_off("EN low, four edges later");
    endtask

    // Power-on reset
    task automatic power_on();
        begin_scenario("power-on reset");

        // Drive EN and RST_N from unknown, a falling edge for the RTL's clear
        #0.103;
        en = 1'b0;
        rst_n = 1'b0;
        #0.9;
        armed = 1'b1;
        expect_off("RST_N low");

        at_phase(3.3);
        en = 1'b1;
        next_edges(5);
        expect_off("EN high under RST_N");
        at_phase(7.1);
        en = 1'b0;
        pause(3.1);
        rst_n = 1'b1;
        next_edges(5);
        expect_off("RST_N released with EN low");
        end_scenario();
    endtask

    // EN at phases across the cycle
    task automatic wake_phases();
        begin_scenario("wake at phases across the cycle");
        wake(0.31, 5.0);
        sleep(3.1);
        wake(6.2, 61.7);
        sleep(12.4);
        wake(12.6, 150.0);
        sleep(24.7);
        wake(24.7, 20.0);
        sleep(0.3);
        repeat (6) begin
            wake(0.01 * pick(1, 2499), 0.01 * pick(500, 25000));
            next_edges(pick(0, 20));
            sleep(0.01 * pick(1, 2499));
        end
        end_scenario();
    endtask

    // running late and never (Design review, R8)
    task automatic late_running();
        begin_scenario("running late or never");
        wake(3.3, 300.0);
        sleep(5.0);
        wake(17.7, 301.3);
        sleep(5.0);
        wake(9.1, 1000.4);
        sleep(5.0);
        wake(21.0, 3000.0);
        sleep(5.0);

        running_delay = 1.0e9;
        at_phase(7.7);
        en = 1'b1;
        pause(3000.0);
        expect_level("3 us without running: run", run, 1'b1);
        expect_level("3 us without running: READY", ready, 1'b0);
        sleep(9.9);
        end_scenario();
    endtask

    // CLK40 stopped right after EN falls (Design review, R6)
    // A negative stop_after stops CLK40 that long before EN falls. EN then
    // rises again before CLK40 returns, and the start must wait for its edges.
    task automatic stop_after_fall(input real phase, input real stop_after);
        int fall_edge;
        wake(4.4, 61.7);
        next_edges(3);
        at_phase(phase);
        if (stop_after < 0.0) begin
            clock_on = 1'b0;
            pause(-stop_after);
            en = 1'b0;
            fall_edge = edges;
        end else begin
            en = 1'b0;
            fall_edge = edges;
            pause(stop_after);
            clock_on = 1'b0;
        end
        pause(PCH_SETTLE);
        expect_off($sformatf("EN low, CLK40 stopped %0.2f ns after, %0d edges since EN fell",
                             stop_after, edges - fall_edge));
        pause(1000.0);
        expect_off("EN low, CLK40 stopped for 1 us");

        en = 1'b1;
        pause(100.0);
        expect_off("EN high again, CLK40 still stopped");
        clock_on = 1'b1;
        expect_start("CLK40 back", 61.7);
        sleep(5.0);
    endtask

    task automatic clock_stops();
        begin_scenario("CLK40 stopped at EN falling");
        stop_after_fall(0.31, 0.0);
        stop_after_fall(5.5, 0.3);
        stop_after_fall(20.1, 3.3);
        stop_after_fall(8.8, 13.4);
        stop_after_fall(2.4, 22.0);
        stop_after_fall(14.2, 49.9);
        stop_after_fall(2.0, -7.3);
        repeat (4) stop_after_fall(0.01 * pick(1, 2499), 0.01 * pick(0, 5000));
        end_scenario();
    endtask

    // EN toggled while the sequencer starts
    task automatic en_toggles();
        bit reached;
        begin_scenario("EN toggled during the start");
        running_delay = 61.7;

        at_phase(1.1);
        en = 1'b1;
        pause(10.1);
        en = 1'b0;
        next_edges(4);
        expect_off("EN pulse inside one cycle");

        at_phase(20.0);
        en = 1'b1;
        pause(10.0);
        en = 1'b0;
        next_edges(4);
        expect_off("EN pulse over one edge");

        // Drop EN between run and running
        at_phase(6.6);
        en = 1'b1;
        wait_run(SYNC_EDGES + 2, reached);
        at_phase(9.9);
        en = 1'b0;
        pause(PCH_SETTLE);
        expect_off("EN low before running");
        next_edges(4);

        // Drop EN for 3 ns in the count
        running_delay = 20.0;
        at_phase(2.2);
        en = 1'b1;
        wait_running(SYNC_EDGES + 4, reached);
        next_edges(4);
        pause(3.3);
        en = 1'b0;
        pause(3.0);
        expect_off("EN low in the count");
        en = 1'b1;
        expect_start("EN back within the cycle", 20.0);
        sleep(7.0);

        // Toggle EN at random in the first 400 ns
        repeat (12) begin
            running_delay = 0.01 * pick(500, 20000);
            at_phase(0.01 * pick(1, 2499));
            en = 1'b1;
            repeat (pick(1, 6)) begin
                pause(0.01 * pick(50, 12000));
                en = ~en;
            end
            pause(0.01 * pick(1, 4000));
            en = 1'b1;
            wait_ready(int'(running_delay / (2 * HALF_PERIOD)) + READY_EDGES + 6, reached);
            check(reached, "READY after the toggles", "high", "low");
            if (reached) expect_count("edges from running to READY after the toggles",
                                      ready_rise_edge - running_rise_edge, READY_EDGES);
            sleep(0.01 * pick(1, 2499));
        end
        end_scenario();
    endtask

    // running dropped while EN is high (Design review, R26)
    // READY must be low by the third edge after running falls and rise again
    // only on the eighth edge after running returns.
    task automatic drop_running(input real phase, input real low_time);
        bit reached;
        wake(10.0, 40.0);
        next_edges(pick(0, 6));
        at_phase(phase);
        clock4x_on = 1'b0;
        pause(1.1);
        if (low_time >= READY_FALL_EDGES * 2 * HALF_PERIOD) begin
            next_edges(READY_FALL_EDGES);
            expect_level($sformatf("READY %0d edges after running fell", edges - running_fall_edge),
                         ready, 1'b0);
        end
        pause(low_time);
        running_delay = 5.0;
        start_clock4x();
        wait_ready(READY_EDGES + 3, reached);
        check(reached, "READY after running returned", "high", "low");
        if (reached && low_time >= READY_FALL_EDGES * 2 * HALF_PERIOD)
            expect_count("edges from running's return to READY",
                         ready_rise_edge - running_rise_edge, READY_EDGES);
        sleep(1.7);
    endtask

    task automatic running_drops();
        bit reached;
        begin_scenario("running dropped while EN is high");
        drop_running(7.7, 200.0);
        drop_running(15.1, 30.0);
        drop_running(3.3, 60.0);
        drop_running(22.2, 1.0);
        drop_running(0.4, 13.0);
        drop_running(18.0, 2000.0);
        repeat (10) drop_running(0.01 * pick(1, 2499), 0.01 * pick(0, 30000));

        // Drop running in the count
        running_delay = 20.0;
        at_phase(2.2);
        en = 1'b1;
        wait_running(SYNC_EDGES + 4, reached);
        next_edges(4);
        at_phase(5.5);
        clock4x_on = 1'b0;
        pause(40.0);
        running_delay = 5.0;
        start_clock4x();
        wait_ready(READY_EDGES + 4, reached);
        check(reached, "READY after running returned in the count", "high", "low");
        if (reached) expect_count("edges from running's return to READY",
                                  ready_rise_edge - running_rise_edge, READY_EDGES);
        sleep(5.0);
        end_scenario();
    endtask

    // RST_N at each step of the start
    task automatic reset_pulse(input real phase, input real width, input bit stop_clock);
        at_phase(phase);
        if (stop_clock) clock_on = 1'b0;
        rst_n = 1'b0;
        pause(PCH_SETTLE);
        expect_off("RST_N low");
        pause(width - PCH_SETTLE);
        rst_n = 1'b1;
        pause(0.2);
        expect_off("RST_N released");
        if (stop_clock) begin
            pause(500.0);
            expect_off("RST_N released, CLK40 stopped");
            clock_on = 1'b1;
        end
        if (en === 1'b1) expect_start("after RST_N", running_delay);
    endtask

    task automatic reset_pulses();
        bit reached;
        begin_scenario("RST_N pulses");
        running_delay = 61.7;
        at_phase(2.2);
        en = 1'b1;
        reset_pulse(3.3, 5.3, 1'b0);
        sleep(5.0);

        running_delay = 200.0;
        at_phase(2.2);
        en = 1'b1;
        next_edges(SYNC_EDGES + 3);
        reset_pulse(9.1, 60.1, 1'b0);
        sleep(5.0);

        running_delay = 61.7;
        at_phase(2.2);
        en = 1'b1;
        wait_running(SYNC_EDGES + 4, reached);
        next_edges(4);
        reset_pulse(17.3, 5.3, 1'b0);
        next_edges(20);
        reset_pulse(21.9, 30.3, 1'b0);
        reset_pulse(11.1, 6.1, 1'b1);
        sleep(5.0);

        reset_pulse(6.6, 40.0, 1'b0);
        reset_pulse(16.6, 40.0, 1'b1);
        end_scenario();
    endtask

    // Random walk of every input
    task automatic random_walk(input int steps);
        begin_scenario($sformatf("random walk of %0d steps", steps));
        pause(1.0);
        for (int step = 0; step < steps; step++) begin
            pause(0.01 * pick(1, 12000));
            case (pick(0, 7))
                0, 1: en = ~en;
                2: begin
                    rst_n = 1'b0;
                    pause(0.01 * pick(10, 3000));
                    rst_n = 1'b1;
                end
                3: clock_on = ~clock_on;
                4: if (clock4x_on) clock4x_on = 1'b0;
                   else start_clock4x();
                5: running_delay = 0.01 * pick(0, 40000);
                default: pause(0.01 * pick(0, 40000));
            endcase
        end
        clock_on = 1'b1;
        start_clock4x();
        en = 1'b0;
        next_edges(4);
        expect_off("after the random walk");
        end_scenario();
    endtask

    initial begin
        power_on();
        wake_phases();
        late_running();
        clock_stops();
        en_toggles();
        running_drops();
        reset_pulses();
        random_walk(600);

        $display("seq_tb: %0d scenarios, %0d cycles, %0d checks, %0d failures",
                 scenarios, edges, checks, failures);
        $finish;
    end

endmodule
