# Retimer pull-up XP8 at 3.0 µm

The committed retimed clock generator and driver (64 µm high-threshold pfet, 36 µm nfet), with the retimer output stage's high-threshold pull-up XP8 narrowed from 3.25 µm to 3.0 µm.

| Corner | smallest gap | largest gap |
|---|---|---|
| tt | 8.9 ps | 11.4 ps |
| ss_cold | 23.2 ps | 27.1 ps |
| ss_hot | 23.1 ps | 26.9 ps |
| ff_hot | −0.7 ps | 1.4 ps |

Missed at ss_cold and ss_hot, the gap at ff_hot goes negative, and each phase rises 13 ps before it falls at tt, which the matched retimer path was meant to avoid. The committed XP8 of 3.25 µm gives 40.47 ps at ss_cold and 2.88 ps at ff_hot in the sign-off run of 4b3b17b.

Run: One-start cut of the clkgen bench (start offset 0, 22 ns) on the extracted core, which is not kept in the project (note "Retimed phase outputs of the clock generator").
