"""Plant tables of the loop model"""

import csv
import re
import shutil

import pytest

from apadrop import cli, tables
from conftest import CASES, ROOT, SPEC

TABLES = ROOT / "runs" / "model" / "tables"
WINDOW = ROOT / "runs" / "window"
CORNERS = ("tt_1p20V_27C", "ss_1p08V_125C", "ff_1p32V_m40C")

# Boost ring periods of runs/boost_osc.md (signoff's boost_osc bench on the extracted ring)
BOOST_PERIOD_NS = {"tt_1p20V_27C": 3.420, "ss_1p08V_125C": 5.513, "ff_1p32V_m40C": 2.251}
# Running VIN current of the ring, from the Misses and weak points section of the boost oscillator characterisation
BOOST_RUNNING_UA = {"tt_1p20V_27C": 62.0, "ss_1p08V_125C": 34.0, "ff_1p32V_m40C": 108.0}
# Longest delay at 160 MHz and the N = 16 lock VREG, from runs/level_up.md (the level_up bench)
LEVEL_DELAY_PS = {"tt_1p20V_27C": 1046.26, "ss_1p08V_125C": 1638.04, "ff_1p32V_m40C": 744.84}
# Sizing probe points that match each corner
PROBE = {"tt_1p20V_27C": "tt_1.20V_27C", "ss_1p08V_125C": "ss_1.08V_125C", "ff_1p32V_m40C": "ff_1.32V_-40C"}


def corners():
    return {corner.name: corner for corner in tables.load_corners(ROOT / "signoff" / "apadrop.limits.toml")}


@pytest.fixture(scope="module")
def committed():
    found = tables.load(TABLES, list(corners().values()))
    print(f"read the tables under {TABLES}")
    return found


def interpolate(xs, ys, x):
    for (x0, y0), (x1, y1) in zip(zip(xs, ys), zip(xs[1:], ys[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    pytest.fail(f"{x} lies outside {xs[0]} to {xs[-1]}")


def at_vreg(table, vreg):
    rows = [row for row in table.rows() if abs(row["vreg"] - vreg) < 1e-6]
    if len(rows) != 1:
        pytest.fail(f"{table.path} has {len(rows)} rows at VREG {vreg} V")
    return rows[0]


# Corners and inputs
def test_corners_come_from_the_limits_file():
    found = corners()
    assert list(found) == list(CORNERS)
    assert (found["ss_1p08V_125C"].process, found["ss_1p08V_125C"].temp, found["ss_1p08V_125C"].vin) == ("ss", 125.0, 1.08)


def test_a_missing_or_foreign_corner_list_fails(tmp_path):
    with pytest.raises(tables.TableError, match="is missing"):
        tables.load_corners(tmp_path / "none.toml")
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "sf_1p20V_27C"\nprocess = "sf"\nvdd = 1.2\ntemp = 27\n')
    with pytest.raises(tables.TableError, match="process 'sf'"):
        tables.load_corners(path)
    path.write_text('[[corner]]\nname = "tt_1p20V_27C"\nprocess = "tt"\ntemp = 27\n')
    with pytest.raises(tables.TableError, match="lacks 'vdd'"):
        tables.load_corners(path)


def test_lock_points_follow_the_trim_table():
    codes = tables.trim_codes(WINDOW / "trim_table.toml")
    locks = tables.lock_points(WINDOW / "report.md")
    for name in CORNERS:
        process = name[:2]
        for n in (8, 12, 16):
            code, vreg = locks[(name, n)]
            assert code == codes[process][n]
            assert 0.7 < vreg < 1.1
    assert locks[("ss_1p08V_m40C", 16)] == (0, None)


def test_a_report_without_lock_points_fails(tmp_path):
    path = tmp_path / "report.md"
    path.write_text("# Replica regulation window\n\n## TRIM table\n\n| ff | 12 | 6 | 0 |\n")
    with pytest.raises(tables.TableError, match="no lock points"):
        tables.lock_points(path)
    path.write_text("## Lock points at the table's TRIM\n\n| tt_1p20V_27C | 8 | eleven | 0.868 | 0.8684 |\n")
    with pytest.raises(tables.TableError, match="not parsed"):
        tables.lock_points(path)


# Netlists
NETLIST = """* cell
.subckt dldo_boost_osc EN FBOOST VIN VSS
X0 a EN VIN VIN sg13_lv_pmos w=0.5u l=0.13u
+ ad=0.1p
X1 a EN VSS VSS sg13_lv_nmos w=0.25u l=0.13u
R0 a FBOOST 12.5
C0 a VSS 0.2f
.ends dldo_boost_osc
"""


def test_kit_mos_resistors_and_capacitors_pass():
    tables.check_devices("dldo_boost_osc", NETLIST)
    # the array's bleeder is the kit's rppd subcircuit
    tables.check_devices("dldo_switch_array", NETLIST.replace(".ends", "X14 VREG a VSS rppd l=7.51u w=1u\n.ends"))


@pytest.mark.parametrize("line", ["D0 a VSS dantenna l=1u w=1u", "X2 a b VSS VSS sg13_hv_nmos w=1u l=0.45u", "X4 a b VSS rhigh l=1u w=1u",
                                  "V0 a 0 1.2", "X3 a b VSS my_inverter"])
def test_any_other_element_fails(line):
    with pytest.raises(tables.TableError, match="neither"):
        tables.check_devices("dldo_boost_osc", NETLIST.replace(".ends", line + "\n.ends"))


def test_a_subcircuit_of_the_same_netlist_passes():
    nested = NETLIST + ".subckt dldo_core A VSS\nX0 A FBOOST A VSS dldo_boost_osc\n.ends dldo_core\n"
    tables.check_devices("dldo_core", nested)


# Interpolation
def test_log_interpolation_and_its_ends():
    curve = [(0.8, 100.0), (1.0, 400.0)]
    assert tables.interpolate_log(curve, 0.9) == pytest.approx(200.0)
    assert tables.interpolate_log(curve, 0.7) == 100.0
    assert tables.interpolate_log(curve, 1.1) == 400.0
    with pytest.raises(tables.TableError):
        tables.interpolate_log([], 0.9)


# Level shifter delays
def toggles(delays, period=10.0, count=12):
    """F_REG rises every period; FDIV toggles after each, rising first, by the delays in turn."""
    rises = [k * period for k in range(count)]
    edges = [rise + delays[k % len(delays)] for k, rise in enumerate(rises)]
    return rises, edges[0::2], edges[1::2]


def test_delays_of_a_clean_divider():
    rises, up, down = toggles([1.0, 2.0])
    assert tables.toggle_delays(rises, up, down, 2, 8) == (1.0, 2.0)


@pytest.mark.parametrize("late", [2, 8], ids=["first", "last"])
def test_the_largest_delay_is_taken_wherever_it_falls(late):
    rises, up, down = toggles([1.0, 2.0])
    up[late // 2] += 0.5
    assert tables.toggle_delays(rises, up, down, 2, 8) == (1.5, 2.0)


def test_a_lost_fdiv_edge_fails():
    rises, up, down = toggles([1.0, 2.0])
    del down[3]
    with pytest.raises(tables.TableError, match="0 FDIV edges"):
        tables.toggle_delays(rises, up, down, 2, 8)


def test_a_glitch_on_fdiv_fails():
    rises, up, down = toggles([1.0, 2.0])
    up.append(rises[5] + 4.0)
    down.append(rises[5] + 4.5)
    with pytest.raises(tables.TableError, match="3 FDIV edges"):
        tables.toggle_delays(rises, up, down, 2, 8)


def test_too_few_freg_rises_fail():
    rises, up, down = toggles([1.0, 2.0], count=10)
    with pytest.raises(tables.TableError, match="rose 10 times, 11 are needed"):
        tables.toggle_delays(rises, up, down, 2, 8)


def test_a_delay_past_the_next_rise_fails():
    rises, up, down = toggles([1.0, 10.5])
    with pytest.raises(tables.TableError, match="FDIV edges between"):
        tables.toggle_delays(rises, up, down, 2, 8)


# Loader
LEVEL = tables.COLUMNS["level"]


def test_a_good_table_is_read():
    table = tables.read_table(CASES / "tables" / "level_good.csv", LEVEL)
    assert table.columns["vreg"] == [0.5, 0.9, 1.2]
    assert table.rows()[1]["fall_ps"] == 1190.0


@pytest.mark.parametrize("name, message", [
    ("level_none.csv", "is missing"),
    ("level_empty.csv", "holds no rows"),
    ("level_cut.csv", "line 5 has 3 fields"),
    ("level_garbled.csv", "line 5: fall_ps is not a number"),
    ("level_falling.csv", "line 6: vreg 0.88 does not rise from 0.9"),
    ("level_repeated.csv", "line 6: vreg 0.9 does not rise"),
    ("level_foreign.csv", "first line does not say"),
])
def test_a_bad_table_fails_with_a_message(name, message):
    with pytest.raises(tables.TableError, match=message):
        tables.read_table(CASES / "tables" / name, LEVEL)


def test_wrong_columns_fail():
    with pytest.raises(tables.TableError, match="columns vreg, freg_mhz, rise_ps, fall_ps, expected"):
        tables.read_table(CASES / "tables" / "level_good.csv", tables.COLUMNS["replica"])


def test_vreg_restarts_with_each_trim_code():
    table = tables.read_table(CASES / "tables" / "replica_two_trims.csv", tables.COLUMNS["replica"], key="trim")
    assert table.columns["trim"] == [3, 3, 11, 11]
    with pytest.raises(tables.TableError, match="line 5: vreg 0.86 does not rise"):
        tables.read_table(CASES / "tables" / "replica_two_trims.csv", tables.COLUMNS["replica"])
    with pytest.raises(tables.TableError, match="vreg 0.89 does not rise from 0.9"):
        tables.read_table(CASES / "tables" / "replica_falling.csv", tables.COLUMNS["replica"], key="trim")


def copy_of_tables(tmp_path):
    folder = tmp_path / "tables"
    shutil.copytree(TABLES, folder)
    return folder


def test_a_missing_level_table_is_reported_missing(tmp_path):
    folder = copy_of_tables(tmp_path)
    (folder / "level_ss_1p08V_125C.csv").unlink()
    with pytest.raises(tables.TableError, match="level_ss_1p08V_125C.csv is missing"):
        tables.load(folder, list(corners().values()))


def test_a_zero_delay_fails(tmp_path):
    folder = copy_of_tables(tmp_path)
    shutil.copy(CASES / "tables" / "level_zero.csv", folder / "level_tt_1p20V_27C.csv")
    with pytest.raises(tables.TableError, match="rise_ps of tt_1p20V_27C holds 0"):
        tables.load(folder, list(corners().values()))


def test_a_boost_table_without_a_corner_fails(tmp_path):
    folder = copy_of_tables(tmp_path)
    lines = (folder / "boost.csv").read_text().splitlines()
    (folder / "boost.csv").write_text("\n".join(line for line in lines if not line.startswith("ff_1p32V_m40C")) + "\n")
    with pytest.raises(tables.TableError, match="no row for ff_1p32V_m40C"):
        tables.load(folder, list(corners().values()))


def test_zero_workers_fail(capsys):
    assert cli.main(["tables", str(SPEC), "--workers", "0"]) == 1
    assert "--workers needs a count of 1 or more" in capsys.readouterr().err


# Committed tables against hand figures and other runs
def test_every_table_names_its_generator_commit_and_netlist(committed):
    for path in sorted(TABLES.glob("*.csv")):
        first = path.read_text().splitlines()[0]
        print(f"{path.name}: {first[:100]}")
        assert re.match(r"# generated by apadrop tables specs/sg13g2_dldo\.toml; commit [0-9a-f]{7,}", first)
        assert re.search(r"dldo_\w+ sha1 [0-9a-f]{40}", first)


def sizing_figures():
    text = (ROOT / "runs" / "sizing" / "dldo_switch_array.md").read_text()
    unit = float(re.search(r"\| Unit width \| ([\d.]+) um \|", text).group(1))
    density = {point: float(value) for point, value in re.findall(r"^\| (\w+_[\d.]+V_-?\d+C) \| [\d.]+ \| ([\d.]+) \|$", text, re.MULTILINE)}
    return unit, density


# A lone 0.26 um unit carries 10.3 % (ss) to 19.0 % (ff) more per um in the committed tables than the 2 um fingers that the sizing probe measures
NARROW = pytest.mark.xfail(strict=True, reason="listed miss plan:test:tables_narrow_unit in signoff/pending: one 0.26 um unit carries "
                                                "16.0 % (tt) and 19.0 % (ff) more than the 2 x 2 um probe's density predicts, past the test's 15 %, "
                                                "and bit 9 carries 429 units at ff")
UNIT_CORNERS = [pytest.param("tt_1p20V_27C", marks=NARROW), "ss_1p08V_125C", pytest.param("ff_1p32V_m40C", marks=NARROW)]
BIT9_CORNERS = ["tt_1p20V_27C", "ss_1p08V_125C", pytest.param("ff_1p32V_m40C", marks=NARROW)]


@pytest.mark.parametrize("corner", UNIT_CORNERS)
def test_one_unit_carries_the_sized_current_density(committed, corner):
    # SW0 is a single unit, probed at VIN - VREG = 150 mV like the sizing report's density
    unit, density = sizing_figures()
    vin = corners()[corner].vin
    row = at_vreg(committed["array"][corner], round(vin - 0.15, 4))
    measured = row["sw0_ua"] - row["off_ua"]
    expected = density[PROBE[corner]] * unit
    print(f"{corner}: one unit {measured:.2f} uA at 150 mV, {expected:.2f} uA by the sizing density x {unit} um")
    assert measured == pytest.approx(expected, rel=0.15)


@pytest.mark.parametrize("corner", BIT9_CORNERS)
def test_bit_9_carries_512_units(committed, corner):
    vin = corners()[corner].vin
    row = at_vreg(committed["array"][corner], round(vin - 0.15, 4))
    ratio = (row["sw9_ua"] - row["off_ua"]) / (row["sw0_ua"] - row["off_ua"])
    print(f"{corner}: bit 9 carries {ratio:.1f} units at 150 mV")
    assert ratio == pytest.approx(512, rel=0.15)


@pytest.mark.parametrize("corner", CORNERS)
def test_one_segment_carries_the_sized_current_density(committed, corner):
    # Bit 4 is one segment of 16 units in 2 wide fingers, the probe's own geometry
    unit, density = sizing_figures()
    vin = corners()[corner].vin
    row = at_vreg(committed["array"][corner], round(vin - 0.15, 4))
    measured = row["sw4_ua"] - row["off_ua"]
    expected = density[PROBE[corner]] * 16 * unit
    print(f"{corner}: one segment {measured:.1f} uA at 150 mV, {expected:.1f} uA by the sizing density x 16 x {unit} um")
    assert measured == pytest.approx(expected, rel=0.10)


@pytest.mark.parametrize("corner", CORNERS)
def test_bit_9_carries_32_segments(committed, corner):
    vin = corners()[corner].vin
    row = at_vreg(committed["array"][corner], round(vin - 0.15, 4))
    ratio = (row["sw9_ua"] - row["off_ua"]) / (row["sw4_ua"] - row["off_ua"])
    print(f"{corner}: bit 9 carries {ratio:.2f} segments at 150 mV")
    assert ratio == pytest.approx(32, rel=0.05)


@pytest.mark.parametrize("corner", CORNERS)
def test_bits_add_up_to_the_schematic_array_current(committed, corner):
    # The sizing report's array current has every switch on at VIN - VREG = 150 mV, on the schematic
    text = (ROOT / "runs" / "sizing" / "dldo_switch_array.md").read_text()
    schematic_ma = float(re.search(rf"^\| {re.escape(PROBE[corner])} \| ([\d.]+) \|", text.split("## Array current")[1], re.MULTILINE).group(1))
    vin = corners()[corner].vin
    row = at_vreg(committed["array"][corner], round(vin - 0.15, 4))
    total_ma = sum(row[f"{bit}_ua"] - row["off_ua"] for bit in tables.ARRAY_BITS) / 1e3
    print(f"{corner}: bits one at a time add up to {total_ma:.3f} mA at 150 mV, {schematic_ma:.3f} mA all on in the schematic")
    assert total_ma == pytest.approx(schematic_ma, rel=0.10)


def refined(process, temp, code, target):
    text = (WINDOW / "refinement.csv").read_text()
    rows = [row for row in csv.DictReader(line for line in text.splitlines() if line and not line.startswith("#"))
            if row["view"] == "extracted" and row["process"] == process and float(row["temp"]) == temp and int(row["trim"]) == code
            and float(row["target_mhz"]) == target]
    if not rows:
        pytest.fail(f"refinement.csv has no search for {process}, {temp} C, TRIM {code}, {target} MHz")
    last = max(rows, key=lambda row: int(row["run"]))
    return float(last["vreg"]), float(last["freg_mhz"])


SHIFTER_LOAD = pytest.mark.xfail(strict=True, reason="listed miss plan:window:shifter_load in signoff/pending: inside dldo_core the replica "
                                                      "drives the level shifter and runs 2.7 to 4.5 % under the window study's lock frequency")


@pytest.mark.parametrize("corner", [pytest.param(corner, marks=SHIFTER_LOAD) for corner in CORNERS])
def test_replica_runs_at_the_refined_lock_frequency(committed, corner):
    codes = tables.trim_codes(WINDOW / "trim_table.toml")
    place = corners()[corner]
    table = committed["replica"][corner]
    for n in (8, 12, 16):
        code = codes[place.process][n]
        vreg, study_mhz = refined(place.process, place.temp, code, 10.0 * n)
        rows = [row for row in table.rows() if row["trim"] == code]
        curve = [(row["vreg"], row["freg_mhz"]) for row in rows]
        mhz = tables.interpolate_log(curve, vreg)
        print(f"{corner}, N = {n}, TRIM {code}: {mhz:.2f} MHz at {vreg:.4f} V from the table, {study_mhz:.2f} MHz in the window study")
        assert mhz == pytest.approx(study_mhz, rel=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_boost_period_and_current_agree_with_the_boost_bench(committed, corner):
    row = committed["boost"][corner]
    print(f"{corner}: {row['period_ns']:.3f} ns and {row['ivin_ua']:.1f} uA, bench {BOOST_PERIOD_NS[corner]} ns and about {BOOST_RUNNING_UA[corner]} uA")
    assert row["period_ns"] == pytest.approx(BOOST_PERIOD_NS[corner], rel=0.02)
    assert row["ivin_ua"] == pytest.approx(BOOST_RUNNING_UA[corner], rel=0.15)


@pytest.mark.parametrize("corner", CORNERS)
def test_level_delay_at_the_n16_lock_agrees_with_the_level_up_bench(committed, corner):
    _, vreg = tables.lock_points(WINDOW / "report.md")[(corner, 16)]
    table = committed["level"][corner]
    xs = table.columns["vreg"]
    delay = max(interpolate(xs, table.columns["rise_ps"], vreg), interpolate(xs, table.columns["fall_ps"], vreg))
    mhz = interpolate(xs, table.columns["freg_mhz"], vreg)
    print(f"{corner}: {delay:.1f} ps at {vreg:.4f} V and about {mhz:.1f} MHz, bench {LEVEL_DELAY_PS[corner]} ps at 160 MHz")
    assert delay == pytest.approx(LEVEL_DELAY_PS[corner], rel=0.15)
