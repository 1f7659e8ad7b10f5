"""Replica ring runs"""

import dataclasses
import hashlib
import math
import os
from collections import namedtuple
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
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


# A replica run carries no VIN, because the replica runs from VREG alone
EXTRACTED = "extracted"
SCHEMATIC = "schematic"
Run = namedtuple("Run", "process temp vreg code view", defaults=(EXTRACTED,))


def corner_name(process, temp, view=EXTRACTED):
    name = f"{process}_{temp:g}C".replace("-", "m")
    return name if view == EXTRACTED else f"{name}_{view}"


def view_of(point):
    return point.get("view", EXTRACTED)


def corners(points):
    """Points grouped by (process, temp, view), in the order of their first point."""
    groups = {}
    for point in points:
        groups.setdefault((point["process"], point["temp"], view_of(point)), []).append(point)
    return groups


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
    name = f"{tag}{corner_name(point['process'], point['temp'], view_of(point))}_v{vreg * 1e4:.0f}_t{code}"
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


def place(run):
    return run.process, run.temp, run.view


def odd_stop(stop_ns):
    # ngspice 45 can end a run of this ring with "timestep too small" exactly at a stop time on the step grid.
    return stop_ns + 0.37


class RingRuns:
    """ngspice runs of the replica ring, one batch at a time, each in its own folder under root.

    Called with a list of Run and a stage name, it returns one Sample per Run, in order. A run whose measure window
    ends too early runs again twice as long, at most three times. The stop time comes from the periods of earlier runs.
    netlist is the replica's netlist text, or a dict of them by view.
    """

    def __init__(self, spec, plan, netlist, root, say=print, workers=None):
        self.spec, self.plan, self.root, self.say, self.workers = spec, plan, Path(root), say, workers
        netlists = netlist if isinstance(netlist, dict) else {EXTRACTED: netlist}
        self.files = {view: {"replica.spice": text} for view, text in netlists.items()}
        self.periods = {}
        self.launched = 0
        self.reused = 0

    def period_guess(self, run):
        """Period in ns from earlier runs: by code at the same VREG, else from the same code at a lower VREG."""
        same_vreg = sorted((key.code, period) for key, period in self.periods.items()
                           if place(key) == place(run) and abs(key.vreg - run.vreg) < 1e-9)
        if len(same_vreg) >= 2 and same_vreg[0][0] != same_vreg[-1][0]:
            (low_code, low), (high_code, high) = same_vreg[0], same_vreg[-1]
            return low + (high - low) * (run.code - low_code) / (high_code - low_code)
        slower = [(key.vreg, period) for key, period in self.periods.items()
                  if place(key) == place(run) and key.code == run.code and key.vreg <= run.vreg]
        return max(slower)[1] if slower else None

    def __call__(self, wanted, stage):
        found, pending = {}, list(dict.fromkeys(wanted))
        for attempt in range(4):
            if not pending:
                break
            jobs, keys = [], {}
            for run in pending:
                guess = self.period_guess(run)
                stop = FIRST_STOP_NS if guess is None else stop_for(guess, self.spec)
                stop = min(MAX_STOP_NS, stop * 2**attempt)
                if run.view not in self.files:
                    raise StudyError(f"no {run.view} netlist for {corner_name(run.process, run.temp)}")
                job = ring_job(self.spec, self.plan, run._asdict(), run.vreg, run.code, ["replica.spice"], self.files[run.view], stop,
                               tag=f"{stage}{attempt}_")
                jobs.append(job)
                keys[job.name] = run

            # Count the runs that an earlier identical deck saves
            earlier = sum(finished(job, self.root) is not None for job in jobs)
            self.reused += earlier
            self.launched += len(jobs) - earlier

            results, failures = run_tolerant(jobs, self.root, self.say, self.workers)
            for name, result in results.items():
                run = keys[name]
                found[run] = to_sample(corner_name(run.process, run.temp, run.view), run.vreg, run.code, result.measures,
                                       self.plan.margin_stages)
                self.periods[run] = 1e3 / found[run].freg_mhz
            broken = [error for error in failures.values() if " rise=" not in error and " fall=" not in error and "out of interval" not in error]
            if broken:
                raise StudyError(f"{len(broken)} runs failed: " + " | ".join(sorted(broken)[:5]))
            pending = [keys[name] for name in sorted(failures)]
        if pending:
            run = pending[0]
            raise StudyError(f"{len(pending)} runs gave no period within {MAX_STOP_NS} ns, first {corner_name(run.process, run.temp, run.view)} "
                             f"at {run.vreg} V, TRIM {run.code}")
        return [found[run] for run in wanted]


class GridRuns:
    """Grid runs served from the samples of an earlier study of the same replica; every other run goes to runs.

    spec holds the points by view, as the study judges them, so that each sample's point names its process,
    temperature and view. Refinement runs always run.
    """

    GRID_STAGES = ("end", "mid")

    def __init__(self, runs, samples, spec):
        self.runs = runs
        places = {point["name"]: (point["process"], point["temp"], view_of(point)) for point in spec["replica"]["point"]}
        self.grid = {}
        for sample in samples:
            if sample.point not in places:
                raise StudyError(f"grid sample of {sample.point!r}, which is no point of the study")
            self.grid[(*places[sample.point], round(sample.vreg, 6), sample.code)] = sample
        self.served = 0

    def __call__(self, wanted, stage):
        found, missing = {}, []
        for run in wanted:
            sample = self.grid.get((run.process, run.temp, run.view, round(run.vreg, 6), run.code)) if stage in self.GRID_STAGES else None
            if sample is None:
                missing.append(run)
            else:
                found[run] = dataclasses.replace(sample, point=corner_name(run.process, run.temp, run.view))
                self.served += 1
                if hasattr(self.runs, "periods"):
                    self.runs.periods[run] = 1e3 / sample.freg_mhz
        if missing:
            found.update(zip(missing, self.runs(missing, stage)))
        return [found[run] for run in wanted]

    def __getattr__(self, name):
        return getattr(self.runs, name)


def run_batch(runs, wanted, stage):
    """Samples of wanted from runs; a sample that is missing, garbled or out of range fails the study."""
    samples = list(runs(wanted, stage))
    if len(samples) != len(wanted):
        raise StudyError(f"{len(wanted)} replica runs asked for, {len(samples)} samples came back")
    for run, sample in zip(wanted, samples):
        where = f"{corner_name(run.process, run.temp, run.view)} at {run.vreg} V, TRIM {run.code}"
        values = [sample.vreg, sample.freg_mhz, sample.margin_pct, sample.read_pct, sample.stage_pct]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) or sample.freg_mhz <= 0:
            raise StudyError(f"{where}: measurement out of range {sample}")
        if abs(sample.vreg - run.vreg) > 1e-9 or sample.code != run.code:
            raise StudyError(f"{where}: the sample came back for {sample.vreg} V, TRIM {sample.code}")
    return samples


def measure(spec, plan, netlist, root, codes=None, points=None, say=print, grid=None, runs=None, workers=None):
    """f(VREG) of the replica at each TRIM code and VREG grid step, with samples under every point's name.

    Points that differ only in VIN share their runs, and the VREG steps go up to the highest VIN among them. The end
    codes run first, and their periods set the length of the other runs, since the period grows with the number of
    period stages.
    """
    codes = list(plan.codes()) if codes is None else list(codes)
    points = spec["replica"]["point"] if points is None else points
    grid = spec["replica"]["vreg_grid"] if grid is None else grid
    runs = RingRuns(spec, plan, netlist, root, say, workers) if runs is None else runs
    groups = corners(points)

    # Run each process and temperature once
    places = [(process, temp, vreg, view) for (process, temp, view), members in groups.items()
              for vreg in grid if vreg <= max(point["vin"] for point in members) + 1e-9]
    ends = sorted({min(codes), max(codes)})
    first = [Run(process, temp, vreg, code, view) for process, temp, vreg, view in places for code in ends]
    rest = [Run(process, temp, vreg, code, view) for process, temp, vreg, view in places for code in codes if code not in ends]
    say(f"window study: {len(first) + len(rest)} replica runs at {len(groups)} process and temperature corners "
        f"for {len(points)} points")
    found = dict(zip(first, run_batch(runs, first, "end")))
    found.update(zip(rest, run_batch(runs, rest, "mid")))

    # Hand every point the samples of its corner
    samples = []
    for run, sample in found.items():
        for point in groups[(run.process, run.temp, run.view)]:
            samples.append(dataclasses.replace(sample, point=point["name"]))
    return samples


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


def run_tolerant(jobs, root, say, workers=None):
    """Run every job on workers threads (all cores by default); the errors of failed runs come back by name.

    A deck already run in its folder is not run again.
    """
    results, failures = {}, {}
    for job in jobs:
        if (earlier := finished(job, root)) is not None:
            results[job.name] = earlier
    if results:
        say(f"  {len(results)} runs taken from earlier identical runs")
    jobs = [job for job in jobs if job.name not in results]
    with ThreadPoolExecutor(max_workers=workers or os.cpu_count() or 1) as pool:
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


def load_plan(spec, margin_stages):
    settings = spec["replica"]
    return replica.ReplicaPlan(margin_stages, settings["trim_bits"], settings["margin_length_um"], settings["period_length_um"],
                               settings["base_period_stages"], settings["margin_width_um"], settings["period_load_width_um"],
                               settings["period_load_length_um"])


def netlist_text(plan, spec, cell_netlist):
    return Path(cell_netlist).read_text() + "\n" + replica.schematic(plan, spec["path"])
