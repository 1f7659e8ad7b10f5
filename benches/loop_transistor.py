# Loop at transistor level against the table-driven loop

import argparse
import bisect
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from apadrop import core, loopbench, runner, tables, window_report  # noqa: E402

OUT = ROOT / "runs" / "loop" / "transistor.csv"
DECLARATION = "    reg  [W-1:0] acc;"


def preset_library(folder, code_units, say):
    """The controller with its accumulator starting at code_units, built from a copy of this tree's RTL.

    The copy gives the accumulator an initial value. Its reset is already high at time zero and so has no edge,
    which leaves the initial value in place until the loop filter first steps.
    """
    source = Path(folder) / "rtl_preset"
    source.mkdir(parents=True, exist_ok=True)
    for name in loopbench.RTL:
        shutil.copy(ROOT / "rtl" / name, source / name)
    text = (source / "dldo_ctrl.v").read_text()
    if text.count(DECLARATION) != 1:
        raise loopbench.BenchError("rtl/dldo_ctrl.v has no single declaration of acc to preset")
    (source / "dldo_ctrl.v").write_text(text.replace(DECLARATION, f"    reg  [W-1:0] acc = {loopbench.CODE_BITS + 10}'d{code_units};"))
    return loopbench.build_library(Path(folder) / "controller", source, say)


def sample(data, times):
    rows = []
    for t in times:
        k = min(bisect.bisect_left(data["time"], t), len(data["time"]) - 1)
        rows.append((data["vreg"][k], data["code"][k] + data["dither"][k]))
    return rows


def main():
    parser = argparse.ArgumentParser(description="run dldo_core at transistor level with the controller RTL from a code near lock")
    parser.add_argument("--corner", default="tt_1p20V_27C")
    parser.add_argument("--n", type=int, default=12)
    parser.add_argument("--us", type=float, default=2.0, help="simulated time after enable")
    parser.add_argument("--runs", default="build/loop_transistor")
    arguments = parser.parse_args()
    os.chdir(ROOT)
    folder = Path(arguments.runs).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # Point, netlist and tables
    corner = {corner.name: corner for corner in tables.load_corners()}[arguments.corner]
    point = core.points_of({"reference": {"n": [arguments.n]}}, [corner], tables.trim_codes(), tables.lock_points())[0]
    subprocess.run(["signoff", "extract", "signoff/apadrop.toml", core.CELL], check=True, capture_output=True)
    netlist = core.take_netlist(core.NETLIST)
    samples = window_report.read_samples_csv((tables.WINDOW / "samples.csv").read_text())
    found = core.measure_corner(corner, [point], netlist, samples, folder / "tables", workers=3)

    # Start both runs at the table's lock
    steps = sorted(found.steps[point], key=lambda step: step.freg_mhz)
    target = loopbench.F_REF_MHZ * arguments.n
    lower = max((step for step in steps if step.freg_mhz <= target), key=lambda step: step.freg_mhz)
    upper = min((step for step in steps if step.freg_mhz >= target), key=lambda step: step.freg_mhz)
    share = 0.0 if upper is lower else (target - lower.freg_mhz) / (upper.freg_mhz - lower.freg_mhz)
    vreg_ic = lower.vreg + share * (upper.vreg - lower.vreg)
    grid, columns = found.vreg, found.columns
    need = -core.interpolate(grid, columns["off_ua"], vreg_ic) + upper.ivreg_ua + 5000.0
    code = 0.0
    for bit in reversed(range(loopbench.CODE_BITS)):
        unit = core.interpolate(grid, columns[f"sw{bit}_ua"], vreg_ic) - core.interpolate(grid, columns["off_ua"], vreg_ic)
        if unit <= need:
            code += 1 << bit
            need -= unit
    code_units = int(code) << 10
    print(f"{corner.name}, N = {arguments.n}: start at VREG {vreg_ic:.4f} V and code {int(code)}")
    library, inputs, outputs = preset_library(folder, code_units, print)
    header = core.kit_header(corner) + f"\n.lib cornerCAP.lib cap_{'typ' if corner.res == 'typ' else corner.res}"
    cout = (ROOT / "cells" / "dldo_cout.spice").resolve()
    stop_us = f"{loopbench.ENABLE_NS * 1e-3 + arguments.us:.3f}"

    # Table-driven run
    context = loopbench.context(found, point, 5.0, str(library), (inputs, outputs), header, cout, f"dldo_core sha1 {netlist.sha1}")
    context.update(vreg_ic=f"{vreg_ic:.4f}", stop_us=stop_us)
    table_run = runner.run_one(runner.Job("table", "loop.sp.j2", context, data="trace.dat", columns=("time", "vreg", "code", "dither", "locked")),
                               folder)

    # Transistor-level run
    nets = loopbench.controller_nets(inputs, outputs)
    context.update(netlist=str(core.NETLIST.resolve()), ctrl_inputs=nets[0], ctrl_outputs=nets[1],
                   trim_bits=[{"index": bit, "level": corner.vin if point.trim >> bit & 1 else 0} for bit in range(4)])
    job = runner.Job("transistor", Path(__file__).resolve().with_suffix(".sp.j2"), context, data="trace.dat",
                     columns=("time", "vreg", "code", "dither", "locked"))
    core_run = runner.run_one(job, folder)
    print(f"transistor-level run: {core_run.cpu_seconds:.0f} core-seconds; table-driven run: {table_run.cpu_seconds:.1f} core-seconds")

    # Compare every 100 ns
    enable = loopbench.ENABLE_NS * 1e-9
    times = [enable + k * 1e-7 for k in range(int(arguments.us * 10) + 1)]
    table_rows, core_rows = sample(table_run.data, times), sample(core_run.data, times)
    lines = [f"# generated by benches/loop_transistor.py --corner {corner.name} --n {arguments.n} --us {arguments.us:g}; dldo_core sha1 {netlist.sha1}",
             f"# start at VREG {vreg_ic:.4f} V and code {int(code)}; code includes the dither's share at the sample",
             "time_us,vreg_table_v,code_table,vreg_transistor_v,code_transistor"]
    for t, (vt, ct), (vc, cc) in zip(times, table_rows, core_rows):
        lines.append(f"{(t - enable) * 1e6:.2f},{vt:.4f},{ct:.2f},{vc:.4f},{cc:.2f}")
    OUT.parent.mkdir(parents=True, exist_ok=True)
    OUT.write_text("\n".join(lines) + "\n")
    late = [k for k, t in enumerate(times) if (t - enable) * 1e6 >= arguments.us / 2]
    for name, rows in (("table-driven", table_rows), ("transistor-level", core_rows)):
        vregs = [rows[k][0] for k in late]
        codes = [rows[k][1] for k in late]
        print(f"{name}: second half VREG {min(vregs):.4f} to {max(vregs):.4f} V, mean {sum(vregs) / len(vregs):.4f} V; "
              f"code {min(codes):.1f} to {max(codes):.1f}")
    print(f"wrote {OUT}")


if __name__ == "__main__":
    try:
        main()
    except (loopbench.BenchError, tables.TableError, runner.RunError, subprocess.CalledProcessError) as error:
        print(f"loop_transistor: {error}", file=sys.stderr)
        sys.exit(1)
