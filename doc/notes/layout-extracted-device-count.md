# Device count of the extracted cells

Magic extracts every finger as its own device and does not merge them, while
LVS compares the switches with their fingers merged. The netlists that every
later simulation of the drawn core reads
(`build/signoff/CELL/netlists/CELL.spice`, from `signoff run
signoff/CELL.toml`) hold:

| Cell | Schematic | Extracted | In both banks or all eight drivers |
|---|---|---|---|
| swbank | 4 (nf = 48 each) | 192 nfet_01v8, 43 capacitors | 384 against 8 |
| drv | 4 | 19 (9 nfet_01v8, 2 pfet_01v8, 8 pfet_01v8_hvt), 10 capacitors | 152 against 32 |

The drawn core would therefore bring 536 devices into a whole-macro run in
place of 40. A whole-macro run on Magic's netlists took about 2.5 times the CPU
of the same run on the schematic, so every whole-macro bench reads the merged
netlists that `make extracted` writes (`build/extracted/CELL.merged.spice`,
from `scripts/merge_fingers.py`). They hold one device for each set of
parallel fingers (4 for each cell, as the schematic) and every capacitor that
Magic extracted, and they are signed off through the cells' `extracted` key.
f100 at tt gives the same figures on both within 0.05 dB.
