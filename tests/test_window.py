"""Regulation-window study"""

import copy
import dataclasses
import math

import pytest

from apadrop import ring, runner, spec, window, window_report
from conftest import SPEC

F_REF = 10.0


def study_spec(points):
    design = copy.deepcopy(spec.load(SPEC))
    design["replica"]["point"] = points
    return design


def samples_for(point, code, pairs):
    return [ring.Sample(point, vreg, code, freg, 18.0, 8.0, 4.5) for vreg, freg in pairs]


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
        ring.to_sample("p", 0.8, 0, measures, 1)


@pytest.mark.parametrize("text", [
    "# header\npoint,vreg,trim,freg_mhz,margin_pct,read_pct,least_stage_pct\np,0.8,0,abc,1,2,3\n",
    "# header\npoint,vreg,trim,freg_mhz,margin_pct,read_pct,least_stage_pct\np,0.8,0,100,1,2\n",
    "# header only\n",
])
def test_garbled_samples_fail(text):
    with pytest.raises(window.StudyError):
        window_report.read_samples_csv(text)


def test_a_run_that_lost_a_measure_fails_the_study(monkeypatch, tmp_path):
    design = study_spec([COLD])
    plan = ring.load_plan(design, 3)

    def lose_a_measure(jobs, root, say, workers=None):
        return {}, {job.name: f"{job.name}: measure missing: margin_pct" for job in jobs}

    monkeypatch.setattr(ring, "run_tolerant", lose_a_measure)
    with pytest.raises(window.StudyError, match="measure missing"):
        ring.measure(design, plan, "* netlist\n", tmp_path, codes=[0, 15], grid=[0.8])


# Code 0 locks the hot point mid-window and the cold point 10 mV over the floor, code 1 locks both nearer the floor.
# Window 0.72 to 0.96 V at VIN 1.08 V: code 0 leaves 0.12 and 0.01 V of slack, code 1 leaves 0.08 and 0.05 V.
SPLIT_LOCKS = {0: {"ff_hot": 0.84, "ff_cold": 0.73}, 1: {"ff_hot": 0.80, "ff_cold": 0.77}}


def locked_at(locks):
    samples = []
    for code, points in locks.items():
        for point, vreg in points.items():
            samples += samples_for(point, code, [(step, 120.0 * math.exp(4 * (step - vreg))) for step in (0.72, 0.86, 1.00, 1.14)])
    return samples


@pytest.mark.parametrize("codes", [[0, 1], [1, 0]])
@pytest.mark.parametrize("order", ["hot first", "cold first"])
def test_the_code_with_the_better_worst_point_ranks_first(codes, order):
    points = [HOT, COLD] if order == "hot first" else [COLD, HOT]
    design = study_spec(points)
    design["reference"]["n"] = [12]
    table = window.evaluate(locked_at(SPLIT_LOCKS), design, codes)
    settings = design["replica"]
    slack = {code: {point["name"]: window.slack(table[(point["name"], 12, code)], 1.08, settings) for point in points} for code in codes}
    print(order, codes, {code: {name: round(value, 4) for name, value in by_point.items()} for code, by_point in slack.items()})

    # Take the code whose least slack is greatest, though code 0 holds the single best point
    assert max(slack[0].values()) > max(slack[1].values()) and min(slack[0].values()) < min(slack[1].values())
    assert window.rank([table[(point["name"], 12, 0)] for point in points], points, settings) == (0, 0, 0, -min(slack[0].values()), 0)
    assert window.ranking(table, design, codes)[("ff", 12)] == [1, 0]
    choice, misses = window.choose_trim(table, design, codes)
    assert choice[("ff", 12)] == 1 and misses == []


# Refinement on a made-up replica

TYPICAL = {"name": "tt_1p20V_27C", "process": "tt", "temp": 27.0, "vin": 1.20}
SLOW_LOW_VIN = {"name": "ss_1p08V_125C", "process": "ss", "temp": 125.0, "vin": 1.08}
SLOW_HIGH_VIN = {"name": "ss_1p32V_125C", "process": "ss", "temp": 125.0, "vin": 1.32}


def concave(run):
    return 240.0 * (run.vreg - 0.45) ** 0.8 / (1 + 0.1 * run.code)


class Replica:
    """Stands in for the ngspice runs and keeps every batch it was asked for"""

    def __init__(self, frequency=concave):
        self.frequency = frequency
        self.batches = []

    def __call__(self, wanted, stage):
        self.batches.append((stage, list(wanted)))
        return [ring.Sample(ring.corner_name(run.process, run.temp), run.vreg, run.code, self.frequency(run), 18.0, 8.0, 4.5)
                for run in wanted]

    def runs(self, stage=None):
        return [run for name, batch in self.batches if stage in (None, name) for run in batch]


def grid_samples(design, replica, codes=(0,)):
    plan = ring.load_plan(design, 3)
    return ring.measure(design, plan, "", "unused", codes=list(codes), runs=replica)


def test_concave_curve_converges_within_the_cap():
    design = study_spec([TYPICAL])
    replica = Replica()
    samples = grid_samples(design, replica)
    targets = [100.0, 130.0, 160.0]
    searches = window.refine(design, samples, [("tt", 27.0, 0, target) for target in targets], replica)
    for target in targets:
        search = searches[("tt", 27.0, 0, target)]
        lock = search.lock
        print(f"{target:g} MHz: grid {search.start:.4f} V, refined {lock.vreg:.4f} V at {lock.freg_mhz:.2f} MHz after {lock.runs} runs")
        assert lock.problems == []
        assert abs(lock.freg_mhz / target - 1) <= window.TOLERANCE
        assert 1 <= lock.runs <= window.MAX_SEARCH_RUNS
        assert concave(ring.Run("tt", 27.0, search.start, 0)) > target and lock.vreg <= search.start
        assert lock.freg_mhz == concave(ring.Run("tt", 27.0, lock.vreg, 0))
    assert max(searches[("tt", 27.0, 0, target)].lock.runs for target in targets) >= 2

    # The searches run side by side, one batch per step
    fine = [batch for stage, batch in replica.batches if stage == "fine"]
    assert len(fine) == max(searches[("tt", 27.0, 0, target)].lock.runs for target in targets)


@pytest.mark.parametrize("ratio, runs", [(0.9901, 1), (1.0099, 1), (0.9899, 2), (1.0101, 2)])
def test_the_one_percent_bound(ratio, runs):
    design = study_spec([TYPICAL])
    samples = samples_for("tt_1p20V_27C", 0, [(0.72, 84.0), (0.86, 120.0), (1.00, 150.0), (1.14, 178.0)])
    answers = iter([160.0 * ratio, 160.0])
    replica = Replica(lambda run: next(answers))
    lock = window.refine(design, samples, [("tt", 27.0, 0, 160.0)], replica)[("tt", 27.0, 0, 160.0)].lock
    print(f"first run at {ratio:.4f} of target: {lock.runs} runs, last {lock.freg_mhz:.2f} MHz")
    assert lock.runs == runs and lock.problems == []
    assert lock.freg_mhz == (160.0 * ratio if runs == 1 else 160.0)


@pytest.mark.parametrize("n, side", [(40, "over"), (3, "under")])
def test_a_target_outside_the_curve_is_a_miss(n, side):
    design = study_spec([TYPICAL])
    design["reference"]["n"] = [n]
    replica = Replica()
    samples = grid_samples(design, replica)
    table = window.evaluate(samples, design, [0])
    refinement = window.refine_choice(design, samples, table, [0], replica)
    lock = refinement.table[("tt_1p20V_27C", n, 0)]
    print(refinement.misses)
    assert lock.vreg is None and lock.runs == 0 and f"{side} the curve" in lock.problems[0]
    assert replica.runs("fine") == []
    assert any(f"N = {n}, TRIM 0: {n * F_REF:g} MHz is {side}" in miss for miss in refinement.misses)
    with pytest.raises(window.StudyError, match=side):
        window.require_window(refinement.misses)


def test_a_search_that_does_not_converge_is_a_miss():
    design = study_spec([TYPICAL])
    samples = samples_for("tt_1p20V_27C", 0, [(0.72, 84.0), (0.86, 120.0), (1.00, 150.0), (1.14, 178.0)])
    replica = Replica(lambda run: 160.0 * 1.05)
    lock = window.refine(design, samples, [("tt", 27.0, 0, 160.0)], replica)[("tt", 27.0, 0, 160.0)].lock
    print(lock.problems)
    assert lock.runs == window.MAX_SEARCH_RUNS == len(replica.runs())
    assert lock.vreg == replica.runs()[-1].vreg
    assert lock.problems == ["F_REG 168.0 MHz is +5.00 % off 160 MHz after 6 runs"]


def garble(field, value):
    replica = Replica()

    def runs(wanted, stage):
        samples = replica(wanted, stage)
        if stage == "fine":
            samples[0] = dataclasses.replace(samples[0], **{field: value})
        return samples

    return runs


def fail_fine(wanted, stage):
    if stage == "fine":
        raise window.StudyError("1 runs failed: ngspice exited with 1")
    return Replica()(wanted, stage)


@pytest.mark.parametrize("runs", [
    garble("freg_mhz", float("nan")), garble("freg_mhz", -160.0), garble("margin_pct", None), garble("stage_pct", float("inf")),
    garble("vreg", 0.5), lambda wanted, stage: [] if stage == "fine" else Replica()(wanted, stage), fail_fine,
], ids=["nan", "negative", "none", "inf", "other vreg", "missing", "failed"])
def test_a_bad_refinement_run_fails_the_study(runs, tmp_path):
    design = study_spec([TYPICAL])
    plan = ring.load_plan(design, 3)
    with pytest.raises(window.StudyError) as error:
        window_report.study(design, plan, "", tmp_path / "runs", tmp_path, "test source", "test command", runs=runs)
    print(error.value)
    assert not (tmp_path / "runs" / "window" / "report.md").exists()


def test_a_refinement_run_that_lost_a_measure_fails_the_study(monkeypatch, tmp_path):
    design = study_spec([TYPICAL])
    plan = ring.load_plan(design, 3)
    stages = {}

    def grid_only(jobs, root, say, workers=None):
        results, failures = {}, {}
        for job in jobs:
            stage = job.name.split("_")[0].rstrip("0123456789")
            stages[stage] = stages.get(stage, 0) + 1
            if stage == "fine":
                failures[job.name] = f"{job.name}: measure missing: margin_pct"
                continue
            frequency = concave(ring.Run("tt", 27.0, job.context["vreg"], job.context["code"]))
            measures = dict(freg_mhz=frequency, margin_pct=18.0, read_pct=8.0, stage0_pct=5.0, stage1_pct=4.5, stage2_pct=6.0)
            results[job.name] = runner.Result(job.name, tmp_path, measures, {})
        return results, failures

    monkeypatch.setattr(ring, "run_tolerant", grid_only)
    with pytest.raises(window.StudyError, match="measure missing"):
        window_report.study(design, plan, "", tmp_path / "runs", tmp_path, "test source", "test command", workers=1)
    print(stages)
    assert stages["end"] == 2 * 4 and stages["mid"] == 14 * 4 and stages["fine"] >= 1


def test_points_that_differ_only_in_vin_share_their_runs():
    cold = {"name": "ff_1p08V_m40C", "process": "ff", "temp": -40.0, "vin": 1.08}
    design = study_spec([SLOW_LOW_VIN, cold, SLOW_HIGH_VIN])
    replica = Replica()
    samples = grid_samples(design, replica, codes=[0, 1])
    runs = replica.runs()
    print(f"{len(runs)} runs for {len(samples)} samples")
    assert len(runs) == len(set(runs)) == 2 * (5 + 3)
    assert max(run.vreg for run in runs if run.process == "ss") == 1.32
    assert max(run.vreg for run in runs if run.process == "ff") == 1.00
    for name, count in (("ss_1p08V_125C", 10), ("ss_1p32V_125C", 10), ("ff_1p08V_m40C", 6)):
        assert len([sample for sample in samples if sample.point == name]) == count

    # Name the run folders by corner
    plan = ring.load_plan(design, 3)
    job = ring.ring_job(design, plan, SLOW_LOW_VIN, 0.9, 4, ["replica.spice"], {"replica.spice": ""}, 100, tag="end0_")
    assert job.name == "end0_ss_125C_v9000_t4"


@pytest.mark.parametrize("order", ["low VIN first", "high VIN first"])
def test_each_point_is_judged_with_its_own_vin(order):
    points = [SLOW_LOW_VIN, SLOW_HIGH_VIN] if order == "low VIN first" else [SLOW_HIGH_VIN, SLOW_LOW_VIN]
    design = study_spec(points)
    design["reference"]["n"] = [12]

    # Lock near 1.00 V, over 0.96 V for VIN 1.08 and under 1.20 V for VIN 1.32
    replica = Replica(lambda run: 120.0 * ((run.vreg - 0.45) / 0.55) ** 0.8)
    samples = grid_samples(design, replica)
    table = window.evaluate(samples, design, [0])
    refinement = window.refine_choice(design, samples, table, [0], replica)
    low, high = refinement.table[("ss_1p08V_125C", 12, 0)], refinement.table[("ss_1p32V_125C", 12, 0)]
    print(order, low, high)
    assert all(len(batch) == 1 for stage, batch in replica.batches if stage == "fine")
    assert low.vreg == high.vreg and low.runs == high.runs == len(replica.runs("fine"))
    assert low.problems == [f"VREG {low.vreg:.3f} V over 0.960 V"] and high.problems == []
    assert refinement.misses == [f"ss_1p08V_125C, N = 12, TRIM 0: VREG {low.vreg:.3f} V over 0.960 V"]


# Grid locks at 0.90, 0.95, 1.00 and 1.05 V for codes 0 to 3, so the slack ranks them in that order
GRID_LOCK = {0: 0.90, 1: 0.95, 2: 1.00, 3: 1.05}


def ranked_samples():
    samples = []
    for code, vreg in GRID_LOCK.items():
        samples += samples_for("tt_1p20V_27C", code, [(step, 120.0 * math.exp(4 * (step - vreg))) for step in (0.72, 0.86, 1.00, 1.14)])
    return samples


@pytest.mark.parametrize("codes", [[0, 1, 2, 3], [3, 2, 1, 0]])
@pytest.mark.parametrize("missing, tried, chosen", [({0}, [0, 1], 1), ({0, 1, 2}, [0, 1, 2], 0)])
def test_the_next_code_is_refined_while_the_last_misses(codes, missing, tried, chosen):
    design = study_spec([TYPICAL])
    design["reference"]["n"] = [12]
    samples = ranked_samples()

    # The missing codes run at half the F_REG of their grid, so their searches stay under target up to the cap
    replica = Replica(lambda run: 120.0 * math.exp(4 * (run.vreg - GRID_LOCK[run.code])) * (0.5 if run.code in missing else 1.0))
    table = window.evaluate(samples, design, codes)
    refinement = window.refine_choice(design, samples, table, codes, replica)
    print(refinement.tried, refinement.choice, refinement.misses)
    assert refinement.tried[("tt", 12)] == tried
    assert refinement.choice[("tt", 12)] == chosen
    assert {run.code for run in replica.runs("fine")} == set(tried)
    assert (refinement.misses == []) == (chosen not in missing)


def test_the_study_writes_the_refined_report(tmp_path):
    design = study_spec([SLOW_LOW_VIN, TYPICAL, SLOW_HIGH_VIN])
    plan = ring.load_plan(design, 3)
    replica = Replica()
    choice, misses = window_report.study(design, plan, "", tmp_path / "runs", tmp_path, "test source", "test command", runs=replica)
    folder = tmp_path / "runs" / "window"
    report = (folder / "report.md").read_text()
    refined = (folder / "refinement.csv").read_text().splitlines()
    samples = window_report.read_samples_csv((folder / "samples.csv").read_text())
    grid, fine = len(replica.runs("end")) + len(replica.runs("mid")), len(replica.runs("fine"))
    print(f"{grid} grid runs, {fine} refinement runs, {len(misses)} misses")
    assert grid == 16 * (5 + 4) and len(samples) == 16 * (5 + 4 + 5)
    assert len(refined) == 2 + fine
    assert f"{grid + fine} replica runs, {grid} on the grid and {fine} in the refinement" in report
    assert "| Point | N | TRIM | Grid VREG (V) | Lock VREG (V) | F_REG (MHz) | Target (MHz) | Runs |" in report
    assert report.count("| ss_1p32V_125C | ") == len(design["reference"]["n"])


def test_the_choice_of_m_needs_a_typical_point(tmp_path):
    design = study_spec([SLOW_LOW_VIN])
    with pytest.raises(window.StudyError, match="tt and 27 C"):
        window.pick_margin_stages(design, lambda plan: "", tmp_path)


def made_up_ring(figures):
    """Stands in for run_tolerant with F_REG at 120 MHz at 0.90 V, and a read margin and least stage share set by M alone"""

    def run(jobs, root, say, workers=None):
        results = {}
        for job in jobs:
            stages = sum(name.startswith("stage") for name in job.measures)
            margin_pct, least_pct = figures[stages]
            measures = dict(freg_mhz=120.0 * math.exp(4 * (job.context["vreg"] - 0.90)), margin_pct=margin_pct, read_pct=8.0)
            measures |= {f"stage{index}_pct": least_pct + 2.0 * index for index in range(stages)}
            results[job.name] = runner.Result(job.name, root, measures, {})
        return results, {}

    return run


# The middle of 12 to 25 % is 18.5 %, so an 18.0 % margin is nearer than 22.0 %; the least stage must reach 3 %
@pytest.mark.parametrize("candidates", [[3, 4], [4, 3]])
@pytest.mark.parametrize("near", [3, 4])
@pytest.mark.parametrize("near_least, expected", [(2.99, "far"), (3.0, "near")])
def test_a_short_stage_ranks_a_candidate_behind_every_one_that_meets_it(monkeypatch, tmp_path, candidates, near, near_least, expected):
    design = study_spec([TYPICAL])
    design["replica"]["margin_stages"] = candidates
    far = 7 - near
    monkeypatch.setattr(ring, "run_tolerant", made_up_ring({near: (18.0, near_least), far: (22.0, 3.5)}))
    netlists = []

    def netlist_for(plan):
        netlists.append(plan.margin_stages)
        return f"* M = {plan.margin_stages}\n"

    stages = window.pick_margin_stages(design, netlist_for, tmp_path, workers=1)
    print(f"candidates {candidates}, M = {near} at 18.0 % with least stage {near_least} %, M = {far} at 22.0 % and 3.5 %: M = {stages}")
    assert netlists == candidates
    assert stages == (near if expected == "near" else far)


# Both views
def by_view(run):
    """Locks for N = 12 near 0.85 V at TRIM 0 and 1.00 V at TRIM 1 on the extracted replica; the schematic runs 60 % faster,
    which moves its locks 0.1175 V lower"""
    lock = {0: 0.85, 1: 1.00}[run.code]
    speed = 1.6 if run.view == ring.SCHEMATIC else 1.0
    return 120.0 * speed * math.exp(4 * (run.vreg - lock))


class ViewedReplica(Replica):
    def __call__(self, wanted, stage):
        self.batches.append((stage, list(wanted)))
        return [ring.Sample(ring.corner_name(run.process, run.temp, run.view), run.vreg, run.code, self.frequency(run), 18.0, 8.0, 4.5)
                for run in wanted]


@pytest.mark.parametrize("views", [("extracted", "schematic"), ("schematic", "extracted")])
def test_one_table_is_chosen_on_both_views(tmp_path, views):
    design = study_spec([TYPICAL])
    design["reference"]["n"] = [12]
    plan = ring.load_plan(design, 3)
    replica = ViewedReplica(by_view)
    choice, misses = window_report.study(design, plan, {view: "" for view in views}, tmp_path / "runs", tmp_path, "test source",
                                         "test command", runs=replica, codes=[0, 1])
    report = (tmp_path / "runs" / "window" / "report.md").read_text()
    print(choice, misses)

    # TRIM 0 has the more slack on the extracted replica, and its schematic lock lies only 12.5 mV over the 0.72 V edge
    assert choice[("tt", 12)] == 1 and misses == []
    alone, _ = window_report.study(design, plan, {"extracted": ""}, tmp_path / "alone", tmp_path / "alone", "test source", "test command",
                                   runs=ViewedReplica(by_view), codes=[0, 1])
    assert alone[("tt", 12)] == 0
    assert {run.view for run in replica.runs("fine")} == {"extracted", "schematic"}
    assert "## Schematic lock points at the table's TRIM" in report and "| tt_1p20V_27C (schematic) | 12 | 1 |" in report
    assert "## Lock points at the table's TRIM" in report and "| tt_1p20V_27C | 12 | 1 |" in report


def test_a_schematic_miss_is_named_by_its_view(tmp_path):
    # The extracted lock at 0.80 V puts the schematic's at 0.6825 V, off the grid that starts at the 0.72 V edge
    design = study_spec([TYPICAL])
    design["reference"]["n"] = [12]
    plan = ring.load_plan(design, 3)
    replica = ViewedReplica(lambda run: by_view(run) * math.exp(4 * 0.05))
    choice, misses = window_report.study(design, plan, {"extracted": "", "schematic": ""}, tmp_path / "runs", tmp_path, "test source",
                                         "test command", runs=replica, codes=[0])
    print(misses)
    assert len(misses) == 1 and misses[0] == ("tt_1p20V_27C (schematic), N = 12, TRIM 0: 120 MHz is under the curve (139.4 to 748.1 MHz)")


def test_an_unknown_view_fails(tmp_path):
    design = study_spec([TYPICAL])
    plan = ring.load_plan(design, 3)
    with pytest.raises(window.StudyError, match="views nokit"):
        window_report.study(design, plan, {"nokit": ""}, tmp_path / "runs", tmp_path, "test source", "test command", runs=Replica())


@pytest.mark.parametrize("codes", [[0, 1], [1, 0]])
def test_a_vreg_miss_ranks_behind_a_margin_miss(codes):
    # TRIM 0 locks at 0.71 V with a fair margin, TRIM 1 at 0.85 V with a margin of 11 %
    design = study_spec([TYPICAL])
    design["reference"]["n"] = [12]
    locks = {0: window.Lock("tt_1p20V_27C", 0.71, 18.0, 8.0, 4.5), 1: window.Lock("tt_1p20V_27C", 0.85, 11.0, 8.0, 4.5)}
    table = {("tt_1p20V_27C", 12, code): window.judge(locks[code], 1.20, design["replica"]) for code in codes}
    print({code: table[("tt_1p20V_27C", 12, code)].problems for code in codes})
    assert window.ranking(table, design, codes)[("tt", 12)] == [1, 0]


@pytest.mark.parametrize("codes", [[0, 1], [1, 0]])
def test_among_codes_that_leave_a_point_outside_the_nearest_ranks_first(codes):
    # Both codes lock over the 0.96 V edge at VIN 1.08 V; TRIM 1 has no margin miss, but TRIM 0 lies nearer the window
    design = study_spec([SLOW_LOW_VIN])
    design["reference"]["n"] = [16]
    locks = {0: window.Lock("ss_1p08V_125C", 1.045, 26.0, 8.0, 4.5), 1: window.Lock("ss_1p08V_125C", 1.084, 22.0, 8.0, 4.5)}
    table = {("ss_1p08V_125C", 16, code): window.judge(locks[code], 1.08, design["replica"]) for code in codes}
    print({code: table[("ss_1p08V_125C", 16, code)].problems for code in codes})
    assert window.ranking(table, design, codes)[("ss", 16)] == [0, 1]


# Grid runs from an earlier study's samples
def test_grid_runs_come_from_the_samples_and_the_refinement_runs(tmp_path):
    design = study_spec([TYPICAL])
    design["reference"]["n"] = [12]
    plan = ring.load_plan(design, 3)
    earlier = Replica()
    samples = grid_samples(design, earlier, codes=[0, 1])
    again = Replica()
    runs = ring.GridRuns(again, samples, design)
    choice, misses = window_report.study(design, plan, "", tmp_path / "runs", tmp_path, "test source", "test command", runs=runs, codes=[0, 1])
    print(choice, runs.served, [name for name, _ in again.batches])
    # Every grid run was served, only the refinement ran, and the choice is the full study's
    assert runs.served == len(earlier.runs()) and again.runs("end") == [] and again.runs("mid") == [] and again.runs("fine")
    full, _ = window_report.study(design, plan, "", tmp_path / "full", tmp_path / "full", "test source", "test command", runs=Replica(),
                                  codes=[0, 1])
    assert choice == full
    report = (tmp_path / "runs" / "window" / "report.md").read_text()
    assert f"It took its {runs.served} grid runs from the samples of the earlier study named above" in report


def test_a_grid_run_missing_from_the_samples_runs():
    design = study_spec([TYPICAL])
    samples = grid_samples(design, Replica(), codes=[0])
    again = Replica()
    runs = ring.GridRuns(again, samples, design)
    wanted = [ring.Run("tt", 27.0, 0.72, 0), ring.Run("tt", 27.0, 0.72, 5)]
    got = runs(wanted, "mid")
    assert [sample.code for sample in got] == [0, 5] and again.runs("mid") == [wanted[1]] and runs.served == 1


def test_a_grid_sample_of_an_unknown_point_fails():
    design = study_spec([TYPICAL])
    samples = grid_samples(design, Replica(), codes=[0])
    samples[0] = ring.Sample("nokit_1p20V_27C", *[getattr(samples[0], name) for name in ("vreg", "code", "freg_mhz", "margin_pct",
                                                                                             "read_pct", "stage_pct")])
    with pytest.raises(ring.StudyError, match="no point of the study"):
        ring.GridRuns(Replica(), samples, design)
