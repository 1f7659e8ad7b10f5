"""KLayout generator of dldo_switch_array: the 10-bit binary-weighted PMOS switch array of the digital LDO.

Run (from the project's root):
    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/dldo_switch_array.py \
        -rd params=layout/dldo_switch_array.toml -rd out=build/gds/dldo_switch_array.gds

Every size comes from the parameter file that the sizing tool writes. Floorplan (y up):

    +-------------------------------------------------------------+
    | trunks |  substrate ring (VSS)                               |
    | (M3,   |   n-well tap ring (VIN)                             |
    |  one   |     long dummy (horizontal single finger)           |
    |  per   |     8 rows of slots, each row: [dummy|8 slots|dummy]|
    |  bit)  |       with a gate channel (M2 tracks) above it      |
    |        |     long dummy                                      |
    |        |  rings                                              |
    |        |  stub channel: one M2 stub per bit, driver -> trunk |
    |        |  driver row: 11 inverters (own n-well and taps)     |
    +-------------------------------------------------------------+

Gate line of a bit (a tree rooted at its driver, see gate_feed() and gate_tracks()):
driver output -> M3 riser -> M2 stub -> M3 trunk -> M2 track in each gate channel -> M1 jumper -> poly strap.
VIN/VREG: M1 strips -> M2 bands (VIN lower half, VREG upper half of each device row) -> M3 straps (one pair per
column) -> M4 straps (one pair per row) -> M5 plates (VIN over the left half of the columns, VREG over the right
half). The ports VIN and VREG are labelled at the middle of their M5 plate, VSS on the substrate ring's Metal1 and
SW0..SW9, SWD on the Metal2 inputs at the bottom edge.

Guard rings (guard_rings()): an n-well tap ring (VIN) and a substrate tap ring (VSS), each a plain closed
rectangular annulus of Activ with Metal1 of the same shape and a line of contacts all round; nothing else touches
their Metal1 (VIN reaches the n-well ring through Via1 from M2, VSS the substrate ring through an M2 bridge, and the
label VSS sits on the ring itself).
"""

import math
import os
import tomllib

import pya

# ----------------------------------------------------------------------------------------------------------------
# Layers (IHP SG13G2 GDS numbers) and rules, in nm

L = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0),
}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25)}
VIAS = {  # via: (lower metal, upper metal)
    "Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"), "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5"),
}
VIA = 190          # V1.a .. V4.a
VIA_SP = 220       # V*.b
VIA_SP_ARR = 290   # V*.b1, arrays of more than 3 x 3
VIA_ENC = 60       # >= every metal's enclosure and endcap of a via (0.05)
CNT = 160          # Cnt.a
CNT_SP = 200       # >= Cnt.b (0.18) and Cnt.b1 (0.20)
M2_SP = 240        # M2.e .. M5.e: wide-metal space (also >= M*.b)
TRACK_W = 200      # gate track width (M2.a)
TRACK_PITCH = 420  # M2 gate track pitch (0.2 + 0.22)
JUMP_W = 220       # M1 jumper from a gate contact up to its track (>= via + 2 x 0.01)

# Array geometry
SLOT_GAP = 580        # Activ to Activ between neighbouring slots, in x (same for the edge dummies)
LSB_PITCH = 1100      # device pitch inside the LSB cluster slot
STRAP_LO, STRAP_HI = 160, 460   # poly strap above the Activ top
GCNT_LO = 230         # gate contact bottom above the Activ top (Cnt.e: >= 0.14 from Activ)
GPAD_LO = 180         # M1 over the gate contact starts here (M1.b 0.18 from the S/D strips' ends)
FIRST_TRACK = 460     # first gate track bottom above the Activ top (its via1 clears the gate contact)
BAND_GAP = 260        # M2 VIN band to VREG band (>= M2.e)

# Rings
NTAP_W = 500          # n-well tap ring Activ width
PTAP_W = 500          # substrate tap ring Activ width
NW_ENC_NTAP = 400     # NWell beyond the n-tap ring Activ (NW.e 0.24)
NW_TO_PTAP = 400      # NWell to the substrate ring Activ (NW.f 0.24)
PSD_ENC = 60          # pSD beyond the substrate ring Activ (pSD.c1 0.03)

# Driver row
DRV_PITCH = 1300


GRID = 5
CUTS = {"Cont", "Via1", "Via2", "Via3", "Via4"}


def snap(v):
    return int(GRID * round(v / GRID))


def um(value):
    return int(round(value * 1000))


def um_str(nm):
    return f"{nm / 1000:.3f}".rstrip("0").rstrip(".") + "u"


# ----------------------------------------------------------------------------------------------------------------
# Drawing helpers

class Canvas:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*spec) for name, spec in L.items()}
        self.labels = {name: layout.layer(*spec) for name, spec in LABEL.items()}

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((int(x0), int(x1)))
        y0, y1 = sorted((int(y0), int(y1)))
        if layer in CUTS:      # a cut keeps its size, its corner goes onto the 5 nm grid
            dx, dy = snap(x0) - x0, snap(y0) - y0
            x0, x1, y0, y1 = x0 + dx, x1 + dx, y0 + dy, y1 + dy
        else:
            x0, x1, y0, y1 = snap(x0), snap(x1), snap(y0), snap(y1)
        if x1 > x0 and y1 > y0:
            self.cell.shapes(self.index[layer]).insert(pya.Box(x0, y0, x1, y1))

    def label(self, metal, text, x, y):
        self.cell.shapes(self.labels[metal]).insert(pya.Text(text, pya.Trans(int(x), int(y))))

    def via_array(self, via, x0, y0, x1, y1, margin=VIA_ENC):
        """Fill the overlap (x0,y0,x1,y1) of two metals with vias. Returns how many."""
        def count(span, space):
            return max(0, (span - 2 * margin + space) // (VIA + space))
        w, h = x1 - x0, y1 - y0
        space = VIA_SP
        nx, ny = count(w, space), count(h, space)
        if nx > 3 and ny > 3:
            space = VIA_SP_ARR
            nx, ny = count(w, space), count(h, space)
        if nx == 0 or ny == 0:
            return 0
        sx = x0 + (w - (nx * VIA + (nx - 1) * space)) // 2
        sy = y0 + (h - (ny * VIA + (ny - 1) * space)) // 2
        for i in range(nx):
            for j in range(ny):
                x, y = sx + i * (VIA + space), sy + j * (VIA + space)
                self.box(via, x, y, x + VIA, y + VIA)
        return nx * ny

    def via(self, via, cx, cy, pad_lo=None, pad_hi=None):
        """One via centred at (cx, cy); pads are (half_w, half_h) of metal drawn around it on either side."""
        h = VIA // 2
        self.box(via, cx - h, cy - h, cx + h, cy + h)
        lo, hi = VIAS[via]
        for metal, pad in ((lo, pad_lo), (hi, pad_hi)):
            if pad:
                self.box(metal, cx - pad[0], cy - pad[1], cx + pad[0], cy + pad[1])

    def contacts_line(self, x0, y0, x1, y1):
        """A row or column of contacts along the long side of (x0,y0,x1,y1), centred in the short side."""
        horizontal = (x1 - x0) >= (y1 - y0)
        length = (x1 - x0) if horizontal else (y1 - y0)
        n = max(1, (length - 2 * 100 + CNT_SP) // (CNT + CNT_SP))
        start = (length - (n * CNT + (n - 1) * CNT_SP)) // 2
        for i in range(n):
            a = start + i * (CNT + CNT_SP)
            if horizontal:
                cy = (y0 + y1) // 2
                self.box("Cont", x0 + a, cy - CNT // 2, x0 + a + CNT, cy + CNT // 2)
            else:
                cx = (x0 + x1) // 2
                self.box("Cont", cx - CNT // 2, y0 + a, cx + CNT // 2, y0 + a + CNT)


# ----------------------------------------------------------------------------------------------------------------
# Transistors from the kit's PCells

class Device:
    """A placed SG13_dev transistor: its geometry in top-cell nm."""

    def __init__(self, canvas, kind, w_nm, ng, x, y, rot90=False, tag=""):
        self.kind, self.w, self.ng, self.tag = kind, w_nm, ng, tag
        layout = canvas.layout
        finger = w_nm // ng
        if finger < 300 and finger % 10:
            raise ValueError(f"{tag}: a finger of {finger} nm under 0.3 um must be a multiple of 10 nm, or the PCell draws no contacts")
        cell = cached_pcell(layout, kind, um_str(w_nm), ng)
        # The PCell's own shapes, relative to its origin
        shapes = {}
        for name in ("Activ", "GatPoly", "Metal1", "Cont", "pSD"):
            region = pya.Region(cell.begin_shapes_rec(layout.layer(*L[name])))
            shapes[name] = region
        if shapes["Cont"].is_empty():
            raise ValueError(f"{tag}: the {kind} PCell (w={um_str(w_nm)}, ng={ng}) drew no contacts")
        act = shapes["Activ"].bbox()
        rot = 1 if rot90 else 0
        # place so that the Activ's lower left corner lands on (x, y)
        moved = pya.Trans(rot, False, 0, 0) * act
        self.trans = pya.Trans(rot, False, x - moved.left, y - moved.bottom)
        canvas.cell.insert(pya.CellInstArray(cell.cell_index(), self.trans))
        t = self.trans
        self.activ = t * act
        self.gates = sorted([t * p.bbox() for p in shapes["GatPoly"].merged().each()], key=lambda b: (b.left, b.bottom))
        strips = [t * p.bbox() for p in shapes["Metal1"].merged().each()]
        self.strips = sorted(strips, key=lambda b: (b.left, b.bottom))
        self.psd = t * shapes["pSD"].bbox() if not shapes["pSD"].is_empty() else None
        if len(self.strips) != ng + 1 or len(self.gates) != ng:
            raise ValueError(f"{tag}: unexpected PCell geometry: {len(self.strips)} strips, {len(self.gates)} gates")
        n_cont = sum(1 for _ in shapes["Cont"].each())
        if n_cont < ng + 1:
            raise ValueError(f"{tag}: only {n_cont} contacts")

    @property
    def top(self):
        return self.activ.top

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


_PCELLS = {}
_PROBE = {}


def activ_width(kind, w_nm, ng):
    """x extent of the Activ that the kit's PCell draws for this device (unturned)."""
    key = (kind, w_nm, ng)
    if key not in _PROBE:
        probe = _PROBE.setdefault("layout", pya.Layout())
        probe.technology_name = "sg13g2"
        cell = probe.create_cell(kind, "SG13_dev", {"w": um_str(w_nm), "l": PARAMS_L, "ng": str(ng)})
        _PROBE[key] = pya.Region(cell.begin_shapes_rec(probe.layer(*L["Activ"]))).bbox().width()
    return _PROBE[key]


def cached_pcell(layout, kind, w, ng):
    key = (kind, w, ng)
    if key not in _PCELLS:
        cell = layout.create_cell(kind, "SG13_dev", {"w": w, "l": PARAMS_L, "ng": str(ng)})
        if cell is None:
            raise RuntimeError(f"no PCell {kind} in SG13_dev: is KLAYOUT_PATH set to the kit's klayout folder?")
        _PCELLS[key] = cell
    return _PCELLS[key]


PARAMS_L = "0.13u"

# ----------------------------------------------------------------------------------------------------------------
# Parameters and the common-centroid plan


def read_params(path):
    with open(path, "rb") as handle:
        p = tomllib.load(handle)
    need = ("unit_um", "channel_um", "segment_fingers", "driver_p_um", "driver_n_um", "singles_um", "segments")
    missing = [key for key in need if key not in p]
    if missing:
        raise KeyError(f"{path} lacks {missing}")
    return p


def plan_slots(segments, grid=8):
    """{(row, col): bit or 'LSB'} for an grid x grid array: the LSB cluster and every segment, point-symmetric
    about the array's centre. Pairs (r, c) / (grid-1-r, grid-1-c) hold the same bit; the two single items (the one
    segment of the smallest segmented bit and the LSB cluster) take the centre's anti-diagonal pair."""
    counts = {bit: spec["count"] for bit, spec in segments.items()}
    total = sum(counts.values()) + 1
    if total != grid * grid:
        raise ValueError(f"{total} slots do not fill a {grid} x {grid} grid")
    singles = ["LSB"] + [bit for bit, n in counts.items() if n % 2]
    if len(singles) != 2:
        raise ValueError(f"the grid holds two single items at its centre, not {singles}")
    pairs = {bit: n // 2 for bit, n in counts.items() if n // 2}
    half = grid // 2
    centre = (grid - 1) / 2
    reps = [(r, c) for r in range(half) for c in range(grid)]   # one slot of each pair: rows 0 .. half-1

    def radius(rc):
        return math.hypot(rc[0] - centre, rc[1] - centre)

    slots = {}
    # the centre: singles on the anti-diagonal pair, the bit with one pair on the diagonal pair
    a, b = (half - 1, half), (half, half - 1)      # anti-diagonal: (3,4) and (4,3)
    slots[b], slots[a] = singles[0], singles[1]     # LSB at (4,3), the single segment at (3,4)
    one_pair = [bit for bit, n in pairs.items() if n == 1]
    d = (half - 1, half - 1)
    slots[d] = slots[(grid - 1 - d[0], grid - 1 - d[1])] = one_pair[0]
    pairs[one_pair[0]] -= 1
    pairs = {bit: n for bit, n in pairs.items() if n}
    free = sorted([rc for rc in reps if rc not in slots], key=lambda rc: (round(radius(rc), 3), (rc[0] * 5 + rc[1] * 3) % grid))
    n_free = len(free)
    want = sum(pairs.values())
    assert n_free == want, (n_free, want)
    taken = {bit: 0 for bit in pairs}
    for i, rc in enumerate(free):
        # the bit furthest behind its even share so far (ties: the smaller bit)
        bit = max(pairs, key=lambda k: (pairs[k] * (i + 1) / n_free - taken[k], -pairs[k]))
        taken[bit] += 1
        slots[rc] = slots[(grid - 1 - rc[0], grid - 1 - rc[1])] = bit
    return slots


# ----------------------------------------------------------------------------------------------------------------
# The generator

class SwitchArray:
    def __init__(self, layout, top, p):
        self.c = Canvas(layout, top)
        self.p = p
        self.fingers = int(p["segment_fingers"])
        self.singles = {bit: um(w) for bit, w in p["singles_um"].items()}
        self.segments = {bit: (int(s["count"]), um(s["width_um"])) for bit, s in p["segments"].items()}
        self.bits = [str(b) for b in sorted(int(k) for k in list(self.singles) + list(self.segments) if k.isdigit())] + \
                    [k for k in self.singles if not k.isdigit()]
        self.slots = plan_slots(p["segments"])
        self.grid = 8
        self.devices = []          # (Device, role) role: ("sw", bit) or ("dummy",)
        self.jumpers = {}          # row -> list of (bit, x centre, y top of the gate pad)
        self.counts = {"devices": 0}

    # -- sizes ------------------------------------------------------------------------------------------------
    def seg_finger(self, bit):
        count, width = self.segments[bit]
        return width // self.fingers

    def slot_items(self, content):
        """[(bit, w, ng)] drawn in a slot, left to right."""
        if content == "LSB":
            order = [b for b in ("3", "2", "1", "0") if b in self.singles] + [b for b in self.singles if not b.isdigit()]
            return [(b, self.singles[b], 1) for b in order]
        return [(content, self.segments[content][1], self.fingers)]

    # -- the switch array -------------------------------------------------------------------------------------
    def build_array(self, x0, y0):
        c = self.c
        grid = self.grid
        # device band height: the tallest finger anywhere in the array (devices are top-aligned in it)
        fingers = [self.seg_finger(b) for b in self.segments] + list(self.singles.values())
        H = max(max(fingers), 1200)
        self.H = H

        def content_width(content):
            items = self.slot_items(content)
            return LSB_PITCH * (len(items) - 1) + activ_width("pmos", *items[-1][1:])

        col_w = []
        for col in range(grid):
            need = max(content_width(self.slots[(r, col)]) for r in range(grid))
            col_w.append(need + SLOT_GAP)
        col_w = [max(col_w[i], col_w[grid - 1 - i]) for i in range(grid)]   # keep the x positions symmetric
        dummy_w = activ_width("pmos", H, 1)
        self.dummy_w = dummy_w
        # x of columns: left dummy, 8 columns, right dummy
        xs = []
        x = x0 + dummy_w + SLOT_GAP // 2
        for col in range(grid):
            xs.append(x)
            x += col_w[col]
        self.col_x, self.col_w = xs, col_w
        x_right_dummy = x + SLOT_GAP // 2
        self.inner_x = (x0, x_right_dummy + dummy_w)

        # gate tracks per row: the bits present in it
        row_bits = []
        for r in range(grid):
            bits = []
            for col in range(grid):
                for bit, _, _ in self.slot_items(self.slots[(r, col)]):
                    if bit not in bits:
                        bits.append(bit)
            row_bits.append(sorted(bits, key=self.bits.index))
        self.row_bits = row_bits

        def channel(tracks):      # Activ top of a row to the device band of the next row
            return FIRST_TRACK + (tracks - 1) * TRACK_PITCH + TRACK_W + M2_SP

        # gap above row r; rows r and grid-1-r sit symmetrically about the centre when gap[r] == gap[grid-2-r]
        t = [len(b) for b in row_bits]
        gaps = [channel(max(t[r], t[grid - 2 - r])) for r in range(grid - 1)] + [channel(t[grid - 1])]
        self.gaps = gaps
        self.row_pitch = [H + g for g in gaps]
        # rows: long dummy at the bottom, rows 0..7, long dummy at the top, the dummies as far from the
        # outer rows as the top row's channel
        dummy_h = activ_width("pmos", 1000, 1)      # a turned single finger is this tall, whatever its w
        ys = [y0 + dummy_h + gaps[-1]]
        for r in range(1, grid):
            ys.append(ys[-1] + self.row_pitch[r - 1])
        self.row_y = ys
        y_top_dummy = ys[-1] + H + gaps[-1]
        self.inner_y = (y0, y_top_dummy + dummy_h)

        # the devices
        for r in range(grid):
            yb = ys[r]
            self.jumpers[r] = []
            # edge dummies, full height, single finger
            self.place_dummy(x0, yb, r, "L")
            self.place_dummy(x_right_dummy, yb, r, "R")
            for col in range(grid):
                content = self.slots[(r, col)]
                items = self.slot_items(content)
                width = content_width(content)
                xl = xs[col] + (col_w[col] - width) // 2
                for k, (bit, w, ng) in enumerate(items):
                    dev = Device(c, "pmos", w, ng, xl + k * LSB_PITCH, yb + H - self.act_h(w, ng), tag=f"bit{bit}_r{r}c{col}")
                    self.devices.append((dev, ("sw", bit)))
                    self.wire_switch(dev, bit, r)
        # long dummies, bottom and top
        self.place_long_dummy(y0, "bottom")
        self.place_long_dummy(y_top_dummy, "top")

    def act_h(self, w, ng):
        """Height of a device's Activ (a finger under 0.3 um gets 0.3 um contact pads)."""
        return max(w // ng, 300)

    # -- device wiring ----------------------------------------------------------------------------------------
    def band(self, r, net):
        yb = self.row_y[r]
        mid = yb + self.H // 2
        if net == "VIN":
            return yb, mid - BAND_GAP // 2
        return mid + BAND_GAP // 2, yb + self.H

    def strip_vias(self, strip, lo, hi):
        """Via1s on a vertical M1 strip where it overlaps the band (lo, hi); the strip is widened under them."""
        c = self.c
        cx = strip.center().x
        y0, y1 = max(strip.bottom, lo), min(strip.top, hi)
        length = y1 - y0
        if length >= VIA + 2 * 50 + 10:
            n = max(1, (length - 2 * 55 - VIA + VIA_SP) // (VIA + VIA_SP) + 0)
            n = max(1, (length - 110 + VIA_SP) // (VIA + VIA_SP))
            span = n * VIA + (n - 1) * VIA_SP
            s = y0 + (length - span) // 2
            for i in range(n):
                y = s + i * (VIA + VIA_SP)
                c.box("Via1", cx - VIA // 2, y, cx + VIA // 2, y + VIA)
            c.box("Metal1", cx - 105, s - 50, cx + 105, s + span + 50)
            return n
        # a short strip: endcaps along x instead
        cy = (y0 + y1) // 2
        c.box("Via1", cx - VIA // 2, cy - VIA // 2, cx + VIA // 2, cy + VIA // 2)
        c.box("Metal1", cx - 215, cy - 105, cx + 215, cy + 105)     # 0.43 x 0.21: M1.d (0.09 um2)
        return 1

    def gate_strap(self, dev, contact_x=None):
        """Poly strap over the gate ends above the Activ and one contact; returns the contact's centre x and the
        bottom of its Metal1 pad."""
        c = self.c
        top = dev.top
        g0, g1 = dev.gates[0], dev.gates[-1]
        cx = contact_x if contact_x is not None else (g0.left + g1.right) // 2
        x_lo = min(g0.left, cx - CNT // 2 - 70)
        x_hi = max(g1.right, cx + CNT // 2 + 70)
        c.box("GatPoly", x_lo, top + STRAP_LO, x_hi, top + STRAP_HI)
        for g in dev.gates:       # reach each gate's end up into the strap
            c.box("GatPoly", g.left, g.top - 10, g.right, top + STRAP_LO + 10)
        c.box("Cont", cx - CNT // 2, top + GCNT_LO, cx + CNT // 2, top + GCNT_LO + CNT)
        return cx, top + GPAD_LO

    def wire_switch(self, dev, bit, r):
        c = self.c
        vin_lo, vin_hi = self.band(r, "VIN")
        vreg_lo, vreg_hi = self.band(r, "VREG")
        for s in dev.sources():
            if s.bottom > vin_lo + 300:       # a short, top-aligned device: take its source down to the VIN band
                c.box("Metal1", s.left, vin_lo, s.right, s.bottom + 10)
                s = pya.Box(s.left, vin_lo, s.right, s.top)
            self.strip_vias(s, vin_lo, vin_hi)
        for d in dev.drains():
            self.strip_vias(d, vreg_lo, vreg_hi)
        cx, pad = self.gate_strap(dev)
        self.jumpers[r].append((bit, cx, pad))

    def place_dummy(self, x, yb, r, side):
        c = self.c
        dev = Device(c, "pmos", self.H, 1, x, yb, tag=f"dummy{side}_r{r}")
        self.devices.append((dev, ("dummy",)))
        vin_lo, vin_hi = self.band(r, "VIN")
        for s in dev.strips:              # source and drain both on VIN
            self.strip_vias(s, vin_lo, vin_hi)
        cx, pad = self.gate_strap(dev)
        s = dev.sources()[0]
        top = dev.top
        # gate tied to the source strip with Metal1
        c.box("Metal1", min(s.left, cx - 80), top + GPAD_LO, max(s.right, cx + 80), top + GPAD_LO + 260)
        c.box("Metal1", s.left, s.top - 10, s.right, top + GPAD_LO + 260)

    def place_long_dummy(self, y, where):
        """A single finger lying along the top or bottom edge of the array, gate horizontal, all on VIN. Its strips
        run left into the n-well ring's Metal1; its gate contact sits at its right end and reaches the right ring."""
        c = self.c
        x0, x1 = self.inner_x
        dev = Device(c, "pmos", x1 - x0, 1, x0, y, rot90=True, tag=f"dummy_{where}")
        self.devices.append((dev, ("dummy",)))
        self.long_dummies = getattr(self, "long_dummies", []) + [dev]

    # -- gate routing -----------------------------------------------------------------------------------------
    def gate_tracks(self, trunk_x):
        """In each row's channel, one M2 track per bit present, from that bit's trunk (Via2) to its last jumper;
        each jumper is M1 from the gate contact up to its track (Via1)."""
        c = self.c
        self.track_y_of = {}
        for r in range(self.grid):
            bits = self.row_bits[r]
            for k, bit in enumerate(bits):
                y = self.row_y[r] + self.H + FIRST_TRACK + k * TRACK_PITCH
                self.track_y_of[(r, bit)] = y
                xs = [cx for b, cx, _ in self.jumpers[r] if b == bit]
                xt = trunk_x[bit]
                c.box("Metal2", xt - 145, y, max(xs) + 145, y + TRACK_W)
                c.via("Via2", xt, y + TRACK_W // 2)
            for bit, cx, pad in self.jumpers[r]:
                y = self.track_y_of[(r, bit)]
                c.box("Metal1", cx - JUMP_W // 2, pad, cx + JUMP_W // 2, y + TRACK_W // 2 + VIA // 2 + 50)
                c.via("Via1", cx, y + TRACK_W // 2)

    # -- power ------------------------------------------------------------------------------------------------
    def power(self, ring):
        """M2 bands per row; M3 strap pairs per column; M4 strap pairs per row; M5 plates; vias where nets agree."""
        c = self.c
        (rx0, ry0, rx1, ry1) = ring["ntap_outer"]
        col_lo, col_hi = self.col_x[0], self.col_x[-1] + self.col_w[-1]
        n_vias = 0
        for r in range(self.grid):
            lo, hi = self.band(r, "VIN")
            c.box("Metal2", rx0, lo, rx1, hi)                   # VIN band reaches over both sides of the n-well ring
            for (ax0, ax1) in (ring["ntap_left"], ring["ntap_right"]):
                n_vias += c.via_array("Via1", ax0, lo, ax1, hi)
            lo, hi = self.band(r, "VREG")
            c.box("Metal2", self.inner_x[0], lo, self.inner_x[1], hi)
        # vertical M3 straps over each column
        y_lo = self.row_y[0]
        y_hi = self.row_y[-1] + self.row_pitch[-1] - M2_SP
        self.straps = []
        for col in range(self.grid):
            x, w = self.col_x[col], self.col_w[col]
            vin = (x + 120, x + w // 2 - 120)
            vreg = (x + w // 2 + 120, x + w - 120)
            for net, (a, b) in (("VIN", vin), ("VREG", vreg)):
                c.box("Metal3", a, y_lo, b, y_hi)
                self.straps.append((net, a, b))
                for r in range(self.grid):
                    lo, hi = self.band(r, net)
                    n_vias += c.via_array("Via2", a, lo, b, hi)
        # M5: two plates, VIN over the left half of the columns, VREG over the right half (M5.f: 0.6 um apart)
        mid = self.col_x[self.grid // 2]
        self.plates = {"VIN": (col_lo + 120, mid - 400), "VREG": (mid + 400, col_hi - 120)}
        for net, (a, b) in self.plates.items():
            c.box("Metal5", a, y_lo, b, y_hi)
        self.plate_y = (y_lo, y_hi)
        # horizontal M4 straps per row: Via3 to the M3 straps, Via4 to the M5 plate of the same net
        for r in range(self.grid):
            yb = self.row_y[r]
            pitch = self.row_pitch[r]
            half = pitch // 2
            rows = {"VIN": (yb, yb + half - 120), "VREG": (yb + half + 120, yb + pitch - M2_SP)}
            for net, (lo, hi) in rows.items():
                c.box("Metal4", col_lo + 120, lo, col_hi - 120, hi)
                for n2, a, b in self.straps:
                    if n2 == net:
                        n_vias += c.via_array("Via3", a, lo, b, hi)
                a, b = self.plates[net]
                n_vias += c.via_array("Via4", a, lo, b, hi)
        self.counts["power vias"] = n_vias

    # -- guard rings ------------------------------------------------------------------------------------------
    def guard_rings(self):
        """The n-well tap ring (VIN) around the array and the substrate tap ring (VSS) around that: plain closed
        rectangular annuli of Activ with Cont and Metal1 all round. Returns their coordinates."""
        c = self.c
        ring = {}
        # inner edge of the n-well ring: clear of every array shape (PCell pSD reaches 0.3 um past Activ)
        x0, x1 = self.inner_x
        y0, y1 = self.inner_y
        clear = 700
        ix0, iy0, ix1, iy1 = x0 - clear, y0 - clear, x1 + clear, y1 + clear
        ox0, oy0, ox1, oy1 = ix0 - NTAP_W, iy0 - NTAP_W, ix1 + NTAP_W, iy1 + NTAP_W
        self.tap_ring(ox0, oy0, ox1, oy1, NTAP_W, psd=False)         # n-well tap ring: n+ (no pSD), VIN
        ring["ntap_outer"] = (ox0, oy0, ox1, oy1)
        ring["ntap_left"] = (ox0, ix0)
        ring["ntap_right"] = (ix1, ox1)
        ring["ntap_bottom"] = (oy0, iy0)
        # one n-well over the array and the n-well ring; one pSD over the array's devices
        nw = (ox0 - NW_ENC_NTAP, oy0 - NW_ENC_NTAP, ox1 + NW_ENC_NTAP, oy1 + NW_ENC_NTAP)
        c.box("NWell", *nw)
        c.box("pSD", ix0 + 150, iy0 + 150, ix1 - 150, iy1 - 150)
        # substrate ring
        px0, py0, px1, py1 = nw[0] - NW_TO_PTAP - PTAP_W, nw[1] - NW_TO_PTAP - PTAP_W, nw[2] + NW_TO_PTAP + PTAP_W, nw[3] + NW_TO_PTAP + PTAP_W
        self.tap_ring(px0, py0, px1, py1, PTAP_W, psd=True)          # substrate tap ring: p+ (pSD), VSS
        ring["ptap_outer"] = (px0, py0, px1, py1)
        ring["ptap_bottom"] = (py0, py0 + PTAP_W)
        ring["nwell"] = nw
        self.ring = ring
        return ring

    def tap_ring(self, x0, y0, x1, y1, w, psd):
        """A closed rectangular annulus (outer box x0..x1, y0..y1, width w): four sides, bottom and top across the
        whole width, left and right between them."""
        for side in ((x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0 + w, x0 + w, y1 - w), (x1 - w, y0 + w, x1, y1 - w)):
            self.ring_side(*side, psd=psd)

    def ring_side(self, x0, y0, x1, y1, psd):
        """One side of a tap ring: Activ, Metal1 of the same shape, a line of contacts (kept 0.1 um from its ends),
        and for a substrate tap pSD 0.06 um beyond the Activ."""
        c = self.c
        c.box("Activ", x0, y0, x1, y1)
        c.box("Metal1", x0, y0, x1, y1)
        if psd:
            c.box("pSD", x0 - PSD_ENC, y0 - PSD_ENC, x1 + PSD_ENC, y1 + PSD_ENC)
        c.contacts_line(x0, y0, x1, y1)

    # -- long dummies wiring (needs the ring) -----------------------------------------------------------------
    def wire_long_dummies(self):
        """Tie each long dummy to VIN without touching the ring's Metal1 (the rings stay plain annuli): an M2 band
        over the dummy reaches over both sides of the n-well ring (Via1 onto it); Via1s tie the dummy's strips and
        its gate contact (at the poly's right end) to that band."""
        c = self.c
        rx0, ry0, rx1, ry1 = self.ring["ntap_outer"]
        for dev in self.long_dummies:
            lo, hi = dev.activ.bottom, dev.activ.top
            c.box("Metal2", rx0, lo, rx1, hi)
            for (ax0, ax1) in (self.ring["ntap_left"], self.ring["ntap_right"]):
                c.via_array("Via1", ax0, lo, ax1, hi)
            for s in dev.strips:         # horizontal after the turn: widen to 0.21 um and put Via1s along
                cy = s.center().y
                c.box("Metal1", s.left, cy - 105, s.right, cy + 105)
                n = max(1, (s.width() - 2 * 100) // 2000 + 1)
                step = (s.width() - 2 * 100 - VIA) // max(1, n - 1) if n > 1 else 0
                for i in range(n):
                    x = s.left + 100 + i * step + VIA // 2
                    c.via("Via1", x, cy)
            g = dev.gates[0]
            gy = g.center().y
            x_c = dev.activ.right + 330
            c.box("GatPoly", g.right - 10, gy - 150, x_c + CNT // 2 + 70, gy + 150)
            c.box("Cont", x_c - CNT // 2, gy - CNT // 2, x_c + CNT // 2, gy + CNT // 2)
            c.box("Metal1", x_c - 130, gy - 180, x_c + 130, gy + 180)
            c.via("Via1", x_c, gy)

    # -- drivers ----------------------------------------------------------------------------------------------
    def drivers(self, x0, y0, order):
        """One inverter per bit (pmos over nmos, common vertical gate), from VIN and VSS, in a row. Returns
        {bit: (output riser x, riser bottom y)} and the row's extent."""
        c = self.c
        wn, wp = um(self.p["driver_n_um"]), um(self.p["driver_p_um"])
        y_rail = (y0 + 200, y0 + 600)          # VSS Metal1 rail, over the substrate tap strip
        y_n = y0 + 1100                        # pSD.j: the tap's pSD 0.3 um from the nmos gate's end
        gap = 800
        y_p = y_n + self.act_h(wn, 1) + gap
        n = len(order)
        x_end = x0 + (n - 1) * DRV_PITCH
        out = {}
        pmos_psd_top = None
        for i, bit in enumerate(order):
            x = x0 + i * DRV_PITCH
            dn = Device(c, "nmos", wn, 1, x, y_n, tag=f"drv_n{bit}")
            dp = Device(c, "pmos", wp, 1, x, y_p, tag=f"drv_p{bit}")
            self.devices.append((dn, ("drv", bit)))
            self.devices.append((dp, ("drv", bit)))
            pmos_psd_top = dp.psd.top
            gn, gp = dn.gates[0], dp.gates[0]
            # gate: join the two polys; input contact to the left of the gate, in the gap
            c.box("GatPoly", gn.left, gn.top - 10, gn.right, gp.bottom + 10)
            ym = (dn.activ.top + dp.activ.bottom) // 2
            cx = gn.left - 140
            c.box("GatPoly", cx - CNT // 2 - 70, ym - 150, gn.right, ym + 150)
            c.box("Cont", cx - CNT // 2, ym - CNT // 2, cx + CNT // 2, ym + CNT // 2)
            # input: Metal1 pad, Via1, Metal2 down to the cell's bottom edge (the SW port)
            c.box("Metal1", cx - 200, ym - 160, cx + 120, ym + 160)
            vx = cx - 40
            c.via("Via1", vx, ym)
            c.box("Metal2", vx - 100, y0, vx + 100, ym + VIA // 2 + 60)
            c.label("Metal2", f"SW{bit}", vx, y0 + 100)
            # output: both drains joined in Metal1
            sd_n, sd_p = dn.drains()[0], dp.drains()[0]
            c.box("Metal1", sd_n.left, sd_n.top - 10, sd_n.right, sd_p.bottom + 10)
            # sources to the rails
            sn, sp = dn.sources()[0], dp.sources()[0]
            c.box("Metal1", sn.left, y_rail[1] - 10, sn.right, sn.bottom + 10)
            # output via stack on the pmos drain, M3 riser starts here
            ox, oy = sd_p.center().x, sd_p.center().y
            c.box("Metal1", ox - 105, oy - 145, ox + 105, oy + 145)
            c.via("Via1", ox, oy, pad_hi=(145, 260))
            c.via("Via2", ox, oy)
            out[bit] = (ox, oy, sp)
        # VIN rail over the n-tap strip, above the pmos row
        y_ntap = pmos_psd_top + 150
        ntap = (x0 - 400, y_ntap, x_end + self.act_w_drv + 400, y_ntap + 300)
        c.box("Activ", *ntap)
        c.contacts_line(*ntap)
        vin_rail = (ntap[0], ntap[1] - 50, ntap[2] + 700, ntap[3] + 50)
        c.box("Metal1", *vin_rail)
        for bit, (ox, oy, sp) in out.items():
            c.box("Metal1", sp.left, sp.top - 10, sp.right, vin_rail[1] + 10)
        # the pmos row's n-well and pSD
        nw = (x0 - 800, y_p - 400, x_end + self.act_w_drv + 800, ntap[3] + 300)
        if 3000 <= nw[3] - nw[1] < 4000:     # the deck grows nBuLay in n-wells over 3 um wide: keep it >= 1 um (NBL.a)
            nw = (nw[0], nw[1], nw[2], nw[1] + 4000)
        c.box("NWell", *nw)
        c.box("pSD", x0 - 200, y_p - 300, x_end + self.act_w_drv + 200, pmos_psd_top)
        # VSS rail over the substrate tap strip
        ptap = (x0 - 1600, y_rail[0] + 50, x_end + self.act_w_drv + 400, y_rail[1] - 50)
        c.box("Activ", *ptap)
        c.box("pSD", ptap[0] - 60, ptap[1] - 60, ptap[2] + 60, ptap[3] + 60)
        c.contacts_line(*ptap)
        c.box("Metal1", ptap[0], y_rail[0], ptap[2], y_rail[1])
        self.drv = {"vin_rail": vin_rail, "vss_rail": (ptap[0], y_rail[0], ptap[2], y_rail[1]), "top": nw[3],
                    "x0": x0, "x1": x_end + self.act_w_drv}
        return {bit: (ox, oy) for bit, (ox, oy, sp) in out.items()}

    # -- the gate line of one bit, from its driver to its trunk -------------------------------------------------
    def gate_feed(self, bit, riser, stub_y, trunk_x, trunk_top):
        """The one piece of metal that joins driver `bit` to all its segments: the M3 riser from the driver's
        output up to the stub, the M2 stub across to the trunk, and the M3 trunk up to the bit's highest track.
        Cut any of these three (the MSB's: bit '9') and every segment of that bit floats."""
        c = self.c
        ox, oy = riser
        c.box("Metal3", ox - 100, oy - 145, ox + 100, stub_y + TRACK_W // 2 + 145)      # riser
        c.via("Via2", ox, stub_y + TRACK_W // 2)
        c.box("Metal2", ox - 800, stub_y, ox + 145, stub_y + TRACK_W)                   # stub, driver end
        c.box("Metal2", trunk_x - 145, stub_y, trunk_x + 800, stub_y + TRACK_W)         # stub, trunk end
        self.gate_link(bit, trunk_x + 600, ox - 600, stub_y)                          # stub, the link between
        c.via("Via2", trunk_x, stub_y + TRACK_W // 2)
        c.box("Metal3", trunk_x - 100, stub_y + TRACK_W // 2 - 145, trunk_x + 100, trunk_top + TRACK_W // 2 + 145)  # trunk

    def gate_link(self, bit, x0, x1, stub_y):
        """The middle of a bit's M2 stub: the only metal between the driver's end of its gate line and the trunk
        end. Leave it out (e.g. for bit '9') and the line is cut cleanly: both ends keep their via enclosures and
        areas, the gap is several um, and every segment of the bit floats."""
        self.c.box("Metal2", x0, stub_y, x1, stub_y + TRACK_W)

    # -- supplies between the drivers and the array -------------------------------------------------------------
    def supply_links(self):
        c = self.c
        # VSS: Metal1 stem from the driver row's VSS rail up into the substrate ring's bottom side
        # (Metal1 stops short of the ring and an M2 patch bridges, so that the ring stays a plain annulus)
        vss = self.drv["vss_rail"]
        sx = vss[0] + 100
        py0, py1 = self.ring["ptap_bottom"]
        c.box("Metal1", sx, vss[1], sx + 600, py0 - 300)
        c.box("Metal2", sx, py0 - 900, sx + 600, py1)
        c.via_array("Via1", sx, py0 - 900, sx + 600, py0 - 300)
        c.via_array("Via1", sx, py0, sx + 600, py1)
        # VIN: the driver row's VIN rail -> Via1 -> Metal2 up over the substrate ring -> Via1 onto the n-well ring
        vin = self.drv["vin_rail"]
        mx0, mx1 = vin[2] - 650, vin[2]
        ny0, ny1 = self.ring["ntap_bottom"]
        c.box("Metal2", mx0, vin[1], mx1, ny1)
        c.via_array("Via1", mx0, vin[1], mx1, vin[3])
        c.via_array("Via1", mx0, ny0, mx1, ny1)


def generate(params_path, out_path):
    p = read_params(params_path)
    global PARAMS_L
    PARAMS_L = um_str(um(p["channel_um"]))
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(p.get("cell", "dldo_switch_array"))
    a = SwitchArray(layout, top, p)
    bits = a.bits
    n_bits = len(bits)
    # x: trunk region first, then the rings and the array
    trunk_x0 = 400
    trunk_x = {bit: trunk_x0 + 100 + i * TRACK_PITCH for i, bit in enumerate(bits)}
    trunk_x1 = trunk_x0 + n_bits * TRACK_PITCH + 200
    # the array's inner origin: right of the trunks by the rings' widths and clearances
    ring_span = 700 + NTAP_W + NW_ENC_NTAP + NW_TO_PTAP + PTAP_W     # inner content to the substrate ring's outside
    # y: driver row at the bottom, stub channel, then the rings and the array
    a.act_w_drv = max(activ_width("nmos", um(p["driver_n_um"]), 1), activ_width("pmos", um(p["driver_p_um"]), 1))
    drv_x0 = trunk_x1 + 2600
    risers = a.drivers(drv_x0, 0, bits)
    drv_top = a.drv["top"]
    stub_y0 = drv_top + 600
    stub_y = {bit: stub_y0 + i * TRACK_PITCH for i, bit in enumerate(bits)}
    stubs_top = stub_y0 + (n_bits - 1) * TRACK_PITCH + TRACK_W
    inner_x0 = trunk_x1 + 800 + ring_span
    inner_y0 = stubs_top + 1600 + ring_span     # room for the VSS stem's Via1/M2 bridge under the ring
    a.build_array(inner_x0, inner_y0)
    ring = a.guard_rings()
    a.wire_long_dummies()
    a.power(ring)
    # gate lines: tracks in the channels, and each bit's feed from its driver
    a.gate_tracks(trunk_x)
    for bit in bits:
        top_track = max(y for (r, b), y in a.track_y_of.items() if b == bit)
        a.gate_feed(bit, risers[bit], stub_y[bit], trunk_x[bit], top_track)
    a.supply_links()
    # ports
    c = a.c
    px0, py0, px1, py1 = ring["ptap_outer"]
    c.label("Metal1", "VSS", px0 + PTAP_W // 2, (py0 + py1) // 2)
    mid_y = (a.plate_y[0] + a.plate_y[1]) // 2
    for net, (x_a, x_b) in a.plates.items():
        c.label("Metal5", net, (x_a + x_b) // 2, mid_y)
    bbox = top.bbox()
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    n_dev = sum(d.ng for d, _ in a.devices)
    print(f"dldo_switch_array: {bbox.width() / 1000:.3f} x {bbox.height() / 1000:.3f} um = "
          f"{bbox.width() * bbox.height() / 1e6:.1f} um2, {n_dev} gate stripes "
          f"({sum(d.ng for d, r in a.devices if r[0] == 'dummy')} dummy), grid:")
    for r in reversed(range(a.grid)):
        print("   " + " ".join(f"{a.slots[(r, col)]:>3}" for col in range(a.grid)) + f"   tracks {a.row_bits[r]}")
    return layout


if __name__ == "__main__" or "params" in globals():
    _params = globals().get("params") or os.environ.get("PARAMS") or "layout/dldo_switch_array.toml"
    _out = globals().get("out") or os.environ.get("OUT") or "build/gds/dldo_switch_array.gds"
    generate(_params, _out)
