"""MSB gate line open"""

import csv
import re

import pytest

from apadrop import netlist, runner, sizing
from conftest import CASES, ROOT

CORNERS = (("tt", 27, 1.20), ("ss", 125, 1.08), ("ff", -40, 1.32))


def recorded_margin():
    lines = [line for line in (ROOT / "runs/sizing/imax_schematic.csv").read_text().splitlines() if not line.startswith("#")]
    rows = {row["process"]: float(row["imax_ma"]) for row in csv.DictReader(lines)}
    return rows["ss"] / 10.0 - 1


def floated_netlist(text):
    """Put every MSB segment's gate on a net that no driver reaches."""
    opened, count = re.subn(r"(?m)^(xs9_\d+ VREG) g9 ", r"\1 g9open ", text)
    assert count == 32
    return opened


def test_floated_width_exceeds_the_load_margin():
    plan = netlist.ArrayPlan.from_unit(0.26)
    floated = plan.segments["9"] * plan.segment_units / plan.units()
    margin = recorded_margin()
    spare = margin / (1 + margin)
    print(f"floated share {floated:.1%}, share the load margin can lose {spare:.1%}")
    assert floated > spare


@pytest.mark.parametrize("process, temp, vin", CORNERS)
def test_floating_msb_segments_are_off(tmp_path, need_ngspice, process, temp, vin):
    text = (ROOT / "cells/dldo_switch_array.spice").read_text()
    deck = CASES / "decks" / "array_gate.sp.j2"
    base = dict(process=process, res=sizing.RES_CORNERS.get(process, "typ"), temp=temp, vin=vin)
    jobs = [
        runner.Job("open", deck, base | {"msb": vin, "probe": "g9open"}, ("imax_ma", "gate_v"), files={"array.spice": floated_netlist(text)}),
        runner.Job("on", deck, base | {"msb": vin, "probe": ""}, ("imax_ma",), files={"array.spice": text}),
        runner.Job("off", deck, base | {"msb": 0, "probe": ""}, ("imax_ma",), files={"array.spice": text}),
    ]
    results = runner.run_all(jobs, tmp_path)
    floating = results["open"].measures
    on, off = results["on"].measures["imax_ma"], results["off"].measures["imax_ma"]
    msb_share = (floating["imax_ma"] - off) / (on - off)
    print(f"{process} {temp} C: gate at {floating['gate_v']:.3f} V of {vin} V, MSB carries {msb_share:.2%} of its on-current")
    assert floating["gate_v"] > vin - 0.2
    assert abs(msb_share) < 0.01
    if process == "ss":
        assert floating["imax_ma"] < 10.0
