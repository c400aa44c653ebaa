# Sequencer

The sequencer `seq` (`rtl/seq.sv`) starts and stops the filter. It runs on
CLK40, and every flop in it is cleared asynchronously by EN low or RST_N low.
Only the release of that clear is synchronised, so the macro stops even when the
host has already stopped both clocks.

When EN rises, two flops on CLK40 synchronise it, and `run` rises on the second
rising edge. `pch` falls one gate delay later, which releases the precharge of
the baseband capacitors. `clkgen` retimes `run` with CLK4X, starts the divider
and returns `running` once the divider has completed a cycle. `running` passes
through two synchroniser flops and six more flops, so READY rises six CLK40
cycles (150 ns) after the synchronised `running`. READY therefore never rises
while the output is still the unfiltered through path, however late CLK4X
starts.

When EN or RST_N falls, `run` and `ready` fall without a clock edge. `pch` rises
only after a chain of five `sky130_fd_sc_hd__clkdlybuf4s50_1` cells, so the
precharge switches close after the bank switches have opened. The decoder and
driver path from `run` to the switch gates must stay below 0.3 ns, and the chain
must give at least 1 ns at the fast corner.

## Ports

| Port | Direction | Function |
|---|---|---|
| `clk40` | input | 40 MHz sequencer clock, may stop in power-down |
| `en` | input | enable, asynchronous, active high |
| `rst_n` | input | power-on reset, asynchronous, active low |
| `running` | input | from `clkgen`, high once the divider has completed a cycle, asynchronous to CLK40 |
| `run` | output | starts `clkgen`, high while enabled |
| `pch` | output | gate of the precharge switches, high while off |
| `ready` | output | READY, high once the output has settled |
| `VDD`, `VSS` | supply | in the SPICE netlist only, one domain |

## Timing

| Event | Result | Source |
|---|---|---|
| EN rises | `run` rises on the second CLK40 rising edge | RTL and gate testbench |
| `run` rises | `pch` falls 0.19 ns later at tt | transistor run |
| `running` rises | READY rises on the eighth CLK40 rising edge (two synchroniser edges and six counted) | RTL and gate testbench |
| EN or RST_N falls | `run` and `ready` fall within 0.45 ns at tt, with no clock | transistor run |
| `run` falls | `pch` rises 1.88 ns later at tt, 1.34 ns at the fastest crossing | transistor run |

## Building the netlist

Run `make seq` from the project root. The target runs Yosys with
`rtl/synth.tcl`, which maps the RTL onto sky130_fd_sc_hd with the typical
Liberty, and then `scripts/netlist_spice.py`, which turns the Yosys JSON netlist
into `build/seq.spice`. The converter takes each cell's pin order from the
kit's own `sky130_fd_sc_hd.spice`, connects VPWR and VPB to VDD and VGND and
VNB to VSS, and ties constant inputs straight to a rail. It writes no cell
definitions, because the simulator gets the kit cells by name. It stops with an
error on any cell that is not a kit cell, on an open pin and on a garbled input.

The netlist contains 17 cells and 330 transistors:

| Cell | Count | Use |
|---|---|---|
| `sky130_fd_sc_hd__dfrtp_1` | 10 | EN synchroniser (2), `running` synchroniser and READY count (8) |
| `sky130_fd_sc_hd__clkdlybuf4s50_1` | 5 | `pch` delay chain, instantiated in the RTL |
| `sky130_fd_sc_hd__and2_0` | 1 | clear from EN and RST_N |
| `sky130_fd_sc_hd__nor2_1` | 1 | `pch` |

## Testing

Run `python3 -m pytest -q tests/test_seq_rtl.py` (or `make seq-test`). The test
compiles the testbench `tests/cases/seq/seq_tb.sv` in Icarus twice, once
around the RTL and once around the gate netlist that `rtl/synth.tcl` writes
into a scratch folder. Both use the kit's functional Verilog models from the
PDK. The bench fails on any failed check and on any unknown output after reset.
It covers EN rising at phases across the CLK40 cycle, `running` arriving from
5 ns to 1 µs after `run` or never, EN falling with CLK40 stopped before it or
up to 49.9 ns after it, RST_N pulses in each step of the wake and with CLK40
stopped, an EN pulse shorter than the synchroniser, and a seeded random walk
of 400 steps. It checks these rules every 0.5 ns:

- no output is unknown,
- `pch` is the complement of `run`,
- READY implies `run`,
- EN low or RST_N low holds `run` and READY low,
- `run` needs two CLK40 edges after the clear is released,
- READY needs eight CLK40 edges after `running` rose.

The kit's Verilog models have zero delay, so the bench cannot see the `pch`
delay. That delay is measured on transistors.

## Transistor runs

`build/seq.spice` was simulated in ngspice with the kit's cell subcircuits and
the sky130 device models, one thread, a 50 ps maximum step and 1.2 µs of
stimulus (24 573 time points at tt). CLK40 runs at 40 MHz with 100 ps edges.
EN rises at 55.3 ns, `running` rises at 150.3 ns, and EN falls at 500.7 ns
with CLK40 stopped low from 500 ns, so no clock edge follows EN. A second wake
follows, and RST_N falls at 1000.7 ns with CLK40 stopped again. `run` is
loaded by two `nand2_1` and four `inv_1` inputs, READY by one `inv_1` and `pch`
by two `pchg` cells. The tt run took 63 s of CPU time, model loading included.

At every corner `run` rose on the second edge after EN, READY rose 150 ns after
the second edge after `running`, and at 590 ns and 1190 ns `run` and READY were
low and `pch` was at VDD.

| Process, supply, temperature | `run` rise to `pch` fall | EN fall to `run` fall | `run` fall to `pch` rise (EN) | `run` fall to `pch` rise (RST_N) |
|---|---|---|---|---|
| tt, 1.80 V, 27 °C | 0.19 ns | 0.43 ns | 1.88 ns | 1.88 ns |
| ff, 1.98 V, 85 °C | 0.16 ns | 0.33 ns | 1.47 ns | 1.46 ns |
| ff, 1.98 V, −40 °C | 0.14 ns | 0.29 ns | 1.34 ns | 1.34 ns |
| ff, 1.62 V, 85 °C | 0.20 ns | 0.42 ns | 2.04 ns | 2.04 ns |
| ss, 1.62 V, 85 °C | 0.28 ns | 0.68 ns | 2.83 ns | 2.83 ns |
| ss, 1.62 V, −40 °C | 0.29 ns | 0.64 ns | 3.08 ns | 3.07 ns |

The supply current of `seq` alone with CLK40 stopped was 3.0 nA (EN low) and
1.7 nA (RST_N low) at tt, and 6.9 nA and 5.3 nA at ff, 1.98 V, 85 °C.

## Limitations

The kit's cell subcircuits give no junction areas and `build/seq.spice` has no
estimated wire loads. The stock OpenROAD flow, its slack and the Verilator
bench have not been run on `seq`.
