// Routed sequencer, cut down

module seq (clk40,
    en,
    pch,
    ready,
    rst_n,
    run,
    running);
 input clk40;
 input en;
 output pch;
 output ready;
 input rst_n;
 output run;
 input running;

 wire clear_n;
 wire net1;
 wire net2;
 wire net4;
 wire net6;
 wire net8;
 wire net10;
 wire net12;
 wire \run_delayed[1] ;
 wire \run_delayed[2] ;
 wire \run_delayed[3] ;
 wire \run_delayed[4] ;
 wire \run_delayed[5] ;

 sky130_fd_sc_hd__and2_1 _1_ (.A(net1),
    .B(net2),
    .X(clear_n));
 sky130_fd_sc_hd__nor2_1 _2_ (.A(net6),
    .B(\run_delayed[5] ),
    .Y(net4));
 // Hold buffer of the chain's own cell, outside the chain
 sky130_fd_sc_hd__clkdlybuf4s50_1 hold9 (.A(clear_n),
    .X(net8));
 sky130_fd_sc_hd__clkdlybuf4s25_1 input2 (.A(en),
    .X(net1));
 sky130_fd_sc_hd__clkdlybuf4s25_1 input3 (.A(rst_n),
    .X(net2));
 sky130_fd_sc_hd__dfrtp_1 \run$_DFF_PN0_  (.D(net12),
    .Q(net6),
    .RESET_B(net8),
    .CLK(clk40));
 // Buffer on run's fanout ahead of the chain
 sky130_fd_sc_hd__buf_2 rebuffer1 (.A(net6),
    .X(net10));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \g_pch_delay[0].delay  (.A(net10),
    .X(\run_delayed[1] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \g_pch_delay[1].delay  (.A(\run_delayed[1] ),
    .X(\run_delayed[2] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \g_pch_delay[2].delay  (.A(\run_delayed[2] ),
    .X(\run_delayed[3] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \g_pch_delay[3].delay  (.A(\run_delayed[3] ),
    .X(\run_delayed[4] ));
 sky130_fd_sc_hd__clkdlybuf4s50_1 \g_pch_delay[4].delay  (.A(\run_delayed[4] ),
    .X(\run_delayed[5] ));
 sky130_fd_sc_hd__clkdlybuf4s25_1 output5 (.A(net4),
    .X(pch));
 sky130_fd_sc_hd__clkdlybuf4s25_1 output7 (.A(net6),
    .X(run));
 sky130_fd_sc_hd__conb_1 tie (.HI(net12),
    .LO(ready));
endmodule
