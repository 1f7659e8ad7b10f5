# Guard-ring test layouts

import klayout.db as db

DBU = 0.001
CELL = "dldo_switch_array"

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
METAL1_LABEL = (8, 25)
METAL2_LABEL = (10, 25)
METAL3_LABEL = (30, 25)

CONT_SIZE = 0.16
CONT_PITCH = 0.36
RING_WIDTH = 0.5

# Clean-case geometry in um (left, bottom, right, top)
DEVICE_ORIGINS = [(x, y) for y in (0.0, 3.0) for x in (0.0, 3.5, 7.0)]
NWELL_BOX = (-3.5, -3.5, 12.5, 7.5)
NWELL_RING = (-3.0, -3.0, 12.0, 7.0)
SUBSTRATE_RING = (-5.0, -5.0, 14.0, 9.0)


def to_box(left, bottom, right, top):
    return db.Box(round(left / DBU), round(bottom / DBU), round(right / DBU), round(top / DBU))


def centreline(outer, width):
    left, bottom, right, top = outer
    half = width / 2
    return left + half, bottom + half, right - half, top - half


def along(line, distance):
    left, bottom, right, top = line
    width, height = right - left, top - bottom
    distance %= 2 * (width + height)
    if distance <= width:
        return left + distance, bottom
    distance -= width
    if distance <= height:
        return right, bottom + distance
    distance -= height
    if distance <= width:
        return right - distance, top
    distance -= width
    return left, top - distance


def perimeter(outer, width=RING_WIDTH):
    left, bottom, right, top = centreline(outer, width)
    return 2 * (right - left + top - bottom)


def contact_starts(length, gaps):
    # Spread contacts evenly over each run between gaps, ending flush with every gap
    if not gaps:
        count = int(length // CONT_PITCH)
        return [index * length / count for index in range(count)]
    gaps = sorted(gaps)
    starts = []
    for index, (gap_start, gap_length) in enumerate(gaps):
        run_start = gap_start + gap_length
        next_start = gaps[(index + 1) % len(gaps)][0]
        if index + 1 == len(gaps):
            next_start += length
        span = next_start - run_start - CONT_SIZE
        steps = max(int(span // CONT_PITCH), 0)
        for step in range(steps + 1):
            offset = span * step / steps if steps else 0.0
            starts.append(run_start + offset)
    return starts


class Case:
    def __init__(self, cell=CELL):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(cell)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*layer))

    def rect(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(to_box(left, bottom, right, top))

    def region(self, layer, region):
        self.shapes(layer).insert(region)

    def label(self, layer, name, x, y):
        self.shapes(layer).insert(db.Text(name, db.Trans(db.Vector(round(x / DBU), round(y / DBU)))))

    def pmos(self, x, y):
        self.rect(ACTIV, x, y, x + 2.0, y + 1.0)
        self.rect(PSD, x - 0.1, y - 0.1, x + 2.1, y + 1.1)
        self.rect(GATPOLY, x + 0.935, y - 0.2, x + 1.065, y + 1.2)

    def ring(self, outer, ptype=False, width=RING_WIDTH, gaps=(), activ_cuts=(), metal_cuts=(),
             contacts=True):
        left, bottom, right, top = outer
        band = db.Region(to_box(*outer)) - db.Region(
            to_box(left + width, bottom + width, right - width, top - width))

        # Cut the Activ and Metal1 loops where asked
        activ = band - db.Region([to_box(*cut) for cut in activ_cuts])
        metal = band - db.Region([to_box(*cut) for cut in metal_cuts])
        self.region(ACTIV, activ)
        self.region(METAL1, metal)
        if ptype:
            self.region(PSD, band.sized(round(0.1 / DBU)))

        # Place contacts along the centreline, leaving out those over a cut
        if not contacts:
            return
        line = centreline(outer, width)
        keep = activ & metal
        half = CONT_SIZE / 2
        for start in contact_starts(perimeter(outer, width), gaps):
            x, y = along(line, start + half)
            box = to_box(x - half, y - half, x + half, y + half)
            if not db.Region(box).inside(keep).is_empty():
                self.shapes(CONT).insert(box)

    def write(self, path):
        self.layout.write(str(path))
        return path


def clean_case(nwell_ring=True, substrate_ring=True, nwell_gaps=(), substrate_gaps=(),
               nwell_activ_cuts=(), nwell_metal_cuts=(), substrate_activ_cuts=(),
               substrate_metal_cuts=(), vin_via=True, vss_via=True, vin_name="VIN",
               vss_name="VSS", substrate_outer=SUBSTRATE_RING, devices=True):
    case = Case()

    # Draw the PMOS stand-ins in their n-well
    case.rect(NWELL, *NWELL_BOX)
    if devices:
        for x, y in DEVICE_ORIGINS:
            case.pmos(x, y)

    # Draw both rings, with a Metal1 source strap into the hole
    if nwell_ring:
        case.ring(NWELL_RING, gaps=nwell_gaps, activ_cuts=nwell_activ_cuts,
                  metal_cuts=nwell_metal_cuts)
        case.rect(METAL1, 0.2, -3.0, 0.6, 0.5)
    if substrate_ring:
        case.ring(substrate_outer, ptype=True, gaps=substrate_gaps,
                  activ_cuts=substrate_activ_cuts, metal_cuts=substrate_metal_cuts)

    # Tie the n-well ring to VIN on Metal2
    case.rect(METAL2, -6.5, 1.8, -2.6, 2.2)
    if vin_via:
        case.rect(VIA1, -2.85, 1.9, -2.65, 2.1)
    case.label(METAL2_LABEL, vin_name, -6.2, 2.0)

    # Tie the substrate ring to VSS on Metal3
    case.rect(VIA1, 13.65, 1.9, 13.85, 2.1)
    case.rect(METAL2, 13.6, 1.8, 15.5, 2.2)
    if vss_via:
        case.rect(VIA2, 15.1, 1.9, 15.3, 2.1)
    case.rect(METAL3, 14.9, 1.7, 17.0, 2.3)
    case.label(METAL3_LABEL, vss_name, 16.7, 2.0)
    return case


def lone_device(case, x, y, loop=False):
    # A PMOS in its own n-well, optionally inside its own closed n+ loop
    case.rect(NWELL, x - 2.0, y - 2.0, x + 4.0, y + 3.0)
    case.pmos(x, y)
    if loop:
        case.ring((x - 1.5, y - 1.5, x + 3.5, y + 2.5))


def write_garbled(path):
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    return path


def write_truncated(path):
    clean_case().write(path)
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    return path


def write_empty(path):
    db.Layout().write(str(path))
    return path


def gap_on_side(outer, side, fraction, length, width=RING_WIDTH):
    # Centreline distance of a gap placed part way along one side
    left, bottom, right, top = centreline(outer, width)
    sides = [right - left, top - bottom, right - left, top - bottom]
    base = sum(sides[:side])
    return (round(base + sides[side] * fraction, 3), length)
