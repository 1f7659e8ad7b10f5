"""Loop bench on the tables of dldo_core"""

import math
import os
import re
import shutil
import subprocess
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import core, cout, loop, runner, tables, window_report

F_REF_MHZ = core.F_REF_MHZ
LOCKED_CYCLES = 384
RIPPLE_CYCLES = 128
MAX_CYCLES = 500
RAIL_CYCLES = 64
NO_LOCK_US = 1000.0
EXTRA_PF = 100.0
ENABLE_NS = 100.0
STEP_NS = 1.0
MAX_STEP_NS = 5.0
RTL = ("dldo_sync.v", "dldo_ctrl.v", "dldo_ctrl_loop.vh")
TOP = "dldo_ctrl"
N_BITS = 6
CODE_BITS = 10
# Where the staircase ends, F_REG goes on in ln f with its outer steps' slope, down to zero and up past VIN
RING_LOW = 0.0
RING_HIGH_OVER_VIN = 0.3


class BenchError(Exception):
    pass


@dataclass
class Figures:
    lock_us: float = NO_LOCK_US
    vreg_v: float = math.nan
    headroom_v: float = math.nan
    ripple_mv: float = math.nan
    settling_mv: float = math.nan
    vreg_mean_v: float = math.nan
    code_lsb: float = math.nan
    steps: int = 0
    void: bool = False
    notes: list = field(default_factory=list)


# Deck
def pwl(xs, ys, scale=1.0, to_zero=False):
    """A B source's pwl() of v(vreg), held flat past its ends, or falling to zero at 0 V under its first point."""
    low = [(0.0, 0.0)] if to_zero and xs[0] > 0 else [(xs[0] - 1.0, ys[0])]
    pairs = low + list(zip(xs, ys)) + [(xs[-1] + 1.0, ys[-1])]
    return "pwl(v(vreg), " + ", ".join(f"{x:.4f}, {y * scale:.6e}" for x, y in pairs) + ")"


def ring_curve(steps, vin):
    """Control volts and Hz of the replica's oscillator: the staircase's steps, extended in ln f at both ends."""
    steps = sorted(steps, key=lambda step: step.vreg)
    if len(steps) < 2:
        raise BenchError("the staircase holds fewer than two steps")
    volts = [step.vreg for step in steps]
    hz = [step.freg_mhz * 1e6 for step in steps]
    if any(b <= a for a, b in zip(volts, volts[1:])) or any(f <= 0 for f in hz):
        raise BenchError("the staircase's VREG does not rise or its F_REG is not positive")
    low_slope = math.log(hz[1] / hz[0]) / (volts[1] - volts[0])
    high_slope = math.log(hz[-1] / hz[-2]) / (volts[-1] - volts[-2])
    if low_slope <= 0 or high_slope <= 0:
        raise BenchError("F_REG does not rise with VREG between the staircase's outer steps")
    top = vin + RING_HIGH_OVER_VIN
    volts = [RING_LOW] + volts + [top]
    hz = [hz[0] * math.exp(-low_slope * (steps[0].vreg - RING_LOW))] + hz + [hz[-1] * math.exp(high_slope * (top - steps[-1].vreg))]
    return volts, hz


# Nets of the controller's ports; its freg input takes FDIV, F_REG after the shifter's divide-by-2
NETS = {"freg": "fdiv"}
INPUTS = {"fref", "freg", "fboost", "enable", *[f"n{bit}" for bit in range(N_BITS)]}
OUTPUTS = {"swd", "lock", "boost_en", *[f"sw{bit}" for bit in range(CODE_BITS)]}


def controller_nets(inputs, outputs):
    """The deck's nets for the library's port lists, which must hold exactly the controller's ports."""
    if set(inputs) != INPUTS or len(inputs) != len(INPUTS):
        raise BenchError(f"the library's inputs are {' '.join(inputs)}, expected {' '.join(sorted(INPUTS))}")
    if set(outputs) != OUTPUTS or len(outputs) != len(OUTPUTS):
        raise BenchError(f"the library's outputs are {' '.join(outputs)}, expected {' '.join(sorted(OUTPUTS))}")
    return [NETS.get(bit, bit) for bit in inputs], [NETS.get(bit, bit) for bit in outputs]


def context(found, point, load_ma, library, ports, header, cout, source, cycles=MAX_CYCLES + LOCKED_CYCLES):
    corner = found.corner
    steps = found.steps[point]
    grid, columns = found.vreg, found.columns
    off = columns["off_ua"]
    bits = []
    for name in tables.ARRAY_BITS:
        current = [on - leak for on, leak in zip(columns[f"{name}_ua"], off)]
        bits.append({"node": f"{name}_v", "pwl": pwl(grid, current, 1e-6)})
    volts, hz = ring_curve(steps, corner.vin)
    # Take the shifter's delay at the step whose F_REG lies nearest the lock frequency
    lock_step = min(steps, key=lambda step: abs(math.log(step.freg_mhz / (point.n * F_REF_MHZ))))
    replica = sorted(steps, key=lambda step: step.vreg)
    return dict(
        corner=corner.name, vin=corner.vin, n=point.n, trim=point.trim, load_ma=f"{load_ma:g}", source=source, header=header, cout=cout,
        extra_pf=f"{EXTRA_PF:g}", off=pwl(grid, off, 1e-6, to_zero=True), array_bits=bits,
        replica_ua=pwl([step.vreg for step in replica], [step.ivreg_ua for step in replica], to_zero=True),
        ring_volts=" ".join(f"{v:.4f}" for v in volts), ring_hz=" ".join(f"{f:.6e}" for f in hz),
        level_delay=f"{max(lock_step.rise_ps, lock_step.fall_ps) * 1e-12:.4e}", boost_hz=f"{1e9 / found.boost_ns:.6e}",
        half_period_ns=0.5e3 / F_REF_MHZ, enable_ns=ENABLE_NS,
        n_bits=[{"index": index, "level": (point.n >> index) & 1} for index in reversed(range(N_BITS))],
        bits_msb_first=[f"sw{bit}" for bit in reversed(range(CODE_BITS))], library=library,
        ctrl_inputs=controller_nets(*ports)[0], ctrl_outputs=controller_nets(*ports)[1],
        step_ns=STEP_NS, max_step_ns=MAX_STEP_NS, stop_us=f"{(ENABLE_NS * 1e-3 + (cycles + 2) / F_REF_MHZ):.3f}")


def found_of(measured, corner, point):
    """One corner's tables as committed under runs/model, in the form that a run measures them: the steps of the point's TRIM."""
    array = measured["array"][corner.name].columns
    replica = [row for row in measured["replica"][corner.name].rows() if int(row["trim"]) == point.trim]
    level = {round(row["vreg"], 4): row for row in measured["level"][corner.name].rows()}
    if len(replica) < 2:
        raise BenchError(f"{corner.name}: the replica table holds fewer than two steps at TRIM {point.trim}")
    steps = []
    for row in replica:
        delay = level.get(round(row["vreg"], 4))
        if delay is None:
            raise BenchError(f"{corner.name}: the level table has no step at {row['vreg']:.4f} V")
        steps.append(core.StepFigures(row["vreg"], row["freg_mhz"], row["ivreg_ua"], row["freg_mhz"] / 2, delay["rise_ps"], delay["fall_ps"]))
    found = core.CoreTables(corner, list(array["vreg"]), {name: list(values) for name, values in array.items() if name != "vreg"})
    found.steps[point] = steps
    found.boost_ns = measured["boost"][corner.name]["period_ns"]
    return found


PLANT = "plant"


def found_of_measured(found, point):
    """One point's share of a corner's measured tables, as a loop bench run holds them."""
    one = core.CoreTables(found.corner, found.vreg, found.columns, boost_ns=found.boost_ns, boost_ua=found.boost_ua)
    one.steps[point] = found.steps[point]
    if point in found.centres:
        one.centres[point] = found.centres[point]
    return one


def write_plant(found, netlist, folder, command):
    """The tables that a run measured, in the form of runs/model/tables, with a boost table of the one corner."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in core.table_texts(found, netlist, command, "measured in this run").items():
        tables.write(folder / name, text)
    corner = found.corner
    row = [corner.name, corner.process, f"{corner.temp:g}", f"{corner.vin:g}", f"{found.boost_ns:.4f}", f"{found.boost_ua:.3f}"]
    text = tables.csv_text(tables.header(command, "measured in this run", netlist), [], ("corner", *tables.COLUMNS["boost"]), [row])
    tables.write(folder / "boost.csv", text)
    return folder


def read_plant(folder, corner, point):
    """A run's tables as write_plant left them, for the point's TRIM."""
    folder = Path(folder)
    try:
        measured = {kind: {corner.name: tables.read_table(folder / f"{kind}_{corner.name}.csv", tables.COLUMNS[kind], **keys)}
                    for kind, keys in (("array", {}), ("replica", {"key": "trim"}), ("level", {}))}
        boost = tables.read_table(folder / "boost.csv", ("corner", *tables.COLUMNS["boost"]), rising=None)
    except tables.TableError as error:
        raise BenchError(str(error)) from None
    measured["boost"] = {row["corner"]: row for row in boost.rows()}
    if corner.name not in measured["boost"]:
        raise BenchError(f"{folder / 'boost.csv'} has no row for {corner.name}")
    return found_of(measured, corner, point), measured


# Controller library
def build_library(folder, rtl=Path("rtl"), say=print, files=RTL, top=TOP):
    """Build a d_cosim library in folder from the Verilog files of rtl, the top module's first."""
    folder = Path(folder)
    source = folder / "rtl"
    source.mkdir(parents=True, exist_ok=True)
    for name in files:
        path = Path(rtl) / name
        if not path.is_file():
            raise BenchError(f"{path} is missing")
        shutil.copy(path, source / name)
    if shutil.which("ngspice") is None or shutil.which("verilator") is None:
        raise BenchError("ngspice and verilator must both be on PATH to build the controller")
    verilog = sorted((f"rtl/{name}" for name in files if name.endswith(".v")), key=lambda name: name != f"rtl/{top}.v")
    done = subprocess.run(["ngspice", "--", "vlnggen", "-Irtl", "--top-module", top, *verilog], cwd=folder, capture_output=True, text=True)
    library = folder / f"{top}.so"
    (folder / "build.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not library.is_file():
        raise BenchError(f"vlnggen did not build {library}; see {folder / 'build.log'}")
    say(f"built {library} from {rtl}")
    objects = folder / f"{top}_obj_dir"
    return library.resolve(), port_bits(objects / "inputs.h"), port_bits(objects / "outputs.h")


def port_bits(path):
    """Bit names in the order that the d_cosim library lists its ports, each vector MSB first."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing: vlnggen wrote no port list")
    bits = []
    for line in path.read_text().splitlines():
        match = re.match(r"\s*VL_DATA\((\d*),\s*(\w+),\s*(\d+),\s*(\d+)\)", line)
        if match:
            name, msb, lsb = match.group(2), int(match.group(3)), int(match.group(4))
            bits += [name] if msb == lsb == 0 else [f"{name}{index}" for index in range(msb, lsb - 1, -1)]
        elif line.strip() and not line.lstrip().startswith("/*"):
            raise BenchError(f"{path}: line not parsed: {line!r}")
    if not bits:
        raise BenchError(f"{path} lists no ports")
    return bits


# Run rules
def crossing_times(time_points, values, level=0.5):
    """Rises and falls of a 0 to 1 V wave through level."""
    rises, falls = [], []
    for k in range(1, len(time_points)):
        before, after = values[k - 1] - level, values[k] - level
        if before < 0 <= after:
            rises.append(time_points[k])
        elif before >= 0 > after:
            falls.append(time_points[k])
    return rises, falls


def analyse(data, vin, enable_s=ENABLE_NS * 1e-9):
    """Figures of one run by the bench's rules; a run without LOCK held over its window reads lock_us = 1000."""
    time_points, vreg, code, dither, locked = (data[name] for name in ("time", "vreg", "code", "dither", "locked"))
    if len(time_points) < 2:
        raise BenchError("the run wrote no trace")
    cycle = 1e-6 / F_REF_MHZ
    figures = Figures()

    # Stop at a rail held for RAIL_CYCLES cycles or after MAX_CYCLES without LOCK
    rises, falls = crossing_times(time_points, locked)
    rail, stop_cycle = 0, None
    index = first = 0
    for number in range(MAX_CYCLES + LOCKED_CYCLES + 1):
        end = enable_s + (number + 1) * cycle
        while index + 1 < len(time_points) and time_points[index + 1] < end:
            index += 1
        if time_points[index] < end - cycle or time_points[-1] < end:
            break

        # The lower rail is code 0 with the dither unit low over the whole cycle, because a fraction still pulses it
        value = round(code[index])
        pulsed = any(level >= 0.5 for level in dither[first:index + 1])
        first = index + 1
        at_rail = (value == 0 and not pulsed) or value == (1 << CODE_BITS) - 1
        rail = rail + 1 if at_rail else 0
        locked_yet = any(rise <= end for rise in rises)
        if not locked_yet and rail >= RAIL_CYCLES:
            figures.notes.append(f"the code sat at a rail for {RAIL_CYCLES} cycles from cycle {number + 1 - RAIL_CYCLES}")
            stop_cycle = number
            break
        if not locked_yet and number + 1 >= MAX_CYCLES:
            figures.notes.append(f"no LOCK within {MAX_CYCLES} cycles")
            stop_cycle = number
            break
    if stop_cycle is not None:
        return figures

    # Take the first rise of LOCK that holds over the locked window
    rise = next((t for t in rises if t > enable_s), None)
    if rise is None:
        figures.notes.append("LOCK never rose")
        return figures
    end = rise + LOCKED_CYCLES * cycle
    if time_points[-1] < end:
        figures.notes.append(f"the run ends {(end - time_points[-1]) * 1e6:.2f} us before the locked window does")
        return figures
    dropped = [t for t in falls if rise < t <= end]
    if dropped:
        figures.notes.append(f"LOCK fell {(dropped[0] - rise) / cycle:.0f} cycles after it rose")
        return figures

    # Floor and headroom over the window, ripple over its last cycles
    window = [k for k, t in enumerate(time_points) if rise <= t <= end]
    last = [k for k in window if time_points[k] >= end - RIPPLE_CYCLES * cycle]
    highest, lowest = max(vreg[k] for k in window), min(vreg[k] for k in window)
    figures.lock_us = (rise - enable_s) * 1e6
    figures.vreg_v = lowest
    figures.headroom_v = vin - highest
    figures.settling_mv = (highest - lowest) * 1e3
    figures.ripple_mv = (max(vreg[k] for k in last) - min(vreg[k] for k in last)) * 1e3
    figures.code_lsb = sum(code[k] for k in last) / len(last)
    figures.vreg_mean_v = core.mean_between(time_points, vreg, end - RIPPLE_CYCLES * cycle, end)

    # Count the steps that the ports show: a new switch code or a change in the dither's share of a cycle
    shares, codes = [], set()
    for number in range(LOCKED_CYCLES):
        start, stop = rise + number * cycle, rise + (number + 1) * cycle
        inside = [k for k in window if start <= time_points[k] < stop]
        if len(inside) < 2:
            continue
        codes.add(round(code[inside[0]]))
        high = sum(time_points[b] - time_points[a] for a, b in zip(inside, inside[1:]) if dither[a] >= 0.5)
        shares.append(round(high / cycle, 2))
    figures.steps = len(codes) - 1 + len(set(shares)) - 1
    figures.void = figures.steps <= 0
    return figures


def held(data, vin, cycles, enable_s=ENABLE_NS * 1e-9):
    """Figures of a run held for cycles reference cycles: LOCK's first rise, its first fall after that, and VREG from that rise on."""
    time_points, vreg, locked = (data.get(name, []) for name in ("time", "vreg", "locked"))
    if len(time_points) < 2 or not len(time_points) == len(vreg) == len(locked):
        raise BenchError("the run wrote no trace")
    end = enable_s + cycles * 1e-6 / F_REF_MHZ
    if time_points[-1] < end:
        raise BenchError(f"the run ends {(end - time_points[-1]) * 1e6:.2f} us before its {cycles} cycles do")
    figures = loop.Held(cycles=cycles)
    rises, falls = crossing_times(time_points, locked)
    rise = next((t for t in rises if enable_s < t <= end), None)
    if rise is None:
        return figures
    figures.lock_us = (rise - enable_s) * 1e6
    fall = next((t for t in falls if rise < t <= end), None)
    if fall is not None:
        figures.fell_us = (fall - enable_s) * 1e6
    after = [v for t, v in zip(time_points, vreg) if rise <= t <= end]
    figures.vreg_low, figures.vreg_high = min(after), max(after)
    return figures


def names(load_ma):
    """Printed names of the four rows and the settling, at 5 mA under the locked names, at no load under the project's own."""
    if load_ma > 0:
        return {"lock_us": "lock_us", "vreg_v": "vreg_v", "headroom_v": "headroom_v", "ripple_mv": "ripple_mv", "settling_mv": "settling_mv",
                "vreg_mean_v": "vreg_mean_v"}
    return {"lock_us": "lock_noload_us", "vreg_v": "vreg_noload_v", "headroom_v": "headroom_noload_v", "ripple_mv": "ripple_noload_mv",
            "settling_mv": "settling_noload_mv", "vreg_mean_v": "vreg_mean_noload_v"}


def printed(figures, load_ma):
    """The bench's lines for one run; a run with no LOCK prints lock_us = 1000 and nothing else."""
    lines = []
    for field_name, name in names(load_ma).items():
        value = getattr(figures, field_name)
        if field_name == "lock_us" or not math.isnan(value):
            lines.append(f"{name} = {value:.6g}")
    return lines


# Bench
LOADS_MA = (5.0, 0.0)


def run_bench(root=".", say=print):
    """The loop bench's run at signoff's corner and N; returns the exit status."""
    environment = os.environ
    missing = [name for name in ("SIGNOFF_CORNER", "SIGNOFF_N", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if not environment.get(name)]
    if missing:
        raise BenchError(f"signoff did not set {', '.join(missing)}")
    corners = {corner.name: corner for corner in tables.load_corners(Path(root) / tables.LIMITS)}
    name = environment["SIGNOFF_CORNER"]
    if name not in corners:
        raise BenchError(f"corner {name} is not in {tables.LIMITS}")
    corner = corners[name]
    try:
        value = float(environment["SIGNOFF_N"])
    except ValueError:
        value = math.nan
    if not value.is_integer():
        raise BenchError(f"SIGNOFF_N is {environment['SIGNOFF_N']!r}, not a whole number")
    n = int(value)
    folder = Path(environment["SIGNOFF_DIR"])
    if not folder.is_dir():
        raise BenchError(f"SIGNOFF_DIR is {str(folder)!r}, which is not a folder")

    # Measure the tables through dldo_core's ports
    codes, locks = tables.trim_codes(Path(root) / tables.WINDOW / "trim_table.toml"), tables.lock_points(Path(root) / tables.WINDOW / "report.md")
    samples = window_report.read_samples_csv((Path(root) / tables.WINDOW / "samples.csv").read_text())
    point = core.points_of({"reference": {"n": [n]}}, [corner], codes, locks)[0]
    netlist = core.take_netlist(environment["SIGNOFF_NETLIST"])
    header = f".include {environment['SIGNOFF_HEADER']}"
    found = core.measure_corner(corner, [point], netlist, samples, folder / "tables", header=header,
                                include=Path(environment["SIGNOFF_NETLIST"]).resolve(), workers=1, say=say)
    say(f"tables: {found.core_seconds:.1f} core-seconds")
    write_plant(found, netlist, folder / PLANT, "apadrop tables code inside benches/loop.py")

    # Build the controller from this tree's RTL and run both loads
    library, inputs, outputs = build_library(folder / "controller", Path(root) / "rtl", say)
    cout = (Path(root) / "cells" / "dldo_cout.spice").resolve()
    source = f"dldo_core sha1 {netlist.sha1}, measured in this run"
    lines = []
    for load_ma in LOADS_MA:
        job = runner.Job(f"loop_{load_ma:g}ma", "loop.sp.j2", context(found, point, load_ma, str(library), (inputs, outputs), header, cout, source),
                         data="trace.dat", columns=("time", "vreg", "code", "dither", "locked"))
        result = runner.run_one(job, folder)
        figures = analyse(result.data, corner.vin)
        say(f"{load_ma:g} mA: {result.cpu_seconds:.1f} core-seconds, lock {figures.lock_us:.3g} us, code {figures.code_lsb:.2f} LSB, "
            f"{figures.steps} steps seen at the ports in the locked window" + "".join(f"; {note}" for note in figures.notes))
        if figures.void:
            raise BenchError(f"{load_ma:g} mA: the loop filter made no step that the ports show in the locked window, so the run is void")
        lines += printed(figures, load_ma)
    for line in lines:
        print(line)
    return 0


# Held runs from no load to 5 mA
def project_points(root=".", n=(8, 12, 16)):
    """Every project corner and N with its TRIM entry, by (corner name, N), and each corner's capacitor corner."""
    root = Path(root)
    corners = tables.load_corners(root / tables.LIMITS)
    caps = {entry["name"]: entry.get("cap", "typ") for entry in tomllib.loads((root / tables.LIMITS).read_text())["corner"]}
    codes, locks = tables.trim_codes(root / tables.WINDOW / "trim_table.toml"), tables.lock_points(root / tables.WINDOW / "report.md")
    points = core.points_of({"reference": {"n": list(n)}}, corners, codes, locks)
    return {(point.corner.name, point.n): point for point in points}, caps


def held_runs(design, plants, caps, folder, root=".", loads=loop.HELD_LOADS_MA, cycles=loop.HELD_CYCLES, workers=None, say=print):
    """Every load at every point of plants, {(corner, N): (tables found, tables loaded, source)}: the RTL through d_cosim and the
    loop model, each held for cycles reference cycles. Returns {(corner, N, load): {"bench": Held, "model": Held, "seconds": s}}."""
    root, folder = Path(root), Path(folder)
    settings = loop.settings_of(design)
    drawn_pf = cout.plan(design).capacitance_pf()
    library, inputs, outputs = build_library(folder / "controller", root / "rtl", say)
    jobs, models, corners = [], {}, {}
    for (name, n), (found, measured, source) in plants.items():
        corner, cap = found.corner, caps[found.corner.name]
        corners[name] = corner
        point = next(iter(found.steps))
        header = core.kit_header(corner) + f"\n.lib cornerCAP.lib cap_{cap}"
        for load in loads:
            context_ = context(found, point, load, str(library), (inputs, outputs), header, (root / "cells" / "dldo_cout.spice").resolve(), source,
                               cycles=cycles)
            jobs.append(runner.Job(f"{name}_n{n}_{load:g}ma", "loop.sp.j2", context_, data="trace.dat",
                                   columns=("time", "vreg", "code", "dither", "locked")))
            plant = loop.Plant(measured["array"][name], measured["replica"][name], point.trim, drawn_pf * loop.CAP_FACTOR[cap], load,
                               measured["level"][name])
            models[(name, n, load)] = loop.hold(plant, n, settings, measured["boost"][name]["period_ns"], cycles)
    results = runner.run_all(jobs, folder / "runs", workers=workers, say=lambda text: None)
    figures = {}
    for (name, n, load), model in models.items():
        result = results[f"{name}_n{n}_{load:g}ma"]
        figures[(name, n, load)] = {"bench": held(result.data, corners[name].vin, cycles), "model": model, "seconds": result.cpu_seconds}
    say(f"{len(jobs)} bench runs took {sum(result.cpu_seconds for result in results.values()):.1f} core-seconds")
    return figures
