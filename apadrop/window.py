"""Regulation-window study of the replica"""

import csv
import hashlib
import io
import math
import os
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from . import replica, runner

STEP_PS = 20
FIRST_STOP_NS = 64
MAX_STOP_NS = 800


class StudyError(Exception):
    pass


@dataclass
class Sample:
    point: str
    vreg: float
    code: int
    freg_mhz: float
    margin_pct: float
    read_pct: float
    stage_pct: float


@dataclass
class Lock:
    point: str
    vreg: float = None
    margin_pct: float = None
    read_pct: float = None
    stage_pct: float = None
    problems: list = field(default_factory=list)


def stage_nodes(plan):
    nodes = ["sense"] + [f"margin{index}" for index in range(plan.margin_stages - 1)] + ["margin_out"]
    return nodes


def ring_job(spec, plan, point, vreg, code, includes, files, stop_ns, tag=""):
    settings = spec["replica"]
    context = dict(
        process=point["process"], temp=point["temp"], vreg=vreg, code=code, includes=includes,
        trim_levels=[vreg if (code >> bit) & 1 else 0 for bit in range(plan.trim_bits)],
        step_ps=STEP_PS, stop_ns=odd_stop(stop_ns), skip=settings["skip_cycles"], cycles=settings["measured_cycles"],
        stage_nodes=stage_nodes(plan), netlist_id=hashlib.sha1("".join(files.values()).encode()).hexdigest(),
    )
    measures = ("freg_mhz", "margin_pct", "read_pct", *[f"stage{index}_pct" for index in range(plan.margin_stages)])
    name = f"{tag}{point['name']}_v{vreg * 1000:.0f}_t{code}"
    return runner.Job(name, "replica_ring.sp.j2", context, measures=measures, files=files)


def to_sample(point, vreg, code, measures, stages):
    values = [measures["freg_mhz"], measures["margin_pct"], measures["read_pct"]]
    stage = [measures[f"stage{index}_pct"] for index in range(stages)]
    if any(not math.isfinite(value) for value in values + stage) or measures["freg_mhz"] <= 0:
        raise StudyError(f"{point} at {vreg} V, TRIM {code}: measurement out of range {measures}")
    return Sample(point, vreg, code, *values, min(stage))


def stop_for(period_ns, spec):
    cycles = spec["replica"]["skip_cycles"] + spec["replica"]["measured_cycles"] + 2
    return min(MAX_STOP_NS, math.ceil(1.3 * cycles * period_ns + 2))


def odd_stop(stop_ns):
    # ngspice 45 can end a run of this ring with "timestep too small" exactly at a stop time on the step grid.
    return stop_ns + 0.37


def measure(spec, plan, netlist, root, codes=None, points=None, say=print, grid=None):
    """f(VREG) of the replica at each TRIM code, VREG grid step and point.

    The end codes run first, and their periods set the length of the other runs, since the period grows linearly with
    the number of period stages. A run whose measure window ends too early runs again twice as long, at most three times.
    """
    files = {"replica.spice": netlist}
    includes = ["replica.spice"]
    codes = list(plan.codes()) if codes is None else list(codes)
    points = spec["replica"]["point"] if points is None else points
    grid = spec["replica"]["vreg_grid"] if grid is None else grid
    places = [(point, vreg) for point in points for vreg in grid if vreg <= point["vin"] + 1e-9]
    ends = sorted({min(codes), max(codes)})
    first = [(point, vreg, code) for point, vreg in places for code in ends]
    rest = [(point, vreg, code) for point, vreg in places for code in codes if code not in ends]
    say(f"window study: {len(first) + len(rest)} replica runs at {len(places)} points and VREG steps")

    samples = _measure_batch(spec, plan, includes, files, first, {}, root, "end", say)
    period = {(sample.point, sample.vreg, sample.code): 1e3 / sample.freg_mhz for sample in samples}
    estimate = {}
    for point, vreg, code in rest:
        low, high = period[(point["name"], vreg, ends[0])], period[(point["name"], vreg, ends[-1])]
        estimate[(point["name"], vreg, code)] = low + (high - low) * (code - ends[0]) / (ends[-1] - ends[0])
    return samples + _measure_batch(spec, plan, includes, files, rest, estimate, root, "mid", say)


def _measure_batch(spec, plan, includes, files, wanted, estimate, root, tag, say):
    samples, pending = [], wanted
    for attempt in range(4):
        if not pending:
            return samples
        jobs, keys = [], {}
        for point, vreg, code in pending:
            guess = estimate.get((point["name"], vreg, code))
            stop = FIRST_STOP_NS if guess is None else stop_for(guess, spec)
            stop = min(MAX_STOP_NS, stop * 2**attempt)
            job = ring_job(spec, plan, point, vreg, code, includes, files, stop, tag=f"{tag}{attempt}_")
            jobs.append(job)
            keys[job.name] = (point, vreg, code)
        results, failures = run_tolerant(jobs, root, say)
        for name, result in results.items():
            point, vreg, code = keys[name]
            samples.append(to_sample(point["name"], vreg, code, result.measures, plan.margin_stages))
        broken = [error for error in failures.values() if " rise=" not in error and " fall=" not in error and "out of interval" not in error]
        if broken:
            raise StudyError(f"{len(broken)} runs failed: " + " | ".join(sorted(broken)[:5]))
        pending = [keys[name] for name in sorted(failures)]
    point, vreg, code = pending[0]
    raise StudyError(f"{len(pending)} runs gave no period within {MAX_STOP_NS} ns, first {point['name']} at {vreg} V, TRIM {code}")


def finished(job, root):
    """The result of an earlier run of exactly this deck in the same folder, or None."""
    folder = Path(root) / job.name
    try:
        if (folder / "deck.sp").read_text() != runner.render(job.template, job.context):
            return None
        log = (folder / "run.log").read_text()
        runner.check_log(log)
        return runner.Result(job.name, folder, runner.parse_measures(log, job.measures), {})
    except (OSError, runner.RunError):
        return None


def run_tolerant(jobs, root, say):
    """Run every job; the errors of failed runs come back by name. A deck already run in its folder is not run again."""
    results, failures = {}, {}
    for job in jobs:
        if (earlier := finished(job, root)) is not None:
            results[job.name] = earlier
    if results:
        say(f"  {len(results)} runs taken from earlier identical runs")
    jobs = [job for job in jobs if job.name not in results]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = {pool.submit(runner.run_one, job, root): job.name for job in jobs}
        for count, future in enumerate(as_completed(futures), start=1):
            name = futures[future]
            try:
                results[name] = future.result()
            except runner.RunError as error:
                failures[name] = str(error)
            if count % 20 == 0 or count == len(jobs):
                say(f"  {count}/{len(jobs)} runs done, {len(failures)} to repeat")
    return results, failures


def curve(samples, point, code):
    rows = sorted((sample.vreg, sample) for sample in samples if sample.point == point and sample.code == code)
    return [sample for _, sample in rows]


def lock_point(samples, target_mhz):
    """Interpolate the VREG where the replica runs at target_mhz, in log f; None when outside the curve."""
    if len(samples) < 2:
        raise StudyError("a curve needs two samples at least")
    for low, high in zip(samples, samples[1:]):
        if high.freg_mhz <= low.freg_mhz:
            raise StudyError(f"{low.point}, TRIM {low.code}: f falls from {low.freg_mhz:.1f} to {high.freg_mhz:.1f} MHz between {low.vreg} and {high.vreg} V")
    for low, high in zip(samples, samples[1:]):
        if low.freg_mhz <= target_mhz <= high.freg_mhz:
            share = (math.log(target_mhz) - math.log(low.freg_mhz)) / (math.log(high.freg_mhz) - math.log(low.freg_mhz))

            def between(attribute):
                return getattr(low, attribute) + share * (getattr(high, attribute) - getattr(low, attribute))

            return Lock(low.point, between("vreg"), between("margin_pct"), between("read_pct"), between("stage_pct"))
    side = "under" if target_mhz < samples[0].freg_mhz else "over"
    return Lock(samples[0].point, problems=[f"{target_mhz:g} MHz is {side} the curve ({samples[0].freg_mhz:.1f} to {samples[-1].freg_mhz:.1f} MHz)"])


def judge(lock, vin, settings):
    """Add every limit that a lock point misses to its problems."""
    if lock.vreg is None:
        return lock
    low = settings["vreg_floor"] + settings["ripple_allowance"]
    high = vin - settings["headroom"] - settings["ripple_allowance"]
    if lock.vreg < low:
        lock.problems.append(f"VREG {lock.vreg:.3f} V under {low:.3f} V")
    if lock.vreg > high:
        lock.problems.append(f"VREG {lock.vreg:.3f} V over {high:.3f} V")
    if lock.margin_pct < settings["margin_min_pct"]:
        lock.problems.append(f"margin {lock.margin_pct:.1f} % under {settings['margin_min_pct']:g} %")
    if lock.margin_pct > settings["margin_max_pct"]:
        lock.problems.append(f"margin {lock.margin_pct:.1f} % over {settings['margin_max_pct']:g} %")
    if lock.stage_pct < settings["stage_min_pct"]:
        lock.problems.append(f"least margin stage {lock.stage_pct:.1f} % under {settings['stage_min_pct']:g} %")
    return lock


def slack(lock, vin, settings):
    """Distance of a lock point to the nearer window edge in volts; minus infinity when it has no lock."""
    if lock.vreg is None:
        return -math.inf
    low = settings["vreg_floor"] + settings["ripple_allowance"]
    high = vin - settings["headroom"] - settings["ripple_allowance"]
    return min(lock.vreg - low, high - lock.vreg)


def evaluate(samples, spec, codes):
    """Lock points of every point, N and TRIM code."""
    settings, f_ref = spec["replica"], spec["reference"]["f_ref_mhz"]
    table = {}
    for point in settings["point"]:
        for code in codes:
            points = curve(samples, point["name"], code)
            if not points:
                raise StudyError(f"{point['name']}: no samples at TRIM {code}")
            for n in spec["reference"]["n"]:
                try:
                    lock = judge(lock_point(points, n * f_ref), point["vin"], settings)
                except StudyError as error:
                    lock = Lock(point["name"], problems=[str(error)])
                table[(point["name"], n, code)] = lock
    return table


def choose_trim(table, spec, codes):
    """For each process and N, the code with the fewest points that do not lock, then the fewest misses, then the most slack."""
    settings = spec["replica"]
    processes = sorted({point["process"] for point in settings["point"]})
    choice, misses = {}, []
    for process in processes:
        members = [point for point in settings["point"] if point["process"] == process]
        for n in spec["reference"]["n"]:
            ranked = []
            for code in codes:
                locks = [table[(point["name"], n, code)] for point in members]
                unlocked = sum(lock.vreg is None for lock in locks)
                problems = sum(len(lock.problems) for lock in locks)
                worst = min(slack(lock, point["vin"], settings) for lock, point in zip(locks, members))
                ranked.append((unlocked, problems, -worst, code))
            ranked.sort()
            code = ranked[0][-1]
            choice[(process, n)] = code
            for point in members:
                lock = table[(point["name"], n, code)]
                misses += [f"{point['name']}, N = {n}, TRIM {code}: {problem}" for problem in lock.problems]
    return choice, misses


def samples_csv(samples, header):
    out = io.StringIO()
    out.write(f"# {header}\n")
    writer = csv.writer(out, lineterminator="\n")
    writer.writerow(["point", "vreg", "trim", "freg_mhz", "margin_pct", "read_pct", "least_stage_pct"])
    for sample in sorted(samples, key=lambda item: (item.point, item.code, item.vreg)):
        writer.writerow([sample.point, f"{sample.vreg:.2f}", sample.code, f"{sample.freg_mhz:.2f}", f"{sample.margin_pct:.2f}",
                         f"{sample.read_pct:.2f}", f"{sample.stage_pct:.2f}"])
    return out.getvalue()


def read_samples_csv(text):
    rows = [line for line in text.splitlines() if line and not line.startswith("#")]
    samples = []
    for number, row in enumerate(csv.DictReader(rows), start=2):
        try:
            samples.append(Sample(row["point"], float(row["vreg"]), int(row["trim"]), float(row["freg_mhz"]),
                                  float(row["margin_pct"]), float(row["read_pct"]), float(row["least_stage_pct"])))
        except (KeyError, TypeError, ValueError) as error:
            raise StudyError(f"samples line {number} is not parsed: {row} ({error})") from None
    if not samples:
        raise StudyError("no samples")
    return samples


def load_plan(spec, margin_stages):
    settings = spec["replica"]
    return replica.ReplicaPlan(margin_stages, settings["trim_bits"], settings["margin_length_um"], settings["period_length_um"],
                               settings["base_period_stages"])


def netlist_text(plan, spec, cell_netlist):
    return Path(cell_netlist).read_text() + "\n" + replica.schematic(plan, spec["path"])


def pick_margin_stages(spec, netlist_for, root, say=print):
    """Run each candidate M at the typical point and keep the one whose margin at N = 12 is nearest the middle of its range.

    A candidate whose least margin stage is under its minimum ranks behind every one that meets it.
    """
    settings = spec["replica"]
    point = next(point for point in settings["point"] if point["process"] == "tt" and point["temp"] == 27)
    target = (settings["margin_min_pct"] + settings["margin_max_pct"]) / 2
    code = 2 ** (settings["trim_bits"] - 2)
    scored = []
    for stages in settings["margin_stages"]:
        plan = load_plan(spec, stages)
        samples = measure(spec, plan, netlist_for(plan), Path(root) / f"m{stages}", [code], [point], say, grid=(0.72, 0.86, 1.00, 1.14))
        lock = lock_point(curve(samples, point["name"], code), 12 * spec["reference"]["f_ref_mhz"])
        if lock.vreg is None:
            say(f"M = {stages}: no lock at TRIM {code} ({'; '.join(lock.problems)})")
            continue
        short = lock.stage_pct < settings["stage_min_pct"]
        say(f"M = {stages}: lock at {lock.vreg:.3f} V, margin {lock.margin_pct:.1f} %, least stage {lock.stage_pct:.1f} %")
        scored.append((short, abs(lock.margin_pct - target), stages))
    if not scored:
        raise StudyError("no candidate number of margin stages locks at the typical point")
    return min(scored)[2]


def trim_table_text(spec, margin_stages, choice, source):
    lines = [f"# generated by apadrop size {spec['path']} --window; {source}", f"margin_stages = {margin_stages}", ""]
    for process in sorted({process for process, _ in choice}):
        lines.append(f"[trim.{process}]")
        lines += [f'"{n}" = {choice[(process, n)]}' for n in spec["reference"]["n"]]
        lines.append("")
    return "\n".join(lines)


def report_text(spec, plan, samples, table, choice, misses, source, command):
    settings = spec["replica"]
    codes = sorted({sample.code for sample in samples})
    lines = [
        f"<!-- generated by {command}; do not edit -->",
        "# Replica regulation window",
        "",
        f"Every figure below comes from `{command}` ({source}). The replica has M = {plan.margin_stages} margin stages "
        f"of L = {plan.margin_length_um:g} um and {plan.trim_bits} TRIM bits selecting 0 to {2 ** plan.trim_bits - 1} period stages of L = {plan.period_length_um:g} um.",
        f"A lock point must lie between {settings['vreg_floor'] + settings['ripple_allowance']:.2f} V and VIN - {settings['headroom'] + settings['ripple_allowance']:.2f} V, "
        f"with a read margin between {settings['margin_min_pct']:g} and {settings['margin_max_pct']:g} % of the period and every margin stage at {settings['stage_min_pct']:g} % or more.",
        "",
        "## TRIM table",
        "",
        "| Process | " + " | ".join(f"N = {n}" for n in spec["reference"]["n"]) + " |",
        "|---|" + "---|" * len(spec["reference"]["n"]),
    ]
    for process in sorted({process for process, _ in choice}):
        lines.append(f"| {process} | " + " | ".join(str(choice[(process, n)]) for n in spec["reference"]["n"]) + " |")

    lines += ["", "## Lock points at the table's TRIM", "",
              "| Point | N | TRIM | Lock VREG (V) | Read margin (%) | Least margin stage (%) | Read path (%) | Misses |",
              "|---|---|---|---|---|---|---|---|"]
    for point in settings["point"]:
        for n in spec["reference"]["n"]:
            code = choice[(point["process"], n)]
            lock = table[(point["name"], n, code)]
            if lock.vreg is None:
                figures = "- | - | - | -"
            else:
                figures = f"{lock.vreg:.3f} | {lock.margin_pct:.1f} | {lock.stage_pct:.1f} | {lock.read_pct:.1f}"
            lines.append(f"| {point['name']} | {n} | {code} | {figures} | {'; '.join(lock.problems) or 'none'} |")

    fastest = [sample for sample in samples if sample.vreg == max(s.vreg for s in samples if s.point == sample.point) and sample.code == min(codes)]
    lines += ["", "## Highest F_REG", "", "| Point | VREG (V) | TRIM | F_REG (MHz) | Period (ns) |", "|---|---|---|---|---|"]
    for sample in sorted(fastest, key=lambda item: -item.freg_mhz)[:3]:
        lines.append(f"| {sample.point} | {sample.vreg:.2f} | {sample.code} | {sample.freg_mhz:.1f} | {1e3 / sample.freg_mhz:.3f} |")

    lines += ["", "## Misses", ""]
    lines += [f"- {miss}" for miss in misses] or ["None."]

    lines += ["", "## f(VREG) tables", "", "F_REG in MHz at each TRIM code (rows) and VREG (columns); samples.csv beside this report holds the margins too.", ""]
    for point in settings["point"]:
        grid = sorted({sample.vreg for sample in samples if sample.point == point["name"]})
        lines += [f"### {point['name']}", "", "| TRIM | " + " | ".join(f"{vreg:.2f} V" for vreg in grid) + " |", "|---|" + "---|" * len(grid)]
        for code in codes:
            row = {sample.vreg: sample.freg_mhz for sample in samples if sample.point == point["name"] and sample.code == code}
            lines.append(f"| {code} | " + " | ".join(f"{row[vreg]:.1f}" if vreg in row else "-" for vreg in grid) + " |")
        lines.append("")
    return "\n".join(lines) + "\n"


def study(spec, plan, netlist, root, out, source, command, say=print):
    """Measure, choose the TRIM table and write runs/window/; returns the misses."""
    samples = measure(spec, plan, netlist, root, say=say)
    folder = Path(out) / "runs" / "window"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "samples.csv").write_text(samples_csv(samples, f"generated by {command}; {source}"))
    codes = list(plan.codes())
    table = evaluate(samples, spec, codes)
    choice, misses = choose_trim(table, spec, codes)
    (folder / "trim_table.toml").write_text(trim_table_text(spec, plan.margin_stages, choice, source))
    (folder / "report.md").write_text(report_text(spec, plan, samples, table, choice, misses, source, command))
    for name in ("samples.csv", "trim_table.toml", "report.md"):
        say(f"wrote {folder / name}")
    return choice, misses


def require_window(misses):
    if misses:
        raise StudyError(f"{len(misses)} lock points miss the window: " + "; ".join(misses))
