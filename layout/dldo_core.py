# dldo_core layout generator

import os
import sys

import pya

# Find canvas.py and straps.py beside this script
FOLDER = os.path.dirname(os.path.abspath(__file__))
if FOLDER not in sys.path:
    sys.path.insert(0, FOLDER)
import straps
from canvas import Canvas, snap

SUBCELLS = ("dldo_switch_array", "dldo_replica", "dldo_level_up", "dldo_boost_osc")
TOP_LAYERS = {"TopVia1": (125, 0), "TopMetal1": (126, 0)}
TOP_LABELS = {"TopMetal1": (126, 25)}

# Rules in nm
VIA = 190
VIA_SPACE = 220            # V*.b
VIA_SPACE_ARRAY = 290      # V*.b1
VIA_END = 60
PAD = 400                  # metal around a lone via, 0.16 um2 for Mn.d
CONTACT = 160
CONTACT_PITCH = 360        # Cnt.b
TOP_VIA1 = 420             # TV1.a
TOP_VIA1_SPACE = 420       # TV1.b
TOP_VIA1_IN_METAL5 = 100   # TV1.c
TOP_VIA1_IN_TOP = 420      # TV1.d
TOP_METAL1_SPACE = 1700    # TM1.b is 1.64 um
LINE = 200

# Floorplan in nm
ROW_GAP = 1200             # shifter to replica; NW.b1 between their wells
CHANNEL = 1835             # replica to array, holds the VSS bus
ARRAY_GAP = 1000           # array to boost ring; NW.b1 from the ring's well
BUS_CLEAR = 235            # VSS bus above the replica's VREG straps
PTAP = 500                 # bleeder tap, as wide as the array's substrate ring
STRIP_Y = (250, 550)       # level with the array's driver-row tap
POLYRES = (128, 0)
PSD_OVER = 60
PIN = 400


class CoreCanvas(Canvas):
    def __init__(self, layout, cell):
        super().__init__(layout, cell)
        self.layers |= {name: layout.layer(*spec) for name, spec in TOP_LAYERS.items()}
        self.label_layers |= {name: layout.layer(*spec) for name, spec in TOP_LABELS.items()}

    def box(self, layer, x0, y0, x1, y1):
        # Snap a TopVia1's corner only, as the canvas does for the lower cuts, so that it keeps its size
        if layer == "TopVia1":
            x0, x1 = sorted((int(x0), int(x1)))
            y0, y1 = sorted((int(y0), int(y1)))
            dx, dy = snap(x0) - x0, snap(y0) - y0
            x0, x1, y0, y1 = x0 + dx, x1 + dx, y0 + dy, y1 + dy
        super().box(layer, x0, y0, x1, y1)

    def centred(self, layer, cx, cy, width, height):
        self.box(layer, cx - width // 2, cy - height // 2, cx + width // 2, cy + height // 2)

    def via_field(self, via, size, space, x0, y0, x1, y1):
        # Fill the box with cuts on the pitch, centred
        pitch = size + space
        columns, rows = (x1 - x0 + space) // pitch, (y1 - y0 + space) // pitch
        if columns < 1 or rows < 1:
            raise ValueError(f"no room for {via} in ({x0}, {y0}; {x1}, {y1})")
        sx = x0 + (x1 - x0 - (columns * pitch - space)) // 2
        sy = y0 + (y1 - y0 - (rows * pitch - space)) // 2
        for i in range(columns):
            for j in range(rows):
                self.box(via, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)
        return columns * rows

    def stack(self, low, high, cx, cy, cuts=1, along_y=False):
        # Stack vias from one metal to another, cuts in a row, with a pad on each metal between
        metals = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
        vias = ["Via1", "Via2", "Via3", "Via4"]
        span = cuts * VIA + (cuts - 1) * VIA_SPACE
        offsets = [-span // 2 + VIA // 2 + index * (VIA + VIA_SPACE) for index in range(cuts)]
        pad = (max(PAD, span + 2 * VIA_END), PAD)
        if along_y:
            pad = pad[::-1]
        first, last = metals.index(low), metals.index(high)
        for index in range(first, last):
            for offset in offsets:
                x, y = (cx, cy + offset) if along_y else (cx + offset, cy)
                self.centred(vias[index], x, y, VIA, VIA)
            if index > first:
                self.centred(metals[index], cx, cy, *pad)

    def pin(self, metal, text, box):
        self.box(metal, box.left, box.bottom, box.right, box.top)
        self.label(metal, text, box.center().x, box.center().y)


class Part:
    """One placed sub-cell, with its labels in core coordinates."""

    def __init__(self, layout, name):
        self.layout, self.name = layout, name
        self.cell = layout.cell(name)
        if self.cell is None:
            raise ValueError(f"the GDS of {name} holds no cell {name}")
        self.trans = pya.Trans()
        self.labels = read_labels(layout, self.cell)

    def place(self, top, rotation, x, y):
        # Put the rotated outline's lower left corner on (x, y)
        turned = pya.Trans(rotation, False, 0, 0) * self.cell.bbox()
        self.trans = pya.Trans(rotation, False, x - turned.left, y - turned.bottom)
        top.insert(pya.CellInstArray(self.cell.cell_index(), self.trans))
        self.box = self.trans * self.cell.bbox()

    def port(self, text):
        if text not in self.labels:
            raise ValueError(f"{self.name} has no port label {text}")
        metal, point, box = self.labels[text]
        return metal, self.trans * point, self.trans * box

    def far_strap(self, text):
        # The strap at the cell's far end that matches the labelled one: the straps come in two like pairs
        metal, _, box = self.labels[text]
        region = pya.Region(self.cell.begin_shapes_rec(self.layout.layer(*metal_layer(metal)))).merged()
        like = sorted((polygon.bbox() for polygon in region.each()
                       if polygon.is_box() and polygon.bbox().width() == box.width() and polygon.bbox().height() == box.height()),
                      key=lambda found: found.left)
        if len(like) != 4 or box not in like[:2]:
            raise ValueError(f"{self.name}: expected two like pairs of straps with {text} in the first, found {len(like)} straps")
        return self.trans * like[2 + like.index(box)]


def metal_layer(metal):
    return {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0)}[metal]


def read_labels(layout, cell):
    # Find the merged metal under each port label of the cell: {text: (metal, point, box)}
    names = {(8, 25): "Metal1", (10, 25): "Metal2", (30, 25): "Metal3", (67, 25): "Metal5"}
    labels = {}
    for (number, datatype), metal in names.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        region = pya.Region(cell.begin_shapes_rec(layout.layer(number, 0))).merged()
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            point = pya.Point(shape.text.trans.disp.x, shape.text.trans.disp.y)
            under = region.interacting(pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1)))
            if under.is_empty():
                raise ValueError(f"{cell.name}: the label {shape.text.string} lies on no {metal}")
            labels[shape.text.string] = (metal, point, under.bbox())
    return labels


def read_parts(folder):
    layout = pya.Layout()
    layout.dbu = 0.001
    options = pya.LoadLayoutOptions()
    # Several sub-cell files hold PCell variants of one name, so each file's clashing cells get new names.
    options.cell_conflict_resolution = pya.LoadLayoutOptions.RenameCell
    for name in SUBCELLS:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.isfile(path):
            raise FileNotFoundError(f"{path} is missing: run make layout first")
        layout.read(path, options)
    return layout, {name: Part(layout, name) for name in SUBCELLS}


def pin_box(point, metal_box):
    # Take a PIN x PIN square around the label, clipped to the port's metal
    half = PIN // 2
    box = pya.Box(point.x - half, point.y - half, point.x + half, point.y + half) & metal_box
    if box.empty():
        raise ValueError(f"no pin room at {point}")
    return box


def generate(gds_folder, out_path):
    layout, parts = read_parts(gds_folder)
    layout.technology_name = "sg13g2"
    top = layout.create_cell("dldo_core")
    canvas = CoreCanvas(layout, top)
    array, replica = parts["dldo_switch_array"], parts["dldo_replica"]
    shifter, boost = parts["dldo_level_up"], parts["dldo_boost_osc"]

    # Stack the shifter, the replica and the array turned on its side, with the boost ring beside it
    shifter.place(top, 0, 0, 0)
    replica.place(top, 0, 0, shifter.box.top + ROW_GAP)
    array_y = replica.box.top + CHANNEL
    array.place(top, 3, 0, array_y)
    boost.place(top, 1, array.box.right + ARRAY_GAP, array_y)
    right = max(replica.box.right, boost.box.right)

    # Run the VSS bus between the replica and the array
    _, _, ring = array.port("VSS")
    bus_low = replica.box.top + BUS_CLEAR
    bus_high = ring.bottom + 400
    canvas.box("Metal1", 0, bus_low, ring.right, bus_high)
    canvas.box("Metal2", 0, bus_low, right, bus_high)
    canvas.via_field("Via1", VIA, VIA_SPACE_ARRAY, 800, bus_low + 60, ring.right - 800, bus_high - 60)
    canvas.pin("Metal2", "VSS", pya.Box(0, bus_low, PIN, bus_low + PIN))

    # Tie the substrate beside and under the bleeder
    # The strips are drawn in the array's own coordinates: one continues the ring's right side down to the level
    # of the driver row's VSS tap, the other runs from the end of that tap under the bleeder.
    ring_local = array.labels["VSS"][2]
    bleeder = pya.Region(array.cell.begin_shapes_rec(layout.layer(*POLYRES))).bbox()
    activ = pya.Region(array.cell.begin_shapes_rec(layout.layer(1, 0)))
    driver_tap = (activ & pya.Region(pya.Box(0, STRIP_Y[0], bleeder.left, STRIP_Y[1]))).bbox()
    if bleeder.empty() or driver_tap.empty():
        raise ValueError("dldo_switch_array: no rppd body for the bleeder or no driver-row tap beside it")
    strips = [pya.Box(ring_local.right - PTAP, STRIP_Y[0], ring_local.right, ring_local.bottom + 50),
              pya.Box(driver_tap.right - 30, STRIP_Y[0], ring_local.right, STRIP_Y[1])]
    for strip in strips:
        box = array.trans * strip
        canvas.box("Activ", box.left, box.bottom, box.right, box.top)
        canvas.box("Metal1", box.left, box.bottom, box.right, box.top)
        psd = box.enlarged(PSD_OVER, PSD_OVER)
        canvas.box("pSD", psd.left, psd.bottom, psd.right, psd.top)
    side, under = strips
    tap_contacts(canvas, array.trans * pya.Box(side.left, under.top + 350, side.right, side.top - 400))
    tap_contacts(canvas, array.trans * pya.Box(under.left + 300, under.bottom, side.left - 300, under.top))

    # Tie the replica's straps: VSS up to the bus, VREG down to the shifter and up to the VREG strap
    vss_straps = [replica.port("VSS")[2], replica.far_strap("VSS")]
    vreg_straps = [replica.port("VREG")[2], replica.far_strap("VREG")]
    for strap in vss_straps:
        canvas.box("Metal2", strap.left, strap.top - 100, strap.right, bus_low + 100)

    # Feed the shifter from the replica's left straps
    _, point, _ = shifter.port("VSS")
    left_vss, left_vreg = vss_straps[0], vreg_straps[0]
    canvas.box("Metal1", left_vss.left, point.y - 200, point.x, point.y + 200)
    canvas.box("Metal2", left_vss.left, point.y - 200, left_vss.right, left_vss.bottom + 100)
    canvas.centred("Via1", left_vss.center().x, point.y, VIA, VIA)
    _, point, _ = shifter.port("VREG")
    via_x = max(left_vreg.left, shifter.port("VREG")[2].left) + 200
    canvas.box("Metal2", left_vreg.left, point.y - 200, left_vreg.right, left_vreg.bottom + 100)
    canvas.centred("Via1", via_x, point.y, VIA, VIA)

    # Join FREG from the replica to the shifter in Metal4
    _, freg_high, _ = replica.port("FREG")
    _, freg_low, _ = shifter.port("FREG")
    freg_x = 3500
    canvas.box("Metal4", freg_x - LINE // 2, freg_low.y - 145, freg_x + LINE // 2, freg_high.y + 145)
    canvas.centred("Via3", freg_x, freg_low.y, VIA, VIA)
    canvas.centred("Via3", freg_x, freg_high.y, VIA, VIA)

    # Draw the TopMetal1 straps over the plates out to the right edge
    plates = {net: array.port(net)[2] for net in straps.NETS}
    vin_plate, vreg_plate = plates["VIN"], plates["VREG"]
    if not vreg_plate.top < vin_plate.bottom:
        raise ValueError("the array's VREG plate is expected below its VIN plate once turned")
    gap_middle = (vreg_plate.top + vin_plate.bottom) // 2
    top_straps = {
        "VIN": pya.Box(vin_plate.left, gap_middle + TOP_METAL1_SPACE // 2, right, vin_plate.top),
        "VREG": pya.Box(vreg_plate.left, vreg_plate.bottom, right, gap_middle - TOP_METAL1_SPACE // 2),
    }
    cuts = {}
    for net, strap in top_straps.items():
        plate = plates[net]
        canvas.box("TopMetal1", strap.left, strap.bottom, strap.right, strap.top)
        field = (max(plate.left + TOP_VIA1_IN_METAL5, strap.left + TOP_VIA1_IN_TOP),
                 max(plate.bottom + TOP_VIA1_IN_METAL5, strap.bottom + TOP_VIA1_IN_TOP),
                 min(plate.right - TOP_VIA1_IN_METAL5, strap.right - TOP_VIA1_IN_TOP),
                 min(plate.top - TOP_VIA1_IN_METAL5, strap.top - TOP_VIA1_IN_TOP))
        cuts[net] = canvas.via_field("TopVia1", TOP_VIA1, TOP_VIA1_SPACE, *field)
        canvas.label("TopMetal1", net, right - 100, strap.center().y)

    # Lift the replica's far VREG strap to the TopMetal1 VREG strap
    strap = vreg_straps[1]
    cx, cy = strap.center().x, strap.top - 700
    canvas.stack("Metal2", "Metal4", cx, cy, cuts=2, along_y=True)
    drop_x, drop_y = top_straps["VREG"].right - 2150, top_straps["VREG"].center().y
    canvas.box("Metal4", cx - 200, cy - 500, cx + 200, drop_y + 200)
    canvas.box("Metal4", drop_x - 200, drop_y - 200, cx + 200, drop_y + 200)
    top_drop(canvas, drop_x, drop_y, "Metal4")

    # Run a Metal5 riser from the VIN strap down to the shifter's VIN rail and up to the boost ring's far VIN strap
    boost_vin = boost.far_strap("VIN")
    _, vin_point, _ = shifter.port("VIN")
    riser_x = boost.box.left + 950
    rail_x = vin_point.x + 210
    canvas.box("Metal5", riser_x - 400, vin_point.y - 300, riser_x + 400, boost_vin.top)
    canvas.box("Metal5", rail_x - 200, vin_point.y - 300, riser_x, vin_point.y + 300)
    canvas.stack("Metal1", "Metal5", rail_x, vin_point.y)
    canvas.stack("Metal2", "Metal5", riser_x, boost_vin.center().y, cuts=2)
    top_drop(canvas, riser_x, top_straps["VIN"].center().y, "Metal5")

    # Bring FDIV down to the bottom edge
    _, point, _ = shifter.port("FDIV")
    fx, fy = point.x, point.y
    canvas.centred("Via1", fx, fy, VIA, VIA)
    canvas.box("Metal2", fx - LINE // 2, 0, fx + LINE // 2, fy + 145)
    canvas.pin("Metal2", "FDIV", pya.Box(fx - LINE // 2, 0, fx + LINE // 2, PIN))

    # Bring the boost ring's EN and FBOOST out to the right edge below the ring
    for text, name, depth in (("EN", "BOOST_EN", 700), ("FBOOST", "FBOOST", 1500)):
        _, _, line = boost.port(text)
        low = line.bottom - depth
        canvas.box("Metal3", line.left, low, line.right, line.bottom + 100)
        canvas.box("Metal3", line.left, low, right, low + LINE)
        canvas.pin("Metal3", name, pya.Box(right - PIN, low, right, low + LINE))

    # Label the ports that sit on the sub-cells' own edge metal
    edge_ports = [(array, f"SW{bit}", f"SW{bit}") for bit in range(10)] + [(array, "SWD", "SWD")]
    edge_ports += [(replica, name, name) for name in ("EN", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "FREG")]
    for part, text, name in edge_ports:
        metal, point, box = part.port(text)
        canvas.pin(metal, name, pin_box(point, box))

    # Outline the cell
    outline = pya.Box(0, 0, right, max(array.box.top, boost.box.top))
    canvas.box("prBoundary", outline.left, outline.bottom, outline.right, outline.top)

    # Write and report
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    print(f"dldo_core: {outline.width() / 1000:.3f} x {outline.height() / 1000:.3f} um = "
          f"{outline.width() * outline.height() / 1e6:.1f} um2")
    sheets = straps.sheet_mohm()
    pieces = straps.pieces_from_gds(out_path)
    ohms, lines = straps.report(pieces, sheets)
    for line in lines:
        print(f"   {line}, {cuts[line.split()[0]]} TopVia1 on the plate")
    print(f"   TopMetal1 {sheets['TopMetal1']:g} mohm per square, high-end section of the kit's Magic extraction file")
    failing = straps.over_limit(ohms)
    if failing:
        raise ValueError(f"strap resistance over {straps.LIMIT_OHM} ohm on {', '.join(failing)}")
    return layout


def tap_contacts(canvas, box):
    # Set contacts along the strip's long side
    horizontal = box.width() >= box.height()
    length = box.width() if horizontal else box.height()
    count = max(1, (length + CONTACT_PITCH - CONTACT) // CONTACT_PITCH)
    start = (length - (count * CONTACT_PITCH - (CONTACT_PITCH - CONTACT))) // 2
    for index in range(count):
        offset = start + index * CONTACT_PITCH + CONTACT // 2
        if horizontal:
            canvas.centred("Cont", box.left + offset, box.center().y, CONTACT, CONTACT)
        else:
            canvas.centred("Cont", box.center().x, box.bottom + offset, CONTACT, CONTACT)


def top_drop(canvas, cx, cy, low):
    # Drop from a TopMetal1 strap through TopVia1 to a Metal5 pad, and on down to the given metal
    pad = TOP_VIA1 + 2 * TOP_VIA1_IN_METAL5 + 100
    canvas.centred("TopVia1", cx, cy, TOP_VIA1, TOP_VIA1)
    canvas.centred("Metal5", cx, cy, pad, pad)
    if low != "Metal5":
        canvas.stack(low, "Metal5", cx, cy)


# Take the file from -rd out=..., else from OUT; the sub-cells come from the same folder
if __name__ == "__main__" or "out" in globals():
    out_file = globals().get("out") or os.environ.get("OUT") or "build/gds/dldo_core.gds"
    generate(os.path.dirname(os.path.abspath(out_file)), out_file)
