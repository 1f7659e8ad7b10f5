"""Predicted and signed-off array current"""

import csv

import pytest

from conftest import ROOT

VALUES = ROOT / "build" / "signoff" / "apadrop" / "spec" / "values.csv"
PREDICTED = ROOT / "runs" / "sizing" / "imax_schematic.csv"


def predicted(process):
    lines = [line for line in PREDICTED.read_text().splitlines() if not line.startswith("#")]
    return {row["process"]: float(row["imax_ma"]) for row in csv.DictReader(lines)}[process]


def signed_off(corner):
    if not VALUES.is_file():
        pytest.fail(f"{VALUES} is missing: run signoff first")
    rows = [row for row in csv.DictReader(VALUES.read_text().splitlines())
            if row["row"] == "load_current" and row["where"] == corner and row["netlist"] != "schematic"]
    if len(rows) != 1:
        pytest.fail(f"expected one extracted load_current value at {corner}, found {len(rows)}")
    return float(rows[0]["value"])


@pytest.mark.signoff
def test_prediction_agrees_with_the_load_bench():
    tool, bench = predicted("ss"), signed_off("ss_1p08V_125C")
    print(f"ss_1p08V_125C: apadrop size {tool:.3f} mA on the schematic, signoff load bench {bench:.3f} mA after RC extraction")
    # Wiring only takes current away, and by a few percent at most.
    assert 0.85 * tool < bench <= 1.01 * tool
