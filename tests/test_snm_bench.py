"""Hold SNM of the extracted 8T cell"""

import os
import subprocess

import pytest

from apadrop import runner
from conftest import ROOT

CORNERS = (("tt_1p20V_27C", "tt", 27), ("ss_1p08V_125C", "ss", 125), ("ff_1p32V_m40C", "ff", -40))


@pytest.fixture(scope="module")
def extracted():
    done = subprocess.run(["signoff", "extract", "signoff/apadrop.toml", "sram8t_cell"], cwd=ROOT, capture_output=True, text=True)
    path = ROOT / "build" / "extracted" / "sram8t_cell.spice"
    if done.returncode != 0 or not path.is_file():
        pytest.fail(f"signoff extract failed: {done.stdout}{done.stderr}")
    return path.read_text()


@pytest.mark.parametrize("corner, process, temp", CORNERS)
def test_hold_snm_after_extraction(tmp_path, extracted, need_ngspice, corner, process, temp):
    # signoff does not run this bench (its deck holds VREG at 0.7 V and never uses the corner's vdd), so it runs here
    bench = (ROOT / "benches" / "snm.sp").read_text().split("\n", 1)[1]
    deck = f"* hold snm at {corner}\n.lib cornerMOSlv.lib mos_{process}\n.temp {temp}\n.include cell.spice\n{bench}"
    (tmp_path / "cell.spice").write_text(extracted)
    (tmp_path / "deck.sp").write_text(deck)
    runner._spiceinit(tmp_path)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    runner.check_log(done.stdout + done.stderr)
    assert done.returncode == 0, done.stdout + done.stderr
    post = subprocess.run(["python3", str(ROOT / "benches" / "snm_post.py")], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert post.returncode == 0, post.stdout + post.stderr
    snm = runner.parse_measures(post.stdout, ("hold_snm_mv",))["hold_snm_mv"]
    print(f"{corner}: hold_snm_mv = {snm:.2f} on the extracted cell")
    assert 0 < snm < 700
