# dldo_level_up bench

import math
import os
import resource
import subprocess
import sys
from pathlib import Path
from time import process_time
from typing import NamedTuple

# Replica F_REG in MHz at TRIM 0, the fastest code, at each VREG of the bench
# VREG 0.40 and 0.70 V, 1.20 V at tt and 1.08 V at ss and ff 125 C come from window.ring_job runs of the extracted
# replica of commit 090dd06 at TRIM 0 (the runs are listed in runs/level_up.md). ff at 1.32 V is the window study's
# own sample (runs/window/samples.csv, commit 090dd06).
FREG_MHZ = {
    "tt_1p20V_27C": {0.40: 1.103, 0.70: 53.95, 1.20: 287.08},
    "ss_1p08V_125C": {0.40: 1.427, 0.70: 43.42, 1.08: 172.46},
    "ff_1p32V_m40C": {0.40: 1.656, 0.70: 74.66, 1.32: 444.53},
    "ff_1p08V_125C": {0.40: 15.76, 0.70: 105.58, 1.08: 270.96},
}

# VREG where the replica runs at 160 MHz (N = 16, TRIM 0), the lock VREG of runs/window/report.md, commit 090dd06
LOCK_VREG = {"tt_1p20V_27C": 0.9464, "ss_1p08V_125C": 1.0467, "ff_1p32V_m40C": 0.8627, "ff_1p08V_125C": 0.8297}
LOCK_MHZ = 160.0

CYCLES = 64
SKIP = 4
STATIC_VREG = (0.0, 0.40, 0.70)
HOLD_NS = 2000
LOAD_FF = 10


class Steps(NamedTuple):
    per_period: float | None
    largest: float
    method: str = "trap"
    trtol: float | None = None
    chgtol: float | None = None


# Step control of each kind of run
# Counting runs let ngspice's truncation error control choose the step up to a 40th of the period. A 25th stopped
# once on "timestep too small" (schematic, ss, VREG 0.70 V).
COUNT = Steps(40, 20e-9)
# The 160 MHz run's delay and current need the truncation error control to see fF nodes too: a plain 100th of the
# period put the schematic's current 4 % high at ff.
TIMING = Steps(50, 20e-9, chgtol=1e-16)
# Below SLOW_VREG, F_REG's slow edges let steps of nanoseconds carry the flop through its race in one step, so that
# it toggles on both edges of ck, and a fixed 0.2 ns step cost 0.3 million steps at 1 MHz. The truncation error
# control is tightened instead: chgtol below the default 1e-14 C lets it see fF nodes, and trtol = 1 makes it reject
# a step across which a node jumps. trtol = 2 counted right at every corner, trtol = 3 miscounted at every corner.
SLOW = Steps(25, 20e-9, trtol=1, chgtol=1e-16)
SLOW_VREG = 0.5
# Held runs use gear, because trapezoidal steps ring in the capacitor currents and bias a held mean by up to 0.4 nA.
HELD = Steps(None, 20e-9, method="gear", trtol=2, chgtol=1e-16)


def options(steps):
    """The .options line of a step control, empty for ngspice's defaults."""
    values = [f"method={steps.method}"] if steps.method != "trap" else []
    values += [f"{name}={value:g}" for name, value in (("trtol", steps.trtol), ("chgtol", steps.chgtol)) if value is not None]
    return " ".join(values)


def finer(steps):
    """The step control of a second attempt: half the largest step and half the truncation error tolerance."""
    return steps._replace(per_period=steps.per_period * 2 if steps.per_period else None, largest=steps.largest / 2,
                          trtol=steps.trtol / 2 if steps.trtol else None)

# The four starts of the flop's input latch (n1) and output latch (q)
STARTS = ((0, 0), (0, 1), (1, 0), (1, 1))

# ngspice CPU seconds of each run, for the run's own report
CPU_SECONDS = {}


class BenchError(Exception):
    pass


class StepTooSmall(BenchError):
    pass


# Waveforms
def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, as lists of floats."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise BenchError(f"{path} holds no rows")
    if len(lines[0]) != len(columns) + 1:
        raise BenchError(f"{path} has columns {lines[0]}, expected time and {len(columns)} vectors")
    table = [[] for _ in range(len(columns) + 1)]
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(columns) + 1:
            raise BenchError(f"{path} line {number} has {len(fields)} fields")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric: {' '.join(fields)}") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} is not finite")
        for column, value in zip(table, values):
            column.append(value)
    time = table[0]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path}: time does not rise in every row")
    return time, dict(zip(columns, table[1:]))


def crossings(time, wave, level, rising):
    """Times at which wave passes level, rising or falling, by linear interpolation."""
    found = []
    for k in range(1, len(time)):
        before, after = wave[k - 1] - level, wave[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            share = before / (before - after)
            found.append(time[k - 1] + share * (time[k] - time[k - 1]))
    return found


def count_window(freg_rises, skip, cycles):
    """The window from half a period after input rise skip to half a period after rise skip + cycles."""
    if len(freg_rises) < skip + cycles + 2:
        raise BenchError(f"the input rose {len(freg_rises)} times, {skip + cycles + 2} are needed")
    period = (freg_rises[skip + cycles] - freg_rises[skip]) / cycles
    return freg_rises[skip] + period / 2, freg_rises[skip + cycles] + period / 2


def output_cycles(fdiv_rises, window):
    start, stop = window
    return sum(1 for t in fdiv_rises if start <= t < stop)


def worst_delay(freg_rises, fdiv_edges, window):
    """Largest time from an output edge back to the input rise before it, over the window."""
    start, stop = window
    delays = []
    for t in fdiv_edges:
        if start <= t < stop:
            earlier = [rise for rise in freg_rises if rise <= t]
            if not earlier:
                raise BenchError(f"output edge at {t:.4g} s comes before any input rise")
            delays.append(t - earlier[-1])
    if not delays:
        raise BenchError("no output edge in the window")
    return max(delays)


def mean_value(time, wave, start, stop):
    """Time average of wave from start to stop, trapezoidal on the simulator's own steps."""
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError(f"window {start:.4g} to {stop:.4g} s lies outside the run ({time[0]:.4g} to {time[-1]:.4g} s)")
    area = 0.0
    for k in range(1, len(time)):
        left, right = max(time[k - 1], start), min(time[k], stop)
        if right <= left:
            continue
        span = time[k] - time[k - 1]
        low = wave[k - 1] + (wave[k] - wave[k - 1]) * (left - time[k - 1]) / span
        high = wave[k - 1] + (wave[k] - wave[k - 1]) * (right - time[k - 1]) / span
        area += (low + high) / 2 * (right - left)
    return area / (stop - start)


def held_level(wave, vin):
    """Largest distance in volts of the output from the rail that it starts nearest to."""
    rail = 0.0 if wave[0] < vin / 2 else vin
    return max(abs(value - rail) for value in wave)


# Decks
def largest_step(steps, period=None):
    """Largest simulator step of a run, from its step control and the input period."""
    if period is None or steps.per_period is None:
        return steps.largest
    return min(period / steps.per_period, steps.largest)


def deck(name, vin, vreg, source, stop, step, settings="", starts=None):
    lines = [f"* dldo_level_up bench, {name}",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}",
             f"vvin vin 0 {vin}",
             f"vvreg vreg 0 {vreg}",
             f"vdrive drive 0 {vreg}",
             f"vsource source 0 {source}",
             "xdrivep freg source drive drive sg13_lv_pmos w=1.2u l=0.13u ng=1",
             "xdriven freg source 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1",
             "xdut freg fdiv vreg vin 0 dldo_level_up",
             f"cload fdiv 0 {LOAD_FF}f"]
    if settings:
        lines.append(f".options {settings}")
    if starts is not None:
        master, slave = starts
        lines.append(f".ic v(xdut.n1)={master * vin} v(xdut.q)={slave * vin}")
    lines += [f".tran {step:.4g} {stop:.4g} 0 {step:.4g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=12", "run",
              "wrdata wave.txt v(freg) v(fdiv) i(vvin) i(vvreg)", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, build, steps, period=None):
    """Waves of one run; a run that stops on "timestep too small" is run once more with finer steps."""
    try:
        return attempt(folder / name, build(largest_step(steps, period), options(steps)), stop_early=True)
    except StepTooSmall as error:
        # Keep the stopped attempt beside the second one
        for kept in ("deck.sp", "run.log"):
            (folder / name / kept).rename(folder / name / kept.replace(".", "_stopped."))
        print(f"# {name}: {error}; run again with half the step and tolerance", file=sys.stderr)
        steps = finer(steps)
        return attempt(folder / name, build(largest_step(steps, period), options(steps)))


def attempt(run, text, stop_early=False):
    run.mkdir(parents=True, exist_ok=True)
    (run / "deck.sp").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    CPU_SECONDS[run.name] = CPU_SECONDS.get(run.name, 0.0) + seconds
    log = done.stdout + done.stderr
    (run / "run.log").write_text(log)
    errors = [line.strip() for line in log.splitlines()
              if line.lower().startswith(("error", "fatal")) or "timestep too small" in line.lower()]
    if stop_early and errors and all("timestep too small" in line.lower() for line in errors):
        raise StepTooSmall(f"ngspice stopped after {seconds:.1f} s: {errors[0]}")
    if done.returncode != 0 or errors:
        raise BenchError(f"{run.name}: ngspice failed ({done.returncode}): {errors[:2]}; see {run / 'run.log'}")
    time, waves = read_table(run / "wave.txt", ["freg", "fdiv", "ivin", "ivreg"])
    print(f"# {run.name}: {len(time)} time points, {seconds:.1f} s of ngspice CPU", file=sys.stderr)
    return time, waves


def clocked(folder, name, vin, vreg, mhz, steps, starts=None):
    """Edges, worst delay and mean supply current with the input running at mhz."""
    # Keep every pulse time on a whole picosecond, because ngspice 45 can stall with "timestep too small" on the
    # nearly equal breakpoints that rounded times give after many periods.
    period_ps = round(1e6 / mhz)
    edge_ps = period_ps // 20
    source = f"pulse(0 {vreg} {period_ps // 2}p {edge_ps}p {edge_ps}p {period_ps // 2 - edge_ps}p {period_ps}p)"
    period = period_ps * 1e-12
    stop = (SKIP + CYCLES + 3) * period
    time, waves = simulate(folder, name, lambda step, settings: deck(name, vin, vreg, source, stop, step, settings, starts), steps, period)
    rises = crossings(time, waves["freg"], vreg / 2, True)
    window = count_window(rises, SKIP, CYCLES)
    fdiv_rises = crossings(time, waves["fdiv"], vin / 2, True)
    fdiv_edges = sorted(fdiv_rises + crossings(time, waves["fdiv"], vin / 2, False))
    supply = [-(a + b) for a, b in zip(waves["ivin"], waves["ivreg"])]
    return {"edges": output_cycles(fdiv_rises, window),
            "delay_ps": worst_delay(rises, fdiv_edges, window) * 1e12,
            "current_ua": mean_value(time, supply, rises[SKIP], rises[SKIP + CYCLES]) * 1e6}


def held(folder, name, vin, vreg):
    """Supply current with the input held high, then low, after a few slow cycles, and the output's distance from its rail."""
    hold = HOLD_NS * 1e-9
    points = ["0 0"]
    t = 100e-9
    for _ in range(3):
        points += [f"{t:.6g} 0", f"{t + 1e-9:.6g} {vreg}", f"{t + 200e-9:.6g} {vreg}", f"{t + 201e-9:.6g} 0"]
        t += 400e-9
    high_start = t
    points += [f"{t:.6g} 0", f"{t + 1e-9:.6g} {vreg}", f"{t + hold:.6g} {vreg}", f"{t + hold + 1e-9:.6g} 0"]
    low_start = t + hold
    stop = low_start + hold
    source = "pwl(" + " ".join(points) + ")"
    time, waves = simulate(folder, name, lambda step, settings: deck(name, vin, vreg, source, stop, step, settings), HELD)
    supply = [-(a + b) for a, b in zip(waves["ivin"], waves["ivreg"])]
    # The input inverter's output is held high while its own input is low, so the high hold is the source's low one
    settle = hold * 3 / 4
    low_input = mean_value(time, supply, high_start + settle, low_start) * 1e6
    high_input = mean_value(time, supply, low_start + settle, stop) * 1e6
    return high_input, low_input, held_level(waves["fdiv"], vin)


# Comparison of two runs of the bench
def fdiv_edges(run):
    """FDIV crossings of VIN / 2 in one run folder, both directions, read with the VIN of its deck."""
    deck_path = run / "deck.sp"
    if not deck_path.is_file():
        raise BenchError(f"{deck_path} was not written")
    supplies = [line.split()[3] for line in deck_path.read_text().splitlines() if line.startswith("vvin vin 0 ")]
    if len(supplies) != 1:
        raise BenchError(f"{deck_path} has no single vvin line")
    try:
        vin = float(supplies[0])
    except ValueError:
        raise BenchError(f"{deck_path}: VIN {supplies[0]!r} is not a number") from None
    time, waves = read_table(run / "wave.txt", ["freg", "fdiv", "ivin", "ivreg"])
    return sorted(crossings(time, waves["fdiv"], vin / 2, True) + crossings(time, waves["fdiv"], vin / 2, False))


def compare(old_folder, new_folder):
    """Rows of (run, old FDIV edges, new FDIV edges, largest time difference in ps or None) for every run of old."""
    old_folder, new_folder = Path(old_folder), Path(new_folder)
    if not old_folder.is_dir():
        raise BenchError(f"no run folder at {old_folder}")
    names = sorted(path.name for path in old_folder.iterdir() if path.is_dir())
    if not names:
        raise BenchError(f"{old_folder} holds no runs")
    rows = []
    for name in names:
        old, new = fdiv_edges(old_folder / name), fdiv_edges(new_folder / name)
        largest = max((abs(a - b) for a, b in zip(old, new)), default=0.0) * 1e12 if len(old) == len(new) else None
        rows.append((name, len(old), len(new), largest))
    return rows


def main():
    corner = os.environ.get("SIGNOFF_CORNER")
    if corner not in FREG_MHZ:
        raise BenchError(f"no replica frequencies for corner {corner!r}; known: {sorted(FREG_MHZ)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        if not os.environ.get(name):
            raise BenchError(f"{name} is not set")
    vin = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    table = FREG_MHZ[corner]
    if abs(max(table) - vin) > 1e-9:
        raise BenchError(f"{corner}: the highest VREG of the table is {max(table)} V, VIN is {vin} V")

    # Count the edges at each VREG
    for vreg, mhz in sorted(table.items()):
        label = "vin" if vreg == max(table) else f"{vreg:.2f}".replace(".", "p")
        result = clocked(folder, f"edges_{label}", vin, vreg, mhz, SLOW if vreg < SLOW_VREG else COUNT)
        print(f"# {corner}: VREG {vreg:.2f} V, {mhz:g} MHz: {result['edges']} output cycles, "
              f"worst delay {result['delay_ps']:.1f} ps", file=sys.stderr)
        print(f"edges_{label} = {result['edges']}")

    # Count from every start of the divider
    counts = []
    for master, slave in STARTS:
        result = clocked(folder, f"start_{master}{slave}", vin, vin, table[max(table)], COUNT, (master, slave))
        print(f"# start n1 = {master}, q = {slave}: {result['edges']} output cycles", file=sys.stderr)
        counts.append(result["edges"])
    print(f"start_edges_least = {min(counts)}")
    print(f"start_edges_most = {max(counts)}")

    # Run at 160 MHz for the quiescent budget
    result = clocked(folder, "lock", vin, LOCK_VREG[corner], LOCK_MHZ, TIMING)
    print(f"delay_160_ps = {result['delay_ps']:.2f}")
    print(f"current_160_ua = {result['current_ua']:.3f}")
    print(f"edges_160 = {result['edges']}")

    # Hold the input at each VREG
    worst, off_level = 0.0, None
    for vreg in (*STATIC_VREG, vin):
        label = "vin" if vreg == vin else f"{vreg:.2f}".replace(".", "p")
        high_input, low_input, level = held(folder, f"static_{label}", vin, vreg)
        print(f"static_{label}_high_ua = {high_input:.4f}")
        print(f"static_{label}_low_ua = {low_input:.4f}")
        worst = max(worst, high_input, low_input)
        if vreg == 0.0:
            off_level = level
    print(f"static_ua = {worst:.4f}")
    print(f"off_level_mv = {off_level * 1e3:.2f}")

    # Report the CPU time, which .ci/times.py reads from this line
    ngspice, own = sum(CPU_SECONDS.values()), process_time()
    print(f"# core seconds: {ngspice + own:.1f} ({ngspice:.1f} in {len(CPU_SECONDS)} ngspice runs, {own:.1f} in the bench)",
          file=sys.stderr)


def main_compare(old_folder, new_folder):
    """Print the FDIV edges of each run in both folders; exit 1 where the counts differ."""
    rows = compare(old_folder, new_folder)
    for name, old, new, largest in rows:
        shift = f"largest shift {largest:.1f} ps" if largest is not None else "COUNTS DIFFER"
        print(f"{name}: {old} FDIV edges before, {new} after, {shift}")
    return 0 if all(largest is not None for *_, largest in rows) else 1


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["--compare"]:
            if len(sys.argv) != 4:
                raise BenchError("usage: level_up.py --compare OLD_FOLDER NEW_FOLDER")
            sys.exit(main_compare(sys.argv[2], sys.argv[3]))
        main()
    except BenchError as error:
        print(f"level_up: {error}", file=sys.stderr)
        sys.exit(1)
