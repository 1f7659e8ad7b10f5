"""Bleeder of the switch array"""

import re

import pytest

from apadrop import netlist, runner, sizing, spec
from conftest import CASES, ROOT, SPEC, replace, write

CORNERS = (("tt", 27, 1.05), ("ss", 125, 0.93), ("ff", -40, 1.17))
LINE = re.compile(r"^xbleed(\d+) (\S+) (\S+) (\S+) rppd w=(\S+)u l=(\S+)u$")


def bleeder_lines(text):
    lines = text.splitlines()
    start = lines.index("* bleeder")
    return [line for line in lines[start + 1:] if line.startswith("xbleed")]


def chain_of(text):
    """Follow the bleeder from its first node to its last; return the nodes and the sizes."""
    nodes, sizes = [], []
    for number, line in enumerate(bleeder_lines(text)):
        match = LINE.match(line)
        assert match, line
        index, first, second, bulk, width, length = match.groups()
        assert int(index) == number
        assert bulk == "VSS", line
        if nodes:
            assert first == nodes[-1], line
        else:
            nodes.append(first)
        nodes.append(second)
        sizes.append((float(width), float(length)))
    return nodes, sizes


def test_schematic_writes_the_bleeder_between_vreg_and_vss():
    design = spec.load(SPEC)
    array = design["array"]
    plan = netlist.ArrayPlan.from_unit(0.26)
    plan.bleeder = netlist.Bleeder.from_spec(array)
    nodes, sizes = chain_of(netlist.schematic(plan, "spec.toml"))
    print(f"bleeder {' - '.join(nodes)}, {sizes}, {plan.bleeder.typical_kohm():.3f} kohm at res_typ")
    assert nodes[0] == "VREG" and nodes[-1] == "VSS"
    assert len(set(nodes)) == len(nodes)
    assert len(sizes) == array["bleeder_segments"]
    assert all(width == array["bleeder_width_um"] for width, _ in sizes)
    assert plan.bleeder.typical_kohm() == pytest.approx(array["bleeder_kohm"], rel=0.02)


def test_committed_netlist_holds_the_bleeder():
    nodes, sizes = chain_of((ROOT / "cells" / "dldo_switch_array.spice").read_text())
    print(f"committed bleeder {' - '.join(nodes)}, {sizes}")
    assert nodes[0] == "VREG" and nodes[-1] == "VSS"


def test_schematic_without_a_bleeder_has_none():
    text = netlist.schematic(netlist.ArrayPlan.from_unit(0.26), "spec.toml")
    assert "rppd" not in text and "* bleeder" not in text


@pytest.mark.parametrize("kohm", [4.0, 8.0, 12.5, 40.0])
def test_length_follows_the_value(kohm):
    bleeder = netlist.Bleeder.from_spec({"bleeder_kohm": kohm, "bleeder_width_um": 1.0, "bleeder_segments": 4})
    print(f"{kohm} kohm: 4 of 1 x {bleeder.length_um} um, {bleeder.typical_kohm():.3f} kohm")
    assert bleeder.typical_kohm() == pytest.approx(kohm, rel=0.002)


@pytest.mark.parametrize("kohm, accepted", [(0.397, True), (0.39, False)])
def test_least_segment_length(kohm, accepted):
    # Two 1 um segments reach rppd's least length of 0.5 um at 0.397 kohm
    values = {"bleeder_kohm": kohm, "bleeder_width_um": 1.0, "bleeder_segments": 2}
    print(f"{kohm} kohm in two segments: {'accepted' if accepted else 'rejected'}")
    if accepted:
        assert netlist.Bleeder.from_spec(values).length_um == pytest.approx(0.5)
    else:
        with pytest.raises(spec.SpecError, match=r"array\.bleeder_kohm: .* under rppd's least length"):
            netlist.Bleeder.from_spec(values)


@pytest.mark.parametrize("key", ["bleeder_kohm", "bleeder_width_um", "bleeder_segments"])
def test_spec_without_the_key_stops(tmp_path, spec_text, key):
    text = re.sub(rf"(?m)^{key} = .*\n", "", spec_text)
    print(f"{key} removed")
    with pytest.raises(spec.SpecError, match=rf"array\.{key}: missing"):
        spec.load(write(tmp_path, text))
    values = {"bleeder_kohm": 8.0, "bleeder_width_um": 1.0, "bleeder_segments": 4}
    del values[key]
    with pytest.raises(spec.SpecError, match=rf"array\.{key}: missing"):
        netlist.Bleeder.from_spec(values)


@pytest.mark.parametrize("key, value, message", [
    ("bleeder_kohm", '"8k"', r"array\.bleeder_kohm: expected float"),
    ("bleeder_kohm", "true", r"array\.bleeder_kohm: expected float"),
    ("bleeder_kohm", "0.999", r"array\.bleeder_kohm: 0\.999 is below 1\.0"),
    ("bleeder_kohm", "100.1", r"array\.bleeder_kohm: 100\.1 is above 100\.0"),
    ("bleeder_width_um", "0.49", r"array\.bleeder_width_um: 0\.49 is below 0\.5"),
    ("bleeder_segments", "4.0", r"array\.bleeder_segments: expected int"),
    ("bleeder_segments", "9", r"array\.bleeder_segments: 9 is above 8"),
])
def test_garbled_value_stops(tmp_path, spec_text, key, value, message):
    print(f"{key} = {value}")
    with pytest.raises(spec.SpecError, match=message):
        spec.load(write(tmp_path, replace(spec_text, key, value)))


@pytest.mark.parametrize("values, message", [
    ({"bleeder_kohm": "8k", "bleeder_width_um": 1.0, "bleeder_segments": 4}, r"bleeder_kohm: expected a positive number"),
    ({"bleeder_kohm": -8.0, "bleeder_width_um": 1.0, "bleeder_segments": 4}, r"bleeder_kohm: expected a positive number"),
    ({"bleeder_kohm": 8.0, "bleeder_width_um": None, "bleeder_segments": 4}, r"bleeder_width_um: expected a positive number"),
    ({"bleeder_kohm": 8.0, "bleeder_width_um": 1.0, "bleeder_segments": 2.0}, r"bleeder_segments: expected a count"),
    ({"bleeder_kohm": 8.0, "bleeder_width_um": 1.0, "bleeder_segments": 3}, r"bleeder_segments: 3 is odd"),
])
def test_garbled_plan_values_stop(values, message):
    print(values)
    with pytest.raises(spec.SpecError, match=message):
        netlist.Bleeder.from_spec(values)


def test_odd_segment_count_stops_the_spec(tmp_path, spec_text):
    from apadrop.cli import main

    bad = write(tmp_path, replace(spec_text, "bleeder_segments", "3"))
    out = tmp_path / "out"
    out.mkdir()
    assert main(["size", str(bad), "--out", str(out), "--runs", str(tmp_path / "runs")]) == 1
    assert list(out.iterdir()) == []


def test_committed_bleeder_in_ngspice(tmp_path, need_ngspice):
    """Measure the committed netlist's bleeder at the three sign-off corners, every switch off."""
    text = (ROOT / "cells" / "dldo_switch_array.spice").read_text()
    target = spec.load(SPEC)["array"]["bleeder_kohm"]
    jobs = [runner.Job(f"bleeder_{process}", CASES / "decks" / "bleeder.sp.j2",
                       dict(process=process, res=sizing.RES_CORNERS.get(process, "typ"), temp=temp, vreg=vreg),
                       ("bleeder_kohm",), files={"array.spice": text})
            for process, temp, vreg in CORNERS]
    results = runner.run_all(jobs, tmp_path, workers=1)
    values = {process: results[f"bleeder_{process}"].measures["bleeder_kohm"] for process, _, _ in CORNERS}
    for process, temp, vreg in CORNERS:
        print(f"{process} res_{sizing.RES_CORNERS.get(process, 'typ')} {temp} C at {vreg} V: {values[process]:.3f} kohm")
    assert values["tt"] == pytest.approx(target, rel=0.02)

    # The loop model closes the no-load points from 20 % under to 20 % over the spec's value
    for process in ("ss", "ff"):
        assert 0.8 * target <= values[process] <= 1.2 * target
