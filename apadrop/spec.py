"""Spec file reader"""

import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("ihp-sg13g2",)
LOAD_CELLS = ("sram8t",)
PROCESSES = ("tt", "ss", "ff", "sf", "fs")


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Key:
    kind: type
    low: float = None
    high: float = None
    choices: tuple = ()
    item: type = None


SCHEMA = {
    "kit": Key(str, choices=KITS),
    # A cooperative grid of regulators is a later release, so only one is accepted now.
    "regulators": Key(int, 1, 1),
    "supply": {
        "vin_min": Key(float, 1.0, 1.32),
        "vin_nom": Key(float, 1.0, 1.32),
        "vin_max": Key(float, 1.0, 1.32),
    },
    "reference": {
        "f_ref_mhz": Key(float, 1.0, 50.0),
        "n": Key(list, 2, 64, item=int),
    },
    "load": {
        "cell": Key(str, choices=LOAD_CELLS),
        "sink_ma": Key(float, 0.0, 50.0),
        "cap_pf": Key(float, 1.0, 10000.0),
        "imax_ma": Key(float, 0.1, 100.0),
        "dropout_mv": Key(float, 50.0, 400.0),
    },
    "array": {
        "bits": Key(int, 10, 10),
        "single_bits": Key(int, 4, 4),
        "segment_fingers": Key(int, 1, 8),
        "channel_um": Key(float, 0.13, 1.0),
        "width_grid_nm": Key(int, 1, 50),
        "unit_min_um": Key(float, 0.15, 10.0),
        "margin_min": Key(float, 0.0, 1.0),
        "margin_max": Key(float, 0.0, 1.0),
        "margin_target": Key(float, 0.0, 1.0),
        "bleeder_kohm": Key(float, 1.0, 100.0),
        "bleeder_width_um": Key(float, 0.5, 10.0),
        "bleeder_segments": Key(int, 1, 8),
    },
    "sweep": {
        "processes": Key(list, choices=PROCESSES, item=str),
        "temps": Key(list, -55.0, 150.0, item=float),
        "vds_max": Key(float, 0.2, 1.32),
        "vds_step": Key(float, 0.001, 0.1),
        "vin": {process: Key(float, 1.0, 1.32) for process in ("tt", "ss", "ff")},
    },
    "replica": {
        "trim_bits": Key(int, 1, 6),
        "margin_stages": Key(list, 3, 8, item=int),
        "margin_length_um": Key(float, 0.13, 2.0),
        "period_length_um": Key(float, 0.13, 2.0),
        "margin_width_um": Key(float, 0.15, 2.0),
        "base_period_stages": Key(int, 0, 16),
        "period_load_width_um": Key(float, 0.0, 2.0),
        "period_load_length_um": Key(float, 0.13, 2.0),
        "margin_min_pct": Key(float, 0.0, 100.0),
        "margin_max_pct": Key(float, 0.0, 100.0),
        "stage_min_pct": Key(float, 0.0, 100.0),
        "vreg_floor": Key(float, 0.5, 1.0),
        "headroom": Key(float, 0.0, 0.5),
        "ripple_allowance": Key(float, 0.0, 0.1),
        "vreg_grid": Key(list, 0.4, 1.32, item=float),
        "skip_cycles": Key(int, 1, 10),
        "measured_cycles": Key(int, 1, 20),
        "point": Key(list, item=dict),
    },
    # Steps in units of 1 / 2^fraction_bits LSB, as the controller's parameters
    "loop": {
        "fraction_bits": Key(int, 1, 16),
        "integral": Key(int, 1, 65535),
        "integral_shift": Key(int, 2, 26),
        "kick": Key(int, 0, 65535),
        "kick_shift": Key(int, 2, 26),
        "pulse": Key(int, 1, 65536),
        "pulse_shift": Key(int, 0, 9),
        "window": Key(int, 1, 255),
        "lock_changes": Key(int, 1, 15),
    },
    # MIM.g caps a unit at 75 x 75 um, and signoff's lvs and pex took 2 s on 64 units
    "cout": {
        "unit_um": Key(float, 7.0, 75.0),
        "units": Key(int, 1, 64),
        "columns": Key(int, 1, 16),
    },
}

POINT = {
    "name": Key(str),
    "process": Key(str, choices=("tt", "ss", "ff")),
    "temp": Key(float, -55.0, 150.0),
    "vin": Key(float, 1.0, 1.32),
}


def _number(value, kind):
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        return float(value)
    return value


def _check_value(name, value, key, item=False):
    kind = key.item if item else key.kind
    value = _number(value, kind)
    if isinstance(value, bool) or not isinstance(value, kind):
        raise SpecError(f"{name}: expected {kind.__name__}, got {type(value).__name__} {value!r}")
    if key.choices and kind is str and value not in key.choices:
        raise SpecError(f"{name}: {value!r} is not one of {', '.join(key.choices)}")
    if kind in (int, float):
        if key.low is not None and value < key.low:
            raise SpecError(f"{name}: {value} is below {key.low}")
        if key.high is not None and value > key.high:
            raise SpecError(f"{name}: {value} is above {key.high}")
    return value


def _check(table, schema, prefix=""):
    checked = {}
    for name in table:
        if name not in schema:
            raise SpecError(f"{prefix}{name}: unknown key")
    for name, key in schema.items():
        full = prefix + name
        if name not in table:
            raise SpecError(f"{full}: missing")
        value = table[name]
        if isinstance(key, dict):
            if not isinstance(value, dict):
                raise SpecError(f"{full}: expected a table")
            checked[name] = _check(value, key, full + ".")
        elif key.kind is list:
            if not isinstance(value, list) or not value:
                raise SpecError(f"{full}: expected a non-empty list")
            if key.item is dict:
                checked[name] = [_table(f"{full}[{index}]", each, POINT) for index, each in enumerate(value)]
            else:
                checked[name] = [_check_value(f"{full}[{index}]", each, key, item=True) for index, each in enumerate(value)]
        else:
            checked[name] = _check_value(full, value, key)
    return checked


def _table(name, value, schema):
    if not isinstance(value, dict):
        raise SpecError(f"{name}: expected a table")
    return _check(value, schema, name + ".")


def _check_relations(spec):
    supply, array = spec["supply"], spec["array"]
    if not supply["vin_min"] <= supply["vin_nom"] <= supply["vin_max"]:
        raise SpecError("supply.vin_nom: must lie between supply.vin_min and supply.vin_max")
    if not array["margin_min"] < array["margin_target"] < array["margin_max"]:
        raise SpecError("array.margin_target: must lie strictly between array.margin_min and array.margin_max")
    for process, vin in spec["sweep"]["vin"].items():
        if not supply["vin_min"] <= vin <= supply["vin_max"]:
            raise SpecError(f"sweep.vin.{process}: {vin} is outside supply.vin_min to supply.vin_max")
    for process in spec["sweep"]["processes"]:
        if process not in spec["sweep"]["vin"]:
            raise SpecError(f"sweep.processes: {process} has no entry in sweep.vin")
    if len(set(spec["reference"]["n"])) != len(spec["reference"]["n"]):
        raise SpecError("reference.n: repeated value")
    # Reject an odd N, because the divider counts N / 2 edges of F_REG / 2
    for index, ratio in enumerate(spec["reference"]["n"]):
        if ratio % 2:
            raise SpecError(f"reference.n[{index}]: {ratio} is odd, and the divider needs an even N")
    replica = spec["replica"]
    if not replica["margin_min_pct"] < replica["margin_max_pct"]:
        raise SpecError("replica.margin_min_pct: must lie under replica.margin_max_pct")
    if 0 < replica["period_load_width_um"] < 0.15:
        raise SpecError("replica.period_load_width_um: must be 0 (no load) or at least the model's 0.15 um")
    grid = replica["vreg_grid"]
    if any(low >= high for low, high in zip(grid, grid[1:])):
        raise SpecError("replica.vreg_grid: must rise strictly")
    names = [point["name"] for point in replica["point"]]
    if len(set(names)) != len(names):
        raise SpecError("replica.point: repeated name")
    for index, point in enumerate(replica["point"]):
        if not supply["vin_min"] <= point["vin"] <= supply["vin_max"]:
            raise SpecError(f"replica.point[{index}].vin: {point['vin']} is outside supply.vin_min to supply.vin_max")


def load(path):
    """Read and check a spec file; raise SpecError naming the key at fault."""
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such spec file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    spec = _check(table, SCHEMA)
    _check_relations(spec)
    spec["path"] = str(path)
    return spec
