# Boost ring post-processor tests

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "boost_osc_post.py"
HEADER = "time v(en) v(fboost) v(vin) i(vin)"

# Rows of the boost_osc bench
LIMITS = {"period_max_ns": ("max", 6.25), "period_min_ns": ("min", 2.0), "start_periods": ("max", 1.0),
          "stop_periods": ("max", 1.0), "stopped_v": ("max", 0.1), "stopped_ua": ("max", 0.5)}

# Enable timing of benches/boost_osc.sp, in ns
START, RUN, STEP, GAP = 10.0, 36.0, 0.9, 28.0
SLOT = RUN + 4 * STEP + GAP
PULSES = 5
VIN = 1.2
EDGE = 0.02
RAMP = 0.05


def delay(offset):
    # Time from the middle of an EN ramp to the middle of a clock edge placed offset after the ramp starts
    return offset + EDGE / 2 - RAMP / 2


def pulse(index, period=3.4, first=0.2, stop=0.1, low=0.0, current=0.002):
    # One enable pulse; stop is the time from EN falling to the last FBOOST edge, current the stopped uA after it
    return {"period": period, "first": first, "stop": stop, "low": low, "current": current,
            "rise": START + index * SLOT, "fall": START + index * SLOT + RUN + index * STEP}


def waves(pulses, idle_current=0.002, idle_low=0.0):
    # Build the enable and clock as piecewise-linear traces and sample them at every corner
    enable, clock, level = [(0.0, 0.0)], [(0.0, idle_low)], idle_low
    for spec in pulses:
        rise, fall, period = spec["rise"], spec["fall"], spec["period"]
        enable += [(rise, 0.0), (rise + RAMP, VIN), (fall, VIN), (fall + RAMP, 0.0)]
        clock.append((rise, level))
        level = spec["low"]
        high, t = False, rise + spec["first"]
        while t < fall:
            clock += [(t, VIN if high else spec["low"]), (t + EDGE, spec["low"] if high else VIN)]
            high, t = not high, t + period / 2
        if spec["stop"] is not None:
            last = fall + spec["stop"]
            if not high:
                clock += [(fall + spec["stop"] / 2, spec["low"]), (fall + spec["stop"] / 2 + EDGE, VIN)]
            clock += [(last, VIN), (last + EDGE, spec["low"])]
        elif high:
            clock += [(fall, VIN), (fall + EDGE, spec["low"])]
    end = START + PULSES * SLOT
    corners = np.unique(np.round(np.concatenate([[t for t, _ in enable + clock], np.arange(0.0, end, 0.05)]), 6))
    time = np.array([t for t in corners if t <= end])
    en = np.interp(time, *zip(*enable))
    fboost = np.interp(time, *zip(*clock))

    # Draw 50 uA while running and each window's stopped current once its pulse has ended
    current = np.full_like(time, idle_current)
    for spec in pulses:
        current[time >= spec["rise"] + RAMP] = 50.0
        current[time >= spec["fall"]] = spec["current"]
    return time * 1e-9, en, fboost, np.full_like(time, VIN), -current * 1e-6


def write(folder, columns, header=HEADER):
    with open(folder / "boost_wave.txt", "w") as handle:
        handle.write(header + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    print(f"{Path(folder).name}: exit {result.returncode}, {figures or result.stderr.strip()}")
    return result, figures


def figures_of(tmp_path, pulses, **kwargs):
    write(tmp_path, waves(pulses, **kwargs))
    result, figures = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert set(figures) == set(LIMITS), result.stdout
    return figures


def passes(name, value):
    kind, limit = LIMITS[name]
    return value <= limit if kind == "max" else value >= limit


# Waveforms with known figures

def test_nominal(tmp_path):
    figures = figures_of(tmp_path, [pulse(k) for k in range(PULSES)])
    assert figures["period_max_ns"] == pytest.approx(3.4, abs=1e-3)
    assert figures["period_min_ns"] == pytest.approx(3.4, abs=1e-3)
    assert figures["start_periods"] == pytest.approx(delay(0.2) / 3.4, abs=1e-4)
    assert figures["stop_periods"] == pytest.approx(delay(0.1) / 3.4, abs=1e-4)
    assert figures["stopped_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["stopped_ua"] == pytest.approx(0.002, abs=1e-6)
    assert all(passes(name, value) for name, value in figures.items())


def test_stop_on_low_phase(tmp_path):
    # A ring stopped while FBOOST is low makes no edge after EN falls
    figures = figures_of(tmp_path, [pulse(k, stop=None) for k in range(PULSES)])
    assert figures["stop_periods"] == pytest.approx(0.0, abs=1e-9)


# Cases just past each limit

@pytest.mark.parametrize("name, changes", [
    ("period_max_ns", {"period": 6.26}),
    ("period_min_ns", {"period": 1.99}),
    ("start_periods", {"first": 3.4 * 1.01 - delay(0.0)}),
    ("stop_periods", {"stop": 3.4 * 1.01 - delay(0.0)}),
    ("stopped_v", {"low": 0.101}),
    ("stopped_ua", {"current": 0.501}),
], ids=["period_long", "period_short", "start", "stop", "level", "current"])
def test_just_past_limit(tmp_path, name, changes):
    pulses = [pulse(k) for k in range(PULSES)]
    pulses[2] = pulse(2, **changes)
    figures = figures_of(tmp_path, pulses)
    assert not passes(name, figures[name]), figures[name]
    assert abs(figures[name] - LIMITS[name][1]) < 0.02 * LIMITS[name][1]


# Worst of unequal pulses, in both orders

@pytest.mark.parametrize("order", [(0, 4), (4, 0)], ids=["first", "last"])
@pytest.mark.parametrize("name, field, odd, expected", [
    ("period_max_ns", "period", 3.6, 3.6),
    ("period_min_ns", "period", 3.2, 3.2),
    ("start_periods", "first", 0.5, delay(0.5) / 3.4),
    ("stop_periods", "stop", 0.6, delay(0.6) / 3.4),
    ("stopped_v", "low", 0.05, 0.05),
    ("stopped_ua", "current", 0.2, 0.2),
], ids=["period_long", "period_short", "start", "stop", "level", "current"])
def test_worst_pulse(tmp_path, order, name, field, odd, expected):
    odd_index, _ = order
    pulses = [pulse(k, **({field: odd} if k == odd_index else {})) for k in range(PULSES)]
    figures = figures_of(tmp_path, pulses)
    assert figures[name] == pytest.approx(expected, rel=2e-3)


def test_idle_window_counts(tmp_path):
    # The stopped window before the first pulse is judged too
    figures = figures_of(tmp_path, [pulse(k) for k in range(PULSES)], idle_current=0.3, idle_low=0.07)
    assert figures["stopped_ua"] == pytest.approx(0.3, rel=2e-3)
    assert figures["stopped_v"] == pytest.approx(0.07, rel=2e-3)


# Inputs that must stop the run

def test_missing_file_fails(tmp_path):
    result, figures = run_post(tmp_path)
    assert result.returncode != 0 and not figures


@pytest.mark.parametrize("damage", ["garbled", "header", "short", "columns"])
def test_bad_file_fails(tmp_path, damage):
    write(tmp_path, waves([pulse(k) for k in range(PULSES)]))
    path = tmp_path / "boost_wave.txt"
    lines = path.read_text().splitlines()
    if damage == "garbled":
        lines[500] = "1.0e-9 0.0 nan? 1.2 -1e-6"
    elif damage == "header":
        lines[0] = "time v(en) v(vin) v(fboost) i(vin)"
    elif damage == "short":
        lines = lines[:50]
    else:
        lines[700] = " ".join(lines[700].split()[:4])
    path.write_text("\n".join(lines) + "\n")
    result, figures = run_post(tmp_path)
    assert result.returncode != 0 and not figures


def test_missing_pulse_fails(tmp_path):
    write(tmp_path, waves([pulse(k) for k in range(PULSES - 1)]))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0 and not figures


def test_dead_ring_fails(tmp_path):
    # A ring that never starts gives no period, so the run must fail
    write(tmp_path, waves([pulse(k, first=1e6, stop=None) for k in range(PULSES)]))
    result, figures = run_post(tmp_path)
    assert result.returncode != 0 and not figures


# Run folder from signoff

def run_without_folder(tmp_path, folder):
    # Run from a folder that holds good waves, so a fall-back to the current folder would pass
    write(tmp_path, waves([pulse(k) for k in range(PULSES)]))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None:
        environment["SIGNOFF_DIR"] = folder
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True, env=environment, cwd=tmp_path)
    print(f"SIGNOFF_DIR {folder!r}: exit {result.returncode}, {result.stderr.strip()}")
    return result


@pytest.mark.parametrize("folder", [None, ""], ids=["unset", "empty"])
def test_unset_folder_fails(tmp_path, folder):
    result = run_without_folder(tmp_path, folder)
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stderr.startswith("boost_osc_post: SIGNOFF_DIR is not set")


@pytest.mark.parametrize("kind", ["file", "missing"])
def test_folder_that_is_not_a_folder_fails(tmp_path, kind):
    path = tmp_path / "boost_wave.txt" if kind == "file" else tmp_path / "nofolder"
    result = run_without_folder(tmp_path, str(path))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert result.stderr.startswith(f"boost_osc_post: SIGNOFF_DIR is {str(path)!r}, which is not a folder")
