# Retimed phase outputs of the clock generator

## Failure

Each phase is decoded from the ring by a three-input NAND, held in a static
master-slave flop on the ring's CLK4X edge and driven out through two
inverters, so both edges of a phase leave through the same stages (Design
review, R17). The driver's first stage is balanced and its last stage
(64 µm high-threshold pfet, 36 µm nfet) carries the skew. On the extracted
bank and driver gate_gap_max is still missed at the slow corners, while
gate_gap_min holds at ff_hot:

| Corner | gap_min | gap_max (≤ 25 ps) | fall | rise |
|---|---|---|---|---|
| tt | 17.2 ps | 19.2 ps | 70.1 ps | 133.4 ps |
| ss_cold | 35.7 ps | 39.0 ps | 81.9 ps | 183.9 ps |
| ss_hot | 34.7 ps | 37.9 ps | 89.7 ps | 172.4 ps |
| ff_hot | 3.75 ps | 5.44 ps | 68.5 ps | 122.9 ps |

## Cause

A one-start run split the gap by stage (time from one phase's fall to the
next one's rise, at VDD/2 inside and at 0.75 V on the gates):

| Corner | Phase outputs | Driver first stage | Driver last stage | Gate gap |
|---|---|---|---|---|
| tt | −4.5 ps | −0.1 ps | +20 ps | 15.0 to 16.9 ps |
| ss_cold | +0.8 ps | −16.6 ps | +52 ps | 35.4 to 38.5 ps |
| ff_hot | −15.1 ps | +10.3 ps | +8 ps | 2.1 to 3.7 ps |

The last stage's high-threshold pfet turns on late at 1.62 V and −40 °C, so
it gives most of the 30 ps spread. A standard-threshold pfet would leak about
22 µA in power-down across the eight drivers.

## Attempts

| Change | ss_cold | ff_hot | Cost |
|---|---|---|---|
| last-stage pfet 80 µm | 18.2 to 20.8 ps | −6.6 to −5.1 ps | 0.19 mW, power_320 past 6 mW |
| first stage 16 and 5.3 µm | 47.5 to 50.4 ps | −2.6 to −1.1 ps | |
| first stage 7 and 2.3 µm | 29.5 to 32.8 ps | 4.3 to 6.1 ps | ss_hot 41.7 to 44.7 ps |
| retimer pull-up XP8 3.0 µm | 23.2 to 27.1 ps | −0.7 to 1.4 ps | phase rises 13 ps before it falls at tt |

No sizing moves the slow corners down without taking ff_hot below 0 ps or
power_320 past its limit. The committed sizes centre gate_gap_min at ff_hot,
and gate_gap_max carries these records as out of reach.

## Runs

The corner table is `signoff sim signoff/meinpathfilter.toml clkgen --corner
C` on commit c10ba63 with swbank and drv extracted, read over the eight
running starts (`python3 -m meas.clock --files 'clkgen_[0-7].txt'`). The
stage split and the sizing trials used one-start copies of the clkgen bench
(start offset 0, 30 ns), which are not kept in the project.
