#!/usr/bin/env python3
# Guard-ring rule for dldo_switch_array

import argparse
import os
import sys
import traceback

import klayout.db as db

CELL = "dldo_switch_array"

# Longest stretch of ring centreline between two contacts, edge to edge
MAX_STRETCH_UM = 2.0

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)

# Metal stack, lowest first
METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
LABELS = [(8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)]
METAL_NAMES = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]

NWELL_RING = {
    "name": "n-well ring",
    "tap": "n+ Activ (Activ in NWell without pSD)",
    "net": "VIN",
}
SUBSTRATE_RING = {
    "name": "substrate ring",
    "tap": "p+ Activ (Activ under pSD outside NWell)",
    "net": "VSS",
}


class RuleFailure(Exception):
    pass


def report(text):
    print(f"guard_ring: {text}", flush=True)


def um(value, dbu):
    return f"{value * dbu:.3f}"


def count_of(number, noun):
    return f"{number} {noun}" if number == 1 else f"{number} {noun}s"


def point_um(x, y, dbu):
    return f"({um(x, dbu)}, {um(y, dbu)})"


def load(path, cell_name):
    if not os.path.isfile(path):
        raise RuleFailure(f"file not found: {path}")

    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        message = str(error).splitlines()[0] if str(error) else type(error).__name__
        raise RuleFailure(f"cannot read {path}: {message}")

    tops = [cell.name for cell in layout.top_cells()]
    if not tops:
        raise RuleFailure(f"{path} has no top cell")
    cell = layout.cell(cell_name)
    if cell is None:
        raise RuleFailure(f"cell {cell_name} not found (top cells: {', '.join(tops)})")
    return layout, cell


def flat(layout, cell, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def hull_of(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def hole_of(polygon, number=0):
    return db.Polygon(list(polygon.each_point_hole(number)))


def polygons(region):
    return list(region.each())


def bbox_of(items):
    box = db.Box()
    for item in items:
        box += item.bbox()
    return box


def not_found(ring, pieces, target, target_name):
    # Tell a missing ring from an open one for the message only
    if not pieces:
        return f"no {ring['name']} found: no {ring['tap']} in the cell"
    if any(piece.holes() > 0 for piece in pieces):
        return (f"no {ring['name']} around {target_name}: "
                f"no closed loop of {ring['tap']} encloses it")
    if target.inside(bbox_of(pieces)):
        return (f"{ring['name']} broken: the {ring['tap']} around {target_name} "
                f"is open ({count_of(len(pieces), 'piece')}, no closed loop)")
    return f"no {ring['name']} found: no {ring['tap']} surrounds {target_name}"


def select_nwell_ring(ntap, devices):
    # Take the loop around the most devices, then the largest
    pieces = polygons(ntap)
    scored = []
    for piece in pieces:
        hull = hull_of(piece)
        count = devices.inside(db.Region(hull)).count()
        if count > 0:
            box = hull.bbox()
            scored.append((-count, -hull.area(), box.left, box.bottom, piece))
    if not scored:
        raise RuleFailure(not_found(NWELL_RING, pieces, devices.bbox(), "the PMOS devices"))
    scored.sort(key=lambda item: item[:4])
    return scored[0][4]


def select_substrate_ring(ptap, inner_hull):
    pieces = polygons(ptap)
    inner = db.Region(inner_hull)
    scored = []
    for piece in pieces:
        hull = hull_of(piece)
        if not inner.inside(db.Region(hull)).is_empty():
            box = hull.bbox()
            scored.append((hull.area(), box.left, box.bottom, piece))
    if not scored:
        raise RuleFailure(not_found(SUBSTRATE_RING, pieces, inner_hull.bbox(), "the n-well ring"))

    # Take the innermost loop, which is the one next to the n-well ring
    scored.sort(key=lambda item: item[:3])
    return scored[0][3]


def check_loop(ring, piece, metal1, dbu):
    name = ring["name"]
    if piece.holes() != 1:
        raise RuleFailure(f"{name} broken: its {ring['tap']} has "
                          f"{count_of(piece.holes(), 'hole')}, expected one closed loop")

    hull = hull_of(piece)
    hole = hole_of(piece)
    if not (hull.is_box() and hole.is_box()):
        raise RuleFailure(f"{name} is not a rectangular annulus (outline of "
                          f"{piece.num_points_hull()} points, hole of {piece.num_points_hole(0)} points)")

    band = (metal1 & db.Region(piece)).merged()
    pieces = polygons(band)
    if not pieces:
        raise RuleFailure(f"{name} has no Metal1 over its Activ")
    holes = sum(polygon.holes() for polygon in pieces)
    if len(pieces) != 1 or holes != 1:
        raise RuleFailure(f"{name} broken: its Metal1 over the Activ loop is "
                          f"{count_of(len(pieces), 'piece')} with {count_of(holes, 'hole')}, "
                          "expected one closed loop")

    outer, inner = hull.bbox(), hole.bbox()
    widths = [inner.left - outer.left, outer.right - inner.right,
              inner.bottom - outer.bottom, outer.top - inner.top]
    report(f"{name}: closed Activ and Metal1 loop, outline {outer.width() * dbu:.3f} x "
           f"{outer.height() * dbu:.3f} um at {point_um(outer.left, outer.bottom, dbu)}, "
           f"width {um(min(widths), dbu)} um")
    return outer, inner


def clamp(value, low, high):
    return min(max(value, low), high)


def longest_stretch(outer, inner, contacts):
    # Centreline of the annulus, walked anticlockwise from its lower left corner
    left = (outer.left + inner.left) / 2
    right = (outer.right + inner.right) / 2
    bottom = (outer.bottom + inner.bottom) / 2
    top = (outer.top + inner.top) / 2
    width = right - left
    height = top - bottom
    perimeter = 2 * (width + height)

    # Project every contact onto each side whose band it overlaps
    intervals = []
    for box in contacts:
        low_x, high_x = clamp(box.left, left, right), clamp(box.right, left, right)
        low_y, high_y = clamp(box.bottom, bottom, top), clamp(box.top, bottom, top)
        if box.bottom < inner.bottom and box.top > outer.bottom:
            intervals.append((low_x - left, high_x - left))
        if box.right > inner.right and box.left < outer.right:
            intervals.append((width + low_y - bottom, width + high_y - bottom))
        if box.top > inner.top and box.bottom < outer.top:
            intervals.append((width + height + right - high_x, width + height + right - low_x))
        if box.left < inner.left and box.right > outer.left:
            intervals.append((2 * width + height + top - high_y, 2 * width + height + top - low_y))

    def position(distance):
        distance %= perimeter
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

    if not intervals:
        return perimeter, position(0)

    # Find the widest uncovered stretch, including the one across the start
    intervals.sort()
    longest, start = 0.0, 0.0
    reach = intervals[0][1]
    for low, high in intervals[1:]:
        if low - reach > longest:
            longest, start = low - reach, reach
        reach = max(reach, high)
    wrap = intervals[0][0] + perimeter - reach
    if wrap > longest:
        longest, start = wrap, reach
    return longest, position(start)


def check_contacts(ring, piece, metal1, cont, outer, inner, dbu):
    name = ring["name"]
    contacts = cont.inside(db.Region(piece)).overlapping(metal1)
    boxes = [polygon.bbox() for polygon in contacts.each()]
    longest, (x, y) = longest_stretch(outer, inner, boxes)
    limit = MAX_STRETCH_UM / dbu
    report(f"{name}: {len(boxes)} contacts, longest stretch without Cont "
           f"{longest * dbu:.3f} um (limit {MAX_STRETCH_UM:.3f} um)")
    if longest > limit + 1e-6:
        raise RuleFailure(f"{name} broken: {longest * dbu:.3f} um of ring without Cont "
                          f"from {point_um(x, y, dbu)}, limit {MAX_STRETCH_UM:.3f} um")
    return contacts


def trace_net(metals, vias, seed):
    net = [db.Region() for _ in metals]
    net[0] = metals[0].overlapping(seed)
    total = -1
    while total != sum(region.count() for region in net):
        total = sum(region.count() for region in net)
        for level, metal in enumerate(metals):
            touch = net[level].dup()
            if level > 0:
                touch += vias[level - 1].overlapping(net[level - 1])
            if level < len(vias):
                touch += vias[level].overlapping(net[level + 1])
            net[level] = metal.overlapping(touch)
    return net


def top_labels(layout, cell):
    labels = []
    for level, spec in enumerate(LABELS):
        index = layout.find_layer(*spec)
        if index is None:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            text = shape.text
            labels.append((level, text.string, text.x, text.y))
    return labels


def check_tie(ring, contacts, metals, vias, labels):
    name, expected = ring["name"], ring["net"]
    net = trace_net(metals, vias, contacts)
    names = set()
    for level, string, x, y in labels:
        probe = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        if not net[level].interacting(probe).is_empty():
            names.add(string)
    levels = [METAL_NAMES[level] for level, region in enumerate(net) if not region.is_empty()]
    report(f"{name}: net reaches {', '.join(levels) or 'no metal'}, "
           f"labels {', '.join(sorted(names)) or 'none'}")

    if not names:
        raise RuleFailure(f"{name} not tied: its Metal1 reaches no label, expected {expected}")
    if expected not in names:
        raise RuleFailure(f"{name} tied to {', '.join(sorted(names))}, expected {expected}")
    if len(names) > 1:
        others = ", ".join(sorted(names - {expected}))
        raise RuleFailure(f"{name} net {expected} is shorted to {others}")


def check(path, cell_name):
    report(f"reading {path}, cell {cell_name}")
    layout, cell = load(path, cell_name)
    dbu = layout.dbu

    # Flatten the layers used
    activ = flat(layout, cell, ACTIV)
    gatpoly = flat(layout, cell, GATPOLY)
    cont = flat(layout, cell, CONT)
    psd = flat(layout, cell, PSD)
    nwell = flat(layout, cell, NWELL)
    metals = [flat(layout, cell, spec) for spec in METALS]
    vias = [flat(layout, cell, spec) for spec in VIAS]
    labels = top_labels(layout, cell)

    # Find the PMOS devices
    pactiv = (activ & psd & nwell).merged()
    devices = pactiv.overlapping(gatpoly)
    if devices.is_empty():
        raise RuleFailure("no PMOS device found (Activ under pSD in NWell crossed by GatPoly)")
    report(f"found {devices.count()} PMOS devices, {len(labels)} labels in the top cell")

    # Find both rings
    ntap = ((activ & nwell) - psd).merged()
    ptap = ((activ & psd) - nwell).merged()
    nwell_piece = select_nwell_ring(ntap, devices)
    substrate_piece = select_substrate_ring(ptap, hull_of(nwell_piece))
    report("found both rings")

    # Check that each ring is closed and contacted, then tied
    rings = [(NWELL_RING, nwell_piece), (SUBSTRATE_RING, substrate_piece)]
    ring_contacts = []
    for ring, piece in rings:
        outer, inner = check_loop(ring, piece, metals[0], dbu)
        contacts = check_contacts(ring, piece, metals[0], cont, outer, inner, dbu)
        ring_contacts.append(contacts)
    for (ring, piece), contacts in zip(rings, ring_contacts):
        check_tie(ring, contacts, metals, vias, labels)

    # Check the nesting of the array's devices and the rings
    # A PMOS in another n-well outside the substrate ring, such as a gate driver, is not part of the array.
    ring_well = nwell.merged().interacting(db.Region(nwell_piece))
    array = devices.overlapping(db.Region(hull_of(substrate_piece))) + devices.inside(ring_well)
    array.merge()
    nwell_hole = db.Region(hole_of(nwell_piece))
    outside = sorted(polygon.bbox().center() for polygon in array.not_inside(nwell_hole).each())
    if outside:
        first = outside[0]
        raise RuleFailure(f"{len(outside)} of {array.count()} PMOS devices of the array outside the "
                          f"n-well ring's hole, first at {point_um(first.x, first.y, dbu)} um")
    report(f"all {array.count()} PMOS devices of the array lie inside the n-well ring's hole, "
           f"{devices.count() - array.count()} others lie outside both rings")

    substrate_hole = db.Region(hole_of(substrate_piece))
    if db.Region(hull_of(nwell_piece)).inside(substrate_hole).is_empty():
        raise RuleFailure("n-well ring is not inside the substrate ring's hole")
    report("n-well ring lies inside the substrate ring's hole")


def run(path, cell_name):
    try:
        check(path, cell_name)
    except RuleFailure as failure:
        print(f"guard_ring: FAIL: {failure}", flush=True)
        return 1
    except Exception as error:
        traceback.print_exc()
        print(f"guard_ring: FAIL: {type(error).__name__}: {error}", flush=True)
        return 1
    print("guard_ring: PASS", flush=True)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check the guard ring of dldo_switch_array.")
    parser.add_argument("gds", help="GDS file to check")
    parser.add_argument("--cell", default=CELL, help=f"cell to check (default {CELL})")
    args = parser.parse_args(argv)
    return run(args.gds, args.cell)


# Under klayout -zz -r, the file and cell come in as -rd gds=FILE and -rd cell=NAME
if "gds" in globals():
    sys.exit(run(globals()["gds"], globals().get("cell") or CELL))
elif __name__ == "__main__":
    sys.exit(main())
