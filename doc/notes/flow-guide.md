# Sequencer through the stock OpenROAD flow

The sequencer `seq` is taken from the unchanged `rtl/seq.sv` through the
OpenROAD flow scripts (ORFS) on sky130hd, from synthesis to detailed route and
the final reports. The ORFS Makefile and scripts are used as installed in
FLOW_HOME. The project adds only the design configuration `flow/config.mk`,
the constraints `flow/seq.sdc`, one hook `flow/dont_touch.tcl`, the front end
`flow/run.sh` and the bench `flow/bench.py`. The stock synthesis reads the
SystemVerilog directly with its built-in `read_slang` (SYNTH_HDL_FRONTEND =
slang).

## Running the flow

Run `make flow` from the project root. It runs the whole flow into
`build/flow` and prints the four figures below. To run into another folder,
use `python3 flow/bench.py FOLDER`, and to read a finished run again, add
`--reuse`. Under `signoff sim signoff/meinpathfilter.toml flow` the bench runs
into its SIGNOFF_DIR.

`flow/run.sh FOLDER` runs the flow alone. It empties the ORFS folders of an
earlier run in FOLDER, starts make there with WORK_HOME = FOLDER and prints
each stage as it starts. The whole log goes to `FOLDER/flow.log`. FOLDER must
lie outside the sources (`build/` is allowed), the ORFS installation and the
PDK, so nothing is written under FLOW_HOME.

The flow runs on one thread (NUM_CORES = 1). Four whole runs took 58 to 79
CPU seconds and 57 to 78 s of wall time, measured with `/usr/bin/time` around
`make flow` and `signoff sim`, depending on what else ran on the machine.
Detailed routing (10 s) and global routing (8 s) are the longest steps, and a
run leaves about 40 MB in its folder.

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | repair and the final report see both extremes |
| SLOW_LIB_FILES | `sky130_fd_sc_hd__ss_n40C_1v60.lib` | slowest ss view at the lowest supply near 1.62 V |
| FAST_LIB_FILES | `sky130_fd_sc_hd__ff_n40C_1v95.lib` | fastest ff view at the highest supply |
| HOLD_SLACK_MARGIN | 0.1 ns | hold repair stops with some room |
| DIE_AREA, CORE_AREA | 50 × 50 µm, core 39.1 × 38.1 µm | room for one met4 and one met5 strap of each supply; 31 % utilisation |
| DONT_USE_CELLS | adds `dlygate4sd3_1` | see note "Hold repair chose the delay cell that stops ngspice at ss" |
| POST_SYNTH_TCL | `flow/dont_touch.tcl` | keeps the `pch` delay chain (Design review, R21) |
| NUM_CORES | 1 | CI cost |

Both Liberty corners are taken cold because that is where the chain and the
flops are slowest at ss and fastest at ff. Single-corner OpenSTA runs of the
routed netlist with the flow's SPEF and SDC, before the READY count was
changed (17 synthesised cells), gave:

| Liberty | Worst setup slack | Worst hold slack | Chain, `run` flop Q to last delay cell |
|---|---|---|---|
| ss, −40 °C, 1.60 V | 4.136 ns | 0.497 ns | 3.56 ns |
| ss, 100 °C, 1.60 V | 4.234 ns | 0.516 ns | 3.39 ns |
| ff, −40 °C, 1.95 V | 4.760 ns | 0.191 ns | 1.31 ns |
| ff, 100 °C, 1.95 V | 4.755 ns | 0.205 ns | 1.46 ns |
| tt, 25 °C, 1.80 V | 4.630 ns | 0.309 ns | 1.99 ns |

The chain delays are early-derated (0.95). The ff setup slacks differ by less
than 5 ps and setup is judged at ss. No kit view is at 1.62 V or 1.98 V, so
the slow view is 20 mV below the specification's lowest supply and the fast
one 30 mV below its highest.

The hook marks the five `g_pch_delay[*].delay` cells and their output nets
dont_touch, so no placement or repair step removes, resizes or rebuffers them.
It connects their supplies first (note "Delay cells left without supplies by
dont_touch").

## Constraints

`flow/seq.sdc` derates every cell and net by 5 % (`-early 0.95`,
`-late 1.05`) and drives each input with a `buf_2`.

| Port | Constraint |
|---|---|
| `clk40` | CLK40, 25 ns |
| `en`, `rst_n` | input delay on CLK40, 5 ns max and 0 ns min, so recovery and removal at the flops' clears are timed |
| `running` | zero input delay on CLK40, max delay of 5 ns without clock latency, no hold check |
| `run`, `pch`, `ready` | output delay on CLK40, 5 ns max and 0 ns min |
| `run`, `pch`, `ready` | loads of 20 fF, 50 fF and 10 fF |

The two exceptions on `running` are explained in note "Hold repair on the
running synchroniser".

## Figures

| Figure | Read from | Last run |
|---|---|---|
| `setup_slack_ns` | `finish__timing__setup__ws` in `logs/.../6_report.json`, worst over both corners | 4.1397 |
| `hold_slack_ns` | `finish__timing__hold__ws` in the same file | 0.1960 |
| `route_violations` | `detailedroute__route__drc_errors` in `logs/.../5_2_route.json`, which must equal the count in `reports/.../5_route_drc.rpt` | 0 |
| `delay_cells` | `results/.../6_final.v` | 5 |

Both slacks include the asynchronous checks (recovery and removal). The worst
setup path is the max delay from `running` into its first synchroniser flop
(`running_meta`) at the slow corner, and the worst hold path runs from
`enable_meta` to `run` at the fast corner (sign-off run of commit bbe65dd). The specification's rows ask for both slacks of at least 0, no
routing violation and exactly five chained delay cells.

`delay_cells` counts the `clkdlybuf4s50_1` cells of the longest chain that
starts at the `run` signal, each cell's output driving the next one's input,
and ends on an input of the gate behind `pch`. Buffers between the `run` flop,
the port and the chain are passed through. Repair buffers of the same cell
that are not in the chain (hold8 and hold9) are not counted, and a resized
chain cell breaks the chain.

The bench exits non-zero and prints no figure when the flow fails, a report or
key is missing or unreadable, the final SDC lacks either derate or the final
report did not read Liberty for both corners. Its parsing is tested by
`tests/test_flow_bench.py` (`make flow-test`) on the cut-down run in
`tests/cases/flow/`.

## Routed netlist

| Cell | Count | Use |
|---|---|---|
| `dfrtp_1` | 10 | as synthesised |
| `clkdlybuf4s50_1` | 7 | the five chain cells, and removal repair on RST_N and on the clear |
| `clkdlybuf4s25_1` | 6 | port buffers |
| `clkbuf_8` | 3 | clock tree |
| `clkinv_1` | 1 | clock tree load balance |
| `and2_1` | 6 | as synthesised, the clear and the READY count |
| `nor2_1`, `conb_1` | 1 each | as synthesised |
| `tapvpwrvgnd_1` | 16 | tap cells |

The transistor benches still simulate `build/seq.spice`, which is written from
`rtl/synth.tcl` and has none of the port, repair and clock-tree buffers. In
the routed netlist the path from EN falling to `run` falling passes an input
buffer, the removal buffer and an output buffer: OpenSTA gave 1.80 ns at tt
and 3.29 ns at ss, −40 °C (late derate), against 0.43 ns in the transistor run
at tt. The chain from the `run` flop to the `nor2` still gives 1.31 ns at ff,
−40 °C, 1.95 V, above the 1 ns that the precharge return needs, and both `run`
and `pch` pass one port buffer of the same cell.

## Limitations

LVS was not run, because `make lvs` fails in the installed ORFS. The routed
netlist has not been simulated. The final report extracts one RC corner with
OpenRCX and uses it with both Liberty corners. Input and output delays count
from the CLK40 source, not from the mean clock arrival at the registers.
