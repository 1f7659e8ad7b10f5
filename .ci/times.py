"""Sign-off check times against the budget"""

import json
import math
import sys
from pathlib import Path

# Budget lines of the plan, in core-minutes; checks that share a line are summed
BLOCK_BUDGET = {
    "design": ("controller sign-off", 20),
    "bench": ("controller sign-off", 20),
    "coverage": ("controller sign-off", 20),
    "mutants": ("controller sign-off", 20),
    "gatesim": ("controller sign-off", 20),
    "faults": ("faults", 40),
}
BUDGET = {
    "drc": ("analog DRC, LVS and extraction", 15),
    "lvs": ("analog DRC, LVS and extraction", 15),
    "pex": ("analog DRC, LVS and extraction", 15),
    "spec": ("benches (load and snm 2, level_up 3, boost_osc and cout 3, loop 15, step 9, iq 9, sram_rw 36, sram_mc 24)", 101),
    "faults": ("faults", 40),
}
BENCH_BUDGET = {
    "load": ("load and snm", 2),
    "snm": ("load and snm", 2),
    "level_up": ("level_up", 3),
    "boost_osc": ("boost_osc and cout", 3),
    "cout": ("boost_osc and cout", 3),
    "loop": ("loop", 15),
    "step": ("step", 9),
    "iq": ("iq", 9),
    "sram_rw": ("sram_rw", 36),
    "sram_mc": ("sram_mc", 24),
}
NO_LINE = ("no line of its own in the plan's budget table", None)

# Wall limits of the plan in minutes: the whole CI run, and the core time of any one bench run
CI_WALL_MINUTES = 60
RUN_CORE_MINUTES = 8

# A command bench may print its own CPU time in its log on a line that starts so
CORE_LINE = "# core seconds: "


class TimesError(Exception):
    pass


def check_times(report):
    """Rows of (check, status, wall seconds, budget line) and the wall seconds summed on each line."""
    budget = BLOCK_BUDGET if report.get("name") == "dldo_ctrl" else BUDGET
    try:
        checks = report["checks"]
    except KeyError:
        raise TimesError("the report has no checks") from None
    if not isinstance(checks, dict) or not checks:
        raise TimesError("the report's checks are empty or not a table")
    rows, lines = [], {}
    for name, check in checks.items():
        seconds = check.get("seconds") if isinstance(check, dict) else None
        if not isinstance(seconds, (int, float)) or isinstance(seconds, bool) or seconds < 0:
            raise TimesError(f"check {name} has no time")
        line = budget.get(name)
        if line:
            lines[line] = lines.get(line, 0.0) + seconds
        rows.append((name, check.get("status", "?"), seconds, line))
    return rows, lines


def reported_core_seconds(log):
    """CPU seconds that a command bench printed on its CORE_LINE, or None where it printed none."""
    found = [line[len(CORE_LINE):] for line in log.read_text(errors="replace").splitlines() if line.startswith(CORE_LINE)]
    if not found:
        return None
    if len(found) > 1:
        raise TimesError(f"{log} has {len(found)} lines of core seconds")
    try:
        seconds = float(found[0].split()[0])
    except (IndexError, ValueError):
        raise TimesError(f"{log}: unreadable core seconds {found[0]!r}") from None
    if not math.isfinite(seconds) or seconds < 0:
        raise TimesError(f"{log}: core seconds {seconds} are not a time")
    return seconds


def run_seconds(bench, run):
    """Core seconds of one run and whether the bench reported them itself (else the run's wall time)."""
    # A deck bench leaves run.sp and run.log, a command bench command.log.cmd and command.log
    pairs = [(run / start, run / end) for start, end in (("run.sp", "run.log"), ("command.log.cmd", "command.log"))
             if (run / start).is_file() and (run / end).is_file()]
    if len(pairs) != 1:
        raise TimesError(f"run {bench}/{run.name} lacks a deck and its log, or a command and its log")
    deck, log = pairs[0]
    reported = reported_core_seconds(log)
    if reported is not None:
        return reported, True
    seconds = log.stat().st_mtime - deck.stat().st_mtime
    if seconds < 0:
        raise TimesError(f"run {bench}/{run.name} has a log older than its deck")
    return seconds, False


def bench_times(spec_folder):
    """(runs, core seconds summed, longest run's core seconds, runs that reported their own CPU) of every bench."""
    folder = Path(spec_folder)
    if not folder.is_dir():
        raise TimesError(f"no spec folder at {folder}")
    times = {}
    for bench in sorted(path for path in folder.iterdir() if path.is_dir()):
        runs = sorted(path for path in bench.iterdir() if path.is_dir())
        if not runs:
            raise TimesError(f"bench {bench.name} has no run folder")
        seconds = [run_seconds(bench.name, run) for run in runs]
        times[bench.name] = (len(runs), sum(value for value, _ in seconds), max(value for value, _ in seconds),
                             sum(1 for _, reported in seconds if reported))
    return times


def fault_bench_times(faults_folder):
    """Core seconds of the bench runs in every fault's copy, summed, and the number of runs."""
    folder = Path(faults_folder)
    if not folder.is_dir():
        raise TimesError(f"no faults folder at {folder}")
    count, seconds = 0, 0.0
    for spec in sorted(folder.glob("*/run/spec")):
        for runs, total, _, _ in bench_times(spec).values():
            count += runs
            seconds += total
    return count, seconds


def verdict(value, limit):
    return "within" if value <= limit else "OVER"


def main(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
        if not isinstance(report, dict):
            raise TimesError("the report is not a table")
        rows, lines = check_times(report)
        benches = bench_times(Path(path).parent / "spec") if "spec" in report["checks"] else {}
        faults = fault_bench_times(Path(path).parent / "faults") if "faults" in report["checks"] else None
    except (OSError, ValueError, TimesError) as error:
        print(f"times: can't read {path}: {error}", file=sys.stderr)
        return 1
    over = []

    # Print the checks, whose times report.json gives as wall time only
    print(f"{'check':<10} {'status':<8} {'wall s':>8}  budget line (core-minutes)")
    for name, status, seconds, line in rows:
        print(f"{name:<10} {status:<8} {seconds:8.1f}  {f'{line[0]}: {line[1]}' if line else '-'}")
    for (label, budget), seconds in lines.items():
        print(f"line {label}: {seconds / 60:.1f} wall minutes; its budget is {budget} core-minutes, "
              f"which report.json can't show because it gives wall time only")
    total = sum(seconds for _, _, seconds, _ in rows) / 60
    print(f"wall: the checks' times add up to {total:.1f} minutes, {verdict(total, CI_WALL_MINUTES)} "
          f"the {CI_WALL_MINUTES} minutes that the whole CI run may take")
    if total > CI_WALL_MINUTES:
        over.append("CI wall")

    # Print the faults' bench runs in core time, against the faults line
    if faults is not None:
        count, seconds = faults
        label, budget = BUDGET["faults"]
        print(f"faults: {count} bench runs in the faults' copies, {seconds / 60:.2f} core-minutes of the {budget} of the "
              f"{label} line, {verdict(seconds / 60, budget)}; their builds and other checks are not counted")

    # Print the benches in core time: a bench's own CPU line, or else each run's wall time with one ngspice thread
    bench_lines = {}
    for name, (count, seconds, longest, reported) in benches.items():
        line = BENCH_BUDGET.get(name, NO_LINE)
        source = "CPU as the bench printed it" if reported == count else "wall time of each run" if not reported \
            else f"CPU of {reported} runs, wall time of the rest"
        print(f"bench {name}: {count} runs, {seconds:.1f} core-seconds ({source}); {line[0]}"
              + (f": {line[1]} core-minutes" if line[1] else ""))
        print(f"run {name}: the longest took {longest / 60:.2f} core-minutes, "
              f"{verdict(longest / 60, RUN_CORE_MINUTES)} the {RUN_CORE_MINUTES} that a run may take")
        if longest / 60 > RUN_CORE_MINUTES:
            over.append(f"run {name}")
        if line[1]:
            bench_lines[line] = bench_lines.get(line, 0.0) + seconds
    # A budget line is the plan's share and is printed; the CI wall limit and the run limit are hard, and fail
    for (label, budget), seconds in bench_lines.items():
        print(f"budget {label}: {seconds / 60:.2f} core-minutes of {budget}, {verdict(seconds / 60, budget)}")
        if seconds / 60 > budget:
            print(f"times: the {label} line is over its budget", file=sys.stderr)
    if over:
        print(f"times: over a hard limit: {', '.join(over)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
