"""Replica margin and lock point against fresh simulations"""

import copy
import csv
import math
import subprocess
import tomllib

import pytest

from apadrop import ring, runner, spec, window, window_report
from conftest import ROOT, SPEC

WINDOW = ROOT / "runs" / "window"


def committed():
    design = spec.load(SPEC)
    samples = window_report.read_samples_csv((WINDOW / "samples.csv").read_text())
    table = tomllib.loads((WINDOW / "trim_table.toml").read_text())
    return design, samples, table


def point_named(design, name):
    return next(point for point in design["replica"]["point"] if point["name"] == name)


def lock_at(samples, point, code, target):
    lock = window.lock_point(window.curve(samples, point, code), target)
    if lock.vreg is None:
        pytest.fail(f"{point}, TRIM {code}: no lock at {target} MHz ({lock.problems})")
    return lock


def schematic_lock(design, plan, point, code, target, grid, folder):
    netlist = ring.netlist_text(plan, design, ROOT / "cells" / "sram8t_cell.spice")
    samples = ring.measure(design, plan, netlist, folder, codes=[code], points=[point], grid=grid)
    return lock_at(samples, point["name"], code, target)


@pytest.mark.xfail(strict=True, reason="listed miss plan:test:replica_short_margin in signoff/pending")
def test_two_margin_stages_fewer_drop_the_margin_under_10_percent(tmp_path, need_ngspice):
    # Both chains run as schematics, so that the two estimates share one basis
    design, samples, table = committed()
    stages, code = table["margin_stages"], table["trim"]["ss"]["16"]
    point = point_named(design, "ss_1p08V_125C")
    grid = [0.66, 0.74, 0.82, 0.90, 0.98, 1.06]
    full = schematic_lock(design, ring.load_plan(design, stages), point, code, 160.0, grid, tmp_path / "full")
    short_plan = ring.load_plan(design, stages - 2)
    cut = schematic_lock(design, short_plan, point, code, 160.0, grid, tmp_path / "short")
    print(f"ss_1p08V_125C, N = 16, TRIM {code}: margin {full.margin_pct:.1f} % with {stages} stages at {full.vreg:.3f} V, "
          f"{cut.margin_pct:.1f} % with {stages - 2} at {cut.vreg:.3f} V")
    assert full.margin_pct >= 12.0
    assert cut.margin_pct < 10.0


def refined_runs(process, temp, code, target):
    text = (WINDOW / "refinement.csv").read_text()
    rows = [row for row in csv.DictReader(line for line in text.splitlines() if line and not line.startswith("#"))
            if row["view"] == "extracted" and row["process"] == process and float(row["temp"]) == temp and int(row["trim"]) == code
            and float(row["target_mhz"]) == target]
    if not rows:
        pytest.fail(f"runs/window/refinement.csv has no search for {process}, {temp} C, TRIM {code}, {target} MHz")
    return sorted(rows, key=lambda row: int(row["run"]))


def extracted_replica():
    done = subprocess.run(["signoff", "extract", "signoff/apadrop.toml", "dldo_replica"], cwd=ROOT, capture_output=True, text=True)
    extracted = ROOT / "build" / "extracted" / "dldo_replica.spice"
    if done.returncode != 0 or not extracted.is_file():
        pytest.fail(f"signoff extract failed: {done.stdout}{done.stderr}")
    return extracted.read_text()


def test_refined_lock_point_holds_over_four_cycles(tmp_path, need_ngspice):
    # Run the study's last refinement step again, measured over four cycles after three instead of one after one
    design, _, table = committed()
    code = table["trim"]["tt"]["12"]
    point = point_named(design, "tt_1p20V_27C")
    last = refined_runs("tt", 27.0, code, 120.0)[-1]
    vreg, study_mhz = float(last["vreg"]), float(last["freg_mhz"])

    longer = copy.deepcopy(design)
    longer["replica"]["skip_cycles"], longer["replica"]["measured_cycles"] = 3, 4
    plan = ring.load_plan(design, table["margin_stages"])
    stop = math.ceil(1.3 * 9 * 1e3 / study_mhz + 2)
    job = ring.ring_job(longer, plan, point, vreg, code, ["replica.spice"], {"replica.spice": extracted_replica()}, stop)
    measures = runner.run_one(job, tmp_path).measures
    print(f"tt_1p20V_27C, N = 12, TRIM {code}, {vreg:.4f} V: study {study_mhz:.2f} MHz over one cycle, "
          f"{measures['freg_mhz']:.2f} MHz over four")
    assert measures["freg_mhz"] == pytest.approx(study_mhz, rel=0.01)
    assert measures["freg_mhz"] == pytest.approx(120.0, rel=0.02)


def test_low_trim_bits_step_the_extracted_replica(tmp_path, need_ngspice):
    design, _, table = committed()
    point = point_named(design, "tt_1p20V_27C")

    # Run TRIM 0 to 3 at one VREG
    plan = ring.load_plan(design, table["margin_stages"])
    files = {"replica.spice": extracted_replica()}
    jobs = [ring.ring_job(design, plan, point, 1.0, code, ["replica.spice"], files, 80) for code in range(4)]
    results, failures = ring.run_tolerant(jobs, tmp_path, print)
    if failures:
        pytest.fail(f"replica runs failed: {failures}")
    freg = [results[job.name].measures["freg_mhz"] for job in jobs]
    print("tt_1p20V_27C, VREG 1.00 V, F_REG at TRIM 0 to 3: " + ", ".join(f"{value:.2f} MHz" for value in freg))

    # Each code must slow the ring by a distinct step
    for code in range(3):
        assert freg[code + 1] < freg[code] * 0.995, f"TRIM {code + 1} does not slow the ring below TRIM {code}"
