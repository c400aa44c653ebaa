# First retimed clock generator

Each phase decoded as the NOR of two ring outputs and retimed in a transmission-gate master-slave flop on the ring's CLK4X edge, driver first stage balanced, last stage a 72 µm high-threshold pfet and a 40 µm nfet.

| Corner | gate_gap_min | gate_gap_max |
|---|---|---|
| tt | 27.1 ps | 33.7 ps |
| ss_cold | 28.6 ps | 40.0 ps |
| ss_hot | 62.4 ps | 73.1 ps |
| ff_hot | 4.9 ps | 9.9 ps |

Missed at ss_cold and ss_hot. Sizing searches of the flop, decoder and driver on the schematic moved every corner together and kept a spread of about 40 ps.

Run: `signoff sim signoff/meinpathfilter.toml clkgen --corner C` in a copy of commit 6b01a7c with this clock generator and its driver drawn to match, swbank and drv extracted (note "Retimed phases on the extracted core").
