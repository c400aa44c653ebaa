# Driver of 100 µm and 56 µm

Driver last stage a 100 µm high-threshold pfet and a 56 µm nfet, first stage 14 µm and 5 µm, with the retimed clock generator.

| Corner | gate_fall | gate_rise |
|---|---|---|
| ss_hot | 89.5 ps | 139.6 ps |

gate_rise met and gate_fall still missed at ss_hot, while power_320 rose to 6.95 mW against its 6 mW limit. The bank was later redrawn in 32 fingers of 7.5 µm for power_320, and the committed design gives a fall of 108.99 ps at ss_hot and a rise of 194.79 ps at ss_cold in the sign-off run of 4b3b17b (note "Power at 320 MHz with the gate routes").

Run: `signoff sim signoff/meinpathfilter.toml clkgen --corner ss_hot` and `... f320 --corner tt` in a copy with this driver, swbank and drv extracted (note "Gate load of the drawn core").
