"""Batch ngspice runner"""

import math
import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"
KIT = "ihp-sg13g2"

# Lines that void a run even when ngspice exits 0
FATAL = re.compile(
    r"^\s*(error\b|.*\berror:|.*\bError on line\b|.*\bsimulation\(s\) aborted\b"
    r"|.*\bTimestep too small\b|.*\bno such vector\b|.*\bcould not find a valid modelname\b"
    r"|.*\bunknown subckt\b|.*\bmeasure .* failed\b|.* failed!\s*$|.*\bis not a valid\b.*\bignored\b"
    r"|.*\bunrecognized parameter\b|.*\bunknown model\b|.*\bcould not find\b|.*\bcannot open shared library\b)",
    re.IGNORECASE,
)
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class RunError(Exception):
    pass


@dataclass
class Job:
    name: str
    template: str
    context: dict
    measures: tuple = ()
    data: str = ""
    columns: tuple = ()
    files: dict = field(default_factory=dict)


@dataclass
class Result:
    name: str
    folder: Path
    measures: dict
    data: dict
    cpu_seconds: float = 0.0


def kit_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / KIT).is_dir():
        raise RunError(f"PDK_ROOT does not hold {KIT}; set PDK_ROOT to the folder of the process kits")
    return Path(root)


def render(template, context):
    """Render a template of the package by name, or a template file given by its path."""
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined, keep_trailing_newline=True
    )
    if isinstance(template, Path):
        return environment.from_string(template.read_text()).render(**context)
    return environment.get_template(template).render(**context)


def _spiceinit(folder):
    source = kit_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not source.is_file():
        raise RunError(f"the kit's .spiceinit is missing at {source}")
    text = source.read_text() + "\nset num_threads=1\n"
    (folder / ".spiceinit").write_text(text)


def parse_measures(text, names):
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1) in names:
            name, raw = match.groups()
            if name in found:
                raise RunError(f"measure {name} printed twice")
            try:
                value = float(raw)
            except ValueError:
                raise RunError(f"measure {name} is not a number: {raw!r}") from None
            if not math.isfinite(value):
                raise RunError(f"measure {name} is not finite: {raw!r}")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise RunError(f"measure missing: {', '.join(missing)}")
    return found


def parse_data(path, columns):
    """Read a wrdata file written with wr_vecnames and wr_singlescale; every line must parse."""
    if not path.is_file():
        raise RunError(f"data file {path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RunError(f"data file {path.name} holds no rows")
    header = lines[0].split()
    if header != list(columns):
        raise RunError(f"data file {path.name} has columns {header}, expected {list(columns)}")
    table = {name: [] for name in columns}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(columns):
            raise RunError(f"data file {path.name} line {number} is not parsed: {line!r}")
        try:
            values = [float(each) for each in fields]
        except ValueError:
            raise RunError(f"data file {path.name} line {number} is not parsed: {line!r}") from None
        if not all(math.isfinite(each) for each in values):
            raise RunError(f"data file {path.name} line {number} is not finite: {line!r}")
        for name, value in zip(columns, values):
            table[name].append(value)
    return table


def check_log(text):
    for line in text.splitlines():
        if FATAL.match(line):
            raise RunError(f"ngspice: {line.strip()}")


def run_one(job, root):
    folder = Path(root) / job.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    _spiceinit(folder)
    for name, text in job.files.items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(render(job.template, job.context))

    # Wait on the process itself to read its own processor time
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log_file:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment, stdout=log_file, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_seconds = usage.ru_utime + usage.ru_stime
    log = (folder / "run.log").read_text()
    if process.returncode != 0:
        raise RunError(f"{job.name}: ngspice exited with {process.returncode}; see {folder / 'run.log'}")
    try:
        check_log(log)
        measures = parse_measures(log, job.measures)
        data = parse_data(folder / job.data, job.columns) if job.data else {}
    except RunError as error:
        raise RunError(f"{job.name}: {error}; see {folder / 'run.log'}") from None
    return Result(job.name, folder, measures, data, cpu_seconds)


def run_all(jobs, root, workers=None, say=print):
    """Run every job in its own folder under root; fail on the first run that fails."""
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    names = [job.name for job in jobs]
    if len(set(names)) != len(names):
        raise RunError("two runs share a folder name")
    workers = workers or min(len(jobs), os.cpu_count() or 1)
    results = {}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_one, job, root): job.name for job in jobs}
        for future in as_completed(futures):
            result = future.result()
            results[result.name] = result
            say(f"  run {len(results)}/{len(jobs)} done: {result.name}")
    return results
