# Hold repair chose the delay cell that stops ngspice at ss

## Failure

In the first runs of `flow/run.sh`, hold and removal repair inserted
`sky130_fd_sc_hd__dlygate4sd3_1` cells: one on RST_N (hold8), one on the clear
net of all ten flops (hold9), and, before `running` lost its hold check, one on
`running` (hold10).

## Cause

This is the cell whose 0.42/0.5 µm hvt pfet fails the BSIM4 parameter check
at ss (note "Delay cell stopped ngspice at ss"). Timing does not mind it, but
a routed netlist that contains it cannot be simulated at the slow corners.

## Fix

`flow/config.mk` adds `sky130_fd_sc_hd__dlygate4sd3_1` to DONT_USE_CELLS.
Repair now uses `sky130_fd_sc_hd__clkdlybuf4s50_1` for hold8 and hold9, the
same cell as the delay chain, which runs at ss. The port buffers changed from
`clkdlybuf4s15_1` to `clkdlybuf4s25_1` in the same run. The figures stayed
at a hold slack of 0.19 ns and no routing violation.

Because the repair buffers are of the chain's own cell, the flow bench counts
the delay cells by their connections from `run` to the `pch` gate, never by
cell name alone.
