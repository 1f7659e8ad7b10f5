"""apadrop command line"""

import argparse
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import core, cout, loop, replica, ring, runner, sizing, spec, tables, window, window_report

TRIM_TABLE = Path("runs") / "window" / "trim_table.toml"
CELL_NETLIST = Path("cells") / "sram8t_cell.spice"


def chosen_margin_stages():
    path = TRIM_TABLE
    if not path.is_file():
        raise ring.StudyError(f"{path} is missing: run apadrop size SPEC --window first")
    try:
        stages = tomllib.loads(path.read_text())["margin_stages"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise ring.StudyError(f"{path}: no margin_stages ({error})") from None
    if not isinstance(stages, int) or stages < 1:
        raise ring.StudyError(f"{path}: margin_stages {stages!r} is not a positive integer")
    return stages


def commit_text():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    if head.returncode != 0:
        return "outside a git checkout"
    return f"commit {head.stdout.strip()}" + (" with uncommitted changes" if dirty.stdout.strip() else "")


def extract_replica(say):
    for command in (["make", "layout"], ["signoff", "extract", "signoff/apadrop.toml", "dldo_replica"]):
        say("running " + " ".join(command))
        done = subprocess.run(command, capture_output=True, text=True)
        if done.returncode != 0:
            raise runner.RunError(f"{' '.join(command)} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    path = Path("build") / "extracted" / "dldo_replica.spice"
    if not path.is_file():
        raise runner.RunError(f"signoff extract wrote no {path}")
    return path.read_text()


def run_window(design, arguments, say=print):
    def netlist_for(plan):
        replica.write_views(plan, design["path"], Path(arguments.out) / "cells", Path(arguments.out) / "layout")
        if arguments.schematic:
            return ring.netlist_text(plan, design, CELL_NETLIST)
        return extract_replica(say)

    stages = window.pick_margin_stages(design, netlist_for, Path(arguments.runs) / "margin", say, arguments.workers)
    plan = ring.load_plan(design, stages)
    netlist = netlist_for(plan)
    kind = "schematic netlist" if arguments.schematic else "netlist from signoff extract and the schematic netlist"
    if not arguments.schematic:
        netlist = {ring.EXTRACTED: netlist, ring.SCHEMATIC: ring.netlist_text(plan, design, CELL_NETLIST)}
    command = f"apadrop size {design['path']} --window" + (" --schematic" if arguments.schematic else "")
    source, runs = f"{kind}, {commit_text()}", None
    if arguments.grid:
        path = Path(arguments.grid)
        if not path.is_file():
            raise ring.StudyError(f"{path} is missing")
        text = path.read_text()
        viewed = window_report.with_views(design, list(netlist)) if isinstance(netlist, dict) else design
        runs = ring.GridRuns(ring.RingRuns(viewed, plan, netlist, Path(arguments.runs) / "window", say, arguments.workers),
                             window_report.read_samples_csv(text), viewed)
        command += f" --grid {arguments.grid}"
        first = text.splitlines()[0].lstrip("# ") if text else ""
        source += f"; grid samples from {arguments.grid} ({first})"
    choice, misses = window_report.study(design, plan, netlist, Path(arguments.runs) / "window", arguments.out, source,
                                         command, say, runs=runs, workers=arguments.workers)
    say(f"{len(misses)} misses; see runs/window/report.md")
    window.require_window(misses)


def run_model(design, arguments, say=print):
    settings = loop.settings_of(design)
    started = time.process_time()
    results = loop.model(design, settings, say=say)
    seconds = time.process_time() - started
    command = f"apadrop model {design['path']}"
    root = Path(arguments.out)
    attempts = root / "runs" / "model" / "attempts.md"
    notes = root / "runs" / "model" / "core_tables.md"
    folder = root / "runs" / "model"
    folder.mkdir(parents=True, exist_ok=True)
    text = loop.report_text(results, settings, cout.plan(design).capacitance_pf(), commit_text(), command, seconds,
                            "\n\n".join(path.read_text().strip() for path in (notes, attempts) if path.is_file()))
    (folder / "report.md").write_text(text)
    header = root / loop.HEADER
    header.parent.mkdir(parents=True, exist_ok=True)
    header.write_text(loop.header_text(settings, design["path"]))
    misses = sum(bool(result.problems) for result in results)
    say(f"{len(results)} runs in {seconds:.2f} s on one core; {misses} miss; wrote {folder / 'report.md'} and {header}")
    return 1 if misses else 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apadrop", description="FR-DLDO sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the switch array and the replica and write their views")
    size.add_argument("spec", help="spec file, e.g. specs/sg13g2_dldo.toml")
    size.add_argument("--runs", default="build/size", help="folder for the ngspice run folders")
    size.add_argument("--out", default=".", help="project root to write cells/, layout/ and runs/ under")
    size.add_argument("--window", action="store_true", help="also choose M and the TRIM table by the regulation-window study")
    size.add_argument("--schematic", action="store_true", help="run the window study on the schematic alone, not on both views")
    size.add_argument("--workers", type=int, help="parallel ngspice runs of the window study (default: one per core)")
    size.add_argument("--grid", help="with --window, take the grid runs from this samples.csv of an earlier study of the same replica "
                                     "and run only the refinement")
    plant = commands.add_parser("tables", help="measure the loop model's plant tables through the ports of the extracted dldo_core")
    plant.add_argument("spec", help="spec file, e.g. specs/sg13g2_dldo.toml")
    plant.add_argument("--runs", default="build/tables", help="folder for the netlist copy and the ngspice run folders")
    plant.add_argument("--out", default=".", help="project root to write runs/model/tables/ under")
    plant.add_argument("--workers", type=int, help="parallel ngspice runs (default: one per core)")
    plant.add_argument("--extract", action="store_true", help="run make layout and signoff extract first")
    plant.add_argument("--netlist", default=str(core.NETLIST), help="extracted dldo_core netlist (default: %(default)s)")
    plant.add_argument("--schematic", action="store_true", help="measure the schematic of cells/ and write runs/model/tables_schematic/")
    discrete = commands.add_parser("model", help="step the loop at every corner, N and load on the plant tables")
    discrete.add_argument("spec", help="spec file, e.g. specs/sg13g2_dldo.toml")
    discrete.add_argument("--out", default=".", help="project root to write runs/model/report.md under")
    arguments = parser.parse_args(argv)

    try:
        design = spec.load(arguments.spec)
        print(f"read {arguments.spec}")
        if arguments.command == "model":
            return run_model(design, arguments)
        if arguments.command == "tables":
            if arguments.workers is not None and arguments.workers < 1:
                raise tables.TableError("--workers needs a count of 1 or more")
            if arguments.schematic:
                if arguments.extract:
                    raise tables.TableError("--schematic and --extract exclude each other")
                netlist = core.write_schematic(arguments.runs)
                core.measure(design, arguments.out, arguments.runs, arguments.workers, f"apadrop tables {arguments.spec} --schematic",
                             commit_text(), netlist, layout=None, folder=core.SCHEMATIC_TABLES)
                return 0
            if arguments.extract:
                tables.extract(core.CELL)
            core.measure(design, arguments.out, arguments.runs, arguments.workers, f"apadrop tables {arguments.spec}", commit_text(),
                         Path(arguments.netlist))
            return 0
        if arguments.schematic and not arguments.window:
            raise ring.StudyError("--schematic needs --window")
        if arguments.grid and not arguments.window:
            raise ring.StudyError("--grid needs --window")
        if arguments.workers is not None and (arguments.workers < 1 or not arguments.window):
            raise ring.StudyError("--workers needs --window and a count of 1 or more")
        sizing.size(design, arguments.runs, arguments.out)
        for path in cout.write_views(cout.plan(design), design["path"], Path(arguments.out) / "cells", Path(arguments.out) / "layout"):
            print(f"wrote {path}")
        if arguments.window:
            run_window(design, arguments)
        else:
            plan = ring.load_plan(design, chosen_margin_stages())
            for path in replica.write_views(plan, design["path"], Path(arguments.out) / "cells", Path(arguments.out) / "layout"):
                print(f"wrote {path}")
    except (spec.SpecError, runner.RunError, sizing.SizingError, ring.StudyError, tables.TableError, loop.ModelError) as error:
        print(f"apadrop: {error}", file=sys.stderr)
        return 1
    return 0
