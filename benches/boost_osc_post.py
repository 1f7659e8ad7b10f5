# Boost ring figures from the boost_osc bench waveforms

import math
import os
import sys

import numpy as np

WAVES = "boost_wave.txt"
COLUMNS = ["time", "v(en)", "v(fboost)", "v(vin)", "i(vin)"]
PULSES = 5
MIN_CYCLES = 4
SETTLE_PERIODS = 3


class WaveError(Exception):
    pass


def read_waves(path):
    # Read the header and the rows of numbers
    if not os.path.isfile(path):
        raise WaveError(f"{path} does not exist")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise WaveError(f"{path}: expected the header {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: not a row of numbers: {' '.join(fields)!r}") from None
        if len(values) != len(COLUMNS) or not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: expected {len(COLUMNS)} finite numbers")
        rows.append(values)
    if len(rows) < 100:
        raise WaveError(f"{path} holds {len(rows)} points, too few for a transient")
    time, enable, clock, supply, current = np.array(rows).T
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not rise monotonically")
    return time, enable, clock, supply, -current


def crossings(time, signal, level, rising):
    # Interpolate the times at which signal crosses level in one direction
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index] - level[index], signal[index + 1] - level[index + 1]
    return t0 + (t1 - t0) * s0 / (s0 - s1)


def mean_over(time, values, start, end):
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise WaveError(f"fewer than 2 points between {start * 1e9:.3f} ns and {end * 1e9:.3f} ns")
    return np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def figures(time, enable, clock, supply, current):
    middle = supply / 2

    # Find the enable pulses
    rises = crossings(time, enable, middle, True)
    falls = crossings(time, enable, middle, False)
    if len(rises) != PULSES or len(falls) != PULSES or np.any(falls <= rises) or np.any(rises[1:] <= falls[:-1]):
        raise WaveError(f"expected {PULSES} enable pulses, found rises at {rises} and falls at {falls}")
    clock_rises = crossings(time, clock, middle, True)
    clock_edges = np.sort(np.concatenate([clock_rises, crossings(time, clock, middle, False)]))

    # Time every full cycle inside each pulse
    cycles, firsts = [], []
    for rise, fall in zip(rises, falls):
        edges = clock_rises[(clock_rises > rise) & (clock_rises < fall)]
        if len(edges) < MIN_CYCLES + 1:
            raise WaveError(f"only {len(edges)} FBOOST rises in the pulse from {rise * 1e9:.3f} ns")
        cycles.extend(np.diff(edges))
        firsts.append(edges[0] - rise)
    period = float(np.mean(cycles))

    # Time the last FBOOST edge after each stop
    ends = list(rises[1:]) + [time[-1]]
    stops = []
    for fall, end in zip(falls, ends):
        late = clock_edges[(clock_edges > fall) & (clock_edges < end)]
        stops.append(late[-1] - fall if len(late) else 0.0)

    # Judge the stopped level and current once the ring has settled
    windows = [(time[0], rises[0])]
    windows += [(fall + SETTLE_PERIODS * period, end) for fall, end in zip(falls, ends)]
    levels, currents = [], []
    for start, end in windows:
        if end - start < period:
            raise WaveError(f"the stopped window from {start * 1e9:.3f} ns is shorter than one period")
        inside = (time >= start) & (time <= end)
        levels.append(float(np.max(clock[inside])))
        currents.append(mean_over(time, current, start, end))

    return {
        "period_max_ns": max(cycles) * 1e9,
        "period_min_ns": min(cycles) * 1e9,
        "start_periods": max(firsts) / period,
        "stop_periods": max(stops) / period,
        "stopped_v": max(levels),
        "stopped_ua": max(currents) * 1e6,
    }


def run_folder():
    # Take the run folder from signoff, not the current folder
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveError("SIGNOFF_DIR is not set, so the run folder is unknown")
    if not os.path.isdir(folder):
        raise WaveError(f"SIGNOFF_DIR is {folder!r}, which is not a folder")
    return folder


def main():
    try:
        path = os.path.join(run_folder(), WAVES)
        print(f"boost_osc_post: reading {path}")
        values = figures(*read_waves(path))
    except WaveError as error:
        print(f"boost_osc_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
