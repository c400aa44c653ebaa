# Bank of 40 fingers of 5 µm

Switch of 200 µm in 40 fingers of 5 µm, two licon columns on every drain strip and four on every source strip, 5 µm baseband buses, with its generated wire resistance.

| Corner | ron, the four switches |
|---|---|
| tt | 5.40 to 5.44 Ω |
| ss_cold | 6.48 to 6.51 Ω |
| ss_hot | 8.60 to 8.64 Ω |
| ff_hot | 5.70 to 5.74 Ω |

Missed at ss_hot by 1.64 Ω. The schematic switch alone is 7.66 Ω there.

Run: `signoff run signoff/swbank.toml` with this bank (note "Switch on-resistance at the slow corners").
