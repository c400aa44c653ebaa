# Driver last-stage pfet at 80 µm

The committed retimed clock generator (three-input NAND decoder, static master-slave retimer), with the driver's last-stage high-threshold pfet widened from 64 µm to 80 µm.

| Corner | smallest gap | largest gap |
|---|---|---|
| tt | 4.6 ps | 6.3 ps |
| ss_cold | 18.2 ps | 20.8 ps |
| ss_hot | 17.1 ps | 19.6 ps |
| ff_hot | −6.6 ps | −5.1 ps |

Met at the slow corners, but the gap at ff_hot is negative, against gate_gap_min, and the drivers draw 0.19 mW more at tt, which takes power_320 (5.93 mW then) past 6 mW.

Run: One-start copies of the clkgen bench (start offset 0, 30 ns) on the extracted bank with the driver on its schematic and 25 fF on its output, which are not kept in the project (note "Retimed phase outputs of the clock generator").
