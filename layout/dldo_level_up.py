# dldo_level_up layout generator

import os
import sys

import pya

# Find canvas.py and the gate library beside this script
FOLDER = os.path.dirname(os.path.abspath(__file__))
if FOLDER not in sys.path:
    sys.path.insert(0, FOLDER)
from canvas import um_string
from gates import (ACTIV_SPACE, HIGH, LINE, N_BAR, N_TOP, NTAP, NWELL, P_BOT, PMOS_PSD, PTAP, PTAP_PSD, RAIL, TRACKS, VREG_RAIL,
                   GateLibrary, GateRows, column_of, snapshot)

# Row furniture, in nm from the row's bottom
TOP_RAIL = VREG_RAIL
# The VREG and VIN n-wells need NW.b between them, so the input inverters sit apart from the rest
DOMAIN_GAP = 1800
ROW_X0 = 1500


class ShifterGates(GateLibrary):
    def spacer(self, gate, width):
        gate.width = width

    def pulldown(self, gate, width):
        _, nmos, poly = gate.slot(0, n=(width, 130))
        gate.tie(nmos.left, "VSS")
        gate.pad("a", column_of(nmos.left), poly)
        gate.pin("y", column_of(nmos.right), N_TOP - 250)

    def pullup(self, gate, width, length):
        pmos, _, poly = gate.slot(0, p=(width, length))
        gate.tie(pmos.left, "VIN")
        gate.pad("a", column_of(pmos.left), poly)
        gate.output("y", [pmos.right])

    def diode(self, gate, width):
        # Draw the gate contact over the drain and join the two
        pmos, _, poly = gate.slot(0, p=(width, 130))
        gate.tie(pmos.left, "VIN")
        column = column_of(pmos.right)
        gate.pad("d", column, poly)
        gate.canvas.box("Metal1", pmos.right.left, HIGH, pmos.right.right, P_BOT + 100)

    def set_cut(self, gate, width):
        # Stack the set device over the cut-off device; their shared node stays inside the cell
        _, set_device, set_poly = gate.slot(0, n=(width, 130))
        _, cut, cut_poly = gate.slot(gate.width + ACTIV_SPACE, n=(width, 130))
        gate.bar(set_device.right, cut.left, N_BAR)
        gate.tie(cut.right, "VSS")
        gate.pin("d", column_of(set_device.left), N_TOP - 250)
        gate.pad("a", column_of(set_device.right), set_poly)
        gate.pad("b", column_of(cut.left), cut_poly)


def gate_list():
    items = []

    def add(kind, nets, *args):
        items.append(((kind, *args), nets))

    # Input inverters on VREG
    for _ in range(2):
        add("inverter", {"a": "FREG", "y": "freg_b"}, 1000, 500, 130, 130)
    add("spacer", {}, DOMAIN_GAP)

    # Set path and its mirror
    for _ in range(4):
        add("set_cut", {"a": "FREG", "b": "ckb", "d": "d"}, 500)
    add("diode", {"d": "d"}, 1000)
    add("pullup", {"a": "d", "y": "y"}, 1000, 130)

    # Reset pull-down and keeper
    for _ in range(8):
        add("pulldown", {"a": "freg_b", "y": "y"}, 500)
    add("pullup", {"a": "yb", "y": "y"}, 150, 6000)

    # Clock buffers
    add("inverter", {"a": "y", "y": "yb"}, 600, 300, 130, 130)
    add("inverter", {"a": "yb", "y": "ck"}, 600, 300, 130, 130)
    add("inverter", {"a": "ck", "y": "ckb"}, 600, 300, 130, 130)

    # Flop of six NAND gates, d = qb
    add("nand", {"a": "n4", "b": "n2", "y": "n1"}, 300)
    add("nand", {"a": "n1", "b": "ck", "y": "n2"}, 300)
    add("nand3", {"a": "n2", "b": "ck", "c": "n4", "y": "n3", "y_c": "n3"}, 300)
    add("nand", {"a": "n3", "b": "qb", "y": "n4"}, 300)
    add("nand", {"a": "n2", "b": "qb", "y": "q"}, 300)
    add("nand", {"a": "q", "b": "n3", "y": "qb"}, 300)

    # Output buffer
    add("inverter", {"a": "q", "y": "FDIV"}, 1200, 600, 130, 130)
    return items


class Shifter(GateRows):
    def __init__(self, layout, top):
        # FDIV is labelled at the output buffer, so that its track never runs beside FREG (2.6 fF coupled them in the
        # first drawing, enough to put a second edge on FREG at VREG = 0.4 V)
        super().__init__(layout, top, ShifterGates(layout, top.name), ["FREG"])

    def plan(self):
        # Place one row left to right and collect the pins
        self.rows = [[(self.library.get(*kind), nets) for kind, nets in gate_list()]]
        self.placements, x = [], 0
        self.domain_end = None
        for gate, nets in self.rows[0]:
            self.placements.append((0, gate, pya.Trans(x, 0)))
            for terminal, (px, py) in gate.pins.items():
                self.pins.setdefault(nets[terminal], []).append((0, x + px, py))
            if gate.cell.name.endswith(f"spacer_{DOMAIN_GAP}"):
                self.domain_end = (x - ACTIV_SPACE, x + gate.width + ACTIV_SPACE)
            x += gate.width + ACTIV_SPACE
        self.widths = [x - ACTIV_SPACE]

        # Check that the Metal2 drops keep M2.b between them
        xs = sorted(px for pins in self.pins.values() for _, px, _ in pins)
        crowded = [(a, b) for a, b in zip(xs, xs[1:]) if b - a < LINE + 210]
        if crowded:
            raise ValueError(f"pins at x {crowded[0]} nm are too close for their Metal2 drops")

    def place(self, x0):
        self.x0, self.x1 = x0, x0 + self.widths[0]
        self.row_y = [0]
        for _, gate, trans in self.placements:
            self.top.insert(pya.CellInstArray(gate.cell.cell_index(), pya.Trans(x0, 0) * trans))
        self.pins = {net: [(r, x + x0, y) for r, x, y in pins] for net, pins in self.pins.items()}
        self.domain_end = (self.domain_end[0] + x0, self.domain_end[1] + x0)

    def furniture(self):
        canvas = self.canvas
        x0, x1 = self.x0, self.x1
        split_low, split_high = self.domain_end

        # Draw the substrate taps and the VSS rail along the whole row
        canvas.box("Activ", x0 - 200, PTAP[0], x1 + 200, PTAP[1])
        canvas.box("pSD", x0 - 230, PTAP_PSD[0], x1 + 230, PTAP_PSD[1])
        canvas.contact_row(x0 - 200, PTAP[0], x1 + 200, PTAP[1])
        canvas.box("Metal1", x0 - 400, 0, x1 + 400, RAIL)

        # Give VREG and VIN each an n-well, a tap and a rail of their own
        for left, right in ((x0 - 200, split_low), (split_high, x1 + 200)):
            canvas.box("Activ", left, NTAP[0], right, NTAP[1])
            canvas.contact_row(left, NTAP[0], right, NTAP[1])
            canvas.box("pSD", left - 100, PMOS_PSD[0], right + 100, PMOS_PSD[1])
            canvas.box("NWell", left - 300, NWELL[0], right + 300, NWELL[1])
            canvas.box("Metal1", left - 200, TOP_RAIL[0], right + 200, TOP_RAIL[1])
        middle = (TOP_RAIL[0] + TOP_RAIL[1]) // 2
        canvas.label("Metal1", "VSS", x0, RAIL // 2)
        canvas.label("Metal1", "VREG", x0, middle)
        canvas.label("Metal1", "VIN", x1, middle)
        x, y = next((x, y) for _, x, y in self.pins["FDIV"])
        canvas.label("Metal1", "FDIV", x, y)


def generate(out_path, png_path=None):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("dldo_level_up")
    shifter = Shifter(layout, top)

    # Place, draw the rails, then route
    shifter.plan()
    shifter.place(ROW_X0)
    shifter.furniture()
    shifter.route({}, 0)

    # Write and report
    bbox = top.bbox()
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    print(f"{top.name}: {bbox.width() / 1000:.3f} x {bbox.height() / 1000:.3f} um = "
          f"{bbox.width() * bbox.height() / 1e6:.1f} um2, {len(shifter.rows[0])} gates, "
          f"{shifter.tracks_used} of {TRACKS} tracks, keeper {um_string(6000)} long")
    if png_path:
        snapshot(out_path, png_path)
    return layout


# Take the file from -rd out=..., else from OUT
if __name__ == "__main__" or "out" in globals():
    generate(globals().get("out") or os.environ.get("OUT") or "build/gds/dldo_level_up.gds",
             globals().get("png") or os.environ.get("PNG"))
