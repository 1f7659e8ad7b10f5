"""Loop bench rules and the d_cosim boundary"""

import math
import shutil

import pytest

from apadrop import core, loop, loopbench, runner, spec, tables
from conftest import CASES, ROOT, SPEC

LOOP_CASES = CASES / "loop"
CYCLE = 100e-9
ENABLE = loopbench.ENABLE_NS * 1e-9
VIN = 1.2


def trace(lock_cycle=100, drop_cycle=None, cycles=900, rail_cycles=0, ripple_mv=10.0, settle_mv=0.0, dither=True, rail_code=0):
    """A made-up run sampled ten times a cycle: a rail, a climb, then a limit cycle of ripple_mv about 0.9 V."""
    data = {"time": [], "vreg": [], "code": [], "dither": [], "locked": []}
    for k in range(cycles * 10):
        t = ENABLE + k * CYCLE / 10
        number = k // 10
        if number < rail_cycles:
            code, vreg = rail_code, 0.0
        else:
            code, vreg = 150 + (k // 10) % 3, 0.9 + 0.5e-3 * ripple_mv * math.sin(2 * math.pi * k / 40)
        if lock_cycle is not None and lock_cycle <= number < lock_cycle + 256:
            vreg += 0.5e-3 * settle_mv * math.sin(2 * math.pi * k / 400)
        locked = 1.0 if lock_cycle is not None and number >= lock_cycle and (drop_cycle is None or number < drop_cycle) else 0.0
        data["time"].append(t)
        data["vreg"].append(vreg)
        data["code"].append(float(code))
        data["dither"].append(1.0 if dither and k % 3 == 0 else 0.0)
        data["locked"].append(locked)
    return data


# Run rules
def test_a_held_lock_gives_every_figure():
    figures = loopbench.analyse(trace(lock_cycle=100, settle_mv=30.0), VIN)
    print(figures)
    assert figures.lock_us == pytest.approx(10.0, abs=0.02)
    assert figures.ripple_mv == pytest.approx(10.0, rel=0.02)
    assert figures.settling_mv == pytest.approx(40.0, rel=0.05)
    assert figures.vreg_v == pytest.approx(0.9 - 0.020, abs=1e-3)
    assert figures.headroom_v == pytest.approx(VIN - 0.9 - 0.020, abs=1e-3)
    assert figures.vreg_mean_v == pytest.approx(0.9, abs=1e-4)
    assert not figures.void and figures.steps > 0


@pytest.mark.parametrize("drop, held", [(100 + 383, False), (100 + 385, True)])
def test_lock_lost_inside_the_window_is_no_lock(drop, held):
    figures = loopbench.analyse(trace(lock_cycle=100, drop_cycle=drop), VIN)
    print(figures.lock_us, figures.notes)
    assert (figures.lock_us < 1000) == held


@pytest.mark.parametrize("lock_cycle, held", [(498, True), (501, False)])
def test_lock_after_500_cycles_is_no_lock(lock_cycle, held):
    figures = loopbench.analyse(trace(lock_cycle=lock_cycle), VIN)
    print(figures.lock_us, figures.notes)
    assert (figures.lock_us < 1000) == held


@pytest.mark.parametrize("rail, held", [(63, True), (64, False)])
def test_a_rail_held_64_cycles_stops_the_run(rail, held):
    figures = loopbench.analyse(trace(lock_cycle=120, rail_cycles=rail, rail_code=1023), VIN)
    print(figures.lock_us, figures.notes)
    assert (figures.lock_us < 1000) == held


def rail_dither(data, cycles, samples):
    """Set SWD over the first cycles: high at the given samples of each cycle (0 to 9), low elsewhere."""
    for k in range(cycles * 10):
        data["dither"][k] = 1.0 if k % 10 in samples else 0.0
    return data


@pytest.mark.parametrize("rail, held", [(63, True), (64, False)])
def test_code_0_with_the_dither_off_for_64_cycles_stops_the_run(rail, held):
    data = rail_dither(trace(lock_cycle=120, rail_cycles=rail, rail_code=0), rail, ())
    figures = loopbench.analyse(data, VIN)
    print(figures.lock_us, figures.notes)
    assert (figures.lock_us < 1000) == held
    if held:
        assert figures.lock_us == pytest.approx(12.0, abs=0.02)
    else:
        assert figures.notes == ["the code sat at a rail for 64 cycles from cycle 0"]


def test_code_0_with_the_dither_on_is_no_rail():
    data = rail_dither(trace(lock_cycle=120, rail_cycles=64, rail_code=0), 64, range(10))
    figures = loopbench.analyse(data, VIN)
    print(figures.lock_us, figures.notes)
    assert figures.lock_us == pytest.approx(12.0, abs=0.02)


@pytest.mark.parametrize("samples", [(4, 5), (0,), (9,)])
def test_code_0_with_the_dither_pulsing_is_no_rail(samples):
    # SWD high on a few samples of each cycle, at its start, middle or end: the accumulator still holds a fraction
    data = rail_dither(trace(lock_cycle=120, rail_cycles=64, rail_code=0), 64, samples)
    figures = loopbench.analyse(data, VIN)
    print(samples, figures.lock_us, figures.notes)
    assert figures.lock_us == pytest.approx(12.0, abs=0.02)


def test_a_run_that_ends_inside_the_window_is_no_lock():
    figures = loopbench.analyse(trace(lock_cycle=100, cycles=100 + 380), VIN)
    print(figures.notes)
    assert figures.lock_us == 1000 and "before the locked window" in figures.notes[0]


def test_no_lock_prints_lock_us_1000_alone():
    figures = loopbench.analyse(trace(lock_cycle=None), VIN)
    assert loopbench.printed(figures, 5.0) == ["lock_us = 1000"]
    assert loopbench.printed(figures, 0.0) == ["lock_noload_us = 1000"]


def test_a_locked_window_with_no_step_is_void():
    data = trace(lock_cycle=100, dither=False)
    data["code"] = [150.0] * len(data["code"])
    figures = loopbench.analyse(data, VIN)
    assert figures.void and figures.steps == 0


def test_no_load_figures_take_the_projects_names():
    lines = loopbench.printed(loopbench.analyse(trace(lock_cycle=100), VIN), 0.0)
    print(lines)
    assert [line.split(" = ")[0] for line in lines] == ["lock_noload_us", "vreg_noload_v", "headroom_noload_v", "ripple_noload_mv",
                                                         "settling_noload_mv", "vreg_mean_noload_v"]


@pytest.mark.parametrize("first, second", [(0.88, 0.92), (0.92, 0.88)])
def test_the_lowest_and_highest_vreg_are_taken_in_either_order(first, second):
    data = trace(lock_cycle=100, ripple_mv=0.0)
    start = ENABLE + 150 * CYCLE
    for k, t in enumerate(data["time"]):
        if start <= t < start + CYCLE:
            data["vreg"][k] = first
        if start + 50 * CYCLE <= t < start + 51 * CYCLE:
            data["vreg"][k] = second
    figures = loopbench.analyse(data, VIN)
    assert figures.vreg_v == pytest.approx(0.88) and figures.headroom_v == pytest.approx(VIN - 0.92)


def test_an_empty_trace_fails():
    with pytest.raises(loopbench.BenchError, match="no trace"):
        loopbench.analyse({"time": [], "vreg": [], "code": [], "dither": [], "locked": []}, VIN)


# Behavioural elements
def test_the_ring_curve_goes_on_in_ln_f_past_the_staircase():
    steps = [core.StepFigures(0.9, 100.0, 50.0, 50.0, 1000.0, 900.0), core.StepFigures(0.95, 120.0, 55.0, 60.0, 980.0, 880.0)]
    volts, hz = loopbench.ring_curve(steps, 1.2)
    slope = math.log(1.2) / 0.05
    print(list(zip(volts, hz)))
    assert volts == [0.0, 0.9, 0.95, 1.5]
    assert hz[0] == pytest.approx(100e6 * math.exp(-slope * 0.9))
    assert hz[-1] == pytest.approx(120e6 * math.exp(slope * 0.55))


def test_a_falling_ring_curve_fails():
    steps = [core.StepFigures(0.9, 120.0, 50.0, 60.0, 1000.0, 900.0), core.StepFigures(0.95, 100.0, 55.0, 50.0, 980.0, 880.0)]
    with pytest.raises(loopbench.BenchError, match="does not rise"):
        loopbench.ring_curve(steps, 1.2)


def test_table_currents_fall_to_zero_under_the_sweep_only_when_asked():
    assert loopbench.pwl([0.4, 0.5], [-40.0, -50.0], 1e-6, to_zero=True).startswith("pwl(v(vreg), 0.0000, 0.000000e+00, 0.4000")
    assert loopbench.pwl([0.4, 0.5], [10.0, 12.0], 1e-6).startswith("pwl(v(vreg), -0.6000, 1.000000e-05, 0.4000")


# Controller ports
def test_port_lists_are_read_msb_first(tmp_path):
    path = tmp_path / "inputs.h"
    path.write_text("/* Generated code: do not edit. */\nVL_DATA(8,fref,0,0)\nVL_DATA(8,n,5,0)\n")
    assert loopbench.port_bits(path) == ["fref", "n5", "n4", "n3", "n2", "n1", "n0"]


@pytest.mark.parametrize("text, message", [("", "lists no ports"), ("VL_DATA(8 fref)\n", "not parsed")])
def test_a_bad_port_list_fails(tmp_path, text, message):
    path = tmp_path / "outputs.h"
    path.write_text(text)
    with pytest.raises(loopbench.BenchError, match=message):
        loopbench.port_bits(path)
    with pytest.raises(loopbench.BenchError, match="is missing"):
        loopbench.port_bits(tmp_path / "none.h")


def test_the_controller_ports_must_all_be_there():
    inputs = ["fref", "freg", "fboost", "enable", "n5", "n4", "n3", "n2", "n1", "n0"]
    outputs = ["swd", "lock", "boost_en"] + [f"sw{bit}" for bit in range(9, -1, -1)]
    nets = loopbench.controller_nets(inputs, outputs)
    assert nets[0][1] == "fdiv"
    with pytest.raises(loopbench.BenchError, match="inputs"):
        loopbench.controller_nets(inputs[:-1], outputs)
    with pytest.raises(loopbench.BenchError, match="outputs"):
        loopbench.controller_nets(inputs, outputs + ["sw10"])


def test_a_known_code_crosses_the_d_cosim_boundary_unreversed(tmp_path, need_ngspice):
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not on PATH")
    library, inputs, outputs = loopbench.build_library(tmp_path / "library", LOOP_CASES, files=("code_probe.v",), top="code_probe")
    print(f"library ports: inputs {inputs}, outputs {outputs}")
    n = 0b101100
    context = dict(n_bits=[{"index": index, "level": (n >> index) & 1} for index in reversed(range(6))], inputs=inputs,
                   outputs=outputs, library=str(library))
    job = runner.Job("probe", LOOP_CASES / "code_probe.sp.j2", context, measures=("code_read",))
    code = runner.run_one(job, tmp_path).measures["code_read"]
    print(f"n = {n:06b} sent, code {round(code):010b} read, {(n << 4) | 0b0011:010b} expected")
    assert round(code) == (n << 4) | 0b0011


# Bench against the loop model
def bench_figure(corner, n, name):
    log = ROOT / "build" / "signoff" / "apadrop" / "spec" / "loop" / f"{corner}_n_{n}" / "command.log"
    if not log.is_file():
        pytest.fail(f"{log} is missing: run signoff run signoff/apadrop.toml first")
    values = [float(line.split("=")[1]) for line in log.read_text().splitlines() if line.startswith(f"{name} = ")]
    if len(values) != 1:
        pytest.fail(f"{log} prints {name} {len(values)} times, once expected")
    return values[0]


@pytest.mark.signoff
@pytest.mark.xfail(strict=True, reason="listed miss plan:test:bench_model_lock_tt12 in signoff/pending: at TRIM 2 the bench locks in 11.1 us "
                                       "and the model in 14.1 us, 21 % apart")
def test_bench_agrees_with_the_loop_model_at_tt_n12():
    design = spec.load(SPEC)
    results = loop.model(design, loop.settings_of(design), say=lambda line: None)
    model = next(result for result in results if result.corner == "tt_1p20V_27C" and result.n == 12 and result.load_ma == 5.0)
    lock_us, vreg = bench_figure("tt_1p20V_27C", 12, "lock_us"), bench_figure("tt_1p20V_27C", 12, "vreg_mean_v")
    print(f"tt_1p20V_27C, N = 12, 5 mA: bench lock {lock_us:.2f} us and VREG {vreg:.4f} V, model {model.lock_us:.2f} us and {model.vreg:.4f} V")
    assert lock_us == pytest.approx(model.lock_us, rel=0.15)
    assert vreg == pytest.approx(model.vreg, abs=0.010)


# Bench inputs
def test_a_run_outside_signoff_stops_with_a_message(monkeypatch):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_N", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(loopbench.BenchError, match="signoff did not set SIGNOFF_CORNER, SIGNOFF_N"):
        loopbench.run_bench(ROOT)


def bench_environment(monkeypatch, tmp_path, corner="tt_1p20V_27C", n="12", folder=None):
    """Set what signoff sets for a bench run, with the netlist and header missing under tmp_path."""
    environment = {"SIGNOFF_CORNER": corner, "SIGNOFF_N": n, "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "netlist.spice"), "SIGNOFF_DIR": str(folder or tmp_path)}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)


@pytest.mark.parametrize("corner, n, message", [("nokit_1p20V_27C", "12", "corner nokit_1p20V_27C is not in"),
                                                ("tt_1p20V_27C", "twelve", "SIGNOFF_N is 'twelve'"),
                                                ("tt_1p20V_27C", "12.5", "SIGNOFF_N is '12.5'")])
def test_a_garbled_corner_or_n_stops_the_bench(monkeypatch, tmp_path, corner, n, message):
    bench_environment(monkeypatch, tmp_path, corner, n)
    with pytest.raises(loopbench.BenchError, match=message):
        loopbench.run_bench(ROOT)


def test_a_missing_netlist_stops_the_bench(monkeypatch, tmp_path):
    bench_environment(monkeypatch, tmp_path)
    with pytest.raises(tables.TableError, match="netlist.spice is missing"):
        loopbench.run_bench(ROOT)


@pytest.mark.parametrize("kind", ["file", "missing"])
def test_a_run_folder_that_is_not_a_folder_stops_the_bench(monkeypatch, tmp_path, kind):
    folder = tmp_path / "trace.dat" if kind == "file" else tmp_path / "nofolder"
    if kind == "file":
        folder.write_text("0 0\n")
    bench_environment(monkeypatch, tmp_path, folder=folder)
    with pytest.raises(loopbench.BenchError, match="SIGNOFF_DIR is .* which is not a folder"):
        loopbench.run_bench(ROOT)
