# dldo_replica layout generator

import importlib.util
import os
import sys
import tomllib

import pya

# Find canvas.py and the gate library beside this script
FOLDER = os.path.dirname(os.path.abspath(__file__))
if FOLDER not in sys.path:
    sys.path.insert(0, FOLDER)
from canvas import LAYERS, um
from gates import (ACTIV_SPACE, COLUMN_PITCH, HIGH, JOG, LINE, LINE_END, N_BAR, N_TOP, P_BAR, P_BOT, PIN_PAD, RAIL, STRAP, TRACKS,
                   VIA, VREG_RAIL, GateLibrary, GateRows, column_of, snapshot)

# Rows
ROWS = 2

# Column
EDGE_GAP = 450             # strip edge to its rails


class ReplicaGates(GateLibrary):
    def precharge(self, gate, wp):
        pmos, _, poly = gate.slot(0, (wp, 130))
        gate.tie(pmos.left, "VREG")
        gate.pad("a", column_of(pmos.left), poly)
        gate.output("y", [pmos.right])

    def loaded_inverter(self, gate, lp, load_width, load_length):
        # An inverter whose output carries a pmos gate on VREG, joined inside the gate
        pmos, nmos, poly = gate.slot(0, (150, lp), (300, 130))
        gate.tie(pmos.left, "VREG")
        gate.tie(nmos.left, "VSS")
        gate.pad("a", column_of(min(pmos.left, nmos.left, key=lambda b: b.left)), poly)
        self.load_on(gate, [pmos.right, nmos.right], load_width, load_length)

    def stage(self, gate, lp, load_width, load_length):
        # A NAND of the stage input and the reset, then the loaded inverter of the next stage
        # The NAND's output runs to the inverter along the jog lane, so the fast node has no routed wire.
        pa, na, poly_a = gate.slot(0, (300, 130), (300, 130))
        pb, nb, poly_b = gate.slot(gate.width + ACTIV_SPACE, (300, 130), (300, 130))
        gate.tie(pa.left, "VREG")
        gate.tie(pb.right, "VREG")
        gate.tie(nb.right, "VSS")
        gate.bar(na.right, nb.left, N_BAR)
        gate.bar(pa.right, pb.left, P_BAR)
        gate.pad("a", column_of(na.left), poly_a)
        gate.pad("reset", column_of(pb.right), poly_b)

        pmos, nmos, poly = gate.slot(gate.width + ACTIV_SPACE, (150, lp), (300, 130))
        gate.tie(pmos.left, "VREG")
        gate.tie(nmos.left, "VSS")
        inner = column_of(min(pmos.left, nmos.left, key=lambda b: b.left))
        gate.pad("inner", inner, poly)
        del gate.pins["inner"]
        canvas = gate.canvas
        canvas.box("Metal1", na.left.left, N_TOP - 100, na.left.right, JOG[1])
        canvas.box("Metal1", na.left.left, JOG[0], inner + 80, JOG[1])
        canvas.box("Metal1", pa.right.left, JOG[0], pa.right.right, P_BOT + 100)
        canvas.box("Metal1", inner - 80, JOG[0], inner + 80, HIGH)
        self.load_on(gate, [pmos.right, nmos.right], load_width, load_length)

    def load_on(self, gate, drains, width, length):
        # Join the drains, place the pmos load beside them and run the output to its gate at the pad height
        left = min(strip.left for strip in drains)
        right = max(strip.right for strip in drains)
        gate.canvas.box("Metal1", left, N_TOP - 100, right, P_BOT + 100)
        load, _, poly = gate.slot(gate.width + ACTIV_SPACE, (width, length))
        gate.tie(load.left, "VREG")
        gate.tie(load.right, "VREG")
        gate.pad("y", column_of(load.left), poly)
        gate.canvas.box("Metal1", left, HIGH - PIN_PAD[1] // 2, column_of(load.left), HIGH + PIN_PAD[1] // 2)

    def ring_gate(self, gate):
        # Place the period, margin and enable slots
        # The pmos stack is VREG, period_out, gp, margin_out, FREG; the two nmos inputs share gn.
        pt, nt, poly_period = gate.slot(0, (1200, 130), (600, 130))
        pm, nm, poly_margin = gate.slot(gate.width + ACTIV_SPACE, (1200, 130), (600, 130))
        pa, ne, poly_enable = gate.slot(gate.width + ACTIV_SPACE, (600, 130), (600, 130))
        gate.tie(pt.left, "VREG")
        gate.tie(pa.right, "VREG")
        gate.tie(ne.right, "VSS")
        gate.bar(pt.right, pm.left, P_BAR)
        gate.bar(pm.right, pa.left, P_BAR)
        gate.bar(nt.right, nm.left, N_BAR)
        gate.bar(nm.right, ne.left, N_BAR)

        # Join FREG, contact the inputs and bring out both ends of gn
        gate.jog("y", nm.left, pm.right)
        gate.pad("period", column_of(pt.right), poly_period)
        gate.pad("margin", column_of(nm.left), poly_margin)
        gate.pad("enable", column_of(pa.right), poly_enable)
        gate.pin("gn_period", column_of(nt.left), N_BAR)
        gate.pin("gn_enable", column_of(ne.left), N_BAR)


# Netlist, as apadrop/replica.py writes it
def gate_list(params):
    margin_stages = int(params["margin_stages"])
    trim_bits = int(params["trim_bits"])
    base_stages = int(params["base_period_stages"])
    margin_length = um(params["margin_length_um"])
    margin_width = um(params["margin_width_um"])
    period_length = um(params["period_length_um"])
    load_width = um(params["period_load_width_um"])
    load_length = um(params["period_load_length_um"])
    gates = []

    def inverter(a, y, wp, wn, lp=130, ln=130):
        gates.append((("inverter", wp, wn, lp, ln), {"a": a, "y": y}))

    def nand(a, b, y, width=300):
        gates.append((("nand", width), {"a": a, "b": b, "y": y}))

    def period_chain(prefix, a, count):
        # The stages' NAND and the next stage's inverter share a gate, so only the loaded nodes are routed
        if not load_width:
            for index in range(count):
                inverter(a, f"{prefix}_{index}_mid", 150, 300, lp=period_length)
                nand("reset_b", f"{prefix}_{index}_mid", f"{prefix}_{index}")
                a = f"{prefix}_{index}"
            return a
        gates.append((("loaded_inverter", period_length, load_width, load_length), {"a": a, "y": f"{prefix}_0_mid"}))
        for index in range(count - 1):
            gates.append((("stage", period_length, load_width, load_length),
                          {"a": f"{prefix}_{index}_mid", "reset": "reset_b", "y": f"{prefix}_{index + 1}_mid"}))
        nand(f"{prefix}_{count - 1}_mid", "reset_b", f"{prefix}_{count - 1}")
        return f"{prefix}_{count - 1}"

    # Read the bit line
    gates.append((("precharge", 1000), {"a": "FREG", "y": "rbl"}))
    inverter("rbl", "sense", 300, 300)

    # Delay the rising read
    node = "sense"
    for index in range(margin_stages):
        output = "margin_out" if index == margin_stages - 1 else f"margin{index}"
        count = -(-margin_width // 600)
        for _ in range(count):
            inverter(node, f"margin{index}_mid", 600 // count, margin_width // count, ln=margin_length)
        inverter(f"margin{index}_mid", output, 1200 if output == "margin_out" else 600, 600)
        node = output
    inverter("margin_out", "reset_b", 1200, 600)
    inverter("margin_out", "reset_b", 1200, 600)

    # Add the base and trimmed period stages
    node = "margin_out"
    if base_stages:
        node = period_chain("base", node, base_stages)
    for bit in range(trim_bits):
        start = node
        node = period_chain(f"trim{bit}", node, 2**bit)
        output = "period_out" if bit == trim_bits - 1 else f"trimout{bit}"
        inverter(f"TRIM{bit}", f"mux{bit}_select_b", 300, 150)
        nand(node, f"TRIM{bit}", f"mux{bit}_delayed_b", 600)
        nand(start, f"mux{bit}_select_b", f"mux{bit}_bypass_b", 600)
        for _ in range(2):
            gates.append((("nand3", 600), {"a": f"mux{bit}_delayed_b", "b": f"mux{bit}_bypass_b", "c": "reset_b",
                                            "y": output, "y_c": output}))
        node = output

    # Close the ring and drive the read word line
    for copy in range(2):
        gates.append((("ring_gate",), {"margin": "margin_out", "period": "period_out", "enable": "EN", "y": "FREG",
                                       "gn_period": f"gn{copy}", "gn_enable": f"gn{copy}"}))
    inverter("FREG", "freg_b", 600, 300)
    inverter("freg_b", "rwl", 1200, 600)
    return gates


# Bit cell
def load_bit_cell(layout, folder):
    path = os.path.join(folder, "sram8t_cell.py")
    if not os.path.exists(path):
        raise FileNotFoundError(f"{path} is missing: the column needs the sram8t_cell generator")
    spec = importlib.util.spec_from_file_location("sram8t_cell", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    built = module.build(layout)
    return built[0] if isinstance(built, tuple) else built


def cell_nets(layout, cell):
    # Find the metal under each of the cell's port labels
    names = {spec: name for name, spec in LAYERS.items()}
    nets = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 25 or (info.layer, 0) not in names:
            continue
        metal = names[(info.layer, 0)]
        region = pya.Region(cell.begin_shapes_rec(layout.layer(info.layer, 0))).merged()
        for shape in cell.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                nets[shape.text.string] = (metal, region.interacting(probe))
    return nets


def outline(layout, cell):
    boundary = layout.find_layer(189, 0)
    if boundary is not None:
        region = pya.Region(cell.shapes(boundary))
        if not region.is_empty():
            return region.bbox()
    return cell.bbox()


class Replica(GateRows):
    jumpers = True

    def __init__(self, layout, top, params, folder):
        ports = ["EN", *(f"TRIM{bit}" for bit in range(int(params["trim_bits"]))), "FREG"]
        super().__init__(layout, top, ReplicaGates(layout, top.name), ports)
        self.params = params
        self.folder = folder

    def gate_list(self):
        return gate_list(self.params)

    # Column
    def place_column(self, x0, y0, count):
        layout, canvas = self.layout, self.canvas
        cell = load_bit_cell(layout, self.folder)
        nets = cell_nets(layout, cell)
        missing = [name for name in ("VDD", "VSS", "WWL", "RWL", "WBL", "WBLB", "RBL") if name not in nets]
        if missing:
            raise ValueError(f"sram8t_cell has no labels {missing}")
        box = outline(layout, cell)

        # Stack the cells along x, turned so that the bit lines run along the strip
        # Every second cell is mirrored, so neighbours share a rail.
        placed = []
        x = x0
        for index in range(count):
            base = pya.Trans(1, index % 2 == 1, 0, 0)
            moved = base * box
            trans = pya.Trans(x - moved.left, y0 - moved.bottom) * base
            self.top.insert(pya.CellInstArray(cell.cell_index(), trans))
            placed.append(trans)
            x += moved.width()
        top_edge, right_edge = y0 + (placed[0] * box).height(), x

        def edge(name, trans, side):
            region = nets[name][1].transformed(trans)
            band = {"top": pya.Box(x0, top_edge - 1, right_edge, top_edge),
                    "bottom": pya.Box(x0, y0, right_edge, y0 + 1),
                    "left": pya.Box(x0, y0, x0 + 1, top_edge),
                    "right": pya.Box(right_edge - 1, y0, right_edge, top_edge)}[side]
            return [piece.bbox() for piece in (region & pya.Region(band)).each()]

        def one(name, trans, side):
            pieces = edge(name, trans, side)
            if len(pieces) != 1:
                raise ValueError(f"{name} meets the strip's {side} edge {len(pieces)} times")
            return pieces[0]

        # Draw the rails beside the strip and carry the cell rails over to them
        vss = (y0 - EDGE_GAP - RAIL, y0 - EDGE_GAP)
        vreg = (top_edge + EDGE_GAP, top_edge + EDGE_GAP + RAIL)
        self.rails += [("VSS", *vss), ("VREG", *vreg)]
        ends = {"VDD": set(), "VSS": set()}
        for trans in placed:
            ends["VDD"] |= {(piece.left, piece.right) for piece in edge("VDD", trans, "top")}
            ends["VSS"] |= {(piece.left, piece.right) for piece in edge("VSS", trans, "bottom")}
        for left, right in ends["VDD"]:
            canvas.box("Metal1", left, top_edge - 10, right, vreg[0] + 10)
        for left, right in ends["VSS"]:
            canvas.box("Metal1", left, vss[1] - 10, right, y0 + 10)

        # Tie the write word lines to VREG and the idle read word lines to VSS
        vreg_y, vss_y = (vreg[0] + vreg[1]) // 2, (vss[0] + vss[1]) // 2
        for index, trans in enumerate(placed):
            for piece in edge("WWL", trans, "top"):
                canvas.box("Metal2", piece.left, top_edge - 10, piece.right, vreg_y + LINE_END)
                canvas.centred("Via1", piece.center().x, vreg_y, VIA, VIA)
            if index == 0:
                continue
            for piece in edge("RWL", trans, "bottom"):
                canvas.box("Metal2", piece.left, vss_y - LINE_END, piece.right, y0 + 10)
                canvas.centred("Via1", piece.center().x, vss_y, VIA, VIA)

        # Bring the first cell's read word line up to the lane over the VREG rail
        lane = vreg[1] + 350
        piece = one("RWL", placed[0], "top")
        canvas.box("Metal2", piece.left, top_edge - 10, piece.right, lane + LINE_END)
        canvas.centred("Via2", piece.center().x, lane, VIA, VIA)
        self.fixed["rwl"] = (piece.center().x + LINE_END, lane)

        # Bring the read bit line out at the first cell
        self.fixed["rbl"] = (x0 + 10, one("RBL", placed[0], "left").center().y)

        # Tie the write bit lines beyond the last cell
        for k, (name, rail) in enumerate((("WBL", vss), ("WBLB", vreg))):
            cy = one(name, placed[-1], "right").center().y
            cx = right_edge + 500 + k * COLUMN_PITCH
            ry = (rail[0] + rail[1]) // 2
            canvas.box("Metal3", right_edge - 10, cy - LINE // 2, cx + LINE_END, cy + LINE // 2)
            canvas.centred("Via2", cx, cy, VIA, VIA)
            canvas.box("Metal2", cx - LINE // 2, min(cy, ry) - LINE_END, cx + LINE // 2, max(cy, ry) + LINE_END)
            canvas.centred("Via1", cx, ry, VIA, VIA)
        return right_edge + 500 + COLUMN_PITCH, lane + LINE_END


def read_params(path):
    with open(path, "rb") as handle:
        params = tomllib.load(handle)
    need = ("margin_stages", "trim_bits", "base_period_stages", "margin_length_um", "period_length_um", "period_load_width_um",
            "period_load_length_um", "column_cells")
    missing = [key for key in need if key not in params]
    if missing:
        raise KeyError(f"{path} lacks {missing}")
    return params


def generate(params_path, out_path, png_path=None):
    params = read_params(params_path)
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params.get("cell", "dldo_replica"))
    replica = Replica(layout, top, params, os.path.dirname(os.path.abspath(__file__)))
    count = int(params["column_cells"])

    # Plan the rows and the channel columns
    replica.plan_rows(ROWS)
    if count:
        replica.column_nets = {"rbl", "rwl"}
    sides = replica.plan_channels()
    lefts = [net for net in sides if sides[net] == "left"]
    rights = [net for net in sides if sides[net] == "right"]

    # Put the straps and the left channel before the rows
    strap_lefts = (0, STRAP + 300)
    first_column = strap_lefts[1] + STRAP + 500
    x0 = first_column + len(lefts) * COLUMN_PITCH + 500
    column = {net: first_column + k * COLUMN_PITCH for k, net in enumerate(lefts)}

    # Place the column, then the rows over it
    if count:
        right_end, lane_top = replica.place_column(x0, RAIL + EDGE_GAP, count)
        y_rows = lane_top + 500
    else:
        right_end, y_rows = x0, 0
    replica.place_rows(x0, y_rows)

    # Put the right channel and straps after both
    last_column = max(replica.x1, right_end) + 700
    column |= {net: last_column + k * COLUMN_PITCH for k, net in enumerate(rights)}
    strap_right = last_column + len(rights) * COLUMN_PITCH + 300
    strap_rights = (strap_right, strap_right + STRAP + 300)

    # Route, then strap the supplies
    replica.route(column, 0)
    replica.straps(strap_lefts, strap_rights, 0, replica.row_y[-1] + VREG_RAIL[1])

    # Write and report
    bbox = top.bbox()
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    gates = " and ".join(str(len(row)) for row in replica.rows)
    print(f"{top.name}: {bbox.width() / 1000:.3f} x {bbox.height() / 1000:.3f} um = "
          f"{bbox.width() * bbox.height() / 1e6:.1f} um2, rows of {gates} gates, "
          f"{replica.tracks_used} of {TRACKS} tracks, {len(column)} channel columns, {count} bit cells")
    if png_path:
        snapshot(out_path, png_path)
    return layout


# Take the files from -rd params=... -rd out=..., else from PARAMS and OUT
if __name__ == "__main__" or "params" in globals():
    params_file = globals().get("params") or os.environ.get("PARAMS") or "layout/dldo_replica.toml"
    out_file = globals().get("out") or os.environ.get("OUT") or "build/gds/dldo_replica.gds"
    generate(params_file, out_file, globals().get("png") or os.environ.get("PNG"))
