"""Plant tables through dldo_core's ports"""

import csv
import math
import os
import re
import resource
import shutil
import subprocess
import time

import pytest

from apadrop import cli, core, ring, runner, tables, window_report
from conftest import CASES, ROOT, SPEC

CORE_CASES = CASES / "core"
EXTRACTED = ROOT / "build" / "extracted"


def corner_named(name):
    return {corner.name: corner for corner in tables.load_corners(ROOT / "signoff" / "apadrop.limits.toml")}[name]


def samples():
    return window_report.read_samples_csv((ROOT / "runs" / "window" / "samples.csv").read_text())


# Netlist checks
def test_a_missing_netlist_stops_the_module(tmp_path):
    with pytest.raises(tables.TableError, match="nothing.spice is missing: run make layout and signoff extract"):
        core.take_netlist(tmp_path / "nothing.spice")


def test_a_netlist_without_dldo_core_stops_the_module():
    with pytest.raises(tables.TableError, match="holds no subcircuit dldo_core"):
        core.take_netlist(CORE_CASES / "other_cell.spice")


def test_a_netlist_with_other_ports_stops_the_module():
    with pytest.raises(tables.TableError, match="dldo_core has ports VIN VREG VSS SW0"):
        core.take_netlist(CORE_CASES / "short_ports.spice")


def test_a_foreign_device_stops_the_module():
    with pytest.raises(tables.TableError, match="neither sg13_lv_pmos"):
        core.take_netlist(CORE_CASES / "foreign_device.spice")


def test_a_good_netlist_is_taken_with_its_sha1():
    netlist = core.take_netlist(CORE_CASES / "tiny_core.spice")
    print(f"took tiny_core.spice, sha1 {netlist.sha1}")
    assert netlist.cell == "dldo_core" and len(netlist.sha1) == 40


def test_a_netlist_older_than_its_layout_stops_the_module(tmp_path):
    netlist = tmp_path / "dldo_core.spice"
    layout = tmp_path / "dldo_core.gds"
    shutil.copy(CORE_CASES / "tiny_core.spice", netlist)
    layout.write_text("newer")
    stamp = netlist.stat().st_mtime
    os.utime(layout, (stamp + 10, stamp + 10))
    with pytest.raises(tables.TableError, match="is older than"):
        core.take_netlist(netlist, layout)


def test_the_command_reports_a_missing_netlist(tmp_path, capsys):
    arguments = ["tables", str(SPEC), "--out", str(tmp_path), "--runs", str(tmp_path / "runs"), "--netlist", str(tmp_path / "absent.spice")]
    assert cli.main(arguments) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert "absent.spice is missing" in error
    assert not (tmp_path / "runs" / "model").exists()


# Staircase plan
def test_steps_straddle_the_lock_and_stop_at_vin():
    corner = corner_named("ss_1p08V_125C")
    steps = core.stair(core.Point(corner, 16, 0, 1.0467), samples(), corner.vin)
    levels = [step.vreg for step in steps]
    print(f"ss_1p08V_125C, N = 16: steps at {levels}")
    assert levels == [1.0167, 1.0467, 1.0767, 1.08]
    steps = core.stair(core.Point(corner_named("tt_1p20V_27C"), 12, 3, 0.8985), samples(), 1.2)
    assert [step.vreg for step in steps] == [0.8685, 0.8985, 0.9285, 0.9585]


def test_each_step_is_long_enough_for_its_cycles():
    corner = corner_named("tt_1p20V_27C")
    steps = core.stair(core.Point(corner, 12, 3, 0.8985), samples(), corner.vin)
    for index, step in enumerate(steps):
        usable = step.stop_ns - step.start_ns - core.RAMP_NS - (core.START_NS if index == 0 else 0)
        print(f"step {index + 1}: {usable:.2f} ns for {core.SKIP + core.CYCLES + 1} periods of {step.period_guess_ns:.3f} ns")
        assert usable >= 1.15 * (core.SKIP + core.CYCLES + 1) * step.period_guess_ns
    assert all(later.start_ns == earlier.stop_ns for earlier, later in zip(steps, steps[1:]))


def test_the_vreg_source_ramps_between_levels():
    steps = [core.Step(0.9, 0.0, 20.0, 2.0), core.Step(0.95, 20.0, 40.0, 2.0)]
    assert core.pwl(steps) == "0.0000n 0.0000 1.0000n 0.9000 20.0000n 0.9000 20.5000n 0.9500"


# Step figures on made-up waves
def square_waves(steps, vin, period_ns, delay_ns, ivreg_a, stop_ns, points_per_ns=50):
    """FREG at each step's VREG, FDIV toggling delay_ns after each FREG rise, a constant VREG current."""
    data = {"time": [], "freg": [], "fdiv": [], "ivreg": []}
    count = int(stop_ns * points_per_ns)
    for k in range(count + 1):
        t = k / points_per_ns
        level = next(step.vreg for step in steps if t <= step.stop_ns or step is steps[-1])
        phase = (t - 3.5) / period_ns
        freg = level if t >= 3.5 and phase % 1 < 0.5 else 0.0
        toggles = math.floor((t - 3.5 - delay_ns) / period_ns) + 1 if t >= 3.5 + delay_ns else 0
        data["time"].append(t * 1e-9)
        data["freg"].append(freg)
        data["fdiv"].append(vin if toggles % 2 else 0.0)
        data["ivreg"].append(ivreg_a)
    return data


def test_a_clean_staircase_gives_its_period_delay_and_current():
    steps = [core.Step(0.90, 0.0, 40.0, 4.0), core.Step(0.95, 40.0, 70.0, 4.0)]
    data = square_waves(steps, 1.2, 4.0, 0.8, -60e-6, 70.0)
    figures = core.step_figures(data, steps, 1.2, lambda vreg: -100.0)
    for each in figures:
        print(each)
        assert each.freg_mhz == pytest.approx(250.0, rel=1e-3)
        assert each.fdiv_mhz == pytest.approx(125.0, rel=1e-3)
        assert each.rise_ps == pytest.approx(800.0, abs=25) and each.fall_ps == pytest.approx(800.0, abs=25)
        # 60 uA drawn while running, 100 uA drawn by the stopped core: the replica's own share is -40 uA here
        assert each.ivreg_ua == pytest.approx(60.0 - 100.0, abs=1e-6)


def test_a_step_that_never_toggles_freg_stops_the_module():
    steps = [core.Step(0.90, 0.0, 40.0, 4.0), core.Step(0.95, 40.0, 70.0, 4.0)]
    data = square_waves(steps, 1.2, 4.0, 0.8, -60e-6, 70.0)
    data["freg"] = [0.95 if t > 40.3e-9 else value for t, value in zip(data["time"], data["freg"])]
    with pytest.raises(tables.TableError, match="step 2 at VREG 0.95 V never toggles FREG"):
        core.step_figures(data, steps, 1.2, lambda vreg: 0.0)


def test_a_ring_slower_than_its_step_stops_the_module():
    steps = [core.Step(0.90, 0.0, 40.0, 4.0), core.Step(0.95, 40.0, 56.0, 4.0)]
    data = square_waves(steps, 1.2, 5.0, 0.8, -60e-6, 56.0)
    with pytest.raises(tables.TableError, match="step 2 at VREG 0.95 V: FREG rose 3 times, 5 are needed"):
        core.step_figures(data, steps, 1.2, lambda vreg: 0.0)


def test_a_lost_fdiv_edge_stops_the_module():
    steps = [core.Step(0.90, 0.0, 40.0, 4.0)]
    data = square_waves(steps, 1.2, 4.0, 0.8, -60e-6, 40.0)
    data["fdiv"] = [0.0 if 12e-9 < t < 21e-9 else value for t, value in zip(data["time"], data["fdiv"])]
    with pytest.raises(tables.TableError, match="FDIV edges between F_REG rises"):
        core.step_figures(data, steps, 1.2, lambda vreg: 0.0)


def test_the_mean_current_follows_the_trapezoid_rule():
    # A ramp from 0 to 10 over 10 s averages 3.5 from 2 to 5 s, whatever the sample points
    time_points = [0.0, 1.5, 4.0, 7.0, 10.0]
    values = [t for t in time_points]
    assert core.mean_between(time_points, values, 2.0, 5.0) == pytest.approx(3.5)
    with pytest.raises(tables.TableError, match="before"):
        core.mean_between(time_points, values, 2.0, 11.0)


# DC sweep
def nested(corner, count=None, shift=0.0):
    grid = [round(core.SWEEP_LOW + k * core.SWEEP_STEP, 4) for k in range(int(round((corner.vin - core.SWEEP_LOW) / core.SWEEP_STEP)) + 1)]
    columns = len(tables.ARRAY_BITS) + 1
    data = {"v-sweep": [], "current_ua": []}
    for column in range(columns):
        data["v-sweep"] += [vreg + (shift if column == 3 else 0.0) for vreg in grid]
        data["current_ua"] += [float(column)] * len(grid)
    if count is not None:
        data["v-sweep"], data["current_ua"] = data["v-sweep"][:count], data["current_ua"][:count]
    return data


def test_the_nested_sweep_is_cut_into_its_columns():
    corner = corner_named("tt_1p20V_27C")
    grid, columns = core.sweeps(nested(corner), corner)
    assert grid[0] == 0.4 and grid[-1] == 1.2 and len(grid) == 81
    assert columns["off_ua"][0] == 0.0 and columns["sw0_ua"][5] == 1.0 and columns["swd_ua"][-1] == 11.0


@pytest.mark.parametrize("case, message", [("short", "the DC sweep has 80 points"), ("shifted", "column sw2 does not run")])
def test_a_garbled_sweep_stops_the_module(case, message):
    corner = corner_named("tt_1p20V_27C")
    data = nested(corner, count=80) if case == "short" else nested(corner, shift=0.005)
    with pytest.raises(tables.TableError, match=message):
        core.sweeps(data, corner)


# Failed runs
def test_a_failed_ngspice_run_stops_the_module(tmp_path, need_ngspice):
    corner = corner_named("tt_1p20V_27C")
    text = (CORE_CASES / "broken_core.spice").read_text()
    netlist = tables.Netlist("dldo_core", text, "0" * 40)
    point = core.Point(corner, 12, 3, 0.8985)
    with pytest.raises((runner.RunError, tables.TableError)) as caught:
        core.measure_corner(corner, [point], netlist, samples(), tmp_path, workers=1)
    print(caught.value)
    assert "ngspice" in str(caught.value)


# The extracted core against its parts
@pytest.fixture(scope="module")
def extracted():
    done = subprocess.run(["signoff", "extract", "signoff/apadrop.toml", "dldo_core", "dldo_replica", "dldo_level_up"], cwd=ROOT,
                          capture_output=True, text=True)
    if done.returncode != 0:
        pytest.fail(f"signoff extract failed: {done.stdout}{done.stderr}")
    return {cell: EXTRACTED / f"{cell}.spice" for cell in ("dldo_core", "dldo_replica", "dldo_level_up")}


WORKERS = 3


@pytest.fixture(scope="module")
def cost():
    return {}


@pytest.fixture(scope="module")
def measured(extracted, cost, tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    corner = corner_named("tt_1p20V_27C")
    point = core.points_of({"reference": {"n": [12]}}, [corner], tables.trim_codes(ROOT / "runs" / "window" / "trim_table.toml"),
                           tables.lock_points(ROOT / "runs" / "window" / "report.md"))[0]
    lines = []

    def say(line):
        print(line)
        lines.append(line)

    # Read the kernel's count of the reaped children's processor time around the runs
    before, started = resource.getrusage(resource.RUSAGE_CHILDREN), time.monotonic()
    found = core.measure_corner(corner, [point], core.take_netlist(extracted["dldo_core"]), samples(), tmp_path_factory.mktemp("core"),
                                workers=WORKERS, say=say)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cost.update(wall=time.monotonic() - started, lines=lines,
                children=after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime)
    print(f"tt_1p20V_27C, N = 12 on the extracted dldo_core: {found.core_seconds:.1f} core-seconds")
    return corner, point, found


def schematic_load_ma(corner, folder):
    context = dict(process=corner.process, res=corner.res, temp=corner.temp, vin=corner.vin, vreg=round(corner.vin - 0.15, 4),
                   array=str(ROOT / "cells" / "dldo_switch_array.spice"))
    job = runner.Job(f"load_{corner.name}", CORE_CASES / "array_load.sp.j2", context, measures=("imax_ma",))
    return runner.run_one(job, folder).measures["imax_ma"]


def test_bit_currents_add_up_to_the_schematic_load(measured, tmp_path):
    corner, _, found = measured
    index = found.vreg.index(round(corner.vin - 0.15, 4))
    total_ma = (found.columns["off_ua"][index] + sum(found.columns[f"{bit}_ua"][index] - found.columns["off_ua"][index]
                                                     for bit in tables.ARRAY_BITS)) / 1e3
    schematic_ma = schematic_load_ma(corner, tmp_path)
    print(f"{corner.name}: bits one at a time through dldo_core add up to {total_ma:.3f} mA at VIN - 150 mV, "
          f"{schematic_ma:.3f} mA with every switch on in the schematic array")
    assert total_ma == pytest.approx(schematic_ma, rel=0.03)


def test_freg_at_the_lock_agrees_with_the_replica_driving_the_shifter(measured, extracted, tmp_path):
    corner, point, found = measured
    step = next((each for each in found.steps[point] if abs(each.vreg - point.lock) < 1e-6), None)
    if step is None:
        pytest.fail(f"{corner.name}, N = {point.n}: no step at the window study's lock {point.lock} V (re-centred at {found.centres.get(point)})")
    context = dict(process=corner.process, res=corner.res, temp=corner.temp, vin=corner.vin, vreg=point.lock, trim=point.trim,
                   replica=str(extracted["dldo_replica"]), level=str(extracted["dldo_level_up"]), fdiv_ff=core.FDIV_LOAD_FF,
                   step_ps=max(1, round(1e6 / step.freg_mhz / core.POINTS_PER_PERIOD)), skip=core.SKIP, cycles=core.CYCLES,
                   stop_ns=ring.odd_stop(math.ceil(4 + 1.3 * (core.SKIP + core.CYCLES + 1) * 1e3 / step.freg_mhz)))
    job = runner.Job("replica_and_shifter", CORE_CASES / "replica_shifter.sp.j2", context, measures=("freg_mhz", "ivreg_ua"))
    alone = runner.run_one(job, tmp_path).measures
    print(f"{corner.name}, N = {point.n}, TRIM {point.trim}, {point.lock} V: {step.freg_mhz:.2f} MHz and {step.ivreg_ua:.2f} uA through "
          f"dldo_core, {alone['freg_mhz']:.2f} MHz and {alone['ivreg_ua']:.2f} uA from the extracted replica driving the extracted shifter")
    assert step.freg_mhz == pytest.approx(alone["freg_mhz"], rel=0.02)

    # The core's figure is its running current less the stopped core's, which leaves the replica's and the shifter's
    assert step.ivreg_ua == pytest.approx(alone["ivreg_ua"], rel=0.05)


def test_the_core_reports_its_cost(measured, cost):
    _, point, found = measured
    runs = [re.fullmatch(r"  (\S+): ([\d.]+) core-seconds, ([\d.]+) s", line) for line in cost["lines"]]
    runs = [(match.group(1), float(match.group(2))) for match in runs if match]
    print(f"{found.core_seconds:.3f} core-seconds for one staircase, the sweeps and the boost run; the kernel counted "
          f"{cost['children']:.3f} s for the reaped ngspice runs, the per-run lines add up to {sum(seconds for _, seconds in runs):.1f}, "
          f"and {cost['wall']:.1f} s of wall time passed with {WORKERS} workers")
    corner = point.corner.name
    assert sorted(name for name, _ in runs) == sorted([f"boost_{corner}", f"dc_{corner}", f"stair_{corner}_n{point.n}"])

    # Compare the figure with the kernel's own count of the same processes and with the lines it printed per run
    assert found.core_seconds == pytest.approx(cost["children"], abs=0.01)
    assert found.core_seconds == pytest.approx(sum(seconds for _, seconds in runs), abs=0.05 * len(runs) + 1e-9)

    # Bound it by the wall time, since every ngspice run holds one thread
    assert 0 < found.core_seconds <= cost["wall"] * WORKERS


# Committed tables against the boost bench
@pytest.mark.signoff
@pytest.mark.parametrize("corner", ["tt_1p20V_27C", "ss_1p08V_125C", "ff_1p32V_m40C"])
def test_boost_period_agrees_with_the_boost_bench(corner):
    values = ROOT / "build" / "signoff" / "apadrop" / "spec" / "values.csv"
    if not values.is_file():
        pytest.fail(f"{values} is missing: run signoff run signoff/apadrop.toml first")
    rows = [row for row in csv.DictReader(values.read_text().splitlines())
            if row["row"] == "boost_period_long" and row["where"] == corner and row["netlist"] != "schematic"]
    if len(rows) != 1:
        pytest.fail(f"expected one extracted boost_period_long value at {corner} in {values}, found {len(rows)}")
    bench_ns = float(rows[0]["value"])
    table_ns = tables.load(ROOT / "runs" / "model" / "tables")["boost"][corner]["period_ns"]
    print(f"{corner}: {table_ns:.3f} ns through dldo_core, {bench_ns:.3f} ns in the boost ring's own bench")
    assert table_ns == pytest.approx(bench_ns, rel=0.02)
