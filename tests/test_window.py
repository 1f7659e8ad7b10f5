"""Regulation-window study"""

import copy
import math

import pytest

from apadrop import spec, window
from conftest import SPEC

F_REF = 10.0


def study_spec(points):
    design = copy.deepcopy(spec.load(SPEC))
    design["replica"]["point"] = points
    return design


def samples_for(point, code, pairs):
    return [window.Sample(point, vreg, code, freg, 18.0, 8.0, 4.5) for vreg, freg in pairs]


HOT = {"name": "ff_hot", "process": "ff", "temp": 125.0, "vin": 1.08}
COLD = {"name": "ff_cold", "process": "ff", "temp": -40.0, "vin": 1.08}

# One TRIM code whose curve is too flat: f doubles only over more than the window
FLAT = [(0.70, 95.0), (0.82, 120.0), (0.94, 150.0), (1.06, 175.0)]
# A steeper curve that would hold both N alone
STEEP = [(0.70, 60.0), (0.82, 100.0), (0.94, 160.0), (1.06, 230.0)]


@pytest.mark.parametrize("order", ["hot first", "cold first"])
def test_one_setting_cannot_hold_n8_and_n16(order):
    points = [HOT, COLD] if order == "hot first" else [COLD, HOT]
    design = study_spec(points)
    design["reference"]["n"] = [8, 16]
    samples = samples_for("ff_hot", 0, FLAT) + samples_for("ff_cold", 0, STEEP)
    table = window.evaluate(samples, design, [0])
    choice, misses = window.choose_trim(table, design, [0])
    print(order, misses)
    assert any("ff_hot, N = 8" in miss and "under" in miss for miss in misses)
    assert not any("ff_cold" in miss for miss in misses)
    with pytest.raises(window.StudyError, match="ff_hot, N = 8"):
        window.require_window(misses)


@pytest.mark.parametrize("order", ["hot first", "cold first"])
def test_a_steep_setting_holds_both(order):
    points = [HOT, COLD] if order == "hot first" else [COLD, HOT]
    design = study_spec(points)
    design["reference"]["n"] = [8, 16]
    samples = samples_for("ff_hot", 0, STEEP) + samples_for("ff_cold", 0, STEEP)
    table = window.evaluate(samples, design, [0])
    choice, misses = window.choose_trim(table, design, [0])
    assert misses == []
    window.require_window(misses)
    lock = table[("ff_hot", 8, 0)]
    expected = 0.70 + 0.12 * math.log(80 / 60) / math.log(100 / 60)
    assert lock.vreg == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("codes", [[0, 1], [1, 0]])
def test_trim_choice_takes_the_code_with_most_slack(codes):
    design = study_spec([COLD])
    design["reference"]["n"] = [12]
    samples = samples_for("ff_cold", 0, STEEP) + samples_for("ff_cold", 1, [(v, f * 0.8) for v, f in STEEP])
    table = window.evaluate(samples, design, codes)
    choice, misses = window.choose_trim(table, design, codes)
    slack = {code: window.slack(table[("ff_cold", 12, code)], 1.08, design["replica"]) for code in (0, 1)}
    assert choice[("ff", 12)] == max(slack, key=slack.get)


def test_margin_limits_are_judged():
    settings = spec.load(SPEC)["replica"]
    low = window.judge(window.Lock("p", 0.85, 11.99, 8.0, 4.0), 1.2, settings)
    high = window.judge(window.Lock("p", 0.85, 25.01, 8.0, 4.0), 1.2, settings)
    stage = window.judge(window.Lock("p", 0.85, 18.0, 8.0, 2.99), 1.2, settings)
    inside = window.judge(window.Lock("p", 0.85, 12.0, 8.0, 3.0), 1.2, settings)
    floor = window.judge(window.Lock("p", 0.7199, 18.0, 8.0, 4.0), 1.2, settings)
    top = window.judge(window.Lock("p", 1.0801, 18.0, 8.0, 4.0), 1.2, settings)
    assert "under 12" in low.problems[0] and "over 25" in high.problems[0] and "stage" in stage.problems[0]
    assert inside.problems == []
    assert "under 0.720" in floor.problems[0] and "over 1.080" in top.problems[0]


def test_a_falling_curve_fails():
    with pytest.raises(window.StudyError, match="falls"):
        window.lock_point(samples_for("p", 0, [(0.7, 100.0), (0.8, 90.0)]), 95.0)


@pytest.mark.parametrize("measures", [
    {"freg_mhz": float("nan"), "margin_pct": 18.0, "read_pct": 8.0, "stage0_pct": 4.0},
    {"freg_mhz": -10.0, "margin_pct": 18.0, "read_pct": 8.0, "stage0_pct": 4.0},
    {"freg_mhz": 100.0, "margin_pct": 18.0, "read_pct": 8.0},
])
def test_a_bad_measurement_fails(measures):
    with pytest.raises((window.StudyError, KeyError)):
        window.to_sample("p", 0.8, 0, measures, 1)


@pytest.mark.parametrize("text", [
    "# header\npoint,vreg,trim,freg_mhz,margin_pct,read_pct,least_stage_pct\np,0.8,0,abc,1,2,3\n",
    "# header\npoint,vreg,trim,freg_mhz,margin_pct,read_pct,least_stage_pct\np,0.8,0,100,1,2\n",
    "# header only\n",
])
def test_garbled_samples_fail(text):
    with pytest.raises(window.StudyError):
        window.read_samples_csv(text)


def test_a_run_that_lost_a_measure_fails_the_study(monkeypatch, tmp_path):
    design = study_spec([COLD])
    plan = window.load_plan(design, 3)

    def lose_a_measure(jobs, root, say):
        return {}, {job.name: f"{job.name}: measure missing: margin_pct" for job in jobs}

    monkeypatch.setattr(window, "run_tolerant", lose_a_measure)
    with pytest.raises(window.StudyError, match="measure missing"):
        window.measure(design, plan, "* netlist\n", tmp_path, codes=[0, 15], grid=[0.8])
