# Gate library and routed rows

import os

import pya

from canvas import LAYERS, Canvas, um_string

# Rules in nm
CONTACT = 160
VIA = 190
POLY_PAD = 300             # Cnt.d around a gate contact
PIN_PAD = (300, 320)       # Metal1 under a Via1, 0.096 um2 for M1.d
LINE = 200                 # Metal2 and Metal3
LINE_END = 145             # half a via and the 0.05 um endcap
LINE_MIN_LENGTH = 720      # M2.d and M3.d at the line width
ACTIV_SPACE = 210
STRAP = 600

# Row, from the VSS rail up
# Every NMOS ends at N_TOP and every PMOS starts at P_BOT, so the band between them is the same in every gate.
RAIL = 400
PTAP = (50, 350)
PTAP_PSD = (20, 380)
N_TOP = 1300
JOG = (1600, 1900)
HIGH = 2260
P_BOT = 2620
PMOS_PSD = (P_BOT - 300, P_BOT + 1500)
NTAP = (P_BOT + 1540, P_BOT + 1840)
VREG_RAIL = (P_BOT + 1490, P_BOT + 1890)
# The deck grows nBuLay under any n-well wider than 3 um and then asks NBL.a of it, so the row's well stays 2.39 um tall.
NWELL = (P_BOT - 310, NTAP[1] + 240)
ROW_PITCH = 5000
N_BAR = N_TOP - 150
P_BAR = P_BOT + 150

# Routing
# Every pin has an x of its own in its row, so the Metal2 drops from the Metal3 tracks never meet.
TRACK0 = 300
TRACK_PITCH = 420
TRACKS = 11
COLUMN_PITCH = 500


class GateCanvas(Canvas):
    def centred(self, layer, cx, cy, width, height):
        self.box(layer, cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)

    def contact_row(self, x0, y0, x1, y1):
        # Centre a row of contacts 0.2 um apart along a tap strip
        pitch = CONTACT + 200
        count = max(1, (x1 - x0) // pitch)
        start = x0 + (x1 - x0 - (count * pitch - 200)) // 2
        for i in range(count):
            self.centred("Cont", start + i * pitch + CONTACT // 2, (y0 + y1) // 2, CONTACT, CONTACT)

    def via_grid(self, via, x0, y0, x1, y1):
        # Fill the overlap with vias 0.22 um apart, 0.06 um inside
        pitch = VIA + 220
        columns = max(1, (x1 - x0 - 120 + 220) // pitch)
        rows = max(1, (y1 - y0 - 120 + 220) // pitch)
        if columns > 3 and rows > 3:
            raise ValueError("via array larger than 3 x 3 needs V*.b1 spacing")
        sx = x0 + (x1 - x0 - (columns * pitch - 220)) // 2
        sy = y0 + (y1 - y0 - (rows * pitch - 220)) // 2
        for i in range(columns):
            for j in range(rows):
                self.box(via, sx + i * pitch, sy + j * pitch, sx + i * pitch + VIA, sy + j * pitch + VIA)


# Devices
pcell_cache = {}


def pcell(layout, kind, w, l):
    key = (id(layout), kind, w, l)
    if key not in pcell_cache:
        # The PCell draws no contacts on a finger under 0.3 um that is off the 10 nm grid.
        if w < 300 and w % 10:
            raise ValueError(f"{kind} w={w} nm: a finger under 0.3 um must be a multiple of 10 nm")
        cell = layout.create_cell(kind, "SG13_dev", {"w": um_string(w), "l": um_string(l), "ng": "1"})
        if cell is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev: is KLAYOUT_PATH set to the kit's klayout folder?")
        pcell_cache[key] = cell
    return pcell_cache[key]


class Device:
    def __init__(self, canvas, kind, w, l, x):
        layout = canvas.layout
        cell = pcell(layout, kind, w, l)
        shapes = {name: pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
                  for name in ("Activ", "GatPoly", "Metal1", "Cont")}
        if shapes["Cont"].is_empty():
            raise ValueError(f"the {kind} PCell (w={w}, l={l}) drew no contacts")

        # Put the nmos Activ under N_TOP and the pmos Activ on P_BOT
        activ = shapes["Activ"].bbox()
        y = N_TOP - activ.height() if kind == "nmos" else P_BOT
        trans = pya.Trans(x - activ.left, y - activ.bottom)
        canvas.cell.insert(pya.CellInstArray(cell.cell_index(), trans))
        self.activ = trans * activ
        self.gate = trans * shapes["GatPoly"].bbox()
        strips = sorted((trans * polygon.bbox() for polygon in shapes["Metal1"].each()), key=lambda b: b.left)
        if len(strips) != 2:
            raise ValueError(f"unexpected {kind} PCell: {len(strips)} metal strips")
        self.left, self.right = strips


class Gate:
    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.canvas = GateCanvas(layout, self.cell)
        self.width = 0
        self.pins = {}             # terminal: (x, y), y from the row's bottom
        self.devices = []

    def slot(self, x, p=None, n=None):
        canvas = self.canvas
        specs = [("pmos", p), ("nmos", n)]
        probes = {kind: pcell(canvas.layout, kind, *spec) for kind, spec in specs if spec}

        # Align the gates' right edges, so that the shorter gate lies inside the longer
        edges = {}
        for kind, cell in probes.items():
            region = pya.Region(cell.begin_shapes_rec(canvas.layout.layer(*LAYERS["GatPoly"])))
            activ = pya.Region(cell.begin_shapes_rec(canvas.layout.layer(*LAYERS["Activ"]))).bbox()
            edges[kind] = region.bbox().right - activ.left
        right = max(edges.values())
        devices = {kind: Device(canvas, kind, *spec, x + right - edges[kind]) for kind, spec in specs if spec}
        narrow = min(devices.values(), key=lambda device: device.gate.width()).gate
        self.devices += list(devices.values())

        # Join the gates through the middle band
        low = N_TOP + 70 if "nmos" in devices else HIGH - POLY_PAD // 2
        high = P_BOT - 70 if "pmos" in devices else HIGH + POLY_PAD // 2
        canvas.box("GatPoly", narrow.left, low, narrow.right, high)
        self.width = max(self.width, max(device.activ.right for device in devices.values()))
        return devices.get("pmos"), devices.get("nmos"), (narrow.left, narrow.right)

    def tie(self, strip, net):
        # Run a source strip to its rail
        if net == "VSS":
            self.canvas.box("Metal1", strip.left, RAIL - 10, strip.right, strip.bottom + 10)
        else:
            self.canvas.box("Metal1", strip.left, strip.top - 10, strip.right, VREG_RAIL[0] + 10)

    def bar(self, a, b, y):
        # Join two neighbouring strips across the Activ gap
        self.canvas.box("Metal1", min(a.left, b.left), y - 80, max(a.right, b.right), y + 80)

    def pad(self, terminal, column, gate):
        canvas = self.canvas
        half = POLY_PAD // 2

        # Draw the gate contact over a free column and stub it to the gate
        stub = pya.Box(min(column - half, gate[0]), HIGH - half, max(column + half, gate[1]), HIGH + half)
        canvas.box("GatPoly", stub.left, stub.bottom, stub.right, stub.top)
        canvas.centred("Cont", column, HIGH, CONTACT, CONTACT)

        # Fill up to a long pmos gate that hangs within Gat.b of the stub
        for device in self.devices:
            poly = device.gate
            left, right = max(poly.left, stub.left), min(poly.right, stub.right)
            if right > left and 0 < poly.bottom - stub.top < 180:
                canvas.box("GatPoly", left, stub.top - 10, right, poly.bottom + 10)
        self.pin(terminal, column, HIGH)

    def pin(self, terminal, x, y):
        self.canvas.centred("Metal1", x, y, *PIN_PAD)
        self.pins[terminal] = (x, y)

    def jog(self, terminal, low, high):
        # Run the nmos drain up to the jog lane, across, and up to the pmos drain
        canvas = self.canvas
        canvas.box("Metal1", low.left, N_TOP - 100, low.right, JOG[1])
        canvas.box("Metal1", min(low.left, high.left), JOG[0], max(low.right, high.right), JOG[1])
        canvas.box("Metal1", high.left, JOG[0], high.right, P_BOT + 100)
        self.pin(terminal, column_of(high), (JOG[0] + JOG[1]) // 2)

    def output(self, terminal, strips):
        # Run the drains through the middle band as one strip
        left = min(strip.left for strip in strips)
        right = max(strip.right for strip in strips)
        self.canvas.box("Metal1", left, N_TOP - 100 if len(strips) > 1 else JOG[0], right, P_BOT + 100)
        self.pin(terminal, (left + right) // 2, (JOG[0] + JOG[1]) // 2)


def column_of(strip):
    return (strip.left + strip.right) // 2


class GateLibrary:
    def __init__(self, layout, prefix):
        self.layout, self.prefix, self.made = layout, prefix, {}

    def get(self, kind, *args):
        key = (kind, *args)
        if key not in self.made:
            name = f"{self.prefix}_{kind}_" + "_".join(str(arg) for arg in args)
            gate = Gate(self.layout, name)
            getattr(self, kind)(gate, *args)
            self.made[key] = gate
        return self.made[key]

    def inverter(self, gate, wp, wn, lp, ln):
        pmos, nmos, poly = gate.slot(0, (wp, lp), (wn, ln))
        gate.tie(pmos.left, "VREG")
        gate.tie(nmos.left, "VSS")
        gate.pad("a", column_of(min(pmos.left, nmos.left, key=lambda b: b.left)), poly)
        gate.output("y", [pmos.right, nmos.right])

    def nand(self, gate, width):
        # Place a over b; the nmos stack runs y, a, stack, b, VSS from the left
        pa, na, poly_a = gate.slot(0, (width, 130), (width, 130))
        pb, nb, poly_b = gate.slot(gate.width + ACTIV_SPACE, (width, 130), (width, 130))
        gate.tie(pa.left, "VREG")
        gate.tie(pb.right, "VREG")
        gate.tie(nb.right, "VSS")
        gate.bar(na.right, nb.left, N_BAR)
        gate.bar(pa.right, pb.left, P_BAR)

        # Join the output and contact the inputs
        gate.jog("y", na.left, pa.right)
        gate.pad("a", column_of(na.left), poly_a)
        gate.pad("b", column_of(pb.right), poly_b)

    def nand3(self, gate, width):
        # Place a, b and c; the nmos stack runs y, a, b, c, VSS from the left, and the third pmos drain is a second y pin
        pa, na, poly_a = gate.slot(0, (width, 130), (width, 130))
        pb, nb, poly_b = gate.slot(gate.width + ACTIV_SPACE, (width, 130), (width, 130))
        pc, nc, poly_c = gate.slot(gate.width + ACTIV_SPACE + 100, (width, 130), (width, 130))
        gate.tie(pa.left, "VREG")
        gate.tie(pb.right, "VREG")
        gate.tie(pc.left, "VREG")
        gate.tie(nc.right, "VSS")
        gate.bar(pa.right, pb.left, P_BAR)
        gate.bar(na.right, nb.left, N_BAR)
        gate.bar(nb.right, nc.left, N_BAR)

        # Join the output and contact the inputs
        gate.jog("y", na.left, pa.right)
        gate.output("y_c", [pc.right])
        gate.pad("a", column_of(na.left), poly_a)
        gate.pad("b", column_of(pb.right), poly_b)
        gate.pad("c", column_of(pc.left), poly_c)


class GateRows:
    # The upper rail is named VREG in every row; a cell fed from VIN labels its strap VIN
    upper_supply = "VREG"
    jumpers = False

    def __init__(self, layout, top, library, ports):
        self.layout, self.top = layout, top
        self.canvas = GateCanvas(layout, top)
        self.library = library
        self.ports = ports
        self.pins = {}             # net: [(row, x, y)], y from the row's bottom
        self.column_nets = set()   # nets that meet a column beside the rows
        self.fixed = {}            # net: (x, y), the end of its Metal3 at the column
        self.rails = []            # (net, y0, y1)
        self.tracks_used = 0

    def gate_list(self):
        raise NotImplementedError(f"{type(self).__name__} plans its rows from a gate list, and has none")

    # Rows
    def plan_rows(self, count):
        gates = [(self.library.get(*kind), nets) for kind, nets in self.gate_list()]
        share = sum(gate.width + ACTIV_SPACE for gate, _ in gates) / count

        # Split the chain into rows of equal length
        self.rows, row, length = [], [], 0
        for gate, nets in gates:
            if row and length + gate.width / 2 > share * (len(self.rows) + 1) and len(self.rows) < count - 1:
                self.rows.append(row)
                row = []
            row.append((gate, nets))
            length += gate.width + ACTIV_SPACE
        self.rows.append(row)
        self.widths = [sum(gate.width for gate, _ in row) + ACTIV_SPACE * (len(row) - 1) for row in self.rows]

        # Lay odd rows right to left and mirrored, so the chain snakes
        self.placements = []
        for r, row in enumerate(self.rows):
            x = 0 if r % 2 == 0 else self.widths[r]
            for gate, nets in row:
                if r % 2 == 0:
                    trans = pya.Trans(x, 0)
                    x += gate.width + ACTIV_SPACE
                else:
                    x -= gate.width
                    trans = pya.Trans(pya.Trans.M90, x + gate.width, 0)
                    x -= ACTIV_SPACE
                self.placements.append((r, gate, trans))
                for terminal, (px, py) in gate.pins.items():
                    self.pins.setdefault(nets[terminal], []).append((r, (trans * pya.Point(px, py)).x, py))

        # Check that the Metal2 drops keep M2.b between them
        for r in range(count):
            xs = sorted(x for pins in self.pins.values() for row, x, _ in pins if row == r)
            crowded = [(a, b) for a, b in zip(xs, xs[1:]) if b - a < LINE + 210]
            if crowded:
                raise ValueError(f"row {r}: pins at x {crowded[0]} nm are too close for their Metal2 drops")

    def plan_channels(self):
        # Give every net that leaves its row a channel column, on the left for the ports and the column
        middle = max(self.widths) / 2
        sides = {}
        for net, pins in sorted(self.pins.items()):
            if len({r for r, _, _ in pins}) < 2 and net not in self.column_nets:
                continue
            mean = sum(x for _, x, _ in pins) / len(pins)
            sides[net] = "left" if net in self.column_nets or net in self.ports or mean < middle else "right"
        return sides

    def place_rows(self, x0, y0):
        self.x0, self.x1 = x0, x0 + max(self.widths)
        self.row_y = [y0 + r * ROW_PITCH for r in range(len(self.rows))]
        for r, gate, trans in self.placements:
            moved = pya.Trans(x0, self.row_y[r]) * trans
            self.top.insert(pya.CellInstArray(gate.cell.cell_index(), moved))
        self.pins = {net: [(r, x + x0, y) for r, x, y in pins] for net, pins in self.pins.items()}
        for r, width in enumerate(self.widths):
            self.row_furniture(self.row_y[r], x0, x0 + width)

    def row_furniture(self, y, x0, x1):
        canvas = self.canvas

        # Draw the taps under the rails
        canvas.box("Activ", x0 - 200, y + PTAP[0], x1 + 200, y + PTAP[1])
        canvas.box("pSD", x0 - 230, y + PTAP_PSD[0], x1 + 230, y + PTAP_PSD[1])
        canvas.contact_row(x0 - 200, y + PTAP[0], x1 + 200, y + PTAP[1])
        canvas.box("Activ", x0 - 200, y + NTAP[0], x1 + 200, y + NTAP[1])
        canvas.contact_row(x0 - 200, y + NTAP[0], x1 + 200, y + NTAP[1])

        # Cover the pmos band with pSD and n-well
        canvas.box("pSD", x0 - 300, y + PMOS_PSD[0], x1 + 300, y + PMOS_PSD[1])
        canvas.box("NWell", x0 - 500, y + NWELL[0], x1 + 500, y + NWELL[1])
        self.rails.append(("VSS", y, y + RAIL))
        self.rails.append(("VREG", y + VREG_RAIL[0], y + VREG_RAIL[1]))

    # Routing
    def track_y(self, row, track):
        return self.row_y[row] + TRACK0 + track * TRACK_PITCH

    def route(self, column, left_edge):
        canvas = self.canvas

        # Join each net whose pins are neighbours in one row by a Metal2 jumper at the pad height
        jumpered = self.jumper_nets(column) if self.jumpers else set()
        for net in sorted(jumpered):
            self.jumper(self.pins[net])

        # Collect each row's spans
        spans = {r: [] for r in range(len(self.rows))}
        for net, pins in sorted(self.pins.items()):
            if net in jumpered:
                continue
            by_row = {}
            for r, x, y in pins:
                by_row.setdefault(r, []).append((x, y))
            for r, points in by_row.items():
                xs = [x for x, _ in points]
                if net in column:
                    xs.append(column[net])
                if net in self.ports and r == min(by_row):
                    xs.append(left_edge + LINE_END)
                if len(xs) < 2:
                    print(f"note: net {net} has a single pin and is left unrouted")
                    continue
                spans[r].append((min(xs), max(xs), net, points))

        # Pack the spans onto tracks, leftmost first
        track_of = {}
        for r, row_spans in spans.items():
            ends = [None] * TRACKS
            for low, high, net, points in sorted(row_spans, key=lambda span: span[0]):
                low, high = low - LINE_END, high + LINE_END
                if high - low < LINE_MIN_LENGTH:
                    grow = (LINE_MIN_LENGTH - (high - low) + 1) // 2
                    low, high = low - grow, high + grow
                free = [track for track in range(TRACKS) if ends[track] is None or ends[track] + 210 <= low]
                if not free:
                    raise ValueError(f"row {r} needs more than {TRACKS} tracks")
                ends[free[0]] = high
                track_of[(r, net)] = free[0]
                ty = self.track_y(r, free[0])
                canvas.box("Metal3", low, ty - LINE // 2, high, ty + LINE // 2)
                for x, y in points:
                    self.stub(r, x, y, ty)
                if net in column:
                    canvas.centred("Via2", column[net], ty, VIA, VIA)
                if net in self.ports and low <= left_edge:
                    canvas.label("Metal3", net, left_edge + 100, ty)
            self.tracks_used = max(self.tracks_used, sum(1 for end in ends if end is not None))

        # Draw the channel columns
        for net, cx in column.items():
            ys = [self.track_y(r, track) for (r, name), track in track_of.items() if name == net]
            if net in self.fixed:
                fx, fy = self.fixed[net]
                ys.append(fy)
                canvas.box("Metal3", cx - LINE_END, fy - LINE // 2, fx, fy + LINE // 2)
                canvas.centred("Via2", cx, fy, VIA, VIA)
            low, high = min(ys) - LINE_END, max(ys) + LINE_END
            canvas.box("Metal2", cx - LINE // 2, low, cx + LINE // 2, max(high, low + LINE_MIN_LENGTH))

    def jumper_nets(self, column):
        """Nets of two or more pins in one row, with no pin of another net between them."""
        found = set()
        for r in range(len(self.rows)):
            order = sorted((x, net) for net, pins in self.pins.items() for row, x, _ in pins if row == r)
            for net, pins in self.pins.items():
                if net in self.ports or net in column or len(pins) < 2 or any(row != r for row, _, _ in pins):
                    continue
                places = [k for k, (_, name) in enumerate(order) if name == net]
                if places[-1] - places[0] == len(places) - 1:
                    found.add(net)
        return found

    def jumper(self, pins):
        # Run the Metal2 flush with the end pins' drops, so that it keeps M2.b to the next pins' drops
        canvas = self.canvas
        y0 = self.row_y[pins[0][0]]
        xs = sorted(x for _, x, _ in pins)
        canvas.box("Metal2", xs[0] - LINE // 2, y0 + HIGH - LINE // 2, xs[-1] + LINE // 2, y0 + HIGH + LINE // 2)
        for _, x, y in pins:
            low, high = min(y, HIGH) - LINE_END, max(y, HIGH) + LINE_END
            canvas.box("Metal2", x - LINE // 2, y0 + low, x + LINE // 2, y0 + high)
            canvas.centred("Via1", x, y0 + y, VIA, VIA)

    def stub(self, r, x, y, track_y):
        # Drop from the track to the pin on Metal2, grown to M2.d inside the row
        y0 = self.row_y[r]
        low, high = min(y, track_y - y0) - LINE_END, max(y, track_y - y0) + LINE_END
        grow = max(0, LINE_MIN_LENGTH - (high - low))
        if low - grow // 2 < 150:
            high += grow
        else:
            low, high = low - grow // 2, high + grow - grow // 2
        self.canvas.box("Metal2", x - LINE // 2, y0 + low, x + LINE // 2, y0 + high)
        self.canvas.centred("Via1", x, y0 + y, VIA, VIA)
        self.canvas.centred("Via2", x, track_y, VIA, VIA)

    # Supplies
    def straps(self, lefts, rights, bottom, top):
        canvas = self.canvas

        # Run every rail across both ends and tie it to its own straps
        low, high = min(lefts), max(rights) + STRAP
        for _, y0, y1 in self.rails:
            canvas.box("Metal1", low, y0, high, y1)
        for x_vss, x_vreg in (lefts, rights):
            for net, x in (("VSS", x_vss), ("VREG", x_vreg)):
                canvas.box("Metal2", x, bottom, x + STRAP, top)
                for rail_net, y0, y1 in self.rails:
                    if rail_net == net:
                        canvas.via_grid("Via1", x, y0, x + STRAP, y1)
        canvas.label("Metal2", "VSS", lefts[0] + STRAP // 2, (bottom + top) // 2)
        canvas.label("Metal2", self.upper_supply, lefts[1] + STRAP // 2, (bottom + top) // 2)


def snapshot(gds_path, png_path):
    view = pya.LayoutView()
    view.load_layout(gds_path)
    lyp = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png_path, 2400, 1200)
