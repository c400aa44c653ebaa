# Driver of 64 µm and 36 µm on the 48-finger bank

Driver last stage a 64 µm high-threshold pfet and a 36 µm nfet, first stage 10 µm and 4 µm, first-cut clock generator, bank drawn in 48 fingers of 5 µm.

| Corner | gate_fall | gate_rise |
|---|---|---|
| tt | 78.9 ps | 138.7 ps |
| ss_cold | 88.5 ps | 188.7 ps |
| ss_hot | 98.2 ps | 173.8 ps |
| ff_hot | 74.1 ps | 125.4 ps |

Both rows missed at the slow corners. power_320 was 5.80 mW at tt. The schematic met both rows, so the drawn gate wiring (71 to 81 fF on each gate net) is the cause.

Run: `signoff run signoff/meinpathfilter.toml` in the `.ci/run` of commit 2aec85c for the corner table, and `signoff sim signoff/meinpathfilter.toml f320 --corner tt` at commit 6b01a7c for power_320, swbank and drv extracted (note "Gate load of the drawn core").
