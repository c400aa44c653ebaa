# Bank of 48 fingers of 5 µm

Switch of 240 µm in 48 fingers of 5 µm, otherwise as the 40-finger bank.

| Corner | ron, worst switch |
|---|---|
| tt | 4.60 Ω |
| ss_cold | 5.48 Ω |
| ss_hot | 7.30 Ω |
| ff_hot | 4.85 Ω |

Missed at ss_hot by 0.30 Ω.

Run: `signoff run signoff/swbank.toml` in the `.ci/run` of commit 420e328 (note "Switch on-resistance at the slow corners").
