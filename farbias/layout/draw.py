"""Drawing helpers on klayout.db: rectangles, vias and port labels, in um."""

import math

import klayout.db as db

from ..kit import load_pcells

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "SalBlock": (28, 0),
    "EXTBlock": (111, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

VIA_SIZE = 0.19
VIA_PAD = 0.29
# Vias in a field keep V1.b1 and V2.b1 (0.29 um) and 0.06 um of both metals round the field
VIA_PITCH = VIA_SIZE + 0.29
VIA_ENCLOSURE = 0.06
WIRE = 0.3
GRID = 0.005


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, name):
        load_pcells()
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self._pcells = {}

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        return self.layout.layer(number, drawing if datatype is None else datatype)

    def rect(self, name, x1, y1, x2, y2, datatype=None):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        box = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(name, datatype)).insert(box)
        return box

    def wire_h(self, name, x1, x2, y, width=WIRE):
        return self.rect(name, x1, y - width / 2, x2, y + width / 2)

    def wire_v(self, name, x, y1, y2, width=WIRE):
        return self.rect(name, x - width / 2, y1, x + width / 2, y2)

    def via(self, lower, x, y):
        """A single via between Metal<lower> and Metal<lower+1>, with square pads on both."""
        half = VIA_SIZE / 2
        pad = VIA_PAD / 2
        x, y = snap(x), snap(y)
        self.rect(f"Via{lower}", x - half, y - half, x + half, y + half)
        self.rect(f"Metal{lower}", x - pad, y - pad, x + pad, y + pad)
        self.rect(f"Metal{lower + 1}", x - pad, y - pad, x + pad, y + pad)

    def cut(self, level, x, y):
        """A bare via cut; its centre is snapped first so that the cut keeps its exact size."""
        half = VIA_SIZE / 2
        x, y = snap(x), snap(y)
        self.rect(f"Via{level}", x - half, y - half, x + half, y + half)

    def via_field(self, level, box):
        """Vias in a grid inside a box that both metals already cover."""
        inner = box.enlarged(-VIA_ENCLOSURE, -VIA_ENCLOSURE)
        counts = [max(1, math.floor((size - VIA_SIZE) / VIA_PITCH + 1e-9) + 1) for size in (inner.width(), inner.height())]
        centre = inner.center()
        for i in range(counts[0]):
            for j in range(counts[1]):
                self.cut(level, centre.x + (i - (counts[0] - 1) / 2) * VIA_PITCH, centre.y + (j - (counts[1] - 1) / 2) * VIA_PITCH)

    def label(self, metal, name, box):
        """Port label: a pin shape and a text on the metal's label layer, in the top cell."""
        self.top.shapes(self.layer(metal, PIN_DATATYPE)).insert(box)
        text = db.DText(name, db.DTrans(box.center().x, box.center().y))
        self.top.shapes(self.layer(metal, TEXT_DATATYPE)).insert(text)

    def pcell(self, device, params, x, y):
        key = (device, tuple(sorted(params.items())))
        if key not in self._pcells:
            cell = self.layout.create_cell(device, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"the kit's PCell {device} was not created")
            self._pcells[key] = cell
        cell = self._pcells[key]
        trans = db.DCplxTrans(1, 0, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
