# Driver of 72 µm and 40 µm

Driver last stage a 72 µm high-threshold pfet and a 40 µm nfet, first stage 10 µm and 3.6 µm, with the retimed clock generator, `layout/drv.py` drawn to match.

| Corner | gate_fall | gate_rise |
|---|---|---|
| ss_hot | 103.9 ps | 171.3 ps |

Both rows missed at ss_hot. The larger driver adds its own drain and input capacitance to the load it drives.

Run: `signoff sim signoff/meinpathfilter.toml clkgen --corner ss_hot` in a copy with the retimed clock generator and this driver, swbank and drv extracted, drv signed off with `signoff run signoff/drv.toml` (note "Gate load of the drawn core").
