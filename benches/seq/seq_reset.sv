// Sequencer reset test

`timescale 1ns / 1ps

module seq_reset;

    localparam real HALF_PERIOD = 12.5;
    localparam int RESET_CYCLES = 6;
    localparam int AFTER_CYCLES = 40;
    localparam int SAMPLES_PER_CYCLE = 10;
    localparam int INPUT_CHANGES = 24;

    // RST_N is low from time zero, so the RTL's flops clear on a clock edge
    // and the netlist's flops clear on the level.
    logic clk40 = 1'b0;
    logic en;
    logic rst_n = 1'b0;
    logic running;
    wire run;
    wire pch;
    wire ready;

    int seed = 20261;
    int first_seed;
    bit released = 1'b0;
    int samples = 0;
    int unknowns = 0;

    seq dut (
        .clk40(clk40),
        .en(en),
        .rst_n(rst_n),
        .running(running),
        .run(run),
        .pch(pch),
        .ready(ready)
    );

    function automatic int pick(input int low, input int high);
        return low + $unsigned($random(seed)) % (high - low + 1);
    endfunction

    initial forever #(HALF_PERIOD) clk40 = ~clk40;

    // Toggle EN and running at random and release RST_N between edges
    // Changes fall 3 ps past a 10 ps step, away from clock edges and samples.
    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 20261;
        first_seed = seed;
        en = pick(0, 1);
        running = pick(0, 1);
        fork
            begin
                #(2 * HALF_PERIOD * RESET_CYCLES + 0.01 * pick(1, 2499) + 0.003);
                rst_n = 1'b1;
                released = 1'b1;
            end
            begin
                #0.003;
                repeat (INPUT_CHANGES) begin
                    #(0.01 * pick(1, 8000));
                    if (pick(0, 1)) en = ~en;
                    else running = ~running;
                end
            end
        join
    end

    // Count unknown outputs after the release
    task automatic count(input logic value, input string name);
        if (value === 1'bx || value === 1'bz) begin
            unknowns++;
            if (unknowns <= 10)
                $display("seq_reset: %s is %b at %0.3f ns", name, value, $realtime);
        end
    endtask

    initial begin
        #0.617;
        repeat ((RESET_CYCLES + AFTER_CYCLES) * SAMPLES_PER_CYCLE) begin
            if (released) begin
                samples++;
                count(run, "run");
                count(pch, "pch");
                count(ready, "READY");
            end
            #(2 * HALF_PERIOD / SAMPLES_PER_CYCLE);
        end
        $display("seq_reset: seed %0d, %0d samples, %0d unknowns", first_seed, samples, unknowns);
        $finish;
    end

endmodule
