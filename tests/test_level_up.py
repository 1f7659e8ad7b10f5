"""Edge count, delay, current and hold figures of the level shifter bench"""

import importlib.util

import pytest

from conftest import ROOT


def load_bench():
    spec = importlib.util.spec_from_file_location("level_up_bench", ROOT / "benches" / "level_up.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load_bench()
PERIOD = 1e-9
STEP = PERIOD / 100


def square(count, period, delay=0.0, high=1.0, skip_rises=()):
    """Times and a square wave of count periods that rises at delay + k period, leaving out the rises listed."""
    time, wave = [], []
    steps = int(count * period / STEP)
    for k in range(steps + 1):
        t = k * STEP
        cycle = int((t - delay) // period) if t >= delay else -1
        phase = (t - delay) - cycle * period
        on = cycle >= 0 and phase < period / 2 and cycle not in skip_rises
        time.append(t)
        wave.append(high if on else 0.0)
    return time, wave


def edges_for(divided_skips=(), extra_glitch=None):
    cycles = bench.SKIP + bench.CYCLES + 3
    time, freg = square(cycles, PERIOD)
    _, fdiv = square(cycles, 2 * PERIOD, delay=0.2 * PERIOD, skip_rises=divided_skips)
    if extra_glitch is not None:
        for k, t in enumerate(time):
            if extra_glitch <= t < extra_glitch + 0.05 * PERIOD:
                fdiv[k] = 1.0 - fdiv[k]
    rises = bench.crossings(time, freg, 0.5, True)
    window = bench.count_window(rises, bench.SKIP, bench.CYCLES)
    return bench.output_cycles(bench.crossings(time, fdiv, 0.5, True), window)


def test_a_clean_divide_by_two_counts_exactly_32():
    print("clean divider")
    assert edges_for() == 32


def test_one_lost_output_cycle_counts_31():
    print("one output cycle left out")
    assert edges_for(divided_skips=(10,)) == 31


def test_a_glitch_counts_33():
    print("one glitch on the output")
    assert edges_for(extra_glitch=20.25 * PERIOD) == 33


def test_the_count_does_not_depend_on_the_output_phase():
    print("output delayed by 1.3 input periods")
    cycles = bench.SKIP + bench.CYCLES + 3
    time, freg = square(cycles, PERIOD)
    _, fdiv = square(cycles, 2 * PERIOD, delay=1.3 * PERIOD)
    window = bench.count_window(bench.crossings(time, freg, 0.5, True), bench.SKIP, bench.CYCLES)
    assert bench.output_cycles(bench.crossings(time, fdiv, 0.5, True), window) == 32


def test_too_few_input_cycles_fail():
    print("run shorter than the window")
    time, freg = square(bench.SKIP + bench.CYCLES, PERIOD)
    with pytest.raises(bench.BenchError, match="rose"):
        bench.count_window(bench.crossings(time, freg, 0.5, True), bench.SKIP, bench.CYCLES)


def test_worst_delay_is_the_larger_in_either_order():
    print("worst delay, both orders")
    rises = [0.0, 1.0, 2.0, 3.0]
    assert bench.worst_delay(rises, [1.2, 2.3], (0.5, 3.5)) == pytest.approx(0.3)
    assert bench.worst_delay(rises, [1.3, 2.2], (0.5, 3.5)) == pytest.approx(0.3)


def test_an_output_edge_before_any_input_rise_fails():
    print("output edge before the first input rise")
    with pytest.raises(bench.BenchError, match="before any input rise"):
        bench.worst_delay([1.0, 2.0], [0.6], (0.5, 3.0))


def test_mean_current_of_a_ramp_and_a_window_outside_the_run():
    print("mean of a ramp")
    time = [0.0, 1.0, 2.0]
    assert bench.mean_value(time, [0.0, 1.0, 2.0], 0.5, 1.5) == pytest.approx(1.0)
    with pytest.raises(bench.BenchError, match="outside the run"):
        bench.mean_value(time, [0.0, 1.0, 2.0], 0.5, 2.5)


def test_held_level_just_inside_and_just_past_a_switch():
    print("output that stays, output that switches")
    assert bench.held_level([0.0, 0.04, 0.01], 1.2) == pytest.approx(0.04)
    assert bench.held_level([1.2, 1.15, 1.2], 1.2) == pytest.approx(0.05)
    assert bench.held_level([0.0, 0.7, 1.2], 1.2) == pytest.approx(1.2)


def test_a_garbled_or_missing_table_fails(tmp_path):
    print("garbled and missing wrdata files")
    good = tmp_path / "good.txt"
    good.write_text("time v(freg) v(fdiv)\n0 0 0\n1e-9 1 0\n2e-9 0 1\n")
    time, waves = bench.read_table(good, ["freg", "fdiv"])
    assert time == [0.0, 1e-9, 2e-9] and waves["fdiv"] == [0.0, 0.0, 1.0]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(freg) v(fdiv)\n0 0 0\n1e-9 1 x\n2e-9 0 1\n")
    with pytest.raises(bench.BenchError, match="not numeric"):
        bench.read_table(garbled, ["freg", "fdiv"])
    short = tmp_path / "short.txt"
    short.write_text("time v(freg) v(fdiv)\n0 0 0\n1e-9 1\n2e-9 0 1\n")
    with pytest.raises(bench.BenchError, match="fields"):
        bench.read_table(short, ["freg", "fdiv"])
    backwards = tmp_path / "backwards.txt"
    backwards.write_text("time v(freg) v(fdiv)\n0 0 0\n2e-9 1 0\n1e-9 0 1\n")
    with pytest.raises(bench.BenchError, match="does not rise"):
        bench.read_table(backwards, ["freg", "fdiv"])
    with pytest.raises(bench.BenchError, match="was not written"):
        bench.read_table(tmp_path / "none.txt", ["freg", "fdiv"])


def test_an_unknown_corner_fails(monkeypatch):
    print("corner without replica frequencies")
    monkeypatch.setenv("SIGNOFF_CORNER", "sf_1p20V_27C")
    with pytest.raises(bench.BenchError, match="no replica frequencies"):
        bench.main()


def test_the_largest_step_is_the_smaller_of_the_share_and_the_bound():
    print("period share against the bound, both ways round")
    assert bench.largest_step(bench.COUNT, 1e-6) == pytest.approx(20e-9)
    assert bench.largest_step(bench.COUNT, 10e-9) == pytest.approx(0.25e-9)
    assert bench.largest_step(bench.TIMING, 6.25e-9) == pytest.approx(125e-12)
    assert bench.largest_step(bench.HELD) == pytest.approx(20e-9)


def test_the_deck_carries_options_only_when_a_run_has_them(monkeypatch):
    print("options line")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    lines = bench.deck("edges_0p40", 1.2, 0.4, "pulse(0 0.4 1n 1n 1n 1n 4n)", 1e-6, 20e-9, bench.options(bench.SLOW)).splitlines()
    assert ".options trtol=1 chgtol=1e-16" in lines
    assert lines.index(".options trtol=1 chgtol=1e-16") < lines.index(".tran 2e-08 1e-06 0 2e-08")
    plain = bench.deck("edges_vin", 1.2, 1.2, "pulse(0 1.2 1n 1n 1n 1n 4n)", 1e-6, 1e-10).splitlines()
    assert not any(line.startswith(".options") for line in plain)


def test_each_run_gets_its_step_control_and_the_bench_prints_its_cpu(monkeypatch, tmp_path, capsys):
    print("step control of each run")
    used = []

    def clocked(folder, name, vin, vreg, mhz, steps, starts=None):
        used.append((name, steps))
        return {"edges": 32, "delay_ps": 1000.0, "current_ua": 30.0}

    monkeypatch.setattr(bench, "clocked", clocked)
    monkeypatch.setattr(bench, "held", lambda folder, name, vin, vreg: (0.001, 0.002, 0.0))
    for name, value in (("SIGNOFF_CORNER", "tt_1p20V_27C"), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, value)
    bench.main()
    assert dict(used) == {"edges_0p40": bench.SLOW, "edges_0p70": bench.COUNT, "edges_vin": bench.COUNT,
                          "start_00": bench.COUNT, "start_01": bench.COUNT, "start_10": bench.COUNT, "start_11": bench.COUNT,
                          "lock": bench.TIMING}
    captured = capsys.readouterr()
    assert "static_ua = 0.0020" in captured.out
    assert [line for line in captured.err.splitlines() if line.startswith("# core seconds: ")]


def write_run(folder, vin, fdiv_rises, period=1e-9):
    """A run folder whose FDIV rises at the given times and falls half a period later."""
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(f"* run\nvvin vin 0 {vin}\n")
    rows = ["time v(freg) v(fdiv) i(vvin) i(vvreg)"]
    times = sorted({0.0, 10 * period} | {t + d for t in fdiv_rises for d in (-0.01e-9, 0.01e-9, period / 2 - 0.01e-9, period / 2 + 0.01e-9)})
    for t in times:
        high = any(rise <= t < rise + period / 2 for rise in fdiv_rises)
        rows.append(f"{t:.6e} 0 {vin if high else 0.0} 0 0")
    (folder / "wave.txt").write_text("\n".join(rows) + "\n")


def test_the_comparison_gives_the_largest_shift_in_either_order(tmp_path, capsys):
    print("two runs, FDIV shifted by 3 ps and by 7 ps")
    write_run(tmp_path / "old" / "edges_vin", 1.2, [1e-9, 3e-9])
    write_run(tmp_path / "new" / "edges_vin", 1.2, [1.003e-9, 2.993e-9])
    [(name, old, new, largest)] = bench.compare(tmp_path / "old", tmp_path / "new")
    assert (name, old, new) == ("edges_vin", 4, 4)
    assert largest == pytest.approx(7.0, abs=0.01)
    [(_, _, _, reverse)] = bench.compare(tmp_path / "new", tmp_path / "old")
    assert reverse == pytest.approx(7.0, abs=0.01)
    assert bench.main_compare(tmp_path / "old", tmp_path / "new") == 0
    assert "edges_vin: 4 FDIV edges before, 4 after, largest shift 7.0 ps" in capsys.readouterr().out


def test_a_comparison_with_a_lost_edge_fails(tmp_path, capsys):
    print("one output rise lost")
    write_run(tmp_path / "old" / "edges_0p40", 1.2, [1e-9, 3e-9])
    write_run(tmp_path / "new" / "edges_0p40", 1.2, [1e-9])
    assert bench.compare(tmp_path / "old", tmp_path / "new") == [("edges_0p40", 4, 2, None)]
    assert bench.main_compare(tmp_path / "old", tmp_path / "new") == 1
    assert "COUNTS DIFFER" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["no new run", "no vvin", "garbled vvin", "empty old folder", "no old folder"])
def test_a_comparison_of_missing_or_garbled_runs_fails(tmp_path, case):
    print(case)
    if case != "no old folder":
        (tmp_path / "old").mkdir()
    if case != "empty old folder" and case != "no old folder":
        write_run(tmp_path / "old" / "lock", 1.2, [1e-9])
    if case in ("no vvin", "garbled vvin"):
        write_run(tmp_path / "new" / "lock", 1.2, [1e-9])
        line = "vvin vin 0 1.2\n"
        deck = tmp_path / "new" / "lock" / "deck.sp"
        deck.write_text(deck.read_text().replace(line, "" if case == "no vvin" else "vvin vin 0 high\n"))
    with pytest.raises(bench.BenchError):
        bench.compare(tmp_path / "old", tmp_path / "new")


def test_options_and_the_finer_second_attempt():
    print("options lines and the finer step control")
    assert bench.options(bench.COUNT) == ""
    assert bench.options(bench.HELD) == "method=gear trtol=2 chgtol=1e-16"
    assert bench.finer(bench.SLOW) == bench.Steps(50, 10e-9, "trap", 0.5, 1e-16)
    assert bench.finer(bench.COUNT) == bench.Steps(80, 10e-9)
    assert bench.finer(bench.HELD) == bench.Steps(None, 10e-9, "gear", 1.0, 1e-16)


def fake_attempts(outcomes, seen):
    """An attempt() that leaves a deck and a log and then raises or returns the next outcome."""
    def attempt(run, text, stop_early=False):
        run.mkdir(parents=True, exist_ok=True)
        (run / "deck.sp").write_text(text)
        (run / "run.log").write_text("log\n")
        seen.append((text, stop_early))
        outcome = outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        return outcome
    return attempt


def test_a_run_stopped_on_a_small_step_runs_once_more_with_finer_steps(monkeypatch, tmp_path):
    print("first attempt stops, second one finishes")
    seen = []
    monkeypatch.setattr(bench, "attempt", fake_attempts([bench.StepTooSmall("timestep too small"), ([0.0, 1.0], {})], seen))
    result = bench.simulate(tmp_path, "edges_0p70", lambda step, text: f"{step:.4g} {text}", bench.COUNT, 18e-9)
    assert result == ([0.0, 1.0], {})
    assert seen == [("4.5e-10 ", True), ("2.25e-10 ", False)]
    assert (tmp_path / "edges_0p70" / "deck_stopped.sp").read_text() == "4.5e-10 "
    assert (tmp_path / "edges_0p70" / "run_stopped.log").is_file()


def test_a_second_stop_fails(monkeypatch, tmp_path):
    print("both attempts stop")
    seen = []
    monkeypatch.setattr(bench, "attempt", fake_attempts([bench.StepTooSmall("first"), bench.BenchError("second")], seen))
    with pytest.raises(bench.BenchError, match="second"):
        bench.simulate(tmp_path, "edges_0p40", lambda step, text: text, bench.SLOW, 1e-6)
    assert seen == [("trtol=1 chgtol=1e-16", True), ("trtol=0.5 chgtol=1e-16", False)]


def test_only_a_small_step_is_run_again(monkeypatch, tmp_path):
    print("other ngspice errors fail at once")
    seen = []
    monkeypatch.setattr(bench, "attempt", fake_attempts([bench.BenchError("singular matrix")], seen))
    with pytest.raises(bench.BenchError, match="singular"):
        bench.simulate(tmp_path, "lock", lambda step, text: text, bench.TIMING, 6.25e-9)
    assert len(seen) == 1


@pytest.mark.parametrize("log, stop_early, error", [
    ("doAnalyses: TRAN:  Timestep too small; time = 7.07e-08, timestep = 1.15e-21: trouble with node \"freg\"\n", True, "StepTooSmall"),
    ("doAnalyses: TRAN:  Timestep too small; time = 7.07e-08\n", False, "BenchError"),
    ("Error: singular matrix\ndoAnalyses: TRAN:  Timestep too small\n", True, "BenchError"),
])
def test_an_attempt_tells_a_small_step_from_other_failures(monkeypatch, tmp_path, log, stop_early, error):
    print(f"ngspice log {log!r}, stop early {stop_early}")
    monkeypatch.setattr(bench.subprocess, "run", lambda *args, **kwargs: bench.subprocess.CompletedProcess(args, 0, log, ""))
    with pytest.raises(bench.BenchError) as raised:
        bench.attempt(tmp_path / "run", "* deck\n", stop_early=stop_early)
    assert type(raised.value).__name__ == error
