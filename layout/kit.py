# SKY130 layers and drawing helpers

import math
from pathlib import Path

import klayout.db as db

# GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
HVTP = (78, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABELS = {LI: (67, 5), MET1: (68, 5), MET2: (69, 5), MET3: (70, 5), MET4: (71, 5)}

# Cuts: size and space (um)
CUT = {
    LICON: (0.17, 0.17),
    MCON: (0.17, 0.19),
    VIA1: (0.15, 0.17),
    VIA2: (0.20, 0.20),
    VIA3: (0.20, 0.20),
}

GRID = 5  # nm


def nm(value):
    return int(round(value * 1000 / GRID)) * GRID


def fit(span, size, space):
    return max(0, math.floor((span + space) / (size + space) + 1e-9))


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        box = db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2)))
        self.cell.shapes(index).insert(box)

    def cuts(self, layer, x1, y1, x2, y2):
        """Fill a window with a centred array of cuts and return how many."""
        size, space = CUT[layer]
        pitch = size + space
        columns, rows = fit(x2 - x1, size, space), fit(y2 - y1, size, space)
        left = x1 + ((x2 - x1) - (columns * pitch - space)) / 2
        bottom = y1 + ((y2 - y1) - (rows * pitch - space)) / 2

        # Snap the array's corner down to the grid, so every cut stays on it
        left = math.floor(nm(left) / GRID) * GRID / 1000
        bottom = math.floor(nm(bottom) / GRID) * GRID / 1000
        for column in range(columns):
            for row in range(rows):
                x, y = left + column * pitch, bottom + row * pitch
                self.rect(layer, x, y, x + size, y + size)
        return columns * rows

    def column(self, layer, x, y1, y2):
        size = CUT[layer][0]
        return self.cuts(layer, x - size / 2, y1, x + size / 2, y2)

    def row(self, layer, y, x1, x2):
        size = CUT[layer][0]
        return self.cuts(layer, x1, y - size / 2, x2, y + size / 2)

    def label(self, layer, text, x, y):
        index = self.layout.layer(*LABELS[layer])
        self.cell.shapes(index).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def write(self, path):
        Path(path).parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
