"""Sign-off check times against the budget"""

import json
import sys

# Budget lines of the plan, in core-minutes; checks that share a line are summed
BLOCK_BUDGET = {
    "design": ("controller sign-off", 20),
    "bench": ("controller sign-off", 20),
    "coverage": ("controller sign-off", 20),
    "mutants": ("controller sign-off", 20),
    "gatesim": ("controller sign-off", 20),
    "faults": ("faults", 44),
}
BUDGET = {
    "drc": ("analog DRC, LVS and extraction", 15),
    "lvs": ("analog DRC, LVS and extraction", 15),
    "pex": ("analog DRC, LVS and extraction", 15),
    "spec": ("benches (load and snm 2, loop and step 30, iq 15, sram_rw 36, sram_mc 20)", 103),
    "faults": ("faults", 44),
}


def main(path):
    try:
        with open(path) as handle:
            report = json.load(handle)
        checks = report["checks"]
    except (OSError, ValueError, KeyError) as error:
        print(f"times: can't read {path}: {error}", file=sys.stderr)
        return 1

    budget = BLOCK_BUDGET if report.get("name") == "dldo_ctrl" else BUDGET
    print(f"{'check':<10} {'status':<8} {'wall s':>8}  budget line (core-minutes)")
    lines = {}
    for name, check in checks.items():
        seconds = check.get("seconds")
        if not isinstance(seconds, (int, float)):
            print(f"times: check {name} has no time", file=sys.stderr)
            return 1
        line = budget.get(name)
        if line:
            lines.setdefault(line, 0.0)
            lines[line] += seconds
        print(f"{name:<10} {check.get('status', '?'):<8} {seconds:8.1f}  {f'{line[0]}: {line[1]}' if line else '-'}")
    for (label, budget), seconds in lines.items():
        print(f"budget {label}: {seconds / 60:.1f} wall minutes of {budget} core-minutes")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
