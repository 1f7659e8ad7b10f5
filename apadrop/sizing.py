"""Switch array sizing"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import netlist, runner

PROBE_FINGER_UM = 2.0
SIGNOFF_CORNERS = (("tt", 27), ("ss", 125), ("ff", -40))
RES_CORNERS = {"ss": "wcs", "ff": "bcs"}
MAX_STEPS = 20


class SizingError(Exception):
    pass


@dataclass
class Point:
    process: str
    temp: float
    vin: float
    vds: np.ndarray
    current_ua_per_um: np.ndarray

    @property
    def name(self):
        return f"{self.process}_{self.vin:.2f}V_{self.temp:g}C"

    def at(self, dropout_v):
        """Current per um at VDS = -dropout, by linear interpolation of the sweep."""
        order = np.argsort(self.vds)
        return float(np.interp(-dropout_v, self.vds[order], self.current_ua_per_um[order]))


def pick_worst(currents):
    """The key with the least current; currents maps a point name to uA per um."""
    if not currents:
        raise SizingError("no swept point to choose from")
    for name, value in currents.items():
        if not math.isfinite(value) or value <= 0:
            raise SizingError(f"{name}: swept current {value} is not a positive number")
    return min(currents, key=lambda name: (currents[name], name))


def check_margin(imax_ma, need_ma, margin_min, margin_max):
    """Return the margin over need_ma, or raise when it lies outside [margin_min, margin_max]."""
    if not math.isfinite(imax_ma):
        raise SizingError(f"array current {imax_ma} is not a number")
    if imax_ma < need_ma:
        raise SizingError(f"array carries {imax_ma:.3f} mA, under the {need_ma:g} mA required")
    margin = imax_ma / need_ma - 1
    if margin < margin_min:
        raise SizingError(f"margin {margin:.1%} is under {margin_min:.0%}")
    if margin > margin_max:
        raise SizingError(f"margin {margin:.1%} is over {margin_max:.0%}")
    return margin


def round_unit(width_um, grid_nm, minimum_um):
    """Round a unit width up to the finger grid, never under the model's minimum."""
    grid = grid_nm / 1000
    steps = math.ceil(round(width_um / grid, 6))
    return max(round(steps * grid, 3), minimum_um)


def sweep_jobs(spec):
    sweep, array = spec["sweep"], spec["array"]
    fingers = array["segment_fingers"]
    jobs = []
    for process in sweep["processes"]:
        for temp in sweep["temps"]:
            vin = sweep["vin"][process]
            context = dict(
                process=process, temp=temp, vin=vin, width=PROBE_FINGER_UM * fingers, fingers=fingers,
                channel=array["channel_um"], vds_max=sweep["vds_max"], vds_step=sweep["vds_step"],
            )
            name = f"sweep_{process}_{temp:g}C"
            jobs.append(runner.Job(name, "pmos_sweep.sp.j2", context, data="sweep.dat", columns=("v-sweep", "vds", "id_ua_per_um")))
    return jobs


def load_jobs(spec, plan, corners, tag):
    netlist_text = netlist.schematic(plan, spec["path"])
    jobs = []
    for process, temp in corners:
        context = dict(process=process, res=RES_CORNERS.get(process, "typ"), temp=temp, vin=spec["sweep"]["vin"][process],
                       dropout=spec["load"]["dropout_mv"] / 1000)
        jobs.append(runner.Job(f"load_{tag}_{process}_{temp:g}C", "array_load.sp.j2", context, measures=("imax_ma",), files={"array.spice": netlist_text}))
    return jobs


def sweep(spec, root, say=print):
    say(f"sweeping sg13_lv_pmos at {len(spec['sweep']['processes']) * len(spec['sweep']['temps'])} points")
    results = runner.run_all(sweep_jobs(spec), root, say=say)
    points = []
    for process in spec["sweep"]["processes"]:
        for temp in spec["sweep"]["temps"]:
            data = results[f"sweep_{process}_{temp:g}C"].data
            points.append(Point(process, temp, spec["sweep"]["vin"][process], np.array(data["vds"]), np.array(data["id_ua_per_um"])))
    return points


def choose(spec, root, say=print):
    """Sweep, pick the worst point, and size the unit until the array's margin lies in range."""
    array, load = spec["array"], spec["load"]
    dropout = load["dropout_mv"] / 1000
    points = sweep(spec, root, say)
    currents = {point.name: point.at(dropout) for point in points}
    worst = next(point for point in points if point.name == pick_worst(currents))
    say(f"worst point {worst.name}: {currents[worst.name]:.2f} uA/um at VDS = -{load['dropout_mv']:g} mV")

    total_units = 2 ** array["bits"]
    need = load["imax_ma"] * (1 + array["margin_target"])
    unit = round_unit(need * 1000 / (currents[worst.name] * total_units), array["width_grid_nm"], array["unit_min_um"])
    grid = array["width_grid_nm"] / 1000
    tried = {}
    for step in range(MAX_STEPS):
        plan = netlist.ArrayPlan.from_unit(unit, fingers=array["segment_fingers"], channel_um=array["channel_um"])
        result = runner.run_all(load_jobs(spec, plan, [(worst.process, worst.temp)], f"u{unit * 1000:.0f}n"), root, say=say)
        imax = next(iter(result.values())).measures["imax_ma"]
        margin = imax / load["imax_ma"] - 1
        tried[unit] = imax
        say(f"unit {unit:.3f} um: {imax:.3f} mA at {worst.name}, margin {margin:.1%}")
        if margin < array["margin_min"] or (margin < array["margin_target"] and unit + grid not in tried):
            unit = round(unit + grid, 3)
        elif margin > array["margin_max"] and unit - grid >= array["unit_min_um"] and unit - grid not in tried:
            unit = round(unit - grid, 3)
        else:
            break
    check_margin(imax, load["imax_ma"], array["margin_min"], array["margin_max"])
    return points, currents, worst, plan, imax


def report(spec, points, currents, worst, plan, corner_imax):
    dropout = spec["load"]["dropout_mv"]
    lines = [
        f"<!-- generated by apadrop size {spec['path']}; do not edit -->",
        "# Switch array sizing",
        "",
        f"The array is sized at its worst swept point, {worst.name}, for {spec['load']['imax_ma']:g} mA at VIN - VREG = {dropout:g} mV "
        f"with a margin between {spec['array']['margin_min']:.0%} and {spec['array']['margin_max']:.0%}. "
        f"Every figure below comes from the ngspice runs of `apadrop size {spec['path']}` on the schematic, before extraction.",
        "",
        "## On-current of sg13_lv_pmos",
        "",
        f"Probe: {plan.segment_fingers} fingers of {PROBE_FINGER_UM:g} um, L = {plan.channel_um:g} um, VGS = -VIN.",
        "",
        f"| Point | VIN (V) | uA per um at VDS = -{dropout:g} mV |",
        "|---|---|---|",
    ]
    lines += [f"| {point.name} | {point.vin:.2f} | {currents[point.name]:.2f} |" for point in points]
    lines += [
        "",
        "## Chosen sizes",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Unit width | {plan.unit_um:.2f} um |",
        f"| Segment | {plan.segment_units} units, {plan.segment_fingers} fingers of {plan.segment_width('4') / plan.segment_fingers:.2f} um |",
        f"| Switched width, dither unit included | {plan.width_um():.2f} um |",
        f"| Bleeder, VREG to VSS | {plan.bleeder.segments} rppd in series, {plan.bleeder.width_um:g} x {plan.bleeder.length_um:g} um each, "
        f"{plan.bleeder.typical_kohm():.2f} kohm at res_typ and 27 C |",
        "",
        "## Array current on the schematic",
        "",
        "The unit is chosen on the switches alone. The currents below are taken at the VREG port, so the bleeder's current is "
        "subtracted from them.",
        "",
        "| Corner | imax_ma | Margin |",
        "|---|---|---|",
    ]
    for (process, temp), imax in corner_imax.items():
        name = f"{process}_{spec['sweep']['vin'][process]:.2f}V_{temp:g}C"
        lines.append(f"| {name} | {imax:.3f} | {imax / spec['load']['imax_ma'] - 1:.1%} |")
    return "\n".join(lines) + "\n"


def csv(spec, corner_imax):
    lines = [f"# generated by apadrop size {spec['path']}; schematic array current", "process,temp,vin,imax_ma"]
    for (process, temp), imax in corner_imax.items():
        lines.append(f"{process},{temp:g},{spec['sweep']['vin'][process]:.2f},{imax:.4f}")
    return "\n".join(lines) + "\n"


def size(spec, root, out, say=print):
    """Size the array and write its views; nothing is written unless every step passed."""
    root, out = Path(root), Path(out)
    bleeder = netlist.Bleeder.from_spec(spec["array"])

    # Choose the unit on the switches alone, then check the array with its bleeder
    # The bleeder's 0.1 mA would take the ss margin under its target and grow every switch by a grid step.
    points, currents, worst, plan, imax = choose(spec, root, say)
    plan.bleeder = bleeder
    say(f"bleeder: {bleeder.segments} rppd of {bleeder.width_um:g} x {bleeder.length_um:g} um, {bleeder.typical_kohm():.3f} kohm at res_typ")
    say("checking the chosen array at the sign-off corners")
    results = runner.run_all(load_jobs(spec, plan, SIGNOFF_CORNERS, "final"), root, say=say)
    corner_imax = {(process, temp): results[f"load_final_{process}_{temp:g}C"].measures["imax_ma"] for process, temp in SIGNOFF_CORNERS}
    for imax_corner in corner_imax.values():
        check_margin(imax_corner, spec["load"]["imax_ma"], spec["array"]["margin_min"], math.inf)

    written = netlist.write_views(plan, spec["path"], out / "cells", out / "layout")
    sizing = out / "runs" / "sizing"
    sizing.mkdir(parents=True, exist_ok=True)
    (sizing / "dldo_switch_array.md").write_text(report(spec, points, currents, worst, plan, corner_imax))
    (sizing / "imax_schematic.csv").write_text(csv(spec, corner_imax))
    for path in [*written, sizing / "dldo_switch_array.md", sizing / "imax_schematic.csv"]:
        say(f"wrote {path}")
    return plan, corner_imax
