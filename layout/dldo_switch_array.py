# dldo_switch_array layout generator

import math
import os
import sys
import tomllib

import pya

# Find canvas.py beside this script
FOLDER = os.path.dirname(os.path.abspath(__file__))
if FOLDER not in sys.path:
    sys.path.insert(0, FOLDER)
from canvas import LAYERS, Canvas, um, um_string

# Vias and the metals they join
VIA_METALS = {
    "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
    "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"),
}

# Rules in nm
VIA = 190
VIA_SPACE = 220
VIA_SPACE_ARRAY = 290      # V*.b1, arrays larger than 3 x 3
VIA_ENCLOSURE = 60         # covers every metal's enclosure and endcap
CONTACT = 160
CONTACT_SPACE = 200        # Cnt.b1
WIDE_METAL_SPACE = 240     # M2.e to M5.e
TRACK_WIDTH = 200
TRACK_PITCH = 420
JUMPER_WIDTH = 220

# Array geometry
SLOT_GAP = 580
LSB_PITCH = 1100
STRAP_BOTTOM, STRAP_TOP = 160, 460
GATE_CONTACT_BOTTOM = 230  # Cnt.e, 0.14 um from Activ
GATE_PAD_BOTTOM = 180      # M1.b, 0.18 um from the ends of the S/D strips
FIRST_TRACK = 460          # keeps the track's Via1 clear of the gate contact
BAND_GAP = 260

# Rings
NTAP_WIDTH = 500
PTAP_WIDTH = 500
NWELL_OVER_NTAP = 400
NWELL_TO_PTAP = 400
PSD_OVER_PTAP = 60

# Driver row
DRIVER_PITCH = 1300

# Bleeder
BLEEDER_PITCH = 3000       # 2 um between rppd bodies, the PCell's own segment spacing
BLEEDER_CLEAR = 1500       # from the VIN bridge and the drivers' taps
BLEEDER_GAP = 1000         # from the substrate ring's pSD
BLEEDER_LINE = 400
POLYRES = (128, 0)

CHANNEL_LENGTH = "0.13u"


class SwitchCanvas(Canvas):
    def via_array(self, via, x0, y0, x1, y1, margin=VIA_ENCLOSURE):
        def count(span, space):
            return max(0, (span - 2 * margin + space) // (VIA + space))

        width, height = x1 - x0, y1 - y0
        space = VIA_SPACE
        columns, rows = count(width, space), count(height, space)
        if columns > 3 and rows > 3:
            space = VIA_SPACE_ARRAY
            columns, rows = count(width, space), count(height, space)
        if columns == 0 or rows == 0:
            return 0

        # Centre the array in the overlap
        start_x = x0 + (width - (columns * VIA + (columns - 1) * space)) // 2
        start_y = y0 + (height - (rows * VIA + (rows - 1) * space)) // 2
        for i in range(columns):
            for j in range(rows):
                x, y = start_x + i * (VIA + space), start_y + j * (VIA + space)
                self.box(via, x, y, x + VIA, y + VIA)
        return columns * rows

    def via(self, via, cx, cy, pad_low=None, pad_high=None):
        half = VIA // 2
        self.box(via, cx - half, cy - half, cx + half, cy + half)

        # Draw the optional pads, given as half sizes
        low, high = VIA_METALS[via]
        for metal, pad in ((low, pad_low), (high, pad_high)):
            if pad:
                self.box(metal, cx - pad[0], cy - pad[1], cx + pad[0], cy + pad[1])

    def contacts_line(self, x0, y0, x1, y1):
        horizontal = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        count = max(1, (length - 2 * 100 + CONTACT_SPACE) // (CONTACT + CONTACT_SPACE))
        start = (length - (count * CONTACT + (count - 1) * CONTACT_SPACE)) // 2

        # Centre the line across the short side
        for i in range(count):
            a = start + i * (CONTACT + CONTACT_SPACE)
            if horizontal:
                cy = (y0 + y1) // 2
                self.box("Cont", x0 + a, cy - CONTACT // 2, x0 + a + CONTACT, cy + CONTACT // 2)
            else:
                cx = (x0 + x1) // 2
                self.box("Cont", cx - CONTACT // 2, y0 + a, cx + CONTACT // 2, y0 + a + CONTACT)


class Device:
    def __init__(self, canvas, kind, w_nm, ng, x, y, turned=False, tag=""):
        self.kind, self.w, self.ng, self.tag = kind, w_nm, ng, tag
        layout = canvas.layout

        # The PCell draws no contacts on a finger under 0.3 um that is off the 10 nm grid.
        finger = w_nm // ng
        if finger < 300 and finger % 10:
            raise ValueError(f"{tag}: a finger of {finger} nm under 0.3 um must be a multiple of 10 nm, "
                             "or the PCell draws no contacts")
        cell = cached_pcell(layout, kind, um_string(w_nm), ng)

        # Read the PCell's shapes
        shapes = {}
        for name in ("Activ", "GatPoly", "Metal1", "Cont", "pSD"):
            shapes[name] = pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name])))
        if shapes["Cont"].is_empty():
            raise ValueError(f"{tag}: the {kind} PCell (w={um_string(w_nm)}, ng={ng}) drew no contacts")

        # Place the Activ's lower left corner on (x, y)
        activ = shapes["Activ"].bbox()
        rotation = 1 if turned else 0
        moved = pya.Trans(rotation, False, 0, 0) * activ
        self.trans = pya.Trans(rotation, False, x - moved.left, y - moved.bottom)
        canvas.cell.insert(pya.CellInstArray(cell.cell_index(), self.trans))

        # Keep the geometry in top-cell coordinates
        trans = self.trans
        self.activ = trans * activ
        gates = [trans * polygon.bbox() for polygon in shapes["GatPoly"].merged().each()]
        self.gates = sorted(gates, key=lambda b: (b.left, b.bottom))
        strips = [trans * polygon.bbox() for polygon in shapes["Metal1"].merged().each()]
        self.strips = sorted(strips, key=lambda b: (b.left, b.bottom))
        self.psd = trans * shapes["pSD"].bbox() if not shapes["pSD"].is_empty() else None

        # Check the PCell's geometry
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise ValueError(f"{tag}: unexpected PCell geometry: {len(self.strips)} strips, {len(self.gates)} gates")
        contacts = sum(1 for _ in shapes["Cont"].each())
        if contacts < ng + 1:
            raise ValueError(f"{tag}: only {contacts} contacts")

    @property
    def top(self):
        return self.activ.top

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


pcell_cache = {}
activ_width_cache = {}
probe_layout = None


def activ_width(kind, w_nm, ng):
    global probe_layout
    key = (kind, w_nm, ng)
    if key not in activ_width_cache:
        if probe_layout is None:
            probe_layout = pya.Layout()
            probe_layout.technology_name = "sg13g2"
        cell = probe_layout.create_cell(kind, "SG13_dev", {"w": um_string(w_nm), "l": CHANNEL_LENGTH, "ng": str(ng)})
        activ = pya.Region(cell.begin_shapes_rec(probe_layout.layer(*LAYERS["Activ"])))
        activ_width_cache[key] = activ.bbox().width()
    return activ_width_cache[key]


def cached_pcell(layout, kind, w, ng):
    key = (kind, w, ng)
    if key not in pcell_cache:
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": CHANNEL_LENGTH, "ng": str(ng)})
        if cell is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev: is KLAYOUT_PATH set to the kit's klayout folder?")
        pcell_cache[key] = cell
    return pcell_cache[key]


def read_params(path):
    with open(path, "rb") as handle:
        params = tomllib.load(handle)
    need = ("unit_um", "channel_um", "segment_fingers", "driver_p_um", "driver_n_um", "singles_um", "segments", "bleeder")
    missing = [key for key in need if key not in params]
    if missing:
        raise KeyError(f"{path} lacks {missing}")
    return params


def plan_slots(segments, grid=8):
    counts = {bit: spec["count"] for bit, spec in segments.items()}
    total = sum(counts.values()) + 1
    if total != grid * grid:
        raise ValueError(f"{total} slots do not fill a {grid} x {grid} grid")
    singles = ["LSB"] + [bit for bit, count in counts.items() if count % 2]
    if len(singles) != 2:
        raise ValueError(f"the grid holds two single items at its centre, not {singles}")
    pairs = {bit: count // 2 for bit, count in counts.items() if count // 2}
    half = grid // 2
    centre = (grid - 1) / 2

    # Take one slot of each point-symmetric pair from the lower half
    lower_half = [(r, col) for r in range(half) for col in range(grid)]

    def radius(slot):
        return math.hypot(slot[0] - centre, slot[1] - centre)

    def mirror(slot):
        return (grid - 1 - slot[0], grid - 1 - slot[1])

    # Put the LSB cluster and the single segment on the centre's anti-diagonal
    slots = {}
    anti_upper, anti_lower = (half - 1, half), (half, half - 1)
    slots[anti_lower], slots[anti_upper] = singles[0], singles[1]

    # Put the bit with one pair on the centre's diagonal
    one_pair = [bit for bit, count in pairs.items() if count == 1]
    diagonal = (half - 1, half - 1)
    slots[diagonal] = slots[mirror(diagonal)] = one_pair[0]
    pairs[one_pair[0]] -= 1
    pairs = {bit: count for bit, count in pairs.items() if count}

    # Fill outwards, each slot going to the bit furthest behind its even share
    free = sorted([slot for slot in lower_half if slot not in slots],
                  key=lambda slot: (round(radius(slot), 3), (slot[0] * 5 + slot[1] * 3) % grid))
    free_count = len(free)
    want = sum(pairs.values())
    assert free_count == want, (free_count, want)
    taken = {bit: 0 for bit in pairs}
    for i, slot in enumerate(free):
        bit = max(pairs, key=lambda k: (pairs[k] * (i + 1) / free_count - taken[k], -pairs[k]))
        taken[bit] += 1
        slots[slot] = slots[mirror(slot)] = bit
    return slots


class SwitchArray:
    def __init__(self, layout, top, params):
        self.canvas = SwitchCanvas(layout, top)
        self.params = params
        self.fingers = int(params["segment_fingers"])
        self.singles = {bit: um(w) for bit, w in params["singles_um"].items()}
        self.segments = {bit: (int(s["count"]), um(s["width_um"])) for bit, s in params["segments"].items()}
        numbered = sorted(int(k) for k in list(self.singles) + list(self.segments) if k.isdigit())
        self.bits = [str(b) for b in numbered] + [k for k in self.singles if not k.isdigit()]
        self.slots = plan_slots(params["segments"])
        self.grid = 8
        self.devices = []          # (Device, role), role ("sw", bit), ("drv", bit) or ("dummy",)
        self.jumpers = {}          # row: [(bit, x centre, gate pad bottom)]
        self.long_dummies = []

    def segment_finger(self, bit):
        count, width = self.segments[bit]
        return width // self.fingers

    def slot_items(self, content):
        if content == "LSB":
            order = [b for b in ("3", "2", "1", "0") if b in self.singles]
            order += [b for b in self.singles if not b.isdigit()]
            return [(b, self.singles[b], 1) for b in order]
        return [(content, self.segments[content][1], self.fingers)]

    def build_array(self, x0, y0):
        canvas = self.canvas
        grid = self.grid

        # Size the device band for the tallest finger
        fingers = [self.segment_finger(b) for b in self.segments] + list(self.singles.values())
        height = max(max(fingers), 1200)
        self.device_height = height

        def content_width(content):
            items = self.slot_items(content)
            return LSB_PITCH * (len(items) - 1) + activ_width("pmos", *items[-1][1:])

        # Size the columns, mirrored so that x stays symmetric
        column_width = []
        for col in range(grid):
            need = max(content_width(self.slots[(r, col)]) for r in range(grid))
            column_width.append(need + SLOT_GAP)
        column_width = [max(column_width[i], column_width[grid - 1 - i]) for i in range(grid)]
        dummy_width = activ_width("pmos", height, 1)
        self.dummy_width = dummy_width

        # Place the columns between the edge dummies
        column_x = []
        x = x0 + dummy_width + SLOT_GAP // 2
        for col in range(grid):
            column_x.append(x)
            x += column_width[col]
        self.col_x, self.col_w = column_x, column_width
        x_right_dummy = x + SLOT_GAP // 2
        self.inner_x = (x0, x_right_dummy + dummy_width)

        # List the bits with a track in each row
        row_bits = []
        for r in range(grid):
            bits = []
            for col in range(grid):
                for bit, _, _ in self.slot_items(self.slots[(r, col)]):
                    if bit not in bits:
                        bits.append(bit)
            row_bits.append(sorted(bits, key=self.bits.index))
        self.row_bits = row_bits

        def channel(tracks):
            return FIRST_TRACK + (tracks - 1) * TRACK_PITCH + TRACK_WIDTH + WIDE_METAL_SPACE

        # Size the channels, mirrored so that the rows stay symmetric
        tracks = [len(b) for b in row_bits]
        gaps = [channel(max(tracks[r], tracks[grid - 2 - r])) for r in range(grid - 1)] + [channel(tracks[grid - 1])]
        self.gaps = gaps
        self.row_pitch = [height + gap for gap in gaps]

        # Place the rows between the long dummies
        # A turned single finger is this tall whatever its width.
        dummy_height = activ_width("pmos", 1000, 1)
        row_y = [y0 + dummy_height + gaps[-1]]
        for r in range(1, grid):
            row_y.append(row_y[-1] + self.row_pitch[r - 1])
        self.row_y = row_y
        y_top_dummy = row_y[-1] + height + gaps[-1]
        self.inner_y = (y0, y_top_dummy + dummy_height)

        # Place the switches and edge dummies
        for r in range(grid):
            bottom = row_y[r]
            self.jumpers[r] = []
            self.place_dummy(x0, bottom, r, "L")
            self.place_dummy(x_right_dummy, bottom, r, "R")
            for col in range(grid):
                content = self.slots[(r, col)]
                items = self.slot_items(content)
                width = content_width(content)
                x_left = column_x[col] + (column_width[col] - width) // 2
                for k, (bit, w, ng) in enumerate(items):
                    y = bottom + height - self.activ_height(w, ng)
                    device = Device(canvas, "pmos", w, ng, x_left + k * LSB_PITCH, y, tag=f"bit{bit}_r{r}c{col}")
                    self.devices.append((device, ("sw", bit)))
                    self.wire_switch(device, bit, r)

        # Place the long dummies
        self.place_long_dummy(y0, "bottom")
        self.place_long_dummy(y_top_dummy, "top")

    def activ_height(self, w, ng):
        # The PCell gives a finger under 0.3 um contact pads 0.3 um tall.
        return max(w // ng, 300)

    def band(self, r, net):
        bottom = self.row_y[r]
        middle = bottom + self.device_height // 2
        if net == "VIN":
            return bottom, middle - BAND_GAP // 2
        return middle + BAND_GAP // 2, bottom + self.device_height

    def strip_vias(self, strip, low, high):
        canvas = self.canvas
        cx = strip.center().x
        y0, y1 = max(strip.bottom, low), min(strip.top, high)
        length = y1 - y0

        # Draw a column of Via1 on a widened strip
        if length >= VIA + 2 * 50 + 10:
            count = max(1, (length - 110 + VIA_SPACE) // (VIA + VIA_SPACE))
            span = count * VIA + (count - 1) * VIA_SPACE
            start = y0 + (length - span) // 2
            for i in range(count):
                y = start + i * (VIA + VIA_SPACE)
                canvas.box("Via1", cx - VIA // 2, y, cx + VIA // 2, y + VIA)
            canvas.box("Metal1", cx - 105, start - 50, cx + 105, start + span + 50)
            return count

        # Draw one Via1 with its endcaps along x
        # The pad is 0.43 x 0.21 um to meet the M1.d area.
        cy = (y0 + y1) // 2
        canvas.box("Via1", cx - VIA // 2, cy - VIA // 2, cx + VIA // 2, cy + VIA // 2)
        canvas.box("Metal1", cx - 215, cy - 105, cx + 215, cy + 105)
        return 1

    def gate_strap(self, device, contact_x=None):
        canvas = self.canvas
        top = device.top
        first, last = device.gates[0], device.gates[-1]
        cx = contact_x if contact_x is not None else (first.left + last.right) // 2

        # Draw the poly strap above the Activ
        x_low = min(first.left, cx - CONTACT // 2 - 70)
        x_high = max(last.right, cx + CONTACT // 2 + 70)
        canvas.box("GatPoly", x_low, top + STRAP_BOTTOM, x_high, top + STRAP_TOP)

        # Extend every gate into the strap
        for gate in device.gates:
            canvas.box("GatPoly", gate.left, gate.top - 10, gate.right, top + STRAP_BOTTOM + 10)

        # Add the gate contact
        contact_y = top + GATE_CONTACT_BOTTOM
        canvas.box("Cont", cx - CONTACT // 2, contact_y, cx + CONTACT // 2, contact_y + CONTACT)
        return cx, top + GATE_PAD_BOTTOM

    def wire_switch(self, device, bit, r):
        canvas = self.canvas
        vin_low, vin_high = self.band(r, "VIN")
        vreg_low, vreg_high = self.band(r, "VREG")

        # Tie the sources to VIN
        for strip in device.sources():
            if strip.bottom > vin_low + 300:
                canvas.box("Metal1", strip.left, vin_low, strip.right, strip.bottom + 10)
                strip = pya.Box(strip.left, vin_low, strip.right, strip.top)
            self.strip_vias(strip, vin_low, vin_high)

        # Tie the drains to VREG
        for strip in device.drains():
            self.strip_vias(strip, vreg_low, vreg_high)

        # Strap the gates
        cx, pad = self.gate_strap(device)
        self.jumpers[r].append((bit, cx, pad))

    def place_dummy(self, x, bottom, r, side):
        canvas = self.canvas
        device = Device(canvas, "pmos", self.device_height, 1, x, bottom, tag=f"dummy{side}_r{r}")
        self.devices.append((device, ("dummy",)))

        # Tie source and drain to VIN
        vin_low, vin_high = self.band(r, "VIN")
        for strip in device.strips:
            self.strip_vias(strip, vin_low, vin_high)

        # Tie the gate to the source
        cx, pad = self.gate_strap(device)
        source = device.sources()[0]
        pad_bottom = device.top + GATE_PAD_BOTTOM
        canvas.box("Metal1", min(source.left, cx - 80), pad_bottom, max(source.right, cx + 80), pad_bottom + 260)
        canvas.box("Metal1", source.left, source.top - 10, source.right, pad_bottom + 260)

    def place_long_dummy(self, y, where):
        x0, x1 = self.inner_x
        device = Device(self.canvas, "pmos", x1 - x0, 1, x0, y, turned=True, tag=f"dummy_{where}")
        self.devices.append((device, ("dummy",)))
        self.long_dummies.append(device)

    def gate_tracks(self, trunk_x):
        canvas = self.canvas
        self.track_y_of = {}
        for r in range(self.grid):

            # Draw one M2 track per bit from its trunk to its last jumper
            for k, bit in enumerate(self.row_bits[r]):
                y = self.row_y[r] + self.device_height + FIRST_TRACK + k * TRACK_PITCH
                self.track_y_of[(r, bit)] = y
                last_jumper = max(cx for b, cx, _ in self.jumpers[r] if b == bit)
                trunk = trunk_x[bit]
                canvas.box("Metal2", trunk - 145, y, last_jumper + 145, y + TRACK_WIDTH)
                canvas.via("Via2", trunk, y + TRACK_WIDTH // 2)

            # Jump from each gate contact up to its track
            for bit, cx, pad in self.jumpers[r]:
                y = self.track_y_of[(r, bit)] + TRACK_WIDTH // 2
                canvas.box("Metal1", cx - JUMPER_WIDTH // 2, pad, cx + JUMPER_WIDTH // 2, y + VIA // 2 + 50)
                canvas.via("Via1", cx, y)

    def power(self, ring):
        canvas = self.canvas
        rx0, ry0, rx1, ry1 = ring["ntap_outer"]
        col_low, col_high = self.col_x[0], self.col_x[-1] + self.col_w[-1]

        # Draw the M2 bands, VIN across both sides of the n-well ring
        for r in range(self.grid):
            low, high = self.band(r, "VIN")
            canvas.box("Metal2", rx0, low, rx1, high)
            for x_low, x_high in (ring["ntap_left"], ring["ntap_right"]):
                canvas.via_array("Via1", x_low, low, x_high, high)
            low, high = self.band(r, "VREG")
            canvas.box("Metal2", self.inner_x[0], low, self.inner_x[1], high)

        # Draw the M3 strap pairs per column
        y_low = self.row_y[0]
        y_high = self.row_y[-1] + self.row_pitch[-1] - WIDE_METAL_SPACE
        self.straps = []
        for col in range(self.grid):
            x, w = self.col_x[col], self.col_w[col]
            vin = (x + 120, x + w // 2 - 120)
            vreg = (x + w // 2 + 120, x + w - 120)
            for net, (a, b) in (("VIN", vin), ("VREG", vreg)):
                canvas.box("Metal3", a, y_low, b, y_high)
                self.straps.append((net, a, b))
                for r in range(self.grid):
                    low, high = self.band(r, net)
                    canvas.via_array("Via2", a, low, b, high)

        # Draw the M5 plates, VIN left and VREG right
        # The plates are kept 0.8 um apart because M5.f asks for 0.6 um between wide lines.
        middle = self.col_x[self.grid // 2]
        self.plates = {"VIN": (col_low + 120, middle - 400), "VREG": (middle + 400, col_high - 120)}
        for net, (a, b) in self.plates.items():
            canvas.box("Metal5", a, y_low, b, y_high)
        self.plate_y = (y_low, y_high)

        # Draw the M4 strap pairs per row
        for r in range(self.grid):
            bottom = self.row_y[r]
            pitch = self.row_pitch[r]
            half = pitch // 2
            rows = {
                "VIN": (bottom, bottom + half - 120),
                "VREG": (bottom + half + 120, bottom + pitch - WIDE_METAL_SPACE),
            }
            for net, (low, high) in rows.items():
                canvas.box("Metal4", col_low + 120, low, col_high - 120, high)
                for strap_net, a, b in self.straps:
                    if strap_net == net:
                        canvas.via_array("Via3", a, low, b, high)
                a, b = self.plates[net]
                canvas.via_array("Via4", a, low, b, high)

    def guard_rings(self):
        canvas = self.canvas
        ring = {}

        # Draw the n-well tap ring (VIN)
        # It stays 0.7 um off the array because the PCell's pSD reaches 0.3 um past its Activ.
        x0, x1 = self.inner_x
        y0, y1 = self.inner_y
        clear = 700
        ix0, iy0, ix1, iy1 = x0 - clear, y0 - clear, x1 + clear, y1 + clear
        ox0, oy0, ox1, oy1 = ix0 - NTAP_WIDTH, iy0 - NTAP_WIDTH, ix1 + NTAP_WIDTH, iy1 + NTAP_WIDTH
        self.tap_ring(ox0, oy0, ox1, oy1, NTAP_WIDTH, psd=False)
        ring["ntap_outer"] = (ox0, oy0, ox1, oy1)
        ring["ntap_left"] = (ox0, ix0)
        ring["ntap_right"] = (ix1, ox1)
        ring["ntap_bottom"] = (oy0, iy0)

        # Cover the array with NWell and pSD
        nwell = (ox0 - NWELL_OVER_NTAP, oy0 - NWELL_OVER_NTAP, ox1 + NWELL_OVER_NTAP, oy1 + NWELL_OVER_NTAP)
        canvas.box("NWell", *nwell)
        canvas.box("pSD", ix0 + 150, iy0 + 150, ix1 - 150, iy1 - 150)

        # Draw the substrate tap ring (VSS)
        margin = NWELL_TO_PTAP + PTAP_WIDTH
        px0, py0, px1, py1 = nwell[0] - margin, nwell[1] - margin, nwell[2] + margin, nwell[3] + margin
        self.tap_ring(px0, py0, px1, py1, PTAP_WIDTH, psd=True)
        ring["ptap_outer"] = (px0, py0, px1, py1)
        ring["ptap_bottom"] = (py0, py0 + PTAP_WIDTH)
        ring["nwell"] = nwell
        self.ring = ring
        return ring

    def tap_ring(self, x0, y0, x1, y1, w, psd):
        # Draw bottom and top full width, left and right between them
        bottom = (x0, y0, x1, y0 + w)
        top = (x0, y1 - w, x1, y1)
        left = (x0, y0 + w, x0 + w, y1 - w)
        right = (x1 - w, y0 + w, x1, y1 - w)
        for side in (bottom, top, left, right):
            self.ring_side(*side, psd=psd)

    def ring_side(self, x0, y0, x1, y1, psd):
        canvas = self.canvas
        canvas.box("Activ", x0, y0, x1, y1)
        canvas.box("Metal1", x0, y0, x1, y1)
        if psd:
            canvas.box("pSD", x0 - PSD_OVER_PTAP, y0 - PSD_OVER_PTAP, x1 + PSD_OVER_PTAP, y1 + PSD_OVER_PTAP)
        canvas.contacts_line(x0, y0, x1, y1)

    def wire_long_dummies(self):
        canvas = self.canvas
        rx0, ry0, rx1, ry1 = self.ring["ntap_outer"]
        for device in self.long_dummies:

            # Bridge to both sides of the n-well ring in M2
            # Nothing else touches the ring's Metal1. VIN reaches the ring through Via1 from this band.
            low, high = device.activ.bottom, device.activ.top
            canvas.box("Metal2", rx0, low, rx1, high)
            for x_low, x_high in (self.ring["ntap_left"], self.ring["ntap_right"]):
                canvas.via_array("Via1", x_low, low, x_high, high)

            # Widen the strips and tie them to the band
            for strip in device.strips:
                cy = strip.center().y
                canvas.box("Metal1", strip.left, cy - 105, strip.right, cy + 105)
                count = max(1, (strip.width() - 2 * 100) // 2000 + 1)
                step = (strip.width() - 2 * 100 - VIA) // max(1, count - 1) if count > 1 else 0
                for i in range(count):
                    x = strip.left + 100 + i * step + VIA // 2
                    canvas.via("Via1", x, cy)

            # Tie the gate to the band at its right end
            gate = device.gates[0]
            gy = gate.center().y
            x_contact = device.activ.right + 330
            canvas.box("GatPoly", gate.right - 10, gy - 150, x_contact + CONTACT // 2 + 70, gy + 150)
            canvas.box("Cont", x_contact - CONTACT // 2, gy - CONTACT // 2, x_contact + CONTACT // 2, gy + CONTACT // 2)
            canvas.box("Metal1", x_contact - 130, gy - 180, x_contact + 130, gy + 180)
            canvas.via("Via1", x_contact, gy)

    def drivers(self, x0, y0, order):
        canvas = self.canvas
        width_n, width_p = um(self.params["driver_n_um"]), um(self.params["driver_p_um"])
        y_rail = (y0 + 200, y0 + 600)
        y_n = y0 + 1100            # pSD.j, the tap's pSD 0.3 um from the nmos gate's end
        gap = 800
        y_p = y_n + self.activ_height(width_n, 1) + gap
        x_end = x0 + (len(order) - 1) * DRIVER_PITCH
        outputs = {}
        pmos_psd_top = None
        for i, bit in enumerate(order):

            # Place the inverter
            x = x0 + i * DRIVER_PITCH
            nmos = Device(canvas, "nmos", width_n, 1, x, y_n, tag=f"drv_n{bit}")
            pmos = Device(canvas, "pmos", width_p, 1, x, y_p, tag=f"drv_p{bit}")
            self.devices.append((nmos, ("drv", bit)))
            self.devices.append((pmos, ("drv", bit)))
            pmos_psd_top = pmos.psd.top

            # Join the gates and contact them in the gap
            gate_n, gate_p = nmos.gates[0], pmos.gates[0]
            canvas.box("GatPoly", gate_n.left, gate_n.top - 10, gate_n.right, gate_p.bottom + 10)
            y_middle = (nmos.activ.top + pmos.activ.bottom) // 2
            cx = gate_n.left - 140
            canvas.box("GatPoly", cx - CONTACT // 2 - 70, y_middle - 150, gate_n.right, y_middle + 150)
            canvas.box("Cont", cx - CONTACT // 2, y_middle - CONTACT // 2, cx + CONTACT // 2, y_middle + CONTACT // 2)

            # Run the input down to the bottom edge
            canvas.box("Metal1", cx - 200, y_middle - 160, cx + 120, y_middle + 160)
            via_x = cx - 40
            canvas.via("Via1", via_x, y_middle)
            canvas.box("Metal2", via_x - 100, y0, via_x + 100, y_middle + VIA // 2 + 60)
            canvas.label("Metal2", f"SW{bit}", via_x, y0 + 100)

            # Join the drains
            drain_n, drain_p = nmos.drains()[0], pmos.drains()[0]
            canvas.box("Metal1", drain_n.left, drain_n.top - 10, drain_n.right, drain_p.bottom + 10)

            # Tie the nmos source to the VSS rail
            source_n, source_p = nmos.sources()[0], pmos.sources()[0]
            canvas.box("Metal1", source_n.left, y_rail[1] - 10, source_n.right, source_n.bottom + 10)

            # Stack the output up to Metal3
            ox, oy = drain_p.center().x, drain_p.center().y
            canvas.box("Metal1", ox - 105, oy - 145, ox + 105, oy + 145)
            canvas.via("Via1", ox, oy, pad_high=(145, 260))
            canvas.via("Via2", ox, oy)
            outputs[bit] = (ox, oy, source_p)

        # Draw the n-tap strip and VIN rail above the pmos row
        y_ntap = pmos_psd_top + 150
        ntap = (x0 - 400, y_ntap, x_end + self.activ_width_driver + 400, y_ntap + 300)
        canvas.box("Activ", *ntap)
        canvas.contacts_line(*ntap)
        vin_rail = (ntap[0], ntap[1] - 50, ntap[2] + 700, ntap[3] + 50)
        canvas.box("Metal1", *vin_rail)
        for bit, (ox, oy, source_p) in outputs.items():
            canvas.box("Metal1", source_p.left, source_p.top - 10, source_p.right, vin_rail[1] + 10)

        # Cover the pmos row with NWell and pSD
        # The DRC deck derives nBuLay from NWell (shrunk by 1.5 um, then grown by 0.5 um) and checks it
        # against NBL.a (1 um). An n-well 3 to 4 um tall is made 4 um tall to stay clear of that rule.
        nwell = (x0 - 800, y_p - 400, x_end + self.activ_width_driver + 800, ntap[3] + 300)
        if 3000 <= nwell[3] - nwell[1] < 4000:
            nwell = (nwell[0], nwell[1], nwell[2], nwell[1] + 4000)
        canvas.box("NWell", *nwell)
        canvas.box("pSD", x0 - 200, y_p - 300, x_end + self.activ_width_driver + 200, pmos_psd_top)

        # Draw the p-tap strip and VSS rail
        ptap = (x0 - 1600, y_rail[0] + 50, x_end + self.activ_width_driver + 400, y_rail[1] - 50)
        canvas.box("Activ", *ptap)
        canvas.box("pSD", ptap[0] - 60, ptap[1] - 60, ptap[2] + 60, ptap[3] + 60)
        canvas.contacts_line(*ptap)
        canvas.box("Metal1", ptap[0], y_rail[0], ptap[2], y_rail[1])
        self.driver_row = {"vin_rail": vin_rail, "vss_rail": (ptap[0], y_rail[0], ptap[2], y_rail[1]), "top": nwell[3],
                           "x0": x0, "x1": x_end + self.activ_width_driver}
        return {bit: (ox, oy) for bit, (ox, oy, source_p) in outputs.items()}

    def gate_feed(self, bit, riser, stub_y, trunk_x, trunk_top):
        canvas = self.canvas
        ox, oy = riser

        # Draw the M3 riser from the driver
        canvas.box("Metal3", ox - 100, oy - 145, ox + 100, stub_y + TRACK_WIDTH // 2 + 145)
        canvas.via("Via2", ox, stub_y + TRACK_WIDTH // 2)

        # Draw the M2 stub across to the trunk
        canvas.box("Metal2", ox - 800, stub_y, ox + 145, stub_y + TRACK_WIDTH)
        canvas.box("Metal2", trunk_x - 145, stub_y, trunk_x + 800, stub_y + TRACK_WIDTH)
        self.gate_link(bit, trunk_x + 600, ox - 600, stub_y)

        # Draw the M3 trunk up to the top track
        canvas.via("Via2", trunk_x, stub_y + TRACK_WIDTH // 2)
        trunk_bottom = stub_y + TRACK_WIDTH // 2 - 145
        canvas.box("Metal3", trunk_x - 100, trunk_bottom, trunk_x + 100, trunk_top + TRACK_WIDTH // 2 + 145)

    def gate_link(self, bit, x0, x1, stub_y):
        # Join the stub's two ends
        self.canvas.box("Metal2", x0, stub_y, x1, stub_y + TRACK_WIDTH)

    def supply_links(self):
        canvas = self.canvas

        # Bridge VSS into the substrate ring
        # The Metal1 stem stops short of the ring and M2 crosses over, because the rings' Metal1 is
        # kept a plain annulus.
        vss = self.driver_row["vss_rail"]
        sx = vss[0] + 100
        py0, py1 = self.ring["ptap_bottom"]
        canvas.box("Metal1", sx, vss[1], sx + 600, py0 - 300)
        canvas.box("Metal2", sx, py0 - 900, sx + 600, py1)
        canvas.via_array("Via1", sx, py0 - 900, sx + 600, py0 - 300)
        canvas.via_array("Via1", sx, py0, sx + 600, py1)

        # Bridge VIN over the substrate ring onto the n-well ring
        vin = self.driver_row["vin_rail"]
        mx0, mx1 = vin[2] - 650, vin[2]
        ny0, ny1 = self.ring["ntap_bottom"]
        canvas.box("Metal2", mx0, vin[1], mx1, ny1)
        canvas.via_array("Via1", mx0, vin[1], mx1, vin[3])
        canvas.via_array("Via1", mx0, ny0, mx1, ny1)

    def bleeder(self, params):
        canvas = self.canvas
        layout = canvas.layout
        count, width, length = int(params["segments"]), um(params["width_um"]), um(params["length_um"])
        if count < 2 or count % 2:
            raise ValueError(f"bleeder: {count} segments; an even count puts both ends next to the substrate ring")
        cell = layout.create_cell("rppd", "SG13_dev", {"w": um_string(width), "l": um_string(length), "b": "0"})
        if cell is None:
            raise RuntimeError("no PCell rppd in SG13_dev: is KLAYOUT_PATH set to the kit's klayout folder?")

        # Read the body and the two heads
        body = pya.Region(cell.begin_shapes_rec(layout.layer(*POLYRES))).bbox()
        heads = sorted((polygon.bbox() for polygon in pya.Region(cell.begin_shapes_rec(layout.layer(*LAYERS["Metal1"]))).merged().each()),
                       key=lambda box: box.bottom)
        if body.width() != width or body.height() != length or len(heads) != 2:
            raise ValueError(f"bleeder: unexpected rppd geometry, body {body}, {len(heads)} heads")

        # Place the segments right of the VIN bridge, under the substrate ring
        # Segment 0 is the rightmost, its top head on VREG, and the chain snakes left to VSS.
        px0, py0, px1, py1 = self.ring["ptap_outer"]
        x_left = self.driver_row["vin_rail"][2] + BLEEDER_CLEAR - cell.bbox().left + body.left
        y_shift = py0 - PSD_OVER_PTAP - BLEEDER_GAP - cell.bbox().top
        tops, bottoms = [], []
        for index in range(count):
            x = x_left + (count - 1 - index) * BLEEDER_PITCH - body.left
            trans = pya.Trans(x, y_shift)
            canvas.cell.insert(pya.CellInstArray(cell.cell_index(), trans))
            bottoms.append(trans * heads[0])
            tops.append(trans * heads[1])
        if max(box.right for box in tops) + 1000 > px1:
            raise ValueError("bleeder: the segments reach past the substrate ring")

        # Join the heads in turn, bottom then top
        for index in range(count - 1):
            row = bottoms if index % 2 == 0 else tops
            left, right = row[index + 1], row[index]
            canvas.box("Metal1", left.left, left.bottom, right.right, left.top)

        # Lift both ends to Metal2
        ends = {}
        for net, head in (("VREG", tops[0]), ("VSS", tops[-1])):
            cx = head.center().x
            canvas.box("Metal1", head.left, head.bottom, head.right, head.top + 350)
            canvas.via("Via1", cx, head.top + 150, pad_high=(BLEEDER_LINE // 2, 250))
            ends[net] = (cx, head.top + 150)

        # Run VSS up onto the substrate ring
        cx, cy = ends["VSS"]
        canvas.box("Metal2", cx - BLEEDER_LINE // 2, cy, cx + BLEEDER_LINE // 2, py0 + PTAP_WIDTH)
        canvas.via_array("Via1", cx - 300, py0, cx + 300, py0 + PTAP_WIDTH)
        canvas.box("Metal2", cx - 300, py0, cx + 300, py0 + PTAP_WIDTH)

        # Run VREG in Metal3 across both rings to the nearest VREG strap
        cx, cy = ends["VREG"]
        canvas.via("Via2", cx, cy, pad_high=(BLEEDER_LINE // 2, BLEEDER_LINE // 2))
        a, b = min(((a, b) for net, a, b in self.straps if net == "VREG"), key=lambda strap: abs((strap[0] + strap[1]) // 2 - cx))
        middle = (a + b) // 2
        canvas.box("Metal3", min(cx, middle) - BLEEDER_LINE // 2, cy - BLEEDER_LINE // 2, max(cx, middle) + BLEEDER_LINE // 2, cy + BLEEDER_LINE // 2)
        canvas.box("Metal3", middle - BLEEDER_LINE // 2, cy - BLEEDER_LINE // 2, middle + BLEEDER_LINE // 2, self.row_y[0] + 500)


def generate(params_path, out_path):
    global CHANNEL_LENGTH
    params = read_params(params_path)
    CHANNEL_LENGTH = um_string(um(params["channel_um"]))
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(params.get("cell", "dldo_switch_array"))
    array = SwitchArray(layout, top, params)
    bits = array.bits
    bit_count = len(bits)

    # Place the trunks at the left
    trunk_x0 = 400
    trunk_x = {bit: trunk_x0 + 100 + i * TRACK_PITCH for i, bit in enumerate(bits)}
    trunk_x1 = trunk_x0 + bit_count * TRACK_PITCH + 200
    ring_span = 700 + NTAP_WIDTH + NWELL_OVER_NTAP + NWELL_TO_PTAP + PTAP_WIDTH

    # Place the drivers at the bottom
    array.activ_width_driver = max(activ_width("nmos", um(params["driver_n_um"]), 1),
                                   activ_width("pmos", um(params["driver_p_um"]), 1))
    driver_x0 = trunk_x1 + 2600
    risers = array.drivers(driver_x0, 0, bits)

    # Stack the stubs above the drivers
    stub_y0 = array.driver_row["top"] + 600
    stub_y = {bit: stub_y0 + i * TRACK_PITCH for i, bit in enumerate(bits)}
    stubs_top = stub_y0 + (bit_count - 1) * TRACK_PITCH + TRACK_WIDTH

    # Build the array and rings
    # The extra 1.6 um under the rings leaves room for the VSS bridge.
    inner_x0 = trunk_x1 + 800 + ring_span
    inner_y0 = stubs_top + 1600 + ring_span
    array.build_array(inner_x0, inner_y0)
    ring = array.guard_rings()
    array.wire_long_dummies()
    array.power(ring)

    # Route the gate lines
    array.gate_tracks(trunk_x)
    for bit in bits:
        top_track = max(y for (r, b), y in array.track_y_of.items() if b == bit)
        array.gate_feed(bit, risers[bit], stub_y[bit], trunk_x[bit], top_track)
    array.supply_links()
    array.bleeder(params["bleeder"])

    # Label the supply ports
    canvas = array.canvas
    px0, py0, px1, py1 = ring["ptap_outer"]
    canvas.label("Metal1", "VSS", px0 + PTAP_WIDTH // 2, (py0 + py1) // 2)
    mid_y = (array.plate_y[0] + array.plate_y[1]) // 2
    for net, (x_a, x_b) in array.plates.items():
        canvas.label("Metal5", net, (x_a + x_b) // 2, mid_y)

    # Write and report
    bbox = top.bbox()
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    stripes = sum(device.ng for device, _ in array.devices)
    dummy_stripes = sum(device.ng for device, role in array.devices if role[0] == "dummy")
    print(f"dldo_switch_array: {bbox.width() / 1000:.3f} x {bbox.height() / 1000:.3f} um = "
          f"{bbox.width() * bbox.height() / 1e6:.1f} um2, {stripes} gate stripes "
          f"({dummy_stripes} dummy), grid:")
    for r in reversed(range(array.grid)):
        row = " ".join(f"{array.slots[(r, col)]:>3}" for col in range(array.grid))
        print(f"   {row}   tracks {array.row_bits[r]}")
    return layout


# Take the files from -rd params=... -rd out=..., else from PARAMS and OUT
if __name__ == "__main__" or "params" in globals():
    params_file = globals().get("params") or os.environ.get("PARAMS") or "layout/dldo_switch_array.toml"
    out_file = globals().get("out") or os.environ.get("OUT") or "build/gds/dldo_switch_array.gds"
    generate(params_file, out_file)
