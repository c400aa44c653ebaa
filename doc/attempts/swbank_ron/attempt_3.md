# Bank of 52 fingers of 5 µm

Switch of 260 µm in 52 fingers of 5 µm, otherwise as the 40-finger bank.

| Corner | ron, worst switch |
|---|---|
| tt | 4.28 Ω |
| ss_cold | 5.09 Ω |
| ss_hot | 6.78 Ω |
| ff_hot | 4.52 Ω |

Met, but the wider switch adds gate charge to every driver, and at 240 µm power_320 had under 0.2 mW of room. The bank is drawn at 240 µm in 32 fingers of 7.5 µm, which gives 7.15 Ω at ss_hot in the sign-off run of 4b3b17b.

Run: `signoff run` of a scratch copy of `signoff/swbank.toml` naming this bank and a schematic of the same width (note "Switch on-resistance at the slow corners").
