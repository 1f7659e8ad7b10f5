# dldo_core supply strap tests

import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "gds" / "dldo_core.gds"
sys.path.insert(0, str(ROOT / "layout"))

import straps  # noqa: E402

SHEETS = {"TopMetal1": 21.0, "TopMetal2": 15.0}
PLATES = {"VIN": (0, 12, 40, 22), "VREG": (0, 0, 40, 10)}
STRAPS = {"VIN": ((0, 12.5, 60, 22), (59.9, 17)), "VREG": ((0, 0, 50, 9.5), (49.9, 5))}


def write_core(path, strap_boxes=STRAPS, plates=PLATES, shift=(0, 0), vias=True, via_x=None):
    # Draw an array cell with its two Metal5 plates and a top cell with TopMetal1 straps, in um
    layout = db.Layout()
    layout.dbu = 0.001
    array = layout.create_cell("dldo_switch_array")
    for net, box in plates.items():
        array.shapes(layout.layer(67, 0)).insert(db.DBox(*box))
        array.shapes(layout.layer(67, 25)).insert(db.DText(net, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
    top = layout.create_cell("dldo_core")
    top.insert(db.DCellInstArray(array.cell_index(), db.DTrans(*shift)))
    for net, (box, pin) in strap_boxes.items():
        top.shapes(layout.layer(126, 0)).insert(db.DBox(*box))
        top.shapes(layout.layer(126, 25)).insert(db.DText(net, *pin))
        if vias:
            centre = db.DBox(*plates[net]).moved(*shift).center()
            if via_x is not None:
                centre = db.DPoint(via_x, centre.y)
            top.shapes(layout.layer(125, 0)).insert(db.DBox(centre, centre).enlarged(0.21, 0.21))
    layout.write(str(path))
    return path


def ohms_of(path):
    pieces = straps.pieces_from_gds(str(path))
    ohms = straps.strap_ohms(pieces, SHEETS)
    for piece in pieces:
        print(f"{piece.net} {piece.where}: {piece.length_um:.3f} / {piece.width_um:.3f} um on {piece.layer}")
    print(", ".join(f"{net} {value * 1000:.2f} mohm" for net, value in sorted(ohms.items())))
    return ohms


# Sheet resistance

def test_sheet_resistance_from_the_kit():
    sheets = straps.sheet_mohm()
    print(f"high-end section: TopMetal1 {sheets['TopMetal1']} mohm, TopMetal2 {sheets['TopMetal2']} mohm per square")
    assert sheets == {"TopMetal1": 21.0, "TopMetal2": 15.0}


def test_missing_extraction_file_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="cannot read"):
        straps.sheet_mohm(str(tmp_path / "absent.tech"))


@pytest.mark.parametrize("text, message", [
    ("variants (),(lvs)\n resist (allm6)/metal6 18\n resist (allm7)/metal7 11\n", "no 'variants"),
    ("variants (hrhc),(hrlc)\n resist (allm6)/metal6 21\nvariants (lrhc),(lrlc)\n resist (allm7)/metal7 7\n", "no resist line for metal7"),
    ("\x00\x01garbled", "no 'variants"),
])
def test_garbled_extraction_file_fails(tmp_path, text, message):
    path = tmp_path / "extract.tech"
    path.write_text(text)
    with pytest.raises(straps.StrapError, match=message):
        straps.sheet_mohm(str(path))


def test_high_end_section_is_taken_not_the_typical(tmp_path):
    path = tmp_path / "extract.tech"
    path.write_text("variants (),(lvs)\n resist (allm6)/metal6 18\n resist (allm7)/metal7 11\n"
                    "variants (hrhc),(hrlc)\n resist (allm6)/metal6 21\n resist (allm7)/metal7 15\n"
                    "variants (lrhc),(lrlc)\n resist (allm6)/metal6 15\n resist (allm7)/metal7 7\n")
    assert straps.sheet_mohm(str(path)) == {"TopMetal1": 21.0, "TopMetal2": 15.0}


# Squares arithmetic

def test_series_pieces_by_hand():
    # VIN: 40 x 10 um of TopMetal1 is 4 squares, 84 mohm
    # VREG: 20 x 10 um of TopMetal1 and 30 x 6 um of TopMetal2 are 2 x 21 + 5 x 15 = 117 mohm
    pieces = [straps.Piece("VIN", "TopMetal1", 40, 10), straps.Piece("VREG", "TopMetal1", 20, 10),
              straps.Piece("VREG", "TopMetal2", 30, 6)]
    ohms = straps.strap_ohms(pieces, SHEETS)
    print(f"VIN {ohms['VIN'] * 1000:.2f} mohm, VREG {ohms['VREG'] * 1000:.2f} mohm")
    assert ohms["VIN"] == pytest.approx(0.084, rel=1e-3)
    assert ohms["VREG"] == pytest.approx(0.117, rel=1e-3)


@pytest.mark.parametrize("squares, fails", [(23.80, False), (23.82, True)])
def test_limit_edge(squares, fails):
    # 0.5 ohm is 23.81 squares of TopMetal1
    pieces = [straps.Piece("VIN", "TopMetal1", squares * 2, 2), straps.Piece("VREG", "TopMetal1", 10, 10)]
    ohms = straps.strap_ohms(pieces, SHEETS)
    print(f"{squares} squares: VIN {ohms['VIN']:.5f} ohm, over: {straps.over_limit(ohms)}")
    assert straps.over_limit(ohms) == (["VIN"] if fails else [])


@pytest.mark.parametrize("vin, vreg", [(0.60, 0.52), (0.52, 0.60)])
def test_worst_net_first(vin, vreg):
    ohms = {"VIN": vin, "VREG": vreg}
    order = straps.over_limit(ohms)
    print(f"VIN {vin}, VREG {vreg}: {order}")
    assert order == sorted(ohms, key=lambda net: -ohms[net])


@pytest.mark.parametrize("vin, vreg", [(0.51, 0.2), (0.2, 0.51)])
def test_one_net_over_is_found_in_either_place(vin, vreg):
    order = straps.over_limit({"VIN": vin, "VREG": vreg})
    print(f"VIN {vin}, VREG {vreg}: {order}")
    assert order == (["VIN"] if vin > vreg else ["VREG"])


def test_missing_piece_fails():
    with pytest.raises(straps.StrapError, match="no strap piece for VREG"):
        straps.strap_ohms([straps.Piece("VIN", "TopMetal1", 10, 10)], SHEETS)


@pytest.mark.parametrize("piece, message", [
    (straps.Piece("VIN", "TopMetal1", 10, 0), "a piece of"),
    (straps.Piece("VIN", "TopMetal1", -1, 10), "a piece of"),
    (straps.Piece("VIN", "Metal5", 10, 10), "no sheet resistance for Metal5"),
])
def test_bad_piece_fails(piece, message):
    with pytest.raises(straps.StrapError, match=message):
        straps.strap_ohms([piece, straps.Piece("VREG", "TopMetal1", 10, 10)], SHEETS)


# Straps read from a GDS

def test_drawn_strap_by_hand(tmp_path):
    # VIN: the plate's middle at x 20 to its end at 40, then on to the pin at 59.9, over 9.5 um:
    # (20 + 19.9) / 9.5 = 4.2 squares, 88.2 mohm. VREG: (20 + 9.9) / 9.5 = 3.147 squares, 66.1 mohm.
    ohms = ohms_of(write_core(tmp_path / "core.gds"))
    assert ohms["VIN"] == pytest.approx(0.0882, rel=0.01)
    assert ohms["VREG"] == pytest.approx(0.06609, rel=0.01)


def test_placed_array_is_moved(tmp_path):
    # The same straps with the array and everything else moved keep their figures
    shift = (7.0, 3.0)
    moved = {net: ((box[0] + 7, box[1] + 3, box[2] + 7, box[3] + 3), (pin[0] + 7, pin[1] + 3))
             for net, (box, pin) in STRAPS.items()}
    ohms = ohms_of(write_core(tmp_path / "moved.gds", moved, shift=shift))
    assert ohms["VIN"] == pytest.approx(0.0882, rel=0.01)


@pytest.mark.parametrize("pin_x, fails", [(67.6, False), (67.64, True)])
def test_drawn_limit_edge(tmp_path, pin_x, fails):
    # A 2 um strap from the plate's middle at 20 to the pin: (pin_x - 20) / 2 squares, 0.4998 and 0.5002 ohm
    narrow = dict(STRAPS, VIN=((0, 16, pin_x + 0.1, 18), (pin_x, 17)))
    ohms = ohms_of(write_core(tmp_path / f"narrow_{pin_x}.gds", narrow))
    assert straps.over_limit(ohms) == (["VIN"] if fails else [])


def test_missing_gds_fails(tmp_path):
    with pytest.raises(straps.StrapError, match="is missing"):
        straps.pieces_from_gds(str(tmp_path / "absent.gds"))


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58garbled")
    with pytest.raises(straps.StrapError, match="cannot read"):
        straps.pieces_from_gds(str(path))


def test_missing_strap_fails(tmp_path):
    path = write_core(tmp_path / "no_vreg.gds", {"VIN": STRAPS["VIN"]})
    with pytest.raises(straps.StrapError, match="VREG: no pin label"):
        straps.pieces_from_gds(str(path))


def test_strap_without_top_via_fails(tmp_path):
    path = write_core(tmp_path / "no_vias.gds", vias=False)
    with pytest.raises(straps.StrapError, match="no TopVia1"):
        straps.pieces_from_gds(str(path))


def test_strap_short_of_the_plate_middle_fails(tmp_path):
    short = dict(STRAPS, VIN=((25, 12.5, 60, 22), (59.9, 17)))
    path = write_core(tmp_path / "short.gds", short, via_x=30)
    with pytest.raises(straps.StrapError, match="VIN: the TopMetal1 strap does not reach the middle"):
        straps.pieces_from_gds(str(path))


def test_array_missing_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("dldo_core")
    path = tmp_path / "empty_core.gds"
    layout.write(str(path))
    with pytest.raises(straps.StrapError, match="places dldo_switch_array 0 times"):
        straps.pieces_from_gds(str(path))


# Drawn core

def test_built_core_straps_hold_the_limit():
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing: build it with layout/dldo_core.py first")
    ohms = ohms_of(GDS)
    assert set(ohms) == {"VIN", "VREG"}
    assert straps.over_limit(ohms) == []
