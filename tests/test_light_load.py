"""Held lock from no load to 5 mA"""

import math
import os
import shutil
import subprocess

import pytest

from apadrop import core, loop, loopbench, spec, tables, window_report
from conftest import ROOT, SPEC

CORNERS = ("tt_1p20V_27C", "ss_1p08V_125C", "ff_1p32V_m40C")
N = (8, 12, 16)
LOADS = loop.HELD_LOADS_MA
CYCLES = loop.HELD_CYCLES
OUT = ROOT / "build" / "light_load"
SIGNOFF_LOOP = ROOT / "build" / "signoff" / "apadrop" / "spec" / "loop"

# Listed misses by view, corner, N and load, each with its row in signoff/pending
WINDOW_SS16 = "listed miss plan:window:ss_1p08V_125C:n16 in signoff/pending: TRIM 0 locks within 0.10 V of VIN"
MISSES = {("extracted", "ss_1p08V_125C", 16, load): WINDOW_SS16 for load in LOADS}


def cases(view):
    found = []
    for corner in CORNERS:
        for n in N:
            for load in LOADS:
                reason = MISSES.get((view, corner, n, load))
                marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
                found.append(pytest.param(corner, n, load, marks=marks, id=f"{corner}-n{n}-{load:g}mA"))
    return found


def need_tools():
    missing = [tool for tool in ("ngspice", "verilator") if shutil.which(tool) is None]
    if missing:
        pytest.fail(f"{' and '.join(missing)} not on PATH")


POINTS, CAPS = loopbench.project_points(ROOT)
VINS = {name: point.corner.vin for (name, _), point in POINTS.items()}


def judge(figures, corner, n, load):
    problems = []
    for side in ("bench", "model"):
        held = figures[(corner, n, load)][side]
        print(f"{side}: LOCK at {held.lock_us:.1f} us, fell at {held.fell_us:.1f} us, VREG {held.vreg_low:.4f} to {held.vreg_high:.4f} V")
        problems += [f"{side}: {problem}" for problem in loop.held_problems(held, VINS[corner])]
    print("; ".join(problems) or f"{corner}, N = {n}, {load:g} mA: held")
    return problems


# Before extraction: the committed tables of the schematic, which must be of the schematic as it is now
@pytest.fixture(scope="module")
def schematic_figures():
    need_tools()
    folder = ROOT / core.SCHEMATIC_TABLES
    measured = tables.load(folder, list({point.corner for point in POINTS.values()}))
    sha1 = core.take_netlist(core.write_schematic(OUT / "schematic", ROOT / "cells")).sha1
    for kind in ("array", "replica", "level"):
        for table in measured[kind].values():
            if f"sha1 {sha1}" not in table.header:
                pytest.fail(f"{table.path} was not measured on the present schematic (sha1 {sha1}): run apadrop tables SPEC --schematic")
    plants = {key: (loopbench.found_of(measured, point.corner, point), measured, f"{core.SCHEMATIC_TABLES}, schematic sha1 {sha1}")
              for key, point in POINTS.items()}
    return loopbench.held_runs(spec.load(SPEC), plants, CAPS, OUT / "schematic", ROOT, workers=os.cpu_count())


@pytest.mark.parametrize("corner, n, load", cases("schematic"))
def test_lock_holds_at_every_load_before_extraction(schematic_figures, corner, n, load):
    assert judge(schematic_figures, corner, n, load) == []


# After extraction: the tables that this sign-off run's loop bench measured on the extracted dldo_core
@pytest.fixture(scope="module")
def extracted_figures():
    need_tools()
    plants = {}
    for (name, n), point in POINTS.items():
        folder = SIGNOFF_LOOP / f"{name}_n_{n}" / loopbench.PLANT
        if not folder.is_dir():
            pytest.fail(f"{folder} is missing: run signoff run signoff/apadrop.toml first")
        found, measured = loopbench.read_plant(folder, point.corner, point)
        plants[(name, n)] = (found, measured, str(folder.relative_to(ROOT)))
    return loopbench.held_runs(spec.load(SPEC), plants, CAPS, OUT / "extracted", ROOT, workers=os.cpu_count())


@pytest.mark.signoff
@pytest.mark.parametrize("corner, n, load", cases("extracted"))
def test_lock_holds_at_every_load_after_extraction(extracted_figures, corner, n, load):
    assert judge(extracted_figures, corner, n, load) == []


# After extraction at the tt die's lowest VIN, where the window's upper edge is 0.98 V: the study's tt entry, tables measured here
LOW_VIN = tables.Corner("tt_1p08V_27C", "tt", 27.0, 1.08)
VINS[LOW_VIN.name] = LOW_VIN.vin


@pytest.fixture(scope="module")
def low_vin_figures():
    need_tools()
    done = subprocess.run(["signoff", "extract", "signoff/apadrop.toml", core.CELL], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"signoff extract failed: {done.stdout[-2000:]}{done.stderr[-2000:]}")
    codes = tables.trim_codes(ROOT / tables.WINDOW / "trim_table.toml")
    locks = tables.lock_points(ROOT / tables.WINDOW / "report.md")
    points = core.points_of({"reference": {"n": list(N)}}, [LOW_VIN], codes, locks)
    samples = window_report.read_samples_csv((ROOT / tables.WINDOW / "samples.csv").read_text())
    netlist = core.take_netlist(ROOT / core.NETLIST)
    found = core.measure_corner(LOW_VIN, points, netlist, samples, OUT / "low_vin" / "tables", workers=os.cpu_count())
    plants = {}
    for point in points:
        one = loopbench.found_of_measured(found, point)
        folder = loopbench.write_plant(one, netlist, OUT / "low_vin" / f"plant_n{point.n}", "apadrop tables code inside tests/test_light_load.py")
        plants[(LOW_VIN.name, point.n)] = (*loopbench.read_plant(folder, LOW_VIN, point), f"{folder.relative_to(ROOT)}")
    return loopbench.held_runs(spec.load(SPEC), plants, {LOW_VIN.name: "typ"}, OUT / "low_vin", ROOT, workers=os.cpu_count())


@pytest.mark.signoff
@pytest.mark.parametrize("n, load", [pytest.param(n, load, id=f"n{n}-{load:g}mA") for n in N for load in LOADS])
def test_lock_holds_at_tt_and_vin_1p08_after_extraction(low_vin_figures, n, load):
    assert judge(low_vin_figures, LOW_VIN.name, n, load) == []


# The judge of a held run
VIN = 1.2


@pytest.mark.parametrize("figures, missed", [
    (loop.Held(CYCLES, 50.0, math.nan, 0.70, 1.10), []),
    (loop.Held(CYCLES, 50.1, math.nan, 0.80, 1.00), ["LOCK rose at 50.1 us, over 50 us"]),
    (loop.Held(CYCLES, 20.0, 60.0, 0.80, 1.00), ["LOCK fell at 60.0 us, 40.0 us after it rose"]),
    (loop.Held(CYCLES, 20.0, math.nan, 0.6999, 1.00), ["VREG down to 0.700 V, under 0.70 V"]),
    (loop.Held(CYCLES, 20.0, math.nan, 0.80, 1.1001), ["VREG up to 1.100 V, 0.100 V under VIN against 0.10 V"]),
    (loop.Held(CYCLES), [f"no LOCK in {CYCLES} cycles"]),
    (loop.Held(CYCLES, 20.0), ["VREG was not taken after LOCK"]),
])
def test_the_held_run_edges(figures, missed):
    assert loop.held_problems(figures, VIN) == missed


def trace(rise_cycle=None, fall_cycle=None, cycles=CYCLES, low=0.85, high=0.95, dip_cycle=None):
    """A made-up run sampled ten times a cycle between low and high, with LOCK from rise_cycle and one dip to 0.6 V at dip_cycle."""
    data = {"time": [], "vreg": [], "locked": []}
    enable, cycle = loopbench.ENABLE_NS * 1e-9, 1e-6 / loopbench.F_REF_MHZ
    for k in range(cycles * 10 + 20):
        number = k // 10
        data["time"].append(enable + k * cycle / 10)
        data["vreg"].append(0.6 if number == dip_cycle else (low if k % 2 else high))
        up = rise_cycle is not None and number >= rise_cycle and (fall_cycle is None or number < fall_cycle)
        data["locked"].append(1.0 if up else 0.0)
    return data


def test_a_held_trace_gives_its_figures():
    figures = loopbench.held(trace(rise_cycle=200, dip_cycle=100), VIN, CYCLES)
    assert figures.lock_us == pytest.approx(20.0, abs=0.02)
    assert math.isnan(figures.fell_us)
    # The dip before LOCK does not count
    assert (figures.vreg_low, figures.vreg_high) == (0.85, 0.95)


@pytest.mark.parametrize("first, second", [(0.6, 0.9), (0.9, 0.6)])
def test_the_lowest_vreg_after_lock_is_taken_in_either_order(first, second):
    data = trace(rise_cycle=200)
    data["vreg"][3000], data["vreg"][4000] = first, second
    assert loopbench.held(data, VIN, CYCLES).vreg_low == 0.6


def test_a_fall_after_lock_is_kept():
    figures = loopbench.held(trace(rise_cycle=200, fall_cycle=700), VIN, CYCLES)
    assert figures.fell_us == pytest.approx(70.0, abs=0.02)
    assert loop.held_problems(figures, VIN) == ["LOCK fell at 70.0 us, 50.0 us after it rose"]


def test_no_lock_is_no_lock():
    assert loop.held_problems(loopbench.held(trace(), VIN, CYCLES), VIN) == [f"no LOCK in {CYCLES} cycles"]


@pytest.mark.parametrize("data, message", [
    ({"time": [], "vreg": [], "locked": []}, "no trace"),
    ({"time": [0.0, 1e-9], "vreg": [0.9]}, "no trace"),
    (trace(rise_cycle=10, cycles=CYCLES - 5), "before its 1000 cycles"),
])
def test_a_short_or_garbled_trace_fails(data, message):
    with pytest.raises(loopbench.BenchError, match=message):
        loopbench.held(data, VIN, CYCLES)


def test_missing_plant_tables_fail(tmp_path):
    point = POINTS[("tt_1p20V_27C", 12)]
    with pytest.raises(loopbench.BenchError, match="missing"):
        loopbench.read_plant(tmp_path, point.corner, point)


def test_a_runs_plant_tables_read_back_as_written(tmp_path):
    point = POINTS[("ff_1p32V_m40C", 8)]
    measured = tables.load(ROOT / tables.TABLES, list({p.corner for p in POINTS.values()}))
    found = loopbench.found_of(measured, point.corner, point)
    found.boost_ua = 40.0
    loopbench.write_plant(found, tables.Netlist("dldo_core", "", "0" * 40), tmp_path, "apadrop tables code inside benches/loop.py")
    again, _ = loopbench.read_plant(tmp_path, point.corner, point)
    assert again.vreg == found.vreg and again.boost_ns == pytest.approx(found.boost_ns, abs=1e-4)
    assert [step.freg_mhz for step in again.steps[point]] == pytest.approx([step.freg_mhz for step in found.steps[point]], abs=1e-3)
    assert again.columns["sw9_ua"] == pytest.approx(found.columns["sw9_ua"], rel=1e-5)


def test_a_replica_step_without_its_delay_fails():
    point = POINTS[("ff_1p32V_m40C", 8)]
    measured = tables.load(ROOT / tables.TABLES, list({p.corner for p in POINTS.values()}))
    level = measured["level"][point.corner.name]
    level.columns = {name: values[1:] for name, values in level.columns.items()}
    with pytest.raises(loopbench.BenchError, match="no step"):
        loopbench.found_of(measured, point.corner, point)
