# Shared layout canvas

import pya

# Layers
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "prBoundary": (189, 0),
}
LABEL_LAYERS = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
CUTS = {"Cont", "Via1", "Via2", "Via3", "Via4"}
MANUFACTURING_GRID = 5


def snap(value):
    return int(MANUFACTURING_GRID * round(value / MANUFACTURING_GRID))


def um(value):
    return int(round(float(value) * 1000))


def um_string(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.layers = {name: layout.layer(*spec) for name, spec in LAYERS.items()}
        self.label_layers = {name: layout.layer(*spec) for name, spec in LABEL_LAYERS.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))

        # Snap a cut's corner only, so that it keeps its size
        if layer in CUTS:
            dx, dy = snap(x0) - x0, snap(y0) - y0
            x0, x1, y0, y1 = x0 + dx, x1 + dx, y0 + dy, y1 + dy
        else:
            x0, x1, y0, y1 = snap(x0), snap(x1), snap(y0), snap(y1)
        if x1 > x0 and y1 > y0:
            self.cell.shapes(self.layers[layer]).insert(pya.Box(x0, y0, x1, y1))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.label_layers[metal]).insert(pya.Text(text, pya.Trans(int(x), int(y))))
