# Switch on-resistance at the slow corners

Each switch of the bank is 40 fingers of 5 µm. Every source strip carries
four licon columns and every drain strip two, or four where the strip lies
between two pairs of one switch and serves two fingers. Each finger therefore
sees two columns of 14 licons on each side, 1120 cuts in parallel for a
switch on each side. The mcon and via1 columns and the via2 landings grow
with the strips, so the licons remain the largest share of the cut
resistance. The drain stripes rise 1.6 µm from the diffusion to the node A
strap (met3 and met4, 3 µm), which lies directly above the guard ring. The
source stripes run down to four baseband buses of 5 µm (met3 and met4).

## Failure

The swbank row `ron` of `signoff/swbank.toml` (at most 7 Ω at every corner)
is missed at ss_hot. The bench `swbank_ron` measures each of the four
switches of the extracted bank at VB (0.3 V) with its gate at the corner's
VDD, with the generated wire resistance of `ip/swbank_wires.spice` beside it,
and prints the wires of each path alone as `wire1_ohm` to `wire4_ohm`. The
sign-off run `signoff run signoff/swbank.toml` gives, for the extracted bank:

| Corner | Path 1 | Path 2 | Path 3 | Path 4 | Wires, paths 1 to 4 | Switch alone |
|---|---|---|---|---|---|---|
| tt | 5.40 Ω | 5.42 Ω | 5.43 Ω | 5.44 Ω | 0.57 to 0.61 Ω | 4.83 Ω |
| ss_cold | 6.48 Ω | 6.49 Ω | 6.50 Ω | 6.51 Ω | 0.77 to 0.80 Ω | 5.70 Ω |
| ss_hot | 8.60 Ω | 8.61 Ω | 8.63 Ω | 8.64 Ω | 0.91 to 0.95 Ω | 7.69 Ω |
| ff_hot | 5.70 Ω | 5.72 Ω | 5.73 Ω | 5.74 Ω | 0.42 to 0.45 Ω | 5.29 Ω |

The switch alone is each path less its wires, and it is the same for all four
paths. The paths differ because the source stripes of path 4 pass under the
three other baseband buses to reach their own. The bank drawn before, with
the gate buses between the array and the strap and 2.5 µm baseband buses,
gave 8.73 to 8.76 Ω at ss_hot with 1.04 to 1.07 Ω of wires. With a single
licon column on most drain strips and two on the source strips, the same run
gave 9.23 to 9.29 Ω at ss_hot with 1.54 to 1.59 Ω of wires. The schematic
switch alone (`signoff sim signoff/swbank.toml swbank_ron --corner C
--schematic`, less its wires) is 4.83 Ω at tt, 5.68 Ω at ss_cold, 7.66 Ω at
ss_hot and 5.30 Ω at ff_hot.

## Cause

The block table of the architecture (Architecture of meinpathfilter, Blocks)
puts the switch near 4 Ω at tt and about 6 Ω at ss_hot, but the schematic
switch alone is already 7.66 Ω at ss_hot, with 1.32 V of gate drive at 85 °C
and its source 0.3 V above the body. No contact or wiring change can bring the
path under 7 Ω there at this width.

The wires of path 1 at ss_hot split as follows (the generated wires alone,
1 mA from node A to baseband bus 1):

| Part | One drain column | Two drain columns, 2.5 µm buses | Drawn |
|---|---|---|---|
| Licons, both sides (296 Ω a cut at res high) | 1.07 Ω | 0.53 Ω | 0.53 Ω |
| Node A strap and baseband bus | 0.21 Ω | 0.39 Ω | 0.28 Ω |
| Mcons, stripes and vias | 0.26 Ω | 0.12 Ω | 0.09 Ω |
| Total | 1.54 Ω | 1.04 Ω | 0.91 Ω |

The wider baseband bus takes 0.11 Ω from the strap share and 0.01 Ω from the
via2 landings. The drain stripes, which now end at the strap instead of
passing the gate buses, take 0.02 Ω.

## Node A strap and baseband buses

The strap and the buses grew with the row and held more than a third of the
wires. Both were widened in trials at 40 fingers, with the gate buses above
the strap as drawn (see the note Gate wiring of the switch bank):

| Strap | Baseband buses | Cell | Worst path at ss_hot | Wires at ss_hot | A to VSS | A to the gates | Switched gate wiring |
|---|---|---|---|---|---|---|---|
| 3 µm (drawn before) | 2.5 µm | 196.02 by 26.55 µm | 8.76 Ω | 1.04 to 1.07 Ω | 125.7 fF | 22.2 to 25.1 fF | 408.0 fF |
| 3 µm | 2.5 µm | 196.02 by 31.45 µm | 8.74 Ω | 1.03 to 1.05 Ω | 77.4 fF | 14.1 to 15.0 fF | 261.9 fF |
| 3 µm (drawn) | 5 µm | 196.02 by 41.45 µm | 8.64 Ω | 0.91 to 0.95 Ω | 77.4 fF | 14.1 to 15.0 fF | 261.9 fF |
| 4.5 µm | 5 µm | 196.02 by 42.95 µm | 8.58 Ω | 0.84 to 0.89 Ω | 86.2 fF | 17.6 to 18.5 fF | 278.6 fF |
| 6 µm | 5 µm | 196.02 by 44.45 µm | 8.55 Ω | 0.81 to 0.86 Ω | 95.0 fF | 21.1 to 22.1 fF | 295.3 fF |

The wider buses add capacitance only to the baseband nets, which carry the
large baseband capacitors, so they are drawn 5 µm wide. Past that width the worst path at ss_hot falls slowly (8.74,
8.68, 8.66, 8.65, 8.64, 8.63 and 8.63 Ω for 2.5, 3.5, 4, 4.5, 5, 6 and 7 µm),
because path 4's source stripes grow with the three buses that they pass.

Every gate riser crosses the strap, so each micrometre of strap adds about
2.3 fF from A to each gate at 40 fingers. At 48 fingers a 4.5 µm strap adds
20 fF of switched gate wiring to each bank and a 6 µm strap 40 fF. This is
about 0.04 and 0.08 mW of supply power at tt, while the row power_320 is
still missed by 0.20 mW, for 0.07 and 0.10 Ω of path at 40 fingers (about
0.08 and 0.12 dB of rejection at ss_hot). The strap therefore stays 3 µm wide until the power
row has margin.

A strap that also covers the guard ring (from 0.3 µm above the diffusion,
4.3 µm wide, same upper edge) adds under 1 fF to each gate and gives 8.58 Ω.
Magic then gives 6.2 fF more from A to BB1 and 5.6 fF less from BB1 to VSS,
so A sees 68.9 fF to BB1 against 60.6 to 61.7 fF to the others. The cause was
not found, and the strap is kept off the ring.

## Drain columns

Every drain column adds junction to node A. Two and three columns on each
drain strip were drawn and extracted with four source columns
(`signoff extract CONFIG swbank`, `build/extracted/swbank.spice`), with the
gate buses between the array and the strap and 2.5 µm baseband buses, so
the cell sizes and wiring figures below belong to that form. The node A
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
core replaces the schematic. The drawn bank puts 77.4 fF of wiring from A to
VSS, where the form above put 125.7 fF.

## Switch width

The width that the architecture allows is 200 to 260 µm. The script draws
every width of the filter's sweep from `FINGERS` alone, and each passes DRC
and LVS against a schematic of the same width:

| Fingers | Width | Cell | Checked |
|---|---|---|---|
| 40 | 200 µm | 196.02 by 41.45 µm, 8125.0 µm² | DRC, LVS, `ron` and the fault |
| 44 | 220 µm | 215.30 by 41.45 µm, 8924.2 µm² | DRC and LVS |
| 48 | 240 µm | 234.58 by 41.45 µm, 9723.3 µm² | DRC, LVS and `ron` |
| 52 | 260 µm | 253.86 by 41.45 µm, 10522.5 µm² | DRC, LVS and `ron` |

The cell is 14.9 µm taller than before: 10 µm for the wider baseband buses
and 4.9 µm for the spaced gate buses. At 48 fingers the worst path is 4.60 Ω
at tt, 5.48 Ω at ss_cold, 7.30 Ω at ss_hot (7.43 Ω before) and 4.85 Ω at
ff_hot, with 0.86 to 0.90 Ω of wires at ss_hot. At 52 fingers it is 4.28 Ω,
5.09 Ω, 6.78 Ω and 4.52 Ω, with 0.85 to 0.88 Ω of wires at ss_hot, so the row
`ron` is met at every corner, by 0.22 Ω at ss_hot.

## Effect on the filter

The wires lie between the bank's ports and the switches, so they add to the
route resistors of the top level rather than replacing any of them. The note
Route resistance at ss_hot puts each 0.1 Ω at about 0.12 dB of rejection
there. With 0.91 to 0.95 Ω of wires at ss_hot, you should expect the
extracted core to lose about 1.1 dB from both 100 MHz rejection rows at
ss_hot to its wires, where it lost about 1.3 dB with the 2.5 µm buses and
1.9 dB with single drain columns.

## Status

The bank is drawn at 48 fingers (240 µm), the width that the passives and
width sweep chose for the filter rows. The row `ron` stays open there at
7.30 Ω at ss_hot and is listed in `signoff/pending`, with the three widths
tried (8.64 Ω at 40 fingers, 7.30 Ω at 48, 6.78 Ω at 52). It closes at 260 µm
(52 fingers), but the wider switch adds gate charge to every driver, and
power_320 has less than 0.2 mW of room at 240 µm on the extracted core. A
6 µm strap would take another 0.10 Ω at ss_hot for the gate charge given
above.

## Runs

All runs are on the extracted bank, except the schematic switch alone and
the wire split, which simulates the generated wires alone. The trials were
drawn by `SCRATCH/layout3/variant.py` (drain columns:
`SCRATCH/layout2/variant.py`) through `layout/swbank.py` or its working
copy `SCRATCH/layout3/dev/swbank.py`, each into its own folder with its own wires, and
judged by a copy of `signoff/swbank.toml` in that folder that points at them
and at a schematic of the same width. The sign-off run also plants the source
strip without licons (`tests/faults/source_contact.patch`), which LVS
catches. Each `signoff run` took 9 to 15 s of wall time and each
`signoff sim` about 3 s.

| Figure | Command |
|---|---|
| drawn bank, every corner, fault | `signoff run signoff/swbank.toml` |
| schematic switch alone | `signoff sim signoff/swbank.toml swbank_ron --corner C --schematic --out SCRATCH/layout2/sch_C` |
| extracted capacitance | `signoff extract CONFIG swbank`, in the trial's folder |
| wire split | `signoff sim SCRATCH/layout3/parts/parts_V.toml wparts --corner ss_hot --schematic --out SCRATCH/layout3/parts/V_ss_hot` (V is old or new) |
| strap and bus widths, 40 fingers | `signoff run SCRATCH/layout3/V/config.toml`, V is base40, v40_bb25, v40_a45 and v40_a6 |
| baseband bus sweep | `signoff sim SCRATCH/layout3/bbW/config.toml swbank_ron --corner ss_hot` |
| strap over the ring | `signoff run SCRATCH/layout3/f40_low/config.toml` |
| 48 fingers, every corner | `signoff sim SCRATCH/layout3/fin48/config.toml swbank_ron --corner C` |
| 48 fingers before, ss_hot | `signoff sim SCRATCH/layout3/base48/config.toml swbank_ron --corner ss_hot` |
| 44, 48 and 52 fingers | `signoff run SCRATCH/layout3/mN/config.toml`, with `--only drc,lvs` for 44 and 48 |
| drain columns | `signoff run SCRATCH/layout2/d3.toml`, `signoff extract SCRATCH/layout2/d3.toml swbank` |
| node A load | `signoff sim SCRATCH/layout2/cap/cap_V.toml acap --corner C --out SCRATCH/layout2/cap/V_C` (V is base, d2 or d3) |

`SCRATCH` in the commands above is a scratch folder outside the project; the runs and
the scratch scripts in it are not kept.
