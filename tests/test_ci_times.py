"""CI's sign-off time table"""

import importlib.util
import json
import os

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("times", ROOT / ".ci" / "times.py")
times = importlib.util.module_from_spec(spec)
spec.loader.exec_module(times)


def make_run(folder, deck_time, log_time, log=True, start="run.sp", end="run.log", text="done\n"):
    folder.mkdir(parents=True)
    (folder / start).write_text("* deck\n")
    os.utime(folder / start, (deck_time, deck_time))
    if log:
        (folder / end).write_text(text)
        os.utime(folder / end, (log_time, log_time))


def write_report(tmp_path, checks):
    (tmp_path / "report.json").write_text(json.dumps({"name": "apadrop", "checks": checks}))
    return str(tmp_path / "report.json")


def test_checks_on_one_line_are_summed():
    report = {"name": "apadrop", "checks": {"drc": {"status": "pass", "seconds": 4.0}, "lvs": {"status": "pass", "seconds": 2.5},
                                             "lock": {"status": "pass", "seconds": 0.1}}}
    rows, lines = times.check_times(report)
    assert [row[0] for row in rows] == ["drc", "lvs", "lock"]
    assert lines == {times.BUDGET["drc"]: 6.5}


def test_the_controller_takes_the_block_lines():
    report = {"name": "dldo_ctrl", "checks": {"bench": {"status": "pass", "seconds": 10.0}}}
    _, lines = times.check_times(report)
    assert lines == {times.BLOCK_BUDGET["bench"]: 10.0}


@pytest.mark.parametrize("seconds", [None, "3", True, -1.0])
def test_a_check_without_a_time_fails(seconds):
    report = {"name": "apadrop", "checks": {"drc": {"status": "pass", "seconds": seconds}}}
    with pytest.raises(times.TimesError, match="drc has no time"):
        times.check_times(report)


def test_bench_runs_are_summed(tmp_path):
    make_run(tmp_path / "load" / "tt", 1000.0, 1002.5)
    make_run(tmp_path / "load" / "ss", 1000.0, 1001.0)
    make_run(tmp_path / "boost" / "tt", 2000.0, 2010.0)
    found = times.bench_times(tmp_path)
    print(found)
    assert found == {"boost": (1, 10.0, 10.0, 0), "load": (2, 3.5, 2.5, 0)}


def test_command_bench_runs_are_summed(tmp_path):
    make_run(tmp_path / "level_up" / "tt", 1000.0, 1350.0, start="command.log.cmd", end="command.log")
    assert times.bench_times(tmp_path) == {"level_up": (1, 350.0, 350.0, 0)}


def test_a_command_bench_that_prints_its_cpu_is_taken_at_its_word(tmp_path):
    print("CPU line in one run, wall time in the other")
    log = "edges_vin = 32\n# core seconds: 61.5 (61.2 in 12 ngspice runs, 0.3 in the bench)\n"
    make_run(tmp_path / "level_up" / "tt", 1000.0, 1350.0, start="command.log.cmd", end="command.log", text=log)
    make_run(tmp_path / "level_up" / "ss", 1000.0, 1070.0, start="command.log.cmd", end="command.log")
    assert times.bench_times(tmp_path) == {"level_up": (2, 131.5, 70.0, 1)}


@pytest.mark.parametrize("text", ["# core seconds: many\n", "# core seconds: \n", "# core seconds: 1\n# core seconds: 2\n",
                                  "# core seconds: -3\n", "# core seconds: nan\n"])
def test_a_garbled_cpu_line_fails(tmp_path, text):
    print(f"CPU line {text!r}")
    make_run(tmp_path / "level_up" / "tt", 1000.0, 1010.0, start="command.log.cmd", end="command.log", text=text)
    with pytest.raises(times.TimesError, match="core seconds"):
        times.bench_times(tmp_path)


@pytest.mark.parametrize("case", ["no log", "log older", "no runs", "both kinds"])
def test_a_broken_bench_folder_fails(tmp_path, case):
    if case == "no log":
        make_run(tmp_path / "load" / "tt", 1000.0, 1001.0, log=False)
    elif case == "log older":
        make_run(tmp_path / "load" / "tt", 1000.0, 999.0)
    elif case == "both kinds":
        make_run(tmp_path / "load" / "tt", 1000.0, 1001.0)
        (tmp_path / "load" / "tt" / "command.log.cmd").write_text("python3\n")
        (tmp_path / "load" / "tt" / "command.log").write_text("done\n")
    else:
        (tmp_path / "load").mkdir()
    with pytest.raises(times.TimesError):
        times.bench_times(tmp_path)


def test_a_missing_spec_folder_fails(tmp_path):
    with pytest.raises(times.TimesError, match="no spec folder"):
        times.bench_times(tmp_path / "spec")


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", '{"name": "apadrop"}', '{"name": "apadrop", "checks": {}}',
                                  '{"name": "apadrop", "checks": {"drc": 5}}'])
def test_a_garbled_report_or_a_missing_section_fails(tmp_path, capsys, text):
    print(f"report {text}")
    path = tmp_path / "report.json"
    path.write_text(text)
    assert times.main(str(path)) == 1
    assert "can't read" in capsys.readouterr().err


def test_a_missing_report_fails(tmp_path, capsys):
    assert times.main(str(tmp_path / "report.json")) == 1
    assert "can't read" in capsys.readouterr().err


def test_a_spec_check_without_its_folder_fails(tmp_path, capsys):
    print("spec check but no spec folder")
    assert times.main(write_report(tmp_path, {"spec": {"status": "pass", "seconds": 5.0}})) == 1
    assert "no spec folder" in capsys.readouterr().err


def test_check_lines_print_wall_time_and_compare_only_with_the_wall_limit(tmp_path, capsys):
    print("faults line")
    (tmp_path / "faults").mkdir()
    assert times.main(write_report(tmp_path, {"faults": {"status": "pass", "seconds": 732.0}})) == 0
    out = capsys.readouterr().out
    print(out)
    assert "line faults: 12.2 wall minutes; its budget is 40 core-minutes, which report.json can't show" in out
    assert "of 40 core-minutes" not in out
    assert "12.2 minutes, within the 60 minutes" in out


@pytest.mark.parametrize("seconds, code", [(3600.0, 0), (3601.0, 1)])
def test_checks_just_past_the_ci_wall_limit_fail(tmp_path, capsys, seconds, code):
    print(f"checks of {seconds} s against the 60-minute CI limit")
    assert times.main(write_report(tmp_path, {"drc": {"status": "pass", "seconds": seconds}})) == code
    out = capsys.readouterr().out
    assert ("OVER" in out) == bool(code)


@pytest.mark.parametrize("tt, over", [(60.0, False), (60.1, True)])
def test_level_up_just_past_its_line_is_printed_over(tmp_path, capsys, tt, over):
    print(f"level_up runs of {tt}, 60 and 60 core-seconds against 3 core-minutes")
    for corner, seconds in (("tt", tt), ("ss", 60.0), ("ff", 60.0)):
        make_run(tmp_path / "spec" / "level_up" / corner, 1000.0, 1001.0, start="command.log.cmd", end="command.log",
                 text=f"# core seconds: {seconds} (bench)\n")
    assert times.main(write_report(tmp_path, {"spec": {"status": "pass", "seconds": 100.0}})) == 0
    captured = capsys.readouterr()
    print(captured.out)
    assert "level_up: 3 runs" in captured.out and "(CPU as the bench printed it)" in captured.out
    assert (f"budget level_up: {(tt + 120) / 60:.2f} core-minutes of 3, OVER" in captured.out) == over
    assert ("the level_up line is over its budget" in captured.err) == over


@pytest.mark.parametrize("boost, cout, over", [(120.0, 60.0, False), (120.0, 60.5, True), (60.5, 120.0, True)])
def test_boost_osc_and_cout_share_a_line(tmp_path, capsys, boost, cout, over):
    print(f"boost_osc {boost} s and cout {cout} s against 3 core-minutes")
    make_run(tmp_path / "spec" / "boost_osc" / "tt", 1000.0, 1000.0 + boost)
    make_run(tmp_path / "spec" / "cout" / "tt", 1000.0, 1000.0 + cout)
    assert times.main(write_report(tmp_path, {"spec": {"status": "pass", "seconds": 100.0}})) == 0
    out = capsys.readouterr().out
    assert (f"budget boost_osc and cout: {(boost + cout) / 60:.2f} core-minutes of 3, OVER" in out) == over


def test_the_faults_line_counts_the_bench_runs_of_every_copy(tmp_path, capsys):
    print("loop runs of 300 and 420 s in one fault's copy, a load run of 30 s in another")
    make_run(tmp_path / "faults" / "updn_swap" / "run" / "spec" / "loop" / "tt_n_8", 1000.0, 1300.0,
             start="command.log.cmd", end="command.log")
    make_run(tmp_path / "faults" / "updn_swap" / "run" / "spec" / "loop" / "tt_n_12", 1000.0, 1420.0,
             start="command.log.cmd", end="command.log")
    make_run(tmp_path / "faults" / "msb_half" / "run" / "spec" / "load" / "tt", 1000.0, 1030.0)
    (tmp_path / "faults" / "guard_ring_cut").mkdir()
    assert times.main(write_report(tmp_path, {"faults": {"status": "pass", "seconds": 800.0}})) == 0
    out = capsys.readouterr().out
    print(out)
    assert "faults: 3 bench runs in the faults' copies, 12.50 core-minutes of the 40 of the faults line, within" in out


def test_a_faults_check_without_its_folder_fails(tmp_path, capsys):
    assert times.main(write_report(tmp_path, {"faults": {"status": "pass", "seconds": 5.0}})) == 1
    assert "no faults folder" in capsys.readouterr().err


@pytest.mark.parametrize("longer, code", [(480.0, 0), (480.5, 1)])
def test_one_run_just_past_eight_core_minutes_fails(tmp_path, capsys, longer, code):
    print(f"loop runs of {longer} and 10 s")
    make_run(tmp_path / "spec" / "loop" / "tt_n_8", 1000.0, 1000.0 + longer, start="command.log.cmd", end="command.log")
    make_run(tmp_path / "spec" / "loop" / "tt_n_12", 1000.0, 1010.0, start="command.log.cmd", end="command.log")
    assert times.main(write_report(tmp_path, {"spec": {"status": "pass", "seconds": 100.0}})) == code
    out = capsys.readouterr().out
    assert (f"the longest took {longer / 60:.2f} core-minutes, OVER the 8" in out) == bool(code)


def test_the_table_prints_bench_lines(tmp_path, capsys):
    make_run(tmp_path / "spec" / "load" / "tt", 1000.0, 1030.0)
    make_run(tmp_path / "spec" / "cout" / "tt", 1000.0, 1006.0)
    report = {"name": "apadrop", "checks": {"spec": {"status": "open", "seconds": 40.0}}}
    (tmp_path / "report.json").write_text(json.dumps(report))
    assert times.main(str(tmp_path / "report.json")) == 0
    out = capsys.readouterr().out
    print(out)
    assert "bench load: 1 runs, 30.0 core-seconds (wall time of each run); load and snm: 2 core-minutes" in out
    assert "bench cout: 1 runs, 6.0 core-seconds (wall time of each run); boost_osc and cout: 3 core-minutes" in out
    assert "budget load and snm: 0.50 core-minutes of 2, within" in out
