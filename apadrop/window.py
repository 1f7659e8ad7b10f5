"""Lock points, refinement and TRIM choice of the replica"""

import dataclasses
import math
from dataclasses import dataclass, field
from pathlib import Path

from .ring import EXTRACTED, Run, StudyError, corner_name, corners, load_plan, measure, run_batch, view_of

TOLERANCE = 0.01
MAX_SEARCH_RUNS = 6
MAX_CODES_REFINED = 3


@dataclass
class Lock:
    point: str
    vreg: float = None
    margin_pct: float = None
    read_pct: float = None
    stage_pct: float = None
    problems: list = field(default_factory=list)
    freg_mhz: float = None
    target_mhz: float = None
    runs: int = 0


def curve(samples, point, code):
    rows = sorted((sample.vreg, sample) for sample in samples if sample.point == point and sample.code == code)
    return [sample for _, sample in rows]


def bracket(samples, target_mhz):
    """The neighbouring samples of a rising curve whose F_REG encloses target_mhz, or None when it lies outside."""
    if len(samples) < 2:
        raise StudyError("a curve needs two samples at least")
    for low, high in zip(samples, samples[1:]):
        if high.freg_mhz <= low.freg_mhz:
            raise StudyError(f"{low.point}, TRIM {low.code}: f falls from {low.freg_mhz:.1f} to {high.freg_mhz:.1f} MHz between {low.vreg} and {high.vreg} V")
    for low, high in zip(samples, samples[1:]):
        if low.freg_mhz <= target_mhz <= high.freg_mhz:
            return low, high
    return None


def outside(samples, target_mhz):
    side = "under" if target_mhz < samples[0].freg_mhz else "over"
    return f"{target_mhz:g} MHz is {side} the curve ({samples[0].freg_mhz:.1f} to {samples[-1].freg_mhz:.1f} MHz)"


def lock_point(samples, target_mhz):
    """Interpolate the VREG where the replica runs at target_mhz, in log f; None when outside the curve."""
    ends = bracket(samples, target_mhz)
    if ends is None:
        return Lock(samples[0].point, problems=[outside(samples, target_mhz)], target_mhz=target_mhz)
    low, high = ends
    share = (math.log(target_mhz) - math.log(low.freg_mhz)) / (math.log(high.freg_mhz) - math.log(low.freg_mhz))

    def between(attribute):
        return getattr(low, attribute) + share * (getattr(high, attribute) - getattr(low, attribute))

    return Lock(low.point, between("vreg"), between("margin_pct"), between("read_pct"), between("stage_pct"), target_mhz=target_mhz)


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
                    lock = Lock(point["name"], problems=[str(error)], target_mhz=n * f_ref)
                table[(point["name"], n, code)] = lock
    return table


def rank(locks, members, settings):
    """Sort key of one code: the points that do not lock, then the VREG misses, then either all misses and the least
    slack of the points that lock, or, where some point lies outside the window, that slack before the other misses.

    A VREG miss comes first because the regulation window is a binding row of both views, while the margin limits
    are the study's own bounds for the read margin rows. Among codes that leave a point outside, the one that leaves
    it nearest the window ranks first.
    """
    unlocked = sum(lock.vreg is None for lock in locks)
    outside = sum(problem.startswith("VREG ") for lock in locks for problem in lock.problems)
    problems = sum(len(lock.problems) for lock in locks)
    slacks = [slack(lock, point["vin"], settings) for lock, point in zip(locks, members) if lock.vreg is not None]
    worst = min(slacks) if slacks else -math.inf
    return unlocked, outside, 0 if outside else problems, -worst, problems


def ranking(table, spec, codes):
    """For each process and N, the codes from best to worst."""
    settings = spec["replica"]
    order = {}
    for process in sorted({point["process"] for point in settings["point"]}):
        members = [point for point in settings["point"] if point["process"] == process]
        for n in spec["reference"]["n"]:
            keys = [(*rank([table[(point["name"], n, code)] for point in members], members, settings), code) for code in codes]
            order[(process, n)] = [key[-1] for key in sorted(keys)]
    return order


def misses_of(table, spec, choice):
    misses = []
    for (process, n), code in choice.items():
        for point in spec["replica"]["point"]:
            if point["process"] == process:
                lock = table[(point["name"], n, code)]
                misses += [f"{point['name']}, N = {n}, TRIM {code}: {problem}" for problem in lock.problems]
    return misses


def choose_trim(table, spec, codes):
    """For each process and N, the code with the fewest points that do not lock, then the fewest misses, then the most slack."""
    choice = {key: order[0] for key, order in ranking(table, spec, codes).items()}
    return choice, misses_of(table, spec, choice)


@dataclass
class Search:
    """Regula falsi in log f with the Illinois fix, inside the grid samples that bracket the target"""

    process: str
    temp: float
    code: int
    target_mhz: float
    start: float = None
    low: tuple = None
    high: tuple = None
    retained: str = ""
    samples: list = field(default_factory=list)
    lock: Lock = None
    view: str = EXTRACTED

    def next_vreg(self):
        (low_vreg, low_residual), (high_vreg, high_residual) = self.low, self.high
        vreg = math.nan
        if high_residual != low_residual:
            vreg = low_vreg - low_residual * (high_vreg - low_vreg) / (high_residual - low_residual)

        # Bisect when the secant leaves the bracket
        if not low_vreg <= vreg <= high_vreg:
            vreg = (low_vreg + high_vreg) / 2
        return round(vreg, 4)

    def take(self, sample):
        self.samples.append(sample)
        error = sample.freg_mhz / self.target_mhz - 1
        residual = math.log(sample.freg_mhz / self.target_mhz)
        if abs(error) <= TOLERANCE:
            self.lock = self.locked(sample, [])
            return
        if len(self.samples) >= MAX_SEARCH_RUNS:
            problem = f"F_REG {sample.freg_mhz:.1f} MHz is {100 * error:+.2f} % off {self.target_mhz:g} MHz after {len(self.samples)} runs"
            self.lock = self.locked(sample, [problem])
            return

        # Halve the residual of an end kept twice running, so that the far end moves too
        if residual < 0:
            self.low = (sample.vreg, residual)
            if self.retained == "high":
                self.high = (self.high[0], self.high[1] / 2)
            self.retained = "high"
        else:
            self.high = (sample.vreg, residual)
            if self.retained == "low":
                self.low = (self.low[0], self.low[1] / 2)
            self.retained = "low"

    def locked(self, sample, problems):
        return Lock(corner_name(self.process, self.temp, self.view), sample.vreg, sample.margin_pct, sample.read_pct, sample.stage_pct,
                    problems, sample.freg_mhz, self.target_mhz, len(self.samples))


def start_search(samples, process, temp, code, target_mhz, view=EXTRACTED):
    """A search from the grid samples of one corner and code; a target outside the curve gives its lock at once."""
    search = Search(process, temp, code, target_mhz, view=view)
    try:
        ends = bracket(samples, target_mhz)
    except StudyError as error:
        search.lock = Lock(corner_name(process, temp, view), problems=[str(error)], target_mhz=target_mhz)
        return search
    if ends is None:
        search.lock = Lock(corner_name(process, temp, view), problems=[outside(samples, target_mhz)], target_mhz=target_mhz)
        return search
    low, high = ends
    search.low = (low.vreg, math.log(low.freg_mhz / target_mhz))
    search.high = (high.vreg, math.log(high.freg_mhz / target_mhz))
    search.start = search.next_vreg()
    return search


def refine(spec, samples, wanted, runs, say=print):
    """Lock points of wanted, a list of (process, temp, TRIM, target MHz) with the view last where it is not the extracted one,
    found by runs of the replica.

    Every search starts at the VREG interpolated from the grid samples, and the searches run side by side, one batch
    of runs per step. Returns the Search of every key, whose lock is that of its last run.
    """
    groups = corners(spec["replica"]["point"])
    searches = {}
    for key in dict.fromkeys(wanted):
        process, temp, code, target_mhz, *rest = key
        view = rest[0] if rest else EXTRACTED
        if (process, temp, view) not in groups:
            raise StudyError(f"no point at {corner_name(process, temp, view)}")
        points = curve(samples, groups[(process, temp, view)][0]["name"], code)
        searches[key] = start_search(points, process, temp, code, target_mhz, view)

    for step in range(MAX_SEARCH_RUNS):
        active = [search for search in searches.values() if search.lock is None]
        if not active:
            break
        batch = [Run(search.process, search.temp, search.next_vreg(), search.code, search.view) for search in active]
        say(f"refinement step {step + 1}: {len(batch)} runs")
        for search, sample in zip(active, run_batch(runs, batch, "fine")):
            search.take(sample)
    return searches


@dataclass
class Refinement:
    choice: dict
    misses: list
    table: dict
    tried: dict
    searches: dict

    def runs(self):
        return sum(len(search.samples) for search in self.searches.values())


def refine_choice(spec, samples, table, codes, runs, say=print):
    """Choose the TRIM table on refined lock points.

    For each process and N the best code of the interpolated table is refined first. While the last refined code
    misses at some point, the next code is refined, up to MAX_CODES_REFINED codes, and the choice falls among the
    refined codes by the same ranking.
    """
    settings, f_ref = spec["replica"], spec["reference"]["f_ref_mhz"]
    groups = corners(settings["point"])
    order = ranking(table, spec, codes)
    tried = {key: [] for key in order}
    refined, searches = {}, {}

    for turn in range(MAX_CODES_REFINED):
        # Pick the next code wherever the last one misses
        wanted, picks = [], []
        for (process, n), codes_ranked in order.items():
            done = tried[(process, n)]
            if turn >= len(codes_ranked):
                continue
            if done and not any(refined[(point["name"], n, done[-1])].problems for point in settings["point"] if point["process"] == process):
                continue
            code = codes_ranked[turn]
            done.append(code)
            picks.append((process, n, code))
            wanted += [(process, temp, code, n * f_ref, view) for (corner_process, temp, view) in groups if corner_process == process]
        if not wanted:
            break
        say(f"refinement of code {turn + 1} of {MAX_CODES_REFINED}: {len(picks)} (process, N) pairs, {len(wanted)} lock points")
        searches.update(refine(spec, samples, wanted, runs, say))

        # Judge each point on the shared run with its own VIN
        for process, n, code in picks:
            for point in settings["point"]:
                if point["process"] == process:
                    lock = searches[(process, point["temp"], code, n * f_ref, view_of(point))].lock
                    copy = dataclasses.replace(lock, point=point["name"], problems=list(lock.problems))
                    refined[(point["name"], n, code)] = judge(copy, point["vin"], settings)

    # Choose among the refined codes
    choice = {}
    for (process, n), done in tried.items():
        members = [point for point in settings["point"] if point["process"] == process]
        keys = [(*rank([refined[(point["name"], n, code)] for point in members], members, settings), code) for code in done]
        choice[(process, n)] = min(keys)[-1]
    return Refinement(choice, misses_of(refined, spec, choice), refined, tried, searches)


def pick_margin_stages(spec, netlist_for, root, say=print, workers=None):
    """Run each candidate M at the typical point and keep the one whose margin at N = 12 is nearest the middle of its range.

    A candidate whose least margin stage is under its minimum ranks behind every one that meets it.
    """
    settings = spec["replica"]
    point = next((point for point in settings["point"] if point["process"] == "tt" and point["temp"] == 27), None)
    if point is None:
        raise StudyError("the choice of M needs a point at tt and 27 C")
    target = (settings["margin_min_pct"] + settings["margin_max_pct"]) / 2
    code = 2 ** (settings["trim_bits"] - 2)
    scored = []
    for stages in settings["margin_stages"]:
        plan = load_plan(spec, stages)
        samples = measure(spec, plan, netlist_for(plan), Path(root) / f"m{stages}", [code], [point], say, grid=(0.72, 0.86, 1.00, 1.14),
                          workers=workers)
        lock = lock_point(curve(samples, point["name"], code), 12 * spec["reference"]["f_ref_mhz"])
        if lock.vreg is None:
            say(f"M = {stages}: no lock at TRIM {code} ({'; '.join(lock.problems)})")
            continue
        short = lock.stage_pct < settings["stage_min_pct"]
        say(f"M = {stages}: lock at {lock.vreg:.3f} V, margin {lock.margin_pct:.1f} %, least stage {lock.stage_pct:.2f} %")
        scored.append((short, abs(lock.margin_pct - target), stages))
    if not scored:
        raise StudyError("no candidate number of margin stages locks at the typical point")
    return min(scored)[2]


def require_window(misses):
    if misses:
        raise StudyError(f"{len(misses)} lock points miss the window: " + "; ".join(misses))
