# meinpathfilter

meinpathfilter is a clock-tuned RF band-select filter, a hard macro in SKY130
that sits between the antenna and the LNA of a sub-GHz receiver. It is a
transmission-line N-path filter: two shunt banks of four switches, one at each
RF node, are joined by a series coil, and each switch carries a baseband
capacitor. The banks are driven by four non-overlapping phases at a quarter of
CLK4X, so the filter passes a channel centred at CLK4X/4 anywhere from 100 to
320 MHz. A sequencer on CLK40 precharges the baseband capacitors, starts the
clock generator in a known phase and raises READY, and the macro wakes from
power-down within 1 µs.

The design is a first cut on transistors. Every analog block is simulated as
kit devices, and the sequencer runs as its synthesised kit cells. Nothing is
drawn yet, so every figure below comes from the schematic.

## Block diagram

```
 RF_IN ──┤dcblk├── A ────────── coil L, Q = 8 ────────── B ──┤dcblk├── RF_OUT
                   │                                         │
              swbank (4 switches)                       swbank (4 switches)
                   │ 4 baseband capacitors (bbcap)           │ bbcap
                   │ precharge to VB (pchg)                  │ pchg
          G1..G4 ──┘                                         └── G5..G8
             │                                                    │
             └──── 8 drivers (drv) ◄── PH1..PH4 ── clkgen ◄── CLK4X
                                                    ▲ │
                                                run │ │ running
                                                    │ ▼
              CLK40, EN, RST_N ──────────────────► seq ──► READY, pch
              bias: VDD divider to VB, fed to A and B through 50 kΩ
```

| Block | File | Function |
|---|---|---|
| `swbank` | `ip/swbank.spice` | four shunt nfet switches, 200 µm by 0.15 µm each |
| `bbcap` | `ip/bbcap.spice` | four baseband MIM capacitors of 138 units (251 pF) each |
| `drv` | `ip/drv.spice` | two-stage non-inverting switch-gate driver, late rise and early fall |
| `clkgen` | `ip/clkgen.spice` | input buffer, static retiming of `run`, TSPC Johnson divider, four gated decoders, `running` flag |
| `bias` | `ip/bias.spice` | res_high_po divider to VB and isolating resistors to A and B |
| `pchg` | `ip/pchg.spice` | holds the baseband nodes of a bank at VB while stopped |
| `coil` | `ip/coil.spice` | the coil model, L in series with 2π·fc·L/8 |
| `dcblk` | `ip/dcblk.spice` | 200 pF DC block at each port |
| `seq` | `rtl/seq.sv` | sequencer on CLK40, synthesised onto sky130_fd_sc_hd |
| top | `ip/meinpathfilter.spice` | wires the blocks with route resistors and wire loads |

## Results

Every figure below is from the schematic (no layout is extracted yet), made by
`signoff run signoff/meinpathfilter.toml` in the `.ci/run` of commit 8fe5407
(a fresh clone, SIGNOFF OPEN); the commits after it change documents only.
`make datasheet` writes the same figures at every corner to
`doc/datasheet.md`. Each bench runs at every corner that its row names. The tt column is the
figure of that bench's run at tt, and the worst column is the worst corner's.

| Row | Figure (bench) | Limit | tt | Worst corner | Status |
|---|---|---|---|---|---|
| il_100 | insertion loss at 100 MHz (f100) | ≤ 4 dB | 2.07 dB | 2.16 dB, ff_hot | met |
| il_320 | insertion loss at 320 MHz (f320) | ≤ 4 dB | 3.49 dB | 3.73 dB, ff_hot | met |
| rej_100_lo | rejection 50 MHz below 100 MHz (f100) | ≥ 18 dB | 20.0 dB | 16.4 dB, ss_hot | open |
| rej_100_hi | rejection 50 MHz above 100 MHz (f100) | ≥ 18 dB | 22.5 dB | 18.5 dB, ss_hot | met |
| rej_320_lo | rejection 50 MHz below 320 MHz (f320) | ≥ 18 dB | 25.7 dB | 19.8 dB, ss_hot | met |
| rej_320_hi | rejection 50 MHz above 320 MHz (f320) | ≥ 18 dB | 26.8 dB | 21.5 dB, ss_hot | met |
| function_tt, function | insertion loss at 180 MHz (f180) | ≤ 4 dB | 2.44 dB | 2.57 dB, ff_hot | met |
| power_320 | supply power at 320 MHz (f320) | ≤ 6 mW | 4.62 mW | tt only | met |
| wake_100 | wake-up at 100 MHz (wake) | ≤ 1 µs | 0.15 µs | 0.17 µs, ss_cold | met |
| pd_current | power-down current (pd) | ≤ 4 µA | 1.13 µA | 2.37 µA, ff_hot (the row's corner) | met |
| divider_start | first phase to rise (clkgen) | 1 | 1 | 1 at every corner | met |
| il_434 (stretch) | insertion loss at 434 MHz (f434) | ≤ 5 dB | 4.47 dB | 4.90 dB, ff_hot | met |
| gate_gap_min, gate_gap_max | gap between switch gates at 0.75 V (clkgen) | 0 to 25 ps | 13.2 to 15.5 ps | −11.1 ps ff_hot, 55.9 ps ss_cold | open |
| gate_rise | switch-gate rise, 10 to 90 % (clkgen) | ≤ 150 ps | 105 ps | 132 ps, ss_cold | met |
| gate_fall | switch-gate fall, 10 to 90 % (clkgen) | ≤ 80 ps | 60 ps | 73 ps, ss_hot | met |
| pd_nodes | worst clkgen node from its rail in power-down (pd) | ≤ 50 mV | 0.001 mV | 0.24 mV, ff_hot | met |
| pd_leak_budget | drivers and clkgen leakage in power-down (leak) | ≤ 0.8 µA | ff_hot only | 0.98 µA, ff_hot | open |

At tt the clock generator draws 0.89 mW and the eight drivers 3.71 mW with
the switch-gate charge (clkgen bench, 1.28 GHz). The rows bw_100, bw_320,
nf_320 and model_agreement need the LPTV model, and the seq and flow rows need
the sequencer's own benches. Those, and every open row above, are listed with
their reasons in `signoff/pending`.

## Getting started

The project needs `signoff`, the sign-off command installed on this machine,
besides ngspice, Yosys, Icarus Verilog, Python 3 and the SKY130 PDK under
`PDK_ROOT`. Each command below installs the Python packages that it needs and
builds the sequencer netlist first.

```
make main    # whole macro at the 320 MHz centre, tt; prints its figures
make test    # unit tests of the measurement code and the sequencer RTL
```

`make main` takes a few CPU-minutes and leaves its runs in `build/main/`.

## Sign-off

`signoff run signoff/meinpathfilter.toml` runs every bench at every corner of
the specification and judges each figure against the locked limits in
`signoff/meinpathfilter.limits.toml`. Only a last line of SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in
`signoff/pending` with its reason, and the design is not signed off. The CI
script `.ci/run` builds everything, runs `make test` and `signoff run`, and
prints the pending list.

`make sweep` runs f100 and f320 over the coil, the baseband capacitor and a
shunt node capacitor at tt, ss_hot and ff_hot, and writes every result,
failures too, to `doc/sweep.csv`.

## Documents

| Document | Contents |
|---|---|
| `doc/design_review.rst` | review findings on the plan, their fixes and the runs that cover them |
| `doc/notes/` | design failures met on the way, with cause and fix, and notes on the measurement code and the sequencer |
| `doc/sweep.csv` | the coil and capacitor sweep (generated by `make sweep`) |
| `doc/plots/` | datasheet plots (generated by `scripts/plot_datasheet.py`) |
