// Sequencer testbench

`timescale 1ns / 10ps

module seq_tb;

    localparam real HALF_PERIOD = 12.5;
    localparam real NEVER = 1.0e9;

    // Edges from running to ready: two synchroniser flops and six counted
    localparam int READY_EDGES = 8;

    // Edges from EN to run: the two synchroniser flops
    localparam int RUN_EDGES = 2;

    localparam int MAX_MESSAGES = 30;

    // Start the inputs unknown, so the reset at 0.1 ns is an edge
    logic clk40 = 1'b0;
    logic en;
    logic rst_n;
    logic running;
    wire run;
    wire pch;
    wire ready;

    bit clock_on = 1'b1;
    bit armed = 1'b0;
    int checks = 0;
    int failures = 0;
    int run_rises = 0;
    int ready_rises = 0;
    int release_edges = 0;
    int running_edges = 0;
    real run_rise_time = 0.0;
    real running_delay = 60.0;
    int seed = 20261;

    seq dut (
        .clk40(clk40),
        .en(en),
        .rst_n(rst_n),
        .running(running),
        .run(run),
        .pch(pch),
        .ready(ready)
    );

    // Record a check
    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= MAX_MESSAGES)
                $display("seq_tb: FAIL at %0.2f ns: %s (en %b rst_n %b running %b run %b pch %b ready %b)",
                         $realtime, message, en, rst_n, running, run, pch, ready);
        end
    endtask

    // Run CLK40, stoppable at either level
    initial forever begin
        #(HALF_PERIOD);
        if (clock_on) clk40 = ~clk40;
    end

    // Count the wakes
    always @(posedge run) run_rises++;
    always @(posedge ready) ready_rises++;

    // Count edges since the clear was released
    always @(posedge clk40 or negedge en or negedge rst_n) begin
        if (!(en && rst_n)) release_edges = 0;
        else release_edges++;
    end

    // Count edges since running rose
    always @(posedge clk40 or negedge running) begin
        if (!running) running_edges = 0;
        else running_edges++;
    end

    // Model the clock generator's running flag
    // Polling sits 0.03 ns off the 0.1 ns grid that the stimulus uses, so
    // running never changes in the same time step as a CLK40 edge.
    always @(posedge run) run_rise_time = $realtime;

    initial begin
        #0.03;
        forever begin
            running = run && (running || $realtime - run_rise_time >= running_delay);
            #0.1;
        end
    end

    // Check the outputs continuously
    initial begin
        #0.05;
        forever begin
            if (armed) begin
                // Reduce with XOR, because $isunknown misreports a concatenation in Icarus 13
                check((^{run, pch, ready}) !== 1'bx, "unknown output");
                check(pch === !run, "pch is not the complement of run");
                check(!(ready && !run), "ready without run");
                check(en && rst_n || !(run || ready), "run or ready not cleared by EN or RST_N");
                check(!(run && release_edges < RUN_EDGES), "run before the EN synchroniser");
                check(!(ready && running_edges < READY_EDGES), "ready before the count from running");
            end
            #0.5;
        end
    end

    // Wait for a phase after the next rising edge
    task automatic at_phase(input real phase);
        @(posedge clk40);
        #(phase);
    endtask

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk40);
    endtask

    // Poll an output until it reaches a level
    localparam int RUN = 0;
    localparam int READY = 1;

    task automatic wait_output(input int which, input logic level, input real timeout,
                               output bit reached);
        real start;
        logic value;
        start = $realtime;
        reached = 1'b0;
        while ($realtime - start < timeout && !reached) begin
            value = (which == RUN) ? run : ready;
            if (value === level) reached = 1'b1;
            else #0.1;
        end
    endtask

    // Check that the outputs are off
    task automatic expect_off(input string where);
        check(run === 1'b0, {where, ": run not low"});
        check(pch === 1'b1, {where, ": pch not high"});
        check(ready === 1'b0, {where, ": ready not low"});
    endtask

    // Wake from EN and check each step
    task automatic wake(input real en_phase, input real delay);
        bit reached;
        $display("seq_tb: wake, EN %0.1f ns after an edge, running %0.1f ns after run",
                 en_phase, delay);
        running_delay = delay;
        at_phase(en_phase);
        en = 1'b1;

        wait_output(RUN, 1'b1, 100.0, reached);
        check(reached, "run did not rise");
        check(release_edges == RUN_EDGES, "run not on the second edge after EN");
        check(ready === 1'b0, "ready with run");

        wait_output(READY, 1'b1, delay + 400.0, reached);
        check(reached, "ready did not rise");
        check(running_edges == READY_EDGES, "ready not on the eighth edge after running");

        wait_edges(10);
        check(run === 1'b1 && ready === 1'b1, "run or ready dropped while enabled");
    endtask

    // Drop EN with CLK40 still running
    task automatic sleep(input real phase);
        $display("seq_tb: sleep, EN falls %0.1f ns after an edge", phase);
        at_phase(phase);
        en = 1'b0;
        #0.2;
        expect_off("EN low");
        wait_edges(4);
        expect_off("EN low, four edges later");
    endtask

    // Drop EN and stop CLK40 around it
    task automatic sleep_stopped(input real phase, input real stop_after);
        if (stop_after < 0.0)
            $display("seq_tb: sleep, CLK40 stops %0.1f ns after an edge, EN falls %0.1f ns later",
                     phase, -stop_after);
        else
            $display("seq_tb: sleep, EN falls %0.1f ns after an edge, CLK40 stops %0.1f ns later",
                     phase, stop_after);
        at_phase(phase);
        if (stop_after < 0.0) begin
            clock_on = 1'b0;
            #(-stop_after);
            en = 1'b0;
        end else begin
            en = 1'b0;
            #(stop_after);
            clock_on = 1'b0;
        end
        #0.2;
        expect_off("EN low, CLK40 stopped");
        #1000.0;
        expect_off("EN low, CLK40 stopped 1 us");
        check(running === 1'b0, "running still high after run fell");
        clock_on = 1'b1;
        wait_edges(4);
        expect_off("EN low, CLK40 restarted");
    endtask

    // Pulse RST_N and expect the wake to restart
    task automatic reset_pulse(input real phase, input real width, input bit stop_clock);
        bit reached;
        if (stop_clock)
            $display("seq_tb: RST_N low for %0.1f ns, %0.1f ns after an edge, CLK40 stopped",
                     width, phase);
        else
            $display("seq_tb: RST_N low for %0.1f ns, %0.1f ns after an edge", width, phase);
        at_phase(phase);
        if (stop_clock) clock_on = 1'b0;
        rst_n = 1'b0;
        #0.2;
        expect_off("RST_N low");
        #(width - 0.2);
        rst_n = 1'b1;
        #0.2;
        expect_off("RST_N released");
        if (stop_clock) begin
            #500.0;
            expect_off("RST_N released, CLK40 stopped");
            clock_on = 1'b1;
        end
        if (en) begin
            wait_output(RUN, 1'b1, 100.0, reached);
            check(reached, "run did not rise after RST_N");
            check(release_edges == RUN_EDGES, "run not on the second edge after RST_N");
            wait_output(READY, 1'b1, running_delay + 400.0, reached);
            check(reached, "ready did not rise after RST_N");
            check(running_edges == READY_EDGES, "ready not on the eighth edge after running");
        end
    endtask

    // Toggle the inputs at random
    task automatic random_walk(input int steps);
        int action;
        $display("seq_tb: random walk, %0d steps", steps);
        for (int step = 0; step < steps; step++) begin
            action = $unsigned($random(seed)) % 6;
            #(0.1 * ($unsigned($random(seed)) % 1200) + 0.1);
            case (action)
                0: en = ~en;
                1: en = ~en;
                2: begin
                    rst_n = 1'b0;
                    #(0.1 * ($unsigned($random(seed)) % 300) + 1.0);
                    rst_n = 1'b1;
                end
                3: clock_on = ~clock_on;
                4: running_delay = 0.1 * ($unsigned($random(seed)) % 4000);
                default: #(0.1 * ($unsigned($random(seed)) % 4000));
            endcase
        end
        clock_on = 1'b1;
        en = 1'b0;
        wait_edges(4);
        expect_off("after the random walk");
    endtask

    // Hold the run within bounds
    initial begin
        #5ms;
        $display("seq_tb: FAIL, watchdog expired");
        $display("seq_tb: %0d checks, %0d failures", checks, failures + 1);
        $finish;
    end

    initial begin
        $display("seq_tb: power-on reset");
        #0.1;
        en = 1'b0;
        rst_n = 1'b0;
        #0.9;
        armed = 1'b1;
        expect_off("RST_N low at power-on");

        wait_edges(3);
        en = 1'b1;
        wait_edges(5);
        expect_off("EN high under RST_N");
        en = 1'b0;
        #3.1;
        rst_n = 1'b1;
        wait_edges(5);
        expect_off("RST_N released, EN low");

        // EN at phases across the cycle, running early and late
        wake(0.3, 5.0);
        sleep(3.1);
        wake(6.2, 61.7);
        sleep(12.4);
        wake(12.6, 300.9);
        sleep(24.7);
        wake(24.7, 1000.4);
        sleep(0.3);

        // EN short of the synchroniser
        $display("seq_tb: EN pulse inside one cycle");
        at_phase(1.1);
        en = 1'b1;
        #10.1;
        en = 1'b0;
        wait_edges(4);
        expect_off("EN pulse inside one cycle");

        // running never arrives
        $display("seq_tb: running never arrives");
        running_delay = NEVER;
        at_phase(7.7);
        en = 1'b1;
        #3000.0;
        check(run === 1'b1, "run low while waiting for running");
        check(ready === 1'b0, "ready without running");
        sleep(9.9);

        // CLK40 stopped right after EN falls, and before it
        wake(4.4, 61.7);
        sleep_stopped(5.5, 0.3);
        wake(4.4, 61.7);
        sleep_stopped(20.1, 3.3);
        wake(4.4, 61.7);
        sleep_stopped(8.8, 49.9);
        wake(4.4, 61.7);
        sleep_stopped(14.2, 13.4);
        wake(4.4, 61.7);
        sleep_stopped(2.0, -7.3);

        // RST_N at each step of the wake
        $display("seq_tb: RST_N in the EN synchroniser");
        running_delay = 61.7;
        at_phase(2.2);
        en = 1'b1;
        reset_pulse(3.3, 2.3, 1'b0);
        sleep(5.0);

        $display("seq_tb: RST_N between run and running");
        running_delay = 200.0;
        at_phase(2.2);
        en = 1'b1;
        wait_edges(RUN_EDGES + 3);
        reset_pulse(9.1, 60.1, 1'b0);
        sleep(5.0);

        $display("seq_tb: RST_N in the ready count");
        running_delay = 61.7;
        at_phase(2.2);
        en = 1'b1;
        wait_edges(RUN_EDGES + 7);
        reset_pulse(17.3, 2.3, 1'b0);

        $display("seq_tb: RST_N while ready");
        wait_edges(20);
        reset_pulse(21.9, 30.3, 1'b0);
        reset_pulse(11.1, 2.3, 1'b1);
        sleep(5.0);

        $display("seq_tb: RST_N while off");
        reset_pulse(6.6, 40.0, 1'b0);

        random_walk(400);

        // Wake once more after the random walk
        wake(10.0, 61.7);
        sleep(10.0);

        $display("seq_tb: run rose %0d times, ready %0d times", run_rises, ready_rises);
        $display("seq_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

endmodule
