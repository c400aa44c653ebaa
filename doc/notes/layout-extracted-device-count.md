# Device count of the extracted cells

Magic extracts every finger as its own device and does not merge them, while
LVS compares the switches with their fingers merged. The netlists that every
later simulation of the drawn core reads
(`build/signoff/CELL/netlists/CELL.spice`, from `signoff run
signoff/CELL.toml`) hold:

| Cell | Schematic | Extracted | In both banks or all eight drivers |
|---|---|---|---|
| swbank | 4 (nf = 40 each) | 160 nfet_01v8, 43 capacitors | 320 against 8 |
| drv | 4 | 19 (9 nfet_01v8, 2 pfet_01v8, 8 pfet_01v8_hvt), 10 capacitors | 152 against 32 |

The drawn core therefore brings 472 devices into a whole-macro run in place
of 40. You should measure the cost per time point of a whole-macro bench on
the extracted core before it replaces the schematic in CI. If the cost is too
high, a merged netlist of the project's own (one device per switch with
nf = 40, and at least half of Magic's capacitance) can be signed off with
the cell's `extracted` key.
