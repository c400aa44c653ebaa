// Sequencer reference model

`timescale 1ns / 1ps

module seq_model #(
    parameter int SYNC_EDGES = 2,
    parameter int READY_CYCLES = 6
) (
    input logic clk40,
    input logic en,
    input logic rst_n,
    input logic running,
    output bit run,
    output bit ready
);

    int release_edges = 0;
    real run_fall_time = 0.0;

    // Edges in a row at which running was high, now and at the edges before
    int streaks[SYNC_EDGES + 1];

    function automatic bit on();
        return en === 1'b1 && rst_n === 1'b1;
    endfunction

    // Clear at once while off
    always @(en or rst_n) begin
        if (!on()) begin
            if (run) run_fall_time = $realtime;
            release_edges = 0;
            foreach (streaks[age]) streaks[age] = 0;
            run = 1'b0;
            ready = 1'b0;
        end
    end

    // Step on each rising edge while on
    // The synchroniser hands each sample of running on SYNC_EDGES edges
    // later, and READY needs READY_CYCLES of them in a row. READY therefore
    // rises on the eighth edge after running rises and falls on the third
    // edge after it falls.
    always @(posedge clk40) begin
        if (on()) begin
            for (int age = SYNC_EDGES; age > 0; age--) streaks[age] = streaks[age - 1];
            streaks[0] = running === 1'b1 ? streaks[0] + 1 : 0;
            ready = streaks[SYNC_EDGES] >= READY_CYCLES;

            if (release_edges < SYNC_EDGES) release_edges++;
            run = release_edges == SYNC_EDGES;
        end
    end

endmodule
