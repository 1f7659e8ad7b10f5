# sram8t_cell layout generator

import os
import sys

import pya

# Find canvas.py beside this script
FOLDER = os.path.dirname(os.path.abspath(__file__))
if FOLDER not in sys.path:
    sys.path.insert(0, FOLDER)
from canvas import Canvas

# Rules in nm
CONTACT = 160
VIA = 190
ACTIV_OVER_CONTACT = 70      # Cnt.c
POLY_OVER_CONTACT = 70       # Cnt.d
CONTACT_TO_GATE = 110        # Cnt.f
NARROW_CONTACT_TO_GATE = 140
GATE_SPACE = 180             # Gat.b
ENDCAP = 180                 # Gat.c
METAL_ENDCAP = 50            # M1.c1, V1.c1, M2.c1
LINE = 200                   # Metal2 and Metal3 lines
NWELL_OVER_PACTIV = 310      # NW.c
NWELL_TO_NACTIV = 310        # NW.d
NWELL_OVER_NTAP = 240        # NW.e
PSD_OVER_PACTIV = 180        # pSD.c
PSD_OVER_PGATE = 300         # pSD.i
PSD_TO_NACTIV = 30           # pSD.d1, inside the n-well

# Devices in nm
GATE = 130
PULL_DOWN = 300
ACCESS = 200
PULL_UP = 150
READ = 300
PAD = 2 * ACTIV_OVER_CONTACT + CONTACT


class CellCanvas(Canvas):
    def box(self, layer, x0, y0, x1, y1):
        # Draw the box as given, because the cell is drawn on the 5 nm grid and needs no snapping
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layers[layer]).insert(pya.Box(x0, y0, x1, y1))

    def square(self, layer, cx, cy, side):
        self.box(layer, cx - side // 2, cy - side // 2, cx + side // 2, cy + side // 2)

    def via1_pad(self, cx, cy, left, right):
        # Keep the endcaps along x and stretch the pad to the 0.09 um2 of M1.d
        self.square("Via1", cx, cy, VIA)
        self.box("Metal1", cx - left, cy - VIA // 2 - 10, cx + right, cy + VIA // 2 + 10)

    def gate_contact(self, x, y):
        self.box("Cont", x, y - CONTACT // 2, x + CONTACT, y + CONTACT // 2)
        self.box("GatPoly", x - POLY_OVER_CONTACT, y - CONTACT // 2 - POLY_OVER_CONTACT,
                 x + CONTACT + POLY_OVER_CONTACT, y + CONTACT // 2 + POLY_OVER_CONTACT)


def strip(canvas, x0, x1, y_bottom, narrows=()):
    # Draw a diffusion strip as tall as a contact pad, narrowed over each (x0, x1, width) span
    canvas.box("Activ", x0, y_bottom, x1, y_bottom + PAD)
    centre = y_bottom + PAD // 2
    cuts = pya.Region()
    for n0, n1, w in narrows:
        cuts.insert(pya.Box(n0, y_bottom, n1, centre - w // 2))
        cuts.insert(pya.Box(n0, centre + w // 2, n1, y_bottom + PAD))
    return cuts


def build(layout):
    if not PULL_DOWN == READ == PAD:
        raise ValueError("the pull-down and read strips are drawn as tall as a contact pad")
    cell = layout.create_cell("sram8t_cell")
    canvas = CellCanvas(layout, cell)

    # Place the columns along the storage strip
    # WBL | PGL | q | PDL | VSS | PDR | qb | PGR | WBLB, the VSS contact sits in the read strip below.
    # The pull-ups share these columns, and their 0.3 um contact pads must stay 0.07 um off the
    # gates (Gat.d), so every contact keeps 0.14 um to its gate.
    margin = 110
    c_wbl = margin + ACTIV_OVER_CONTACT
    g_pgl = c_wbl + CONTACT + NARROW_CONTACT_TO_GATE
    c_q = g_pgl + GATE + NARROW_CONTACT_TO_GATE
    g_pdl = c_q + CONTACT + NARROW_CONTACT_TO_GATE
    c_vss = g_pdl + GATE + NARROW_CONTACT_TO_GATE
    g_pdr = c_vss + CONTACT + NARROW_CONTACT_TO_GATE
    c_qb = g_pdr + GATE + NARROW_CONTACT_TO_GATE
    g_pgr = c_qb + CONTACT + NARROW_CONTACT_TO_GATE
    c_wblb = g_pgr + GATE + NARROW_CONTACT_TO_GATE
    strip_right = c_wblb + CONTACT + ACTIV_OVER_CONTACT

    # Place the read strip under it: RBL | RPG | rn | RPD | VSS
    g_rpg = g_pdl - GATE_SPACE - GATE
    c_rbl = g_rpg - CONTACT_TO_GATE - CONTACT

    # Place the gate contacts
    # The cross-coupling pads are pushed off their lines to keep 0.18 um from the next gate line, and
    # the access pads keep their M1 0.18 um from the q and qb straps.
    x_qb_contact = g_pdl + 100
    x_q_contact = g_pdr + 30
    x_pgl_contact = c_q - 180 - CONTACT - 65
    x_pgr_contact = c_qb + CONTACT + 180 + 65
    x_rpg_contact = g_rpg + GATE - POLY_OVER_CONTACT - CONTACT

    # Place the taps
    # The n-tap sits beside the pull-ups, and its n-well sets the cell width.
    ptap_x = (x_q_contact + 350, x_q_contact + 850)
    ntap_left = c_qb + CONTACT + ACTIV_OVER_CONTACT + PSD_OVER_PACTIV + PSD_TO_NACTIV
    ntap_x = (ntap_left, ntap_left + PAD)
    width = ntap_x[1] + NWELL_OVER_NTAP

    def mid(x):
        return x + CONTACT // 2

    # Stack the rows from the VSS rail up
    # The RPG and PGL lines are only 0.1 um apart in x, so the read and storage strips sit 0.51 um
    # apart to give their endcaps the 0.18 um poly space diagonally.
    rail = 200
    y_rwl = rail + 180 + VIA // 2 + 10
    y_read = y_rwl + LINE // 2 + 210 + LINE // 2 - PAD // 2
    read_top = y_read + PAD
    y_q_contact = read_top - ACTIV_OVER_CONTACT + METAL_ENDCAP + 180 + CONTACT // 2
    y_store = read_top + 510
    store_top = y_store + PAD
    y_cross = store_top + 320
    y_pull = store_top + NWELL_TO_NACTIV + NWELL_OVER_PACTIV
    pull_top = y_pull + PAD
    height = pull_top - ACTIV_OVER_CONTACT + METAL_ENDCAP + 180 + rail
    y_store_mid = y_store + PAD // 2
    y_read_mid = y_read + PAD // 2
    y_pull_mid = y_pull + PAD // 2

    # Draw the storage strip with narrow access devices
    cuts = strip(canvas, margin, strip_right, y_store, narrows=[
        (c_wbl + CONTACT + ACTIV_OVER_CONTACT, c_q - ACTIV_OVER_CONTACT, ACCESS),
        (c_qb + CONTACT + ACTIV_OVER_CONTACT, c_wblb - ACTIV_OVER_CONTACT, ACCESS)])

    # Draw the read strip and the bridge that carries VSS up to the pull-downs
    canvas.box("Activ", c_rbl - ACTIV_OVER_CONTACT, y_read, c_vss + CONTACT + ACTIV_OVER_CONTACT, read_top)
    canvas.box("Activ", c_vss, read_top, c_vss + CONTACT, y_store)

    # Draw the pull-up strip
    pull_left, pull_right = c_q - ACTIV_OVER_CONTACT, c_qb + CONTACT + ACTIV_OVER_CONTACT
    cuts += strip(canvas, pull_left, pull_right, y_pull, narrows=[
        (c_q + CONTACT + ACTIV_OVER_CONTACT, c_vss - ACTIV_OVER_CONTACT, PULL_UP),
        (c_vss + CONTACT + ACTIV_OVER_CONTACT, c_qb - ACTIV_OVER_CONTACT, PULL_UP)])
    activ = pya.Region(cell.begin_shapes_rec(canvas.layers["Activ"])) - cuts
    cell.shapes(canvas.layers["Activ"]).clear()
    cell.shapes(canvas.layers["Activ"]).insert(activ.merged())

    # Draw the taps
    # The n-tap is 0.44 um tall for the 0.122 um2 of Act.d, and the p-tap's pSD is grown to the 0.25 um2
    # of pSD.k.
    ntap_y = (y_pull - 55, pull_top + 85)
    canvas.box("Activ", ntap_x[0], ntap_y[0], ntap_x[1], ntap_y[1])
    canvas.box("Activ", ptap_x[0], y_read, ptap_x[1], read_top)
    canvas.box("pSD", ptap_x[0] - 100, y_read - 45, ptap_x[1] + 100, read_top + 55)

    # Draw the gate lines
    pull_bottom_gate = y_pull_mid - PULL_UP // 2
    canvas.box("GatPoly", g_pdl, y_read - ENDCAP, g_pdl + GATE, pull_top + ENDCAP)
    canvas.box("GatPoly", g_pdr, y_q_contact - 80, g_pdr + GATE, pull_top + ENDCAP)
    canvas.box("GatPoly", g_pgl, y_store - ENDCAP, g_pgl + GATE, y_cross)
    canvas.box("GatPoly", g_pgr, y_store - ENDCAP, g_pgr + GATE, y_cross)
    canvas.box("GatPoly", g_rpg, y_rwl, g_rpg + GATE, read_top + ENDCAP)

    # Cover the pull-ups with n-well and pSD
    canvas.box("NWell", 0, y_pull - NWELL_OVER_PACTIV, width, height)
    psd_bottom = min(pull_bottom_gate - PSD_OVER_PGATE, y_pull - PSD_OVER_PACTIV)
    canvas.box("pSD", pull_left - PSD_OVER_PACTIV, psd_bottom, pull_right + PSD_OVER_PACTIV, height)

    # Contact the diffusion
    for x, y in ((c_wbl, y_store_mid), (c_q, y_store_mid), (c_qb, y_store_mid), (c_wblb, y_store_mid),
                 (c_rbl, y_read_mid), (c_vss, y_read_mid),
                 (c_q, y_pull_mid), (c_vss, y_pull_mid), (c_qb, y_pull_mid),
                 (mid(ntap_x[0] + ACTIV_OVER_CONTACT) - CONTACT // 2, (ntap_y[0] + ntap_y[1]) // 2),
                 ((ptap_x[0] + ptap_x[1]) // 2 - CONTACT // 2, y_read_mid)):
        canvas.box("Cont", x, y - CONTACT // 2, x + CONTACT, y + CONTACT // 2)

    # Contact the gates
    canvas.gate_contact(x_qb_contact, y_cross)
    canvas.gate_contact(x_q_contact, y_q_contact)
    canvas.gate_contact(x_pgl_contact, y_cross)
    canvas.gate_contact(x_pgr_contact, y_cross)
    canvas.gate_contact(x_rpg_contact, y_rwl)

    # Draw the rails
    canvas.box("Metal1", 0, 0, width, rail)
    canvas.box("Metal1", 0, height - rail, width, height)

    # Tie VSS and VDD
    canvas.box("Metal1", c_vss, 0, c_vss + CONTACT, read_top - ACTIV_OVER_CONTACT + METAL_ENDCAP)
    x_ptap = (ptap_x[0] + ptap_x[1]) // 2 - CONTACT // 2
    canvas.box("Metal1", x_ptap, 0, x_ptap + CONTACT, read_top - ACTIV_OVER_CONTACT + METAL_ENDCAP)
    canvas.box("Metal1", c_vss, y_pull + ACTIV_OVER_CONTACT - METAL_ENDCAP, c_vss + CONTACT, height)
    x_ntap = mid(ntap_x[0] + ACTIV_OVER_CONTACT) - CONTACT // 2
    y_ntap_contact = (ntap_y[0] + ntap_y[1]) // 2 - CONTACT // 2
    canvas.box("Metal1", x_ntap, y_ntap_contact - METAL_ENDCAP, x_ntap + CONTACT, height)

    # Join q: storage and pull-up contacts, then across the bridge to the PDR gate
    canvas.box("Metal1", c_q, y_q_contact - CONTACT // 2, c_q + CONTACT,
               pull_top - ACTIV_OVER_CONTACT + METAL_ENDCAP)
    canvas.box("Metal1", c_q, y_q_contact - CONTACT // 2, x_q_contact + CONTACT + METAL_ENDCAP,
               y_q_contact + CONTACT // 2)

    # Join qb: storage and pull-up contacts, then across to the PDL gate
    canvas.box("Metal1", c_qb, y_store + ACTIV_OVER_CONTACT - METAL_ENDCAP, c_qb + CONTACT,
               pull_top - ACTIV_OVER_CONTACT + METAL_ENDCAP)
    canvas.box("Metal1", x_qb_contact, y_cross - CONTACT // 2 - METAL_ENDCAP, x_qb_contact + CONTACT,
               y_cross + CONTACT // 2 + METAL_ENDCAP)
    canvas.box("Metal1", x_qb_contact, y_cross - CONTACT // 2, c_qb + CONTACT, y_cross + CONTACT // 2)

    # Drop the word lines onto the access and read gates
    canvas.box("Metal2", 0, y_cross - LINE // 2, width, y_cross + LINE // 2)
    canvas.box("Metal2", 0, y_rwl - LINE // 2, width, y_rwl + LINE // 2)
    canvas.via1_pad(mid(x_pgl_contact), y_cross, 305, 145)
    canvas.via1_pad(mid(x_pgr_contact), y_cross, 145, 305)
    canvas.via1_pad(mid(x_rpg_contact), y_rwl, 305, 145)

    # Run the bit lines on Metal3
    # RBL runs down the middle, away from the write bit lines. The M2 pads meet the 0.144 um2 of M2.d.
    x_wbl, x_wblb, x_rbl = mid(c_wbl), mid(c_wblb), width // 2
    canvas.via1_pad(x_wbl, y_store_mid, 145, 305)
    canvas.via1_pad(x_wblb, y_store_mid, 305, 145)
    canvas.via1_pad(mid(c_rbl), y_read_mid, 145, 305)
    canvas.box("Metal2", x_wbl - 145, y_store_mid - 175, x_wbl + 285, y_store_mid + 160)
    canvas.box("Metal2", x_wblb - 285, y_store_mid - 175, x_wblb + 145, y_store_mid + 160)
    canvas.box("Metal2", mid(c_rbl) - 145, y_read_mid - LINE // 2, x_rbl + 145, y_read_mid + LINE // 2)
    for x, y in ((x_wbl, y_store_mid), (x_wblb, y_store_mid), (x_rbl, y_read_mid)):
        canvas.square("Via2", x, y, VIA)
        canvas.box("Metal3", x - LINE // 2, 0, x + LINE // 2, height)

    # Label the ports
    canvas.label("Metal1", "VSS", width // 2, rail // 2)
    canvas.label("Metal1", "VDD", width // 2, height - rail // 2)
    canvas.label("Metal2", "WWL", width // 2, y_cross)
    canvas.label("Metal2", "RWL", width // 2, y_rwl)
    canvas.label("Metal3", "WBL", x_wbl, height // 2)
    canvas.label("Metal3", "WBLB", x_wblb, height // 2)
    canvas.label("Metal3", "RBL", x_rbl, height // 2)

    # Mark the tile
    canvas.box("prBoundary", 0, 0, width, height)
    return cell, width, height


def generate(out_path):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    cell, width, height = build(layout)
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    print(f"sram8t_cell: {width / 1000:.3f} x {height / 1000:.3f} um = {width * height / 1e6:.2f} um2")
    return layout


# Take the file from -rd out=..., else from OUT
if __name__ == "__main__" or "out" in globals():
    generate(globals().get("out") or os.environ.get("OUT") or "build/gds/sram8t_cell.gds")
