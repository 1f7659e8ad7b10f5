"""Staircases that miss the lock"""

import math
import re

import pytest

from apadrop import core, runner, tables
from conftest import ROOT


def corner_named(name):
    return {corner.name: corner for corner in tables.load_corners(ROOT / "signoff" / "apadrop.limits.toml")}[name]


def figures(pairs):
    return [core.StepFigures(vreg, freg, 50.0, freg / 2, 300.0, 300.0) for vreg, freg in pairs]


STAIRCASE = [(0.80, 100.0), (0.83, 125.0), (0.86, 160.0), (0.89, 200.0)]


# Bracket and next centre
def test_a_target_inside_the_steps_needs_no_rerun():
    for target in (100.0, 140.0, 200.0):
        print(f"{target:g} MHz against 100 to 200 MHz: {core.next_centre(figures(STAIRCASE), target)}")
        assert core.next_centre(figures(STAIRCASE), target) is None


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_a_target_under_the_steps_moves_the_centre_down(order):
    steps = figures(STAIRCASE if order == "rising" else STAIRCASE[::-1])

    # ln F rises by ln 1.25 over the lowest 30 mV, so 80 MHz sits exactly 30 mV under 0.80 V
    assert core.next_centre(steps, 80.0) == pytest.approx(0.77, abs=1e-9)

    # 99 MHz: 0.80 + 0.03 ln(0.99) / ln(1.25) = 0.80 - 0.03 x 0.0100503 / 0.2231436 = 0.798649 V
    centre = core.next_centre(steps, 99.0)
    print(f"{order} steps, 99 MHz: next centre {centre:.6f} V")
    assert centre == pytest.approx(0.798649, abs=1e-6)


@pytest.mark.parametrize("order", ["rising", "falling"])
def test_a_target_over_the_steps_moves_the_centre_up(order):
    steps = figures(STAIRCASE if order == "rising" else STAIRCASE[::-1])

    # The highest pair also rises by 1.25 in 30 mV, so 250 MHz sits 30 mV over 0.89 V
    assert core.next_centre(steps, 250.0) == pytest.approx(0.92, abs=1e-9)

    # 201 MHz: 0.89 + 0.03 ln(1.005) / ln(1.25) = 0.89 + 0.03 x 0.0049875 / 0.2231436 = 0.890671 V
    centre = core.next_centre(steps, 201.0)
    print(f"{order} steps, 201 MHz: next centre {centre:.6f} V")
    assert centre == pytest.approx(0.890671, abs=1e-6)


@pytest.mark.parametrize("pairs, target, message", [
    ([], 80.0, "0 measured steps cannot place the lock"),
    ([(0.80, 100.0)], 80.0, "1 measured steps cannot place the lock"),
    ([(0.80, 100.0), (0.83, 100.0)], 80.0, "F_REG does not rise with VREG"),
    ([(0.80, 100.0), (0.83, 90.0), (0.86, 160.0)], 95.0, "F_REG does not rise with VREG"),
    ([(0.80, 100.0), (0.80, 125.0)], 80.0, "F_REG does not rise with VREG"),
    ([(0.80, 100.0), (0.83, math.nan)], 80.0, "has F_REG nan MHz"),
    ([(0.80, 100.0), (0.83, math.inf)], 80.0, "has F_REG inf MHz"),
    ([(0.80, 0.0), (0.83, 125.0)], 80.0, "has F_REG 0.0 MHz"),
    ([(0.80, 100.0), (0.83, 125.0)], math.nan, "the target F_REG is nan"),
])
def test_a_garbled_staircase_stops_the_module(pairs, target, message):
    with pytest.raises(tables.TableError, match=message) as caught:
        core.next_centre(figures(pairs), target)
    print(caught.value)


# Re-centred plan
def test_a_recentred_staircase_steps_around_its_estimate(monkeypatch):
    monkeypatch.setattr(tables, "period_guess_ns", lambda *arguments: 5.0)
    corner = corner_named("tt_1p20V_27C")
    point = core.Point(corner, 8, 3, 0.85)
    steps = core.stair(point, [], corner.vin, 0.78, core.RECENTRE_OFFSETS, figures(STAIRCASE))
    print(f"around 0.78 V: {[(step.vreg, round(step.period_guess_ns, 3)) for step in steps]}")
    assert [step.vreg for step in steps] == [round(0.78 + offset, 4) for offset in core.RECENTRE_OFFSETS]

    # Steps inside the first staircase's span take its measured period, interpolated in ln F
    assert [step.period_guess_ns for step in steps[:2]] == [5.0, 5.0]
    assert steps[2].period_guess_ns == pytest.approx(1e3 / (100.0 * 1.25 ** (1 / 3)), rel=1e-9)
    assert steps[3].period_guess_ns == pytest.approx(1e3 / (125.0 * 1.28 ** (1 / 3)), rel=1e-9)


@pytest.mark.parametrize("centre, offsets, message", [
    (0.40, core.RECENTRE_OFFSETS, "the lock estimate 0.4000 V lies outside 0.45 to 1.2 V"),
    (1.25, core.RECENTRE_OFFSETS, "the lock estimate 1.2500 V lies outside 0.45 to 1.2 V"),
    (1.19, (0.03, 0.06), "steps around 1.1900 V clip to 1 level"),
])
def test_a_centre_off_the_vreg_range_stops_the_module(monkeypatch, centre, offsets, message):
    monkeypatch.setattr(tables, "period_guess_ns", lambda *arguments: 5.0)
    corner = corner_named("tt_1p20V_27C")
    with pytest.raises(tables.TableError, match=f"tt_1p20V_27C, N = 8: {message}") as caught:
        core.stair(core.Point(corner, 8, 3, 0.85), [], corner.vin, centre, offsets)
    print(caught.value)


# Measure loop with made-up runs
@pytest.fixture
def fake_runs(monkeypatch, tmp_path):
    """Runs that take 1.5 core-seconds each and a ring whose F_REG follows model(vreg, steps)."""
    names = []
    model = {}

    def run_one(job, root):
        names.append(job.name)
        return runner.Result(job.name, tmp_path / job.name, {"period_ns": 4.0, "ivin_ua": 30.0}, {}, 1.5)

    def step_figures(data, steps, vin, stopped_ua):
        return figures([(step.vreg, model["freg"](step.vreg, steps)) for step in steps])

    monkeypatch.setattr(runner, "run_one", run_one)
    monkeypatch.setattr(core, "step_figures", step_figures)
    columns = {f"{name}_ua": [0.0, 0.0] for name in ["off", *tables.ARRAY_BITS]}
    monkeypatch.setattr(core, "sweeps", lambda data, corner: ([0.4, 1.2], columns))
    monkeypatch.setattr(tables, "period_guess_ns", lambda *arguments: 5.0)
    return names, model


def measure(tmp_path, point):
    netlist = tables.Netlist("dldo_core", "* made up\n", "0" * 40)
    lines = []

    def say(line):
        print(line)
        lines.append(line)

    found = core.measure_corner(point.corner, [point], netlist, [], tmp_path, workers=2, say=say)
    return found, lines


def test_a_staircase_over_the_lock_runs_again_below(fake_runs, tmp_path):
    names, model = fake_runs

    # 80 MHz at 0.712 V, ln F rising 3 per volt
    model["freg"] = lambda vreg, steps: 80.0 * math.exp(3.0 * (vreg - 0.712))
    point = core.Point(corner_named("tt_1p20V_27C"), 8, 3, 0.85)
    found, lines = measure(tmp_path, point)
    stair_names = [name for name in names if name.startswith("stair")]
    assert stair_names == ["stair_tt_1p20V_27C_n8", "stair_tt_1p20V_27C_n8_r1"]
    assert re.search(r"^tt_1p20V_27C, N = 8: 80 MHz lies under the staircase \(110\.6 to 144\.9 MHz\); steps again around 0\.712 V$",
                     "\n".join(lines), re.MULTILINE)
    assert found.centres[point] == pytest.approx(0.712, abs=1e-9)
    assert [each.vreg for each in found.steps[point]] == [0.682, 0.712, 0.742, 0.772]

    # Every run counts, the re-run too
    assert found.core_seconds == pytest.approx(1.5 * len(names)) and len(names) == 4

    texts = core.table_texts(found, tables.Netlist("dldo_core", "", "0" * 40), "apadrop tables", "")
    note = next(line for line in texts["replica_tt_1p20V_27C.csv"].splitlines() if "N = 8" in line)
    print(note)
    assert "re-centred around 0.7120 V" in note and "0.8500 V" in note
    assert texts["replica_tt_1p20V_27C.csv"].splitlines()[-5] == "trim,vreg,freg_mhz,ivreg_ua"


def test_a_staircase_under_the_lock_runs_again_above(fake_runs, tmp_path):
    names, model = fake_runs

    # 120 MHz at 0.95 V, so N = 12 locks 70 mV over the study's lock
    model["freg"] = lambda vreg, steps: 120.0 * math.exp(3.0 * (vreg - 0.95))
    point = core.Point(corner_named("tt_1p20V_27C"), 12, 3, 0.85)
    found, lines = measure(tmp_path, point)
    assert any(line.startswith("tt_1p20V_27C, N = 12: 120 MHz lies over the staircase") for line in lines)
    assert found.centres[point] == pytest.approx(0.95, abs=1e-9)
    assert names.count("stair_tt_1p20V_27C_n12_r1") == 1


def test_a_staircase_on_the_lock_runs_once(fake_runs, tmp_path):
    names, model = fake_runs
    model["freg"] = lambda vreg, steps: 80.0 * math.exp(3.0 * (vreg - 0.85))
    point = core.Point(corner_named("tt_1p20V_27C"), 8, 3, 0.85)
    found, lines = measure(tmp_path, point)
    assert [name for name in names if name.startswith("stair")] == ["stair_tt_1p20V_27C_n8"]
    assert found.centres == {}
    texts = core.table_texts(found, tables.Netlist("dldo_core", "", "0" * 40), "apadrop tables", "")
    assert "steps around the window study's lock at 0.8500 V" in texts["replica_tt_1p20V_27C.csv"]


def test_a_lock_that_keeps_moving_stops_the_module(fake_runs, tmp_path):
    names, model = fake_runs

    # Every staircase reads 10 % over the target at its lowest step
    model["freg"] = lambda vreg, steps: 88.0 * math.exp(3.0 * (vreg - min(step.vreg for step in steps)))
    point = core.Point(corner_named("tt_1p20V_27C"), 8, 3, 0.85)
    with pytest.raises(tables.TableError) as caught:
        measure(tmp_path, point)
    print(caught.value)
    assert re.match(r"tt_1p20V_27C, N = 8: 80 MHz lies under the staircase \(88\.0 to \d+\.\d MHz\) even after 2 re-centrings",
                    str(caught.value))
    assert [name for name in names if name.startswith("stair")] == ["stair_tt_1p20V_27C_n8", "stair_tt_1p20V_27C_n8_r1",
                                                                     "stair_tt_1p20V_27C_n8_r2"]


def test_a_garbled_staircase_in_the_loop_names_its_run(fake_runs, tmp_path):
    _, model = fake_runs
    model["freg"] = lambda vreg, steps: math.nan if vreg > 0.86 else 100.0
    point = core.Point(corner_named("tt_1p20V_27C"), 8, 3, 0.85)
    with pytest.raises(tables.TableError, match=r"^stair_tt_1p20V_27C_n8: the step at VREG 0\.88 V has F_REG nan MHz; see ") as caught:
        measure(tmp_path, point)
    print(caught.value)
