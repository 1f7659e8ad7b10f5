# Hold SNM post-processor tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "snm_post.py"
CASES = ROOT / "tests" / "cases" / "snm"


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    figures = [line for line in result.stdout.splitlines() if line.startswith("hold_snm_mv")]
    print(f"{Path(folder).name}: exit {result.returncode}, {figures or result.stderr.strip()}")
    return result, figures


def run_case(tmp_path, name):
    if name is not None:
        shutil.copy(CASES / name, tmp_path / "snm_curves.txt")
    return run_post(tmp_path)


def snm_of(tmp_path, name):
    result, figures = run_case(tmp_path, name)
    assert result.returncode == 0, result.stderr
    assert len(figures) == 1, result.stdout
    return float(figures[0].split("=")[1])


# Butterflies with a known SNM

def test_even_steps(tmp_path):
    # Both curves hold the rail up to 0.345 V and fall to 0 by 0.355 V, so each lobe fits 0.345 V
    assert snm_of(tmp_path, "step_even.txt") == pytest.approx(345.0, abs=0.01)


def test_even_ramps(tmp_path):
    # Straight falls from 0.25 V to 0.45 V: the square spans the flat part of each curve, 0.25 V
    assert snm_of(tmp_path, "ramp_even.txt") == pytest.approx(250.0, abs=0.01)


@pytest.mark.parametrize("name", ["step_uneven.txt", "step_uneven_swapped.txt"])
def test_lesser_lobe(tmp_path, name):
    # Falls at 0.295 V and 0.395 V leave lobes of 295 mV and 395 mV, in either column order
    assert snm_of(tmp_path, name) == pytest.approx(295.0, abs=0.01)


def test_ten_points_pass(tmp_path):
    # Both curves hold 0.7 V up to 0.30 V and fall straight to 0 at 0.40 V. On the diagonal q - qb = c the
    # square's side is c + 0.7 while both corners lie on the flat parts, up to c = -0.4, and -0.75 c once both
    # lie on the falls, so either lobe's largest side is 0.300 V at c = -0.4.
    c = -0.4
    side = c + 0.7
    assert side == pytest.approx(-0.75 * c)
    assert snm_of(tmp_path, "points_10.txt") == pytest.approx(side * 1e3, abs=0.01)


# Inputs that must stop the run

@pytest.mark.parametrize("name", [None, "garbled.txt", "empty.txt"], ids=["missing", "garbled", "empty"])
def test_bad_input_fails(tmp_path, name):
    result, figures = run_case(tmp_path, name)
    assert result.returncode != 0
    assert figures == []
    assert result.stderr.startswith("snm_post: ")


# points_9.txt is points_10.txt without its 0.25 V row
@pytest.mark.parametrize("name, message", [
    ("points_9.txt", "holds 9 points, fewer than 10"),
    ("sweep_back.txt", "the sweep does not rise monotonically"),
    ("no_overlap.txt", "the two transfer curves do not overlap"),
    ("columns_2.txt", ":8: expected 3 finite numbers"),
    ("columns_4.txt", ":8: expected 3 finite numbers"),
], ids=["9_points", "sweep_back", "no_overlap", "2_columns", "4_columns"])
def test_bad_curves_fail(tmp_path, name, message):
    result, figures = run_case(tmp_path, name)
    assert result.returncode != 0
    assert figures == []
    assert result.stderr.startswith("snm_post: ") and message in result.stderr


def test_one_lobe_fails(tmp_path):
    # Curves that cross once give no second stable state
    lines = ["v-sweep v(xa.qb) v(xb.q)"]
    for step in range(21):
        sweep = 0.035 * step
        lines.append(f"{sweep:.4f} {0.7 - 0.5 * sweep:.4f} {0.7 - 0.5 * sweep:.4f}")
    (tmp_path / "snm_curves.txt").write_text("\n".join(lines) + "\n")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0
    assert figures == []
    assert "single lobe" in result.stderr


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    print(f"no SIGNOFF_DIR: exit {result.returncode}")
    assert result.returncode != 0
    assert "hold_snm_mv" not in result.stdout


@pytest.mark.parametrize("kind", ["file", "missing"])
def test_folder_that_is_not_a_folder_fails(tmp_path, kind):
    folder = tmp_path / "snm_curves.txt" if kind == "file" else tmp_path / "nofolder"
    shutil.copy(CASES / "points_10.txt", tmp_path / "snm_curves.txt")
    result, figures = run_post(folder)
    assert result.returncode != 0
    assert figures == []
    assert "SIGNOFF_DIR" in result.stderr and "not a folder" in result.stderr
