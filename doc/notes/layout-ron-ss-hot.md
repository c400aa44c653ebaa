# Switch on-resistance at the slow corners

Each switch of the bank is 40 fingers of 5 µm. Every source strip carries
four licon columns and every drain strip two, or four where the strip lies
between two pairs of one switch and serves two fingers. Each finger therefore
sees two columns of 14 licons on each side, 1120 cuts in parallel for a
switch on each side. The mcon and via1 columns and the via2 landings grow
with the strips, so the licons remain the largest share of the cut
resistance.

## Failure

The swbank row `ron` of `signoff/swbank.toml` (at most 7 Ω at every corner)
is missed at ss_hot, and no longer at ss_cold. The bench `swbank_ron`
measures each of the four switches of the extracted bank at VB (0.3 V) with
its gate at the corner's VDD, with the generated wire resistance of
`ip/swbank_wires.spice` beside it, and prints the wires of each path alone
as `wire1_ohm` to `wire4_ohm`. The sign-off run `signoff run signoff/swbank.toml` gives, for the
extracted bank:

| Corner | Path 1 | Path 2 | Path 3 | Path 4 | Wires, paths 1 to 4 | Switch alone |
|---|---|---|---|---|---|---|
| tt | 5.50 Ω | 5.50 Ω | 5.51 Ω | 5.51 Ω | 0.66 to 0.68 Ω | 4.83 Ω |
| ss_cold | 6.56 Ω | 6.57 Ω | 6.57 Ω | 6.58 Ω | 0.86 to 0.87 Ω | 5.70 Ω |
| ss_hot | 8.73 Ω | 8.74 Ω | 8.75 Ω | 8.76 Ω | 1.04 to 1.07 Ω | 7.69 Ω |
| ff_hot | 5.79 Ω | 5.80 Ω | 5.80 Ω | 5.81 Ω | 0.50 to 0.52 Ω | 5.29 Ω |

The switch alone is each path less its wires, and it is the same for all four
paths. With a single licon column on most drain strips and two on the source
strips, the same run gave 5.77 to 5.81 Ω at tt, 7.07 to 7.11 Ω at ss_cold,
9.23 to 9.29 Ω at ss_hot and 5.90 to 5.94 Ω at ff_hot, with 1.54 to 1.59 Ω
of wires at ss_hot. The schematic switch alone
(`signoff sim signoff/swbank.toml swbank_ron --corner C --schematic`, less
its wires) is 4.83 Ω at tt, 5.68 Ω at ss_cold, 7.66 Ω at ss_hot and 5.30 Ω at
ff_hot.

## Cause

The block table of the architecture (Architecture of meinpathfilter, Blocks)
puts the switch near 4 Ω at tt and about 6 Ω at ss_hot, but the schematic
switch alone is already 7.66 Ω at ss_hot, with 1.32 V of gate drive at 85 °C
and its source 0.3 V above the body. No contact or wiring change can bring the
path under 7 Ω there at this width.

The wires of path 1 at ss_hot split as follows (the generated wires alone,
1 mA from node A to baseband bus 1):

| Part | Before | Now |
|---|---|---|
| Licons, both sides (296 Ω a cut at res high) | 1.07 Ω | 0.53 Ω |
| Node A strap and baseband bus | 0.21 Ω | 0.39 Ω |
| Mcons, stripes and vias | 0.26 Ω | 0.12 Ω |
| Total | 1.54 Ω | 1.04 Ω |

The row grows from 104.85 µm to 193.25 µm, and the strap and buses grow with
it, so they now hold more than a third of the wires. A trial with a 6 µm node A
strap and 5 µm baseband buses (drawn by `layout/swbank.py` with those two
widths changed) passes DRC and LVS, gives 8.51 to 8.56 Ω at ss_hot with 0.83
to 0.87 Ω of wires, and grows the cell to 7752.6 µm², with 22 fF more
wiring from A to VSS.

## Drain columns

Every drain column adds junction to node A. Two and three columns on each
drain strip were drawn and extracted with four source columns
(`signoff extract CONFIG swbank`, `build/extracted/swbank.spice`). The node A
load is the capacitance that the extracted bank puts on A with every gate
low and every baseband node at VB (0.3 V), from an AC run at 100 to 320 MHz.

| Drain columns | 1 (before, two source columns) | 2 (drawn) | 3 |
|---|---|---|---|
| Row length | 104.85 µm | 193.25 µm | 227.25 µm |
| Cell | 107.62 by 26.55 µm, 2857.3 µm² | 196.02 by 26.55 µm, 5204.3 µm² | 230.02 by 26.55 µm, 6107.0 µm² |
| Drain junction on A | 149.75 µm² | 319.75 µm² | 489.75 µm² |
| Drain junction for each switch, average | 37.4 µm² | 79.9 µm² | 122.4 µm² |
| Drain junction for each switch, as extracted (1, 2, 3, 4) | 45.75, 29.0, 29.0, 46.0 µm² | 96.75, 63.0, 63.0, 97.0 µm² | 147.75, 97.0, 97.0, 148.0 µm² |
| Wiring capacitance, A to VSS | 71.0 fF | 125.7 fF | 152.9 fF |
| Wiring capacitance, A to BB1, BB2, BB3, BB4 | 57.2, 56.1, 56.1, 55.9 fF | 61.4, 57.9, 57.7, 58.7 fF | 60.5, 58.7, 58.5, 56.0 fF |
| Node A load, tt | 922 fF | 1182 fF | 1419 fF |
| Node A load, ss_hot | 974 fF | 1271 fF | 1544 fF |
| Worst path at ss_hot | 9.29 Ω | 8.76 Ω | 8.71 Ω |
| Wires at ss_hot | 1.54 to 1.59 Ω | 1.04 to 1.07 Ω | 1.00 to 1.02 Ω |
| Worst path at ff_hot | 5.94 Ω | 5.81 Ω | 5.82 Ω |

Magic gives each finger half of every drain strip that it touches and the
whole of a strip at the row's end. Switches 1 and 4, whose fingers meet the
double drain strips (and, for switch 1, the row ends), therefore carry more
than switches 2 and 3. Two columns are drawn. The third column saves 0.09 Ω
of licons and 0.02 Ω of mcons, stripes and vias at ss_hot, but its 34 µm of
row puts 0.07 Ω back into the strap and buses. It gains 0.04 Ω at ss_hot and
loses 0.01 Ω at ff_hot for another 0.24 to 0.27 pF on node A. The two drawn
columns add 0.26 pF at tt and 0.30 pF at ss_hot to node A, which you must
weigh against the insertion loss at 320 MHz (row il_320) when the extracted
core replaces the schematic.

## Switch width

The width that the architecture allows is 200 to 260 µm. The script draws
every width of the filter's sweep from `FINGERS` alone, and each passes DRC
and LVS against a schematic of the same width:

| Fingers | Width | Cell | Checked |
|---|---|---|---|
| 40 | 200 µm | 196.02 by 26.55 µm, 5204.3 µm² | DRC, LVS, `ron` and the fault |
| 44 | 220 µm | 215.30 by 26.55 µm, 5716.2 µm² | DRC and LVS |
| 48 | 240 µm | 234.58 by 26.55 µm, 6228.1 µm² | DRC and LVS |
| 52 | 260 µm | 253.86 by 26.55 µm, 6740.0 µm² | DRC, LVS and `ron` |

At 52 fingers the worst path is 4.38 Ω at tt, 5.18 Ω at ss_cold, 6.93 Ω at
ss_hot and 4.61 Ω at ff_hot, with 1.01 to 1.03 Ω of wires at ss_hot, so the
row `ron` is met at every corner, by 0.07 Ω at ss_hot.

## Effect on the filter

The wires lie between the bank's ports and the switches, so they add to the
route resistors of the top level rather than replacing any of them. The note
Route resistance at ss_hot puts each 0.1 Ω at about 0.12 dB of rejection
there. The extra licon columns take 0.5 Ω from every path at ss_hot, so you
should expect the extracted core to lose about 1.3 dB from both 100 MHz
rejection rows at ss_hot to its wires, where it lost about 1.9 dB before.

## Status

The row stays open at 200 µm. It closes at 260 µm (52 fingers) with the
drawn contacts, weighed against the gate charge and the driver power, or with
a looser limit. Wider straps and buses would take another 0.2 Ω at ss_hot for
a cell about half as tall again.

## Runs

All runs are on the extracted bank, except the schematic switch alone and
the wire split, which simulates the generated wires alone. The variants were
drawn by `/work/runs/layout2/variant.py` through `layout/swbank.py`, each
into its own folder with its own wires, and judged by a copy of
`signoff/swbank.toml` that points at them. The sign-off run also plants the
source strip without licons (`tests/faults/source_contact.patch`), which LVS
catches. Each `signoff run` took 10 to 15 s of wall time and each
`signoff sim` about 1 s.

| Figure | Command |
|---|---|
| drawn bank, every corner, fault | `signoff run signoff/swbank.toml` |
| schematic switch alone | `signoff sim signoff/swbank.toml swbank_ron --corner C --schematic --out /work/runs/layout2/sch_C` |
| extracted capacitance | `signoff extract signoff/swbank.toml swbank`, and `signoff extract /work/runs/layout2/d3.toml swbank` for three columns |
| three drain columns | `signoff run /work/runs/layout2/d3.toml` |
| node A load | `signoff sim /work/runs/layout2/cap/cap_V.toml acap --corner C --out /work/runs/layout2/cap/V_C` (V is base, d2 or d3) |
| wire split | `signoff sim /work/runs/layout2/parts/parts_V.toml wparts --corner ss_hot --schematic --out /work/runs/layout2/parts/V_ss_hot` |
| 44, 48 and 52 fingers | `signoff run /work/runs/layout2/fN.toml`, with `--only drc,lvs` for 44 and 48 |
| wide strap and buses | `signoff run /work/runs/layout2/wide.toml` |
