# dldo_boost_osc layout generator

import os
import sys

import pya

# Find canvas.py and the gate library beside this script
FOLDER = os.path.dirname(os.path.abspath(__file__))
if FOLDER not in sys.path:
    sys.path.insert(0, FOLDER)
from gates import COLUMN_PITCH, ROW_PITCH, STRAP, VREG_RAIL, GateLibrary, GateRows

# Sizes in nm, as in cells/dldo_boost_osc.spice
STAGES = 16
ROWS = 2
DRIVER = (500, 250)        # pmos and nmos width, L = 0.13 um
LOAD = (400, 600)          # width and length of each gate capacitor
GATE_WIDTH = 500
BUFFER = (1000, 500)


class BoostLibrary(GateLibrary):
    def load(self, gate, width, length):
        # Tie both ends of each capacitor to its own rail and contact the joined gate
        pmos, nmos, poly = gate.slot(0, (width, length), (width, length))
        gate.tie(pmos.left, "VIN")
        gate.tie(pmos.right, "VIN")
        gate.tie(nmos.left, "VSS")
        gate.tie(nmos.right, "VSS")
        gate.pad("a", (poly[0] + poly[1]) // 2, poly)


def gate_list():
    gates = []

    def inverter(a, y, wp, wn):
        gates.append((("inverter", wp, wn, 130, 130), {"a": a, "y": y}))

    # Close the ring through the enable gate and buffer its output
    gates.append((("nand", GATE_WIDTH), {"a": "EN", "b": f"ring{STAGES}", "y": "ring0"}))
    inverter("ring0", "FBOOST", *BUFFER)

    # Add the delay cells
    for index in range(STAGES):
        inverter(f"ring{index}", f"ring{index + 1}", *DRIVER)
        gates.append((("load", *LOAD), {"a": f"ring{index + 1}"}))
    return gates


class BoostRing(GateRows):
    upper_supply = "VIN"

    def __init__(self, layout, top):
        super().__init__(layout, top, BoostLibrary(layout, top.name), ["EN", "FBOOST"])

    def gate_list(self):
        return gate_list()


def generate(out_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("dldo_boost_osc")
    ring = BoostRing(layout, top)

    # Plan the rows and the channel columns
    ring.plan_rows(ROWS)
    sides = ring.plan_channels()
    lefts = [net for net in sides if sides[net] == "left"]
    rights = [net for net in sides if sides[net] == "right"]

    # Place the left straps and channel, the rows, then the right channel and straps
    strap_lefts = (0, STRAP + 300)
    first_column = strap_lefts[1] + STRAP + 500
    x0 = first_column + len(lefts) * COLUMN_PITCH + 500
    column = {net: first_column + k * COLUMN_PITCH for k, net in enumerate(lefts)}
    ring.place_rows(x0, 0)
    last_column = ring.x1 + 700
    column |= {net: last_column + k * COLUMN_PITCH for k, net in enumerate(rights)}
    strap_right = last_column + len(rights) * COLUMN_PITCH + 300
    strap_rights = (strap_right, strap_right + STRAP + 300)

    # Route, then strap the supplies
    ring.route(column, 0)
    ring.straps(strap_lefts, strap_rights, 0, ring.row_y[-1] + VREG_RAIL[1])

    # Write and report
    bbox = top.bbox()
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    gates = " and ".join(str(len(row)) for row in ring.rows)
    print(f"{top.name}: {bbox.width() / 1000:.3f} x {bbox.height() / 1000:.3f} um = "
          f"{bbox.width() * bbox.height() / 1e6:.1f} um2, rows of {gates} gates, "
          f"{ring.tracks_used} tracks, {len(column)} channel columns, row pitch {ROW_PITCH / 1000:.1f} um")
    return layout


# Take the file from -rd out=..., else from OUT
if __name__ == "__main__" or "out" in globals():
    generate(globals().get("out") or os.environ.get("OUT") or "build/gds/dldo_boost_osc.gds")
