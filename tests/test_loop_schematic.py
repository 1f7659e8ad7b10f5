"""Loop rows before extraction"""

import csv
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import ROOT

OUT = ROOT / "build" / "schematic_loop"
# The lowest locks before extraction; make characterise runs every corner and N
CORNERS = ("ss_1p08V_125C", "ff_1p32V_m40C")
VIN = {"ss_1p08V_125C": 1.08, "ff_1p32V_m40C": 1.32}
N = (8, 12)
FLOOR_V = 0.70
HEADROOM_V = 0.10


def read_values(path):
    """Figures by (row, corner, N) from signoff's values.csv; a garbled line fails."""
    path = Path(path)
    if not path.is_file():
        raise AssertionError(f"{path} is missing: the schematic loop run wrote no values")
    found = {}
    with path.open() as handle:
        for row in csv.DictReader(handle):
            try:
                corner, at = row["where"].split()
                name, value = at.split("=")
                key = (row["row"], corner, int(float(value)))
                figure = float(row["value"])
            except (KeyError, ValueError, AttributeError) as error:
                raise AssertionError(f"{path}: line not parsed: {row} ({error})") from None
            if row["netlist"] != "schematic" or name != "n":
                raise AssertionError(f"{path}: {row} is not a schematic run at an N")
            found[key] = figure
    return found


def window_problems(values, corner, n):
    """What a point's figures miss of the window from 0.70 V to VIN - 0.10 V at 5 mA and at no load."""
    problems = []
    for floor, headroom in (("vreg_floor", "vreg_headroom"), ("vreg_noload", "headroom_noload")):
        low, room = values.get((floor, corner, n)), values.get((headroom, corner, n))
        if low is None or room is None:
            problems.append(f"{floor} and {headroom} were not printed (no held lock)")
            continue
        if low < FLOOR_V:
            problems.append(f"{floor} {low:.3f} V under {FLOOR_V} V")
        if room < HEADROOM_V:
            problems.append(f"{headroom} {room:.3f} V under {HEADROOM_V} V (VREG up to {VIN[corner] - room:.3f} V)")
    return problems


@pytest.fixture(scope="module")
def schematic_values():
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    print(f"running the loop bench on the schematic of dldo_core at {', '.join(CORNERS)} for N = {', '.join(map(str, N))}")
    done = subprocess.run(["signoff", "sim", "signoff/apadrop.toml", "loop", "--schematic", "--corner", ",".join(CORNERS),
                           "--at", "n=" + ",".join(map(str, N)), "--out", str(OUT), "-j", str(min(4, os.cpu_count() or 1))],
                          cwd=ROOT, capture_output=True, text=True)
    print(done.stdout[-3000:])
    assert done.returncode == 0, done.stderr[-3000:]
    return read_values(OUT / "spec" / "values.csv")


@pytest.mark.parametrize("corner, n", [(corner, n) for corner in CORNERS for n in N])
def test_vreg_stays_in_the_window_before_extraction(schematic_values, corner, n):
    problems = window_problems(schematic_values, corner, n)
    print(f"{corner}, N = {n}: " + ("; ".join(problems) or "inside the window at 5 mA and at no load"))
    assert problems == []


# Reader and judge of the figures
def write_values(path, rows):
    with path.open("w") as handle:
        handle.write("row,where,value,unit,netlist\n")
        for row, where, value in rows:
            handle.write(f"{row},{where},{value},V,schematic\n")


def held(floor, room, noload_floor=0.80, noload_room=0.30):
    return [("vreg_floor", "ff_1p32V_m40C n=8.0", floor), ("vreg_headroom", "ff_1p32V_m40C n=8.0", room),
            ("vreg_noload", "ff_1p32V_m40C n=8.0", noload_floor), ("headroom_noload", "ff_1p32V_m40C n=8.0", noload_room)]


@pytest.mark.parametrize("floor, room, missed", [(0.7001, 0.3, False), (0.6999, 0.3, True), (0.8, 0.1001, False), (0.8, 0.0999, True)])
def test_the_window_edges(tmp_path, floor, room, missed):
    path = tmp_path / "values.csv"
    write_values(path, held(floor, room))
    problems = window_problems(read_values(path), "ff_1p32V_m40C", 8)
    assert bool(problems) == missed


def test_a_point_without_figures_misses(tmp_path):
    path = tmp_path / "values.csv"
    write_values(path, [("lock_time", "ff_1p32V_m40C n=8.0", 1000)])
    assert window_problems(read_values(path), "ff_1p32V_m40C", 8) == [
        "vreg_floor and vreg_headroom were not printed (no held lock)", "vreg_noload and headroom_noload were not printed (no held lock)"]


@pytest.mark.parametrize("line", ["vreg_floor,ff_1p32V_m40C,0.8,V,schematic", "vreg_floor,ff_1p32V_m40C n=8.0,low,V,schematic",
                                  "vreg_floor,ff_1p32V_m40C n=8.0,0.8,V,extracted"])
def test_a_garbled_or_extracted_line_fails(tmp_path, line):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + line + "\n")
    with pytest.raises(AssertionError, match="not"):
        read_values(path)


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(AssertionError, match="missing"):
        read_values(tmp_path / "values.csv")
