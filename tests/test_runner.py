"""ngspice runner"""

import pytest

from apadrop import runner
from conftest import CASES

DECKS = CASES / "decks"


def job(name, measures, volts=1.0):
    return runner.Job(name, DECKS / f"{name}.sp.j2", {"volts": volts}, measures=measures)


def test_reads_a_known_figure(tmp_path, need_ngspice):
    results = runner.run_all([job("divider", ("middle_v",), 1.2)], tmp_path)
    print(f"divider: {results['divider'].measures}")
    assert results["divider"].measures["middle_v"] == pytest.approx(0.9, rel=1e-6)


def test_fails_on_an_ngspice_error(tmp_path, need_ngspice):
    with pytest.raises(runner.RunError, match="not a valid resistor"):
        runner.run_all([job("syntax_error", ("supply_v",))], tmp_path)


def test_fails_on_a_missing_measure(tmp_path, need_ngspice):
    with pytest.raises(runner.RunError, match="measure missing: middle_v"):
        runner.run_all([job("no_measure", ("middle_v",))], tmp_path)


def test_fails_on_a_failed_measure(tmp_path, need_ngspice):
    with pytest.raises(runner.RunError, match="rise_at"):
        runner.run_all([job("failed_measure", ("rise_at",))], tmp_path)


def test_one_failure_fails_the_batch(tmp_path, need_ngspice):
    with pytest.raises(runner.RunError):
        runner.run_all([job("divider", ("middle_v",)), job("no_measure", ("middle_v",))], tmp_path)


def test_each_run_has_its_own_folder(tmp_path, need_ngspice):
    with pytest.raises(runner.RunError, match="share a folder"):
        runner.run_all([job("divider", ("middle_v",)), job("divider", ("middle_v",))], tmp_path)


@pytest.mark.parametrize("text, message", [
    ("imax_ma = nan\n", "not finite"),
    ("imax_ma = 1.2e-3 mA\n", "missing"),
    ("imax_ma = abc\n", "not a number"),
    ("imax_ma = 1\nimax_ma = 2\n", "printed twice"),
    ("", "missing"),
])
def test_measure_parser_rejects(text, message):
    with pytest.raises(runner.RunError, match=message):
        runner.parse_measures(text, ("imax_ma",))


@pytest.mark.parametrize("text, message", [
    ("", "no rows"),
    ("a b\n1 2\n", "columns"),
    ("x y\n1 2\n3\n", "line 3 is not parsed"),
    ("x y\n1 2\n3 four\n", "line 3 is not parsed"),
    ("x y\n1 inf\n", "not finite"),
])
def test_data_parser_rejects(tmp_path, text, message):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(runner.RunError, match=message):
        runner.parse_data(path, ("x", "y"))


def test_data_parser_rejects_a_missing_file(tmp_path):
    with pytest.raises(runner.RunError, match="was not written"):
        runner.parse_data(tmp_path / "absent.dat", ("x", "y"))


def test_missing_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.RunError, match="PDK_ROOT"):
        runner.run_one(job("divider", ("middle_v",)), tmp_path / "runs")


def test_a_library_that_does_not_load_voids_the_run():
    with pytest.raises(runner.RunError, match="cannot open shared object"):
        runner.check_log("Cannot open shared library /gone/dldo_ctrl.so: /gone/dldo_ctrl.so: cannot open shared object file\n")


def test_a_processor_time_comes_back_with_each_run(tmp_path, need_ngspice):
    result = runner.run_one(runner.Job("timed", DECKS / "divider.sp.j2", {"volts": 1.0}, measures=("middle_v",)), tmp_path)
    print(f"{result.cpu_seconds:.3f} core-seconds")
    assert result.cpu_seconds > 0
