"""Plant tables through dldo_core's ports"""

import hashlib
import math
import os
import re
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ring, runner, tables, window_report

CELL = "dldo_core"
PORTS = ("VIN VREG VSS SW0 SW1 SW2 SW3 SW4 SW5 SW6 SW7 SW8 SW9 SWD EN TRIM0 TRIM1 TRIM2 TRIM3 FREG FDIV BOOST_EN FBOOST").split()
NETLIST = Path("build") / "extracted" / f"{CELL}.spice"
# The schematic view: dldo_core and the four cells it instantiates, with the 8T cell that the replica's column is drawn from
SCHEMATIC_CELLS = ("dldo_core", "dldo_switch_array", "dldo_replica", "sram8t_cell", "dldo_level_up", "dldo_boost_osc")
SCHEMATIC_TABLES = Path("runs") / "model" / "tables_schematic"
LAYOUT = Path("build") / "gds" / f"{CELL}.gds"
TRIM_BITS = 4

# DC sweeps
SWEEP_LOW = tables.ARRAY_LOW
SWEEP_STEP = 0.01

# Staircase
# Steps lean above the window study's lock, because the shifter's load on FREG slows the replica
OFFSETS = (-0.03, 0.0, 0.03, 0.06)
STAIR_LOW = 0.45
SKIP = 1
CYCLES = 3
STEP_MARGIN = 1.2
RAMP_NS = 0.5
START_NS = 3.0
POINTS_PER_PERIOD = 100
FDIV_LOAD_FF = 10

# Re-centring
F_REF_MHZ = 10.0
RECENTRES = 2
# Lean upward, because ln F_REG bends down toward low VREG and the straight extension from the outer steps lands under the lock
RECENTRE_OFFSETS = (-0.03, 0.0, 0.03, 0.06)

# Boost ring
BOOST_SKIP = 1
BOOST_CYCLES = 2
BOOST_LOAD_FF = 20
# A step of 40 ps ran the ring 0.9 % slow at tt against 10 ps
BOOST_STEP_PS = 20
# Long enough for the cycles at the ring's slowest allowed period, 6.25 ns
BOOST_STOP_NS = 1.05 + 1.2 * (BOOST_SKIP + BOOST_CYCLES + 1) * 6.25


@dataclass(frozen=True)
class Point:
    corner: tables.Corner
    n: int
    trim: int
    lock: float


@dataclass
class Step:
    vreg: float
    start_ns: float
    stop_ns: float
    period_guess_ns: float


@dataclass
class StepFigures:
    vreg: float
    freg_mhz: float
    ivreg_ua: float
    fdiv_mhz: float
    rise_ps: float
    fall_ps: float


@dataclass
class CoreTables:
    """What one corner's runs measured; replica and level rows by point, and the centre of every re-centred staircase."""

    corner: tables.Corner
    vreg: list
    columns: dict
    steps: dict = field(default_factory=dict)
    boost_ns: float = math.nan
    boost_ua: float = math.nan
    core_seconds: float = 0.0
    centres: dict = field(default_factory=dict)


# Netlist
def schematic_text(cells=Path("cells")):
    """dldo_core's schematic with every cell under it, in one text whose sha1 names the view"""
    texts = []
    for name in SCHEMATIC_CELLS:
        path = Path(cells) / f"{name}.spice"
        if not path.is_file():
            raise tables.TableError(f"{path} is missing")
        texts.append(path.read_text().rstrip("\n") + "\n")
    return "".join(texts)


def write_schematic(folder, cells=Path("cells")):
    """The schematic view as a netlist file in folder, for the tables' runs"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}_schematic.spice"
    path.write_text(schematic_text(cells))
    return path


def take_netlist(path=NETLIST, layout=None):
    """The extracted dldo_core netlist; a missing or stale file, another cell or a foreign element stops the module."""
    path = Path(path)
    hint = f"run make layout and signoff extract signoff/apadrop.toml {CELL}"
    if not path.is_file():
        raise tables.TableError(f"{path} is missing: {hint}")
    if layout is not None and Path(layout).is_file() and Path(layout).stat().st_mtime > path.stat().st_mtime:
        raise tables.TableError(f"{path} is older than {layout}: {hint}")
    text = path.read_text()
    match = re.search(rf"^\.subckt\s+{CELL}\s+(.*(?:\n\+.*)*)", text, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise tables.TableError(f"{path} holds no subcircuit {CELL}")
    ports = match.group(1).replace("\n+", " ").split()
    ports = [port for port in ports if "=" not in port]
    if [port.upper() for port in ports] != PORTS:
        raise tables.TableError(f"{path}: {CELL} has ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    tables.check_devices(CELL, text)
    return tables.Netlist(CELL, text, hashlib.sha1(text.encode()).hexdigest())


def kit_header(corner):
    """Model lines of a corner, for runs outside signoff."""
    return "\n".join([f".lib cornerMOSlv.lib mos_{corner.process}", f".lib cornerRES.lib res_{corner.res}", f".temp {corner.temp:g}"])


# Plan
def stair(point, samples, vin, centre=None, offsets=OFFSETS, measured=()):
    """VREG steps around centre (the window study's lock unless given), each long enough for SKIP + CYCLES periods, a spare
    one and a margin. Levels inside the VREG span of measured, an earlier staircase's figures, take their period from it."""
    name = f"{point.corner.name}, N = {point.n}"
    if centre is None:
        centre = point.lock
    elif not STAIR_LOW <= centre <= vin:
        raise tables.TableError(f"{name}: the lock estimate {centre:.4f} V lies outside {STAIR_LOW:g} to {vin:g} V")
    levels = sorted({round(min(vin, max(STAIR_LOW, centre + offset)), 4) for offset in offsets})
    if len(levels) < 2:
        raise tables.TableError(f"{name}: steps around {centre:.4f} V clip to {len(levels)} level between {STAIR_LOW:g} and {vin:g} V, "
                                f"2 are needed")
    curve = [(each.vreg, each.freg_mhz) for each in measured]

    steps, start = [], 0.0
    for index, vreg in enumerate(levels):
        if curve and min(curve)[0] <= vreg <= max(curve)[0]:
            period = 1e3 / tables.interpolate_log(curve, vreg)
        else:
            period = tables.period_guess_ns(samples, point.corner.name, point.trim, vreg)
        length = STEP_MARGIN * (SKIP + CYCLES + 1) * period + RAMP_NS
        if index == 0:
            length += START_NS
        steps.append(Step(vreg, start, start + length, period))
        start += length
    return steps


def pwl(steps):
    """VREG source: a ramp from zero, then each level after a RAMP_NS edge at the step's start."""
    pairs = [(0.0, 0.0), (1.0, steps[0].vreg)]
    for before, after in zip(steps, steps[1:]):
        pairs += [(after.start_ns, before.vreg), (after.start_ns + RAMP_NS, after.vreg)]
    return " ".join(f"{t:.4f}n {v:.4f}" for t, v in pairs)


def common(corner, netlist, header, include):
    return dict(corner=corner.name, vin=corner.vin, netlist_id=netlist.sha1, header=header, include=include)


def dc_job(corner, netlist, header, include):
    context = common(corner, netlist, header, include)
    context.update(low=SWEEP_LOW, step=SWEEP_STEP, bits=tables.ARRAY_BITS)
    return runner.Job(f"dc_{corner.name}", "core_dc.sp.j2", context, data="sweeps.dat", columns=("v-sweep", "current_ua"))


def stair_job(point, steps, netlist, header, include, suffix=""):
    context = common(point.corner, netlist, header, include)
    shortest = min(step.period_guess_ns for step in steps)
    context.update(n=point.n, trim=point.trim, lock=point.lock, pwl=pwl(steps), start_ns=START_NS, fdiv_ff=FDIV_LOAD_FF,
                   trim_levels=[corner_level(point.corner, point.trim >> bit & 1) for bit in range(TRIM_BITS)],
                   step_ps=max(1, round(shortest * 1e3 / POINTS_PER_PERIOD)), stop_ns=ring.odd_stop(steps[-1].stop_ns))
    return runner.Job(f"stair_{point.corner.name}_n{point.n}{suffix}", "core_stair.sp.j2", context, data="wave.dat",
                      columns=("time", "freg", "fdiv", "ivreg"))


def boost_job(corner, netlist, header, include, vreg):
    context = common(corner, netlist, header, include)
    context.update(vreg=vreg, load_ff=BOOST_LOAD_FF, step_ps=BOOST_STEP_PS, stop_ns=ring.odd_stop(BOOST_STOP_NS), skip=BOOST_SKIP,
                   cycles=BOOST_CYCLES)
    return runner.Job(f"boost_{corner.name}", "core_boost.sp.j2", context, measures=("period_ns", "ivin_ua"))


def corner_level(corner, bit):
    return corner.vin if bit else 0.0


# Measures
def sweeps(data, corner):
    """The nested sweep cut into every-bit-off and each bit alone, as a VREG grid and columns in uA."""
    count = int(round((corner.vin - SWEEP_LOW) / SWEEP_STEP)) + 1
    expected = [round(SWEEP_LOW + k * SWEEP_STEP, 4) for k in range(count)]
    names = ["off", *tables.ARRAY_BITS]
    if len(data["v-sweep"]) != count * len(names):
        raise tables.TableError(f"the DC sweep has {len(data['v-sweep'])} points, {len(names)} columns of {count} from {SWEEP_LOW:g} to "
                                f"{corner.vin:g} V expected")
    columns = {}
    for index, name in enumerate(names):
        vreg = data["v-sweep"][index * count:(index + 1) * count]
        if any(abs(a - b) > 1e-6 for a, b in zip(vreg, expected)):
            raise tables.TableError(f"the DC sweep's column {name} does not run from {SWEEP_LOW:g} to {corner.vin:g} V in "
                                    f"{SWEEP_STEP * 1e3:g} mV steps")
        columns[f"{name}_ua"] = data["current_ua"][index * count:(index + 1) * count]
    return expected, columns


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise tables.TableError(f"{x:g} V lies outside the sweep from {xs[0]:g} to {xs[-1]:g} V")
    index = min(len(xs) - 2, max(0, int((x - xs[0]) / (xs[1] - xs[0]))))
    x0, x1 = xs[index], xs[index + 1]
    return ys[index] + (ys[index + 1] - ys[index]) * (x - x0) / (x1 - x0)


def mean_between(time_points, values, start, stop):
    """Time average of values from start to stop, by the trapezoid rule on the simulator's points."""
    total, last_t, last_v = 0.0, None, None
    for t, v in zip(time_points, values):
        if t < start:
            last_t, last_v = t, v
            continue
        if last_t is not None and last_t < start:
            last_v = last_v + (v - last_v) * (start - last_t) / (t - last_t)
            last_t = start
        if t > stop:
            if last_t is not None:
                end_v = last_v + (v - last_v) * (stop - last_t) / (t - last_t)
                total += 0.5 * (last_v + end_v) * (stop - last_t)
            return total / (stop - start)
        if last_t is not None:
            total += 0.5 * (last_v + v) * (t - last_t)
        last_t, last_v = t, v
    raise tables.TableError(f"the wave ends at {last_t:g} s, before {stop:g} s")


def step_figures(data, steps, vin, stopped_ua):
    """Figures of every step of one staircase; a step with too few F_REG rises stops the module.

    stopped_ua gives the VREG current of the stopped core at a VREG (the DC sweep with every bit off), which is
    taken from the running current so that ivreg_ua is the replica's and the shifter's own.
    """
    found = []
    for index, step in enumerate(steps):
        begin = step.start_ns * 1e-9 + (START_NS if index == 0 else RAMP_NS) * 1e-9
        end = step.stop_ns * 1e-9
        inside = [k for k, t in enumerate(data["time"]) if begin <= t <= end]
        if len(inside) < 2:
            raise tables.TableError(f"step {index + 1} at VREG {step.vreg:g} V holds no simulated points")
        times = [data["time"][k] for k in inside]
        rises = tables.crossings(times, [data["freg"][k] for k in inside], step.vreg / 2, True)
        if not rises:
            raise tables.TableError(f"step {index + 1} at VREG {step.vreg:g} V never toggles FREG between {begin * 1e9:.2f} and "
                                    f"{end * 1e9:.2f} ns")
        if len(rises) < SKIP + CYCLES + 1:
            raise tables.TableError(f"step {index + 1} at VREG {step.vreg:g} V: FREG rose {len(rises)} times, {SKIP + CYCLES + 1} are "
                                    f"needed; the ring runs slower than the window study's grid says")
        first, last = rises[SKIP], rises[SKIP + CYCLES]
        period = (last - first) / CYCLES
        fdiv = [data["fdiv"][k] for k in inside]
        fdiv_rises = tables.crossings(times, fdiv, vin / 2, True)
        fdiv_falls = tables.crossings(times, fdiv, vin / 2, False)
        try:
            rise, fall = tables.toggle_delays(rises, fdiv_rises, fdiv_falls, SKIP, CYCLES)
        except tables.TableError as error:
            raise tables.TableError(f"step {index + 1} at VREG {step.vreg:g} V: {error}") from None
        edges = [t for t in fdiv_rises if t >= first]
        if len(edges) < 2:
            raise tables.TableError(f"step {index + 1} at VREG {step.vreg:g} V: FDIV rose {len(edges)} times after the skipped cycles, 2 are needed")
        fdiv_mhz = 1e-6 * (len(edges) - 1) / (edges[-1] - edges[0])
        running = -1e6 * mean_between(data["time"], data["ivreg"], first, last)
        found.append(StepFigures(step.vreg, 1e-6 / period, running + stopped_ua(step.vreg), fdiv_mhz, rise * 1e12, fall * 1e12))
    return found


# Lock bracket
def next_centre(figures, target_mhz):
    """None when target_mhz lies within the staircase's F_REG; else the VREG where ln F_REG, extended in a straight line
    from the two steps nearest the target, reaches it. A staircase that cannot tell stops the module."""
    steps = sorted(figures, key=lambda each: each.vreg)
    if len(steps) < 2:
        raise tables.TableError(f"a staircase of {len(steps)} measured steps cannot place the lock, 2 are needed")
    if not (math.isfinite(target_mhz) and target_mhz > 0):
        raise tables.TableError(f"the target F_REG is {target_mhz!r} MHz")
    for each in steps:
        if not (math.isfinite(each.vreg) and math.isfinite(each.freg_mhz) and each.freg_mhz > 0):
            raise tables.TableError(f"the step at VREG {each.vreg:g} V has F_REG {each.freg_mhz!r} MHz")
    for below, above in zip(steps, steps[1:]):
        if not (above.vreg > below.vreg and above.freg_mhz > below.freg_mhz):
            raise tables.TableError(f"F_REG does not rise with VREG: {below.freg_mhz:.3f} MHz at {below.vreg:g} V, "
                                    f"{above.freg_mhz:.3f} MHz at {above.vreg:g} V")

    if steps[0].freg_mhz <= target_mhz <= steps[-1].freg_mhz:
        return None
    low, high = steps[:2] if target_mhz < steps[0].freg_mhz else steps[-2:]
    slope = math.log(high.freg_mhz / low.freg_mhz) / (high.vreg - low.vreg)
    return low.vreg + math.log(target_mhz / low.freg_mhz) / slope


def span_text(figures, target_mhz):
    low = min(each.freg_mhz for each in figures)
    high = max(each.freg_mhz for each in figures)
    side = "under" if target_mhz < low else "over"
    return f"{target_mhz:g} MHz lies {side} the staircase ({low:.1f} to {high:.1f} MHz)"


# Runs
class Pool:
    """ngspice runs in parallel, each in its own folder, with their processor time added up."""

    def __init__(self, root, workers, say):
        self.root, self.say = Path(root), say
        self.pool = ThreadPoolExecutor(max_workers=workers or 1)
        self.seconds = 0.0
        self.count = 0
        self.counting = threading.Lock()

    def submit(self, job):
        return self.pool.submit(self.run, job)

    def run(self, job):
        started = time.monotonic()
        result = runner.run_one(job, self.root)
        with self.counting:
            self.seconds += result.cpu_seconds
            self.count += 1
        self.say(f"  {job.name}: {result.cpu_seconds:.1f} core-seconds, {time.monotonic() - started:.1f} s")
        return result

    def close(self):
        self.pool.shutdown(cancel_futures=True)


def measure_corner(corner, points, netlist, samples, root, header=None, include=None, workers=1, say=print):
    """Sweeps, staircases and boost period of one corner through dldo_core's ports.

    A staircase whose F_REG misses N x F_REF is run again around the estimated lock, up to RECENTRES times.
    """
    root = Path(root)
    root.mkdir(parents=True, exist_ok=True)
    header = header or kit_header(corner)
    if include is None:
        include = (root / f"{CELL}.spice").resolve()
        include.write_text(netlist.text)
    plans = {}
    for point in points:
        if point.corner != corner:
            raise tables.TableError(f"point {point.corner.name}, N = {point.n} is not of corner {corner.name}")
        if point.lock is None or not math.isfinite(point.lock):
            raise tables.TableError(f"{corner.name}, N = {point.n} has no expected lock VREG")
        plans[point] = stair(point, samples, corner.vin)
    say(f"{corner.name}: {len(points)} staircases ({', '.join(f'N = {p.n}, TRIM {p.trim}, {len(plans[p])} steps' for p in points)}), "
        f"one nested DC sweep of {len(tables.ARRAY_BITS) + 1} columns, one boost run")

    pool = Pool(root, workers, say)
    try:
        stair_futures = {point: pool.submit(stair_job(point, plans[point], netlist, header, include)) for point in points}
        dc_future = pool.submit(dc_job(corner, netlist, header, include))
        boost_future = pool.submit(boost_job(corner, netlist, header, include, points[0].lock if points else corner.vin - 0.15))
        grid, columns = sweeps(dc_future.result().data, corner)
        found = CoreTables(corner, grid, columns)

        def stopped(vreg):
            return interpolate(grid, columns["off_ua"], vreg)

        # Check each staircase against its lock and run it again where it misses
        tries = dict.fromkeys(points, 0)
        while stair_futures:
            again = {}
            for point, future in stair_futures.items():
                result = future.result()
                target = point.n * F_REF_MHZ
                try:
                    figures = step_figures(result.data, plans[point], corner.vin, stopped)
                    centre = next_centre(figures, target)
                except tables.TableError as error:
                    raise tables.TableError(f"{result.name}: {error}; see {result.folder}") from None
                found.steps[point] = figures
                if centre is None:
                    continue
                name = f"{corner.name}, N = {point.n}"
                if tries[point] == RECENTRES:
                    raise tables.TableError(f"{name}: {span_text(figures, target)} even after {RECENTRES} re-centrings; see {result.folder}")
                tries[point] += 1
                say(f"{name}: {span_text(figures, target)}; steps again around {centre:.3f} V")
                plans[point] = stair(point, samples, corner.vin, centre, RECENTRE_OFFSETS, figures)
                found.centres[point] = centre
                again[point] = pool.submit(stair_job(point, plans[point], netlist, header, include, f"_r{tries[point]}"))
            stair_futures = again

        boost = boost_future.result().measures
        found.boost_ns, found.boost_ua = boost["period_ns"], boost["ivin_ua"]
    finally:
        pool.close()
    found.core_seconds = pool.seconds
    say(f"{corner.name}: {pool.count} ngspice runs, {pool.seconds:.1f} core-seconds")
    return found


# Tables
def points_of(design, corners, codes, locks):
    points = []
    for corner in corners:
        for n in design["reference"]["n"]:
            try:
                trim = codes[corner.process][n]
                reported, lock = locks[(corner.name, n)]
            except KeyError:
                raise tables.TableError(f"no TRIM code or lock point for {corner.name}, N = {n}") from None
            if reported != trim:
                raise tables.TableError(f"{corner.name}, N = {n}: the window report locks at TRIM {reported}, the TRIM table holds {trim}")
            points.append(Point(corner, n, trim, lock))
    return points


def table_texts(found, netlist, command, source):
    """The four kinds of table file of one corner, as the loop model reads them."""
    corner = found.corner
    first = tables.header(command, source, netlist, corner)
    notes = [f"current into VREG in uA with only the named bit on (off_ua: every bit off, which holds the bleeder and the stopped replica), "
             f"DC sweep of VREG in {SWEEP_STEP * 1e3:g} mV steps through {CELL}'s ports"]
    rows = [[f"{v:.4f}", *[f"{found.columns[f'{bit}_ua'][k]:.6g}" for bit in ["off", *tables.ARRAY_BITS]]] for k, v in enumerate(found.vreg)]
    array = tables.csv_text(first, notes, tables.COLUMNS["array"], rows)

    replica_rows, level_rows, notes = {}, {}, []
    for point, steps in found.steps.items():
        if point in found.centres:
            notes.append(f"N = {point.n}: TRIM {point.trim}, steps re-centred around {found.centres[point]:.4f} V, away from the window "
                         f"study's lock at {point.lock:.4f} V")
        else:
            notes.append(f"N = {point.n}: TRIM {point.trim}, steps around the window study's lock at {point.lock:.4f} V")
        for step in steps:
            replica_rows.setdefault((point.trim, step.vreg), [point.trim, f"{step.vreg:.4f}", f"{step.freg_mhz:.3f}", f"{step.ivreg_ua:.4f}"])
            level_rows.setdefault(step.vreg, [f"{step.vreg:.4f}", f"{step.freg_mhz:.3f}", f"{step.rise_ps:.2f}", f"{step.fall_ps:.2f}"])
    replica_notes = notes + [f"one staircase transient per N, F_REG over {CYCLES} periods after {SKIP} in each step; ivreg_ua is the mean "
                             f"VREG current over those periods less that of the stopped core at the same VREG"]
    replica = tables.csv_text(first, replica_notes, tables.COLUMNS["replica"], [replica_rows[key] for key in sorted(replica_rows)])
    level_notes = [f"largest delay in ps from an F_REG rise to the FDIV rise and fall it causes, in the same staircase steps, FDIV loaded "
                   f"with {FDIV_LOAD_FF} fF"]
    level = tables.csv_text(first, level_notes, tables.COLUMNS["level"], [level_rows[key] for key in sorted(level_rows)])
    return {f"array_{corner.name}.csv": array, f"replica_{corner.name}.csv": replica, f"level_{corner.name}.csv": level}


def measure(design, out=".", root="build/tables", workers=None, command="apadrop tables", source="", netlist_path=NETLIST, layout=LAYOUT,
            say=print, folder=tables.TABLES):
    """Every corner's tables on a dldo_core netlist, written under out/folder."""
    started = time.monotonic()
    corners = tables.load_corners()
    netlist = take_netlist(netlist_path, layout)
    say(f"took {netlist_path}, sha1 {netlist.sha1}")
    samples_path = tables.WINDOW / "samples.csv"
    if not samples_path.is_file():
        raise tables.TableError(f"{samples_path} is missing: run apadrop size SPEC --window first")
    samples = window_report.read_samples_csv(samples_path.read_text())
    points = points_of(design, corners, tables.trim_codes(), tables.lock_points())

    # Run the corners side by side
    workers = workers or os.cpu_count() or 1
    each = max(1, workers // len(corners))
    with ThreadPoolExecutor(max_workers=len(corners)) as pool:
        futures = [pool.submit(measure_corner, corner, [p for p in points if p.corner == corner], netlist, samples, Path(root) / corner.name,
                               None, None, each, say) for corner in corners]
        found = [future.result() for future in futures]

    folder = Path(out) / folder
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner_tables in found:
        for name, text in table_texts(corner_tables, netlist, command, source).items():
            written.append(tables.write(folder / name, text))
    rows = [[f.corner.name, f.corner.process, f"{f.corner.temp:g}", f"{f.corner.vin:g}", f"{f.boost_ns:.4f}", f"{f.boost_ua:.3f}"] for f in found]
    notes = [f"period over {BOOST_CYCLES} cycles after {BOOST_SKIP}, FBOOST loaded with {BOOST_LOAD_FF} fF, replica stopped; ivin_ua is the "
             f"mean VIN current over them"]
    written.append(tables.write(folder / "boost.csv", tables.csv_text(tables.header(command, source, netlist), notes,
                                                                      ("corner", *tables.COLUMNS["boost"]), rows)))
    tables.load(folder, corners)
    seconds = sum(f.core_seconds for f in found)
    for f in found:
        say(f"{f.corner.name}: {f.core_seconds:.1f} core-seconds for {len(f.steps)} staircases, the sweeps and the boost run")
    say(f"tables: {seconds:.1f} core-seconds in all, {time.monotonic() - started:.0f} s of wall time; wrote {len(written)} files")
    return written, found
