"""apadrop command line"""

import argparse
import sys

from . import runner, sizing, spec


def main(argv=None):
    parser = argparse.ArgumentParser(prog="apadrop", description="FR-DLDO sizing tool")
    commands = parser.add_subparsers(dest="command", required=True)
    size = commands.add_parser("size", help="size the switch array and write its views")
    size.add_argument("spec", help="spec file, e.g. specs/sg13g2_dldo.toml")
    size.add_argument("--runs", default="build/size", help="folder for the ngspice run folders")
    size.add_argument("--out", default=".", help="project root to write cells/, layout/ and runs/ under")
    arguments = parser.parse_args(argv)

    try:
        design = spec.load(arguments.spec)
        print(f"read {arguments.spec}")
        sizing.size(design, arguments.runs, arguments.out)
    except (spec.SpecError, runner.RunError, sizing.SizingError) as error:
        print(f"apadrop: {error}", file=sys.stderr)
        return 1
    return 0
