# Supply strap resistance

import os
import re
from dataclasses import dataclass

LIMIT_OHM = 0.5
NETS = ("VIN", "VREG")

# Magic's names of the top metals
MAGIC_METALS = {"TopMetal1": "metal6", "TopMetal2": "metal7"}
# The high-end section of the extraction file gives the largest sheet resistance, so the figure holds at every corner.
HIGH_END = "(hrhc),(hrlc)"

# GDS layers: TopMetal1 and TopMetal2, their labels, TopVia1 and Metal5
TOP_METALS = {"TopMetal1": (126, 0), "TopMetal2": (134, 0)}
TOP_LABELS = {"TopMetal1": (126, 25), "TopMetal2": (134, 25)}
TOP_VIA1 = (125, 0)
METAL5, METAL5_LABEL = (67, 0), (67, 25)
ARRAY = "dldo_switch_array"


class StrapError(ValueError):
    pass


@dataclass(frozen=True)
class Piece:
    net: str
    layer: str
    length_um: float
    width_um: float
    where: str = ""

    @property
    def squares(self):
        return self.length_um / self.width_um


def extraction_file():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StrapError("PDK_ROOT is not set: the sheet resistances come from the kit's Magic extraction file")
    return os.path.join(root, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2-extract.tech")


def sheet_mohm(path=None):
    """{layer: milliohm per square} of the top metals, from the high-end section of the extraction file."""
    path = path or extraction_file()
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise StrapError(f"cannot read {path}: {error.strerror}") from None

    # Cut out the high-end section, up to the next variants line
    start = text.find(f"variants {HIGH_END}")
    if start < 0:
        raise StrapError(f"{path} has no 'variants {HIGH_END}' section")
    end = text.find("variants ", start + 1)
    section = text[start:end if end > 0 else len(text)]

    found = {}
    for layer, magic in MAGIC_METALS.items():
        match = re.search(rf"^\s*resist\s+\(allm{magic[-1]}\)/{magic}\s+(\d+(?:\.\d+)?)\s*$", section, re.M)
        if not match:
            raise StrapError(f"{path}: no resist line for {magic} ({layer}) in the high-end section")
        found[layer] = float(match[1])
    return found


def strap_ohms(pieces, sheets, nets=NETS):
    """{net: ohm} summed in series over each net's pieces."""
    totals = {}
    for piece in pieces:
        if piece.layer not in sheets:
            raise StrapError(f"{piece.net}: no sheet resistance for {piece.layer}")
        if not piece.width_um > 0 or piece.length_um < 0:
            raise StrapError(f"{piece.net}: a piece of {piece.length_um} x {piece.width_um} um on {piece.layer}")
        totals[piece.net] = totals.get(piece.net, 0.0) + piece.squares * sheets[piece.layer] / 1000
    missing = [net for net in nets if net not in totals]
    if missing:
        raise StrapError(f"no strap piece for {', '.join(missing)}")
    return totals


def over_limit(ohms, limit=LIMIT_OHM):
    """The nets over the limit, worst first."""
    return sorted((net for net, value in ohms.items() if value > limit), key=lambda net: -ohms[net])


def report(pieces, sheets):
    """Lines that describe each net's strap."""
    ohms = strap_ohms(pieces, sheets)
    lines = []
    for net in sorted(ohms):
        own = [piece for piece in pieces if piece.net == net]
        parts = " + ".join(f"{piece.length_um:.2f}/{piece.width_um:.2f}" for piece in own)
        squares = sum(piece.squares for piece in own)
        lines.append(f"{net} strap: {parts} = {squares:.3f} squares, {ohms[net] * 1000:.1f} mohm")
    return ohms, lines


# Drawn straps
def database():
    # KLayout's own Python has pya, a plain Python the klayout module
    try:
        import klayout.db as db
    except ImportError:
        import pya as db
    return db


def pieces_from_gds(path, top_name="dldo_core"):
    """Each net's strap pieces measured on the GDS: over its plate from the middle, then off the plate to the pin."""
    db = database()

    if not os.path.isfile(path):
        raise StrapError(f"{path} is missing")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise StrapError(f"cannot read {path}: {error}") from None
    top = layout.cell(top_name)
    if top is None:
        raise StrapError(f"{path} has no cell {top_name}")
    arrays = [instance for instance in top.each_inst() if instance.cell.name == ARRAY]
    if len(arrays) != 1:
        raise StrapError(f"{top_name} places {ARRAY} {len(arrays)} times")
    array = arrays[0]

    pieces = []
    for net in NETS:
        plate = plate_box(layout, array, net)
        for layer, spec in TOP_METALS.items():
            pin = label_point(layout, top, TOP_LABELS[layer], net)
            if pin is None:
                continue
            metal = db.Region(top.begin_shapes_rec(layout.layer(*spec))).merged()
            strap = metal.interacting(db.Region(db.Box(pin.x - 1, pin.y - 1, pin.x + 1, pin.y + 1)))
            if strap.count() != 1 or not next(strap.each()).is_box():
                raise StrapError(f"{net}: the {layer} under the pin is not one plain rectangle")
            box = strap.bbox()
            cuts = db.Region(top.begin_shapes_rec(layout.layer(*TOP_VIA1))) & db.Region(box) & db.Region(plate)
            if cuts.is_empty():
                raise StrapError(f"{net}: no TopVia1 joins the {layer} strap to the plate")
            pieces += measure(net, layer, box, plate, pin)
            break
        else:
            raise StrapError(f"{net}: no pin label on a top metal of {top_name}")
    return pieces


def label_point(layout, cell, spec, text):
    index = layout.find_layer(*spec)
    if index is None:
        return None
    points = [database().Point(shape.text.trans.disp.x, shape.text.trans.disp.y) for shape in cell.shapes(index).each() if shape.is_text() and shape.text.string == text]
    if len(points) > 1:
        raise StrapError(f"{len(points)} labels {text} on layer {spec[0]}/{spec[1]}")
    return points[0] if points else None


def plate_box(layout, instance, net):
    db = database()

    cell = instance.cell
    point = label_point(layout, cell, METAL5_LABEL, net)
    if point is None:
        raise StrapError(f"{ARRAY} has no Metal5 label {net}")
    metal = db.Region(cell.begin_shapes_rec(layout.layer(*METAL5))).merged()
    plate = metal.interacting(db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
    if plate.count() != 1:
        raise StrapError(f"{ARRAY}: no single Metal5 plate under {net}")
    return plate.transformed(instance.cplx_trans.s_trans()).bbox()


def measure(net, layer, strap, plate, pin):
    # Run along the strap's long side
    along_x = strap.width() >= strap.height()
    low, high = (strap.left, strap.right) if along_x else (strap.bottom, strap.top)
    plate_low, plate_high = (plate.left, plate.right) if along_x else (plate.bottom, plate.top)
    middle = (plate_low + plate_high) / 2
    target = pin.x if along_x else pin.y
    width = (strap.height() if along_x else strap.width()) / 1000
    if not (low <= middle <= high):
        raise StrapError(f"{net}: the {layer} strap does not reach the middle of its plate")

    # Count the plate's far half as reaching the pin only through the strap
    edge = plate_high if target >= middle else plate_low
    over = abs(edge - middle) if (target - edge) * (target - middle) >= 0 else abs(target - middle)
    off = abs(target - edge) if (target - edge) * (target - middle) >= 0 else 0
    pieces = [Piece(net, layer, over / 1000, width, "over the plate")]
    if off:
        pieces.append(Piece(net, layer, off / 1000, width, "plate to pin"))
    return pieces
