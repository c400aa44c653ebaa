// Sequencer

module seq (
    input  logic clk40,
    input  logic en,
    input  logic rst_n,
    input  logic running,
    output logic run,
    output logic pch,
    output logic ready
);

    localparam int unsigned READY_CYCLES = 6;
    localparam int unsigned PCH_DELAY_CELLS = 5;

    logic clear_n;
    logic enable_meta;
    logic enable_sync;
    logic running_meta;
    logic running_sync;
    logic [READY_CYCLES - 1:0] running_count;
    logic [PCH_DELAY_CELLS:0] run_delayed;

    // Clear everything while off
    // EN and RST_N act asynchronously, so run and ready drop even when CLK40
    // has already stopped. Only the release is synchronised below.
    assign clear_n = en & rst_n;

    // Synchronise EN rising
    always_ff @(posedge clk40 or negedge clear_n) begin
        if (!clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end
    end

    assign run = enable_sync;

    // Synchronise running and count to READY
    // The count fills while the synchronised running is high and empties as
    // soon as it is low, so READY rises READY_CYCLES cycles after the
    // synchronised running rises and falls on the third edge after running
    // falls. READY is the count's last flop, so it cannot glitch.
    always_ff @(posedge clk40 or negedge clear_n) begin
        if (!clear_n) begin
            running_meta <= 1'b0;
            running_sync <= 1'b0;
            running_count <= '0;
        end else begin
            running_meta <= running;
            running_sync <= running_meta;
            running_count <= running_sync ? {running_count[READY_CYCLES - 2:0], 1'b1} : '0;
        end
    end

    assign ready = running_count[READY_CYCLES - 1];

    // Delay the precharge return
    // The precharge switches must close only after the bank switches have
    // opened. run falling opens them through the decoder and driver within
    // 0.3 ns, so the pch rise waits for this chain, which must give at least
    // 1 ns at the fast corner.
    // A transistor run of build/seq.spice gave 1.34 ns at ff, 1.98 V, -40 C and
    // 1.88 ns at tt. The cells are kit cells by name, so synthesis keeps them.
    // clkdlybuf4s50 is used because dlygate4sd3 stops ngspice at ss: its
    // 0.42/0.5 um hvt pfet fails the BSIM4 parameter check there.
    assign run_delayed[0] = run;

    for (genvar stage = 0; stage < PCH_DELAY_CELLS; stage++) begin : g_pch_delay
        (* keep *)
        sky130_fd_sc_hd__clkdlybuf4s50_1 delay (
            .A(run_delayed[stage]),
            .X(run_delayed[stage + 1])
        );
    end

    // Release precharge with run
    assign pch = ~(run | run_delayed[PCH_DELAY_CELLS]);

endmodule
