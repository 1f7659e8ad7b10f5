# Guard-ring rule tests

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules" / "guard_ring.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import guard_ring_cases as cases  # noqa: E402

def run_rule(path, *options):
    command = [sys.executable, str(SCRIPT), str(path), *options]
    result = subprocess.run(command, capture_output=True, text=True)
    lines = result.stdout.strip().splitlines()
    last = lines[-1] if lines else ""
    print(f"{Path(path).name}: exit {result.returncode}, {last}")
    return result.returncode, result.stdout, last


def assert_pass(path):
    code, output, last = run_rule(path)
    assert last == "guard_ring: PASS", output
    assert code == 0
    return output


def assert_fail(path, *fragments, options=()):
    code, output, last = run_rule(path, *options)
    assert code == 1, output
    assert last.startswith("guard_ring: FAIL: "), output
    for fragment in fragments:
        assert fragment in last, output
    return output


def gap(ring, side, fraction, length):
    outer = cases.NWELL_RING if ring == "nwell" else cases.SUBSTRATE_RING
    return cases.gap_on_side(outer, side, fraction, length)


# Clean layout

def test_clean_case_passes(tmp_path):
    output = assert_pass(cases.clean_case().write(tmp_path / "clean.gds"))
    assert "found 6 PMOS devices" in output
    assert "n-well ring: net reaches Metal1, Metal2, labels VIN" in output
    assert "substrate ring: net reaches Metal1, Metal2, Metal3, labels VSS" in output


def test_clean_case_in_subcell_passes(tmp_path):
    # Flatten a ring drawn one level down, with the labels kept in the top cell
    case = cases.clean_case()
    top = case.layout.create_cell("wrapper")
    case.cell.name = "ring_body"
    top.insert(db.CellInstArray(case.cell.cell_index(), db.Trans()))
    for layer in (cases.METAL2_LABEL, cases.METAL3_LABEL):
        index = case.layout.layer(*layer)
        top.shapes(index).insert(case.cell.shapes(index))
        case.cell.shapes(index).clear()
    top.name = cases.CELL
    assert_pass(case.write(tmp_path / "hierarchy.gds"))


# Missing rings

def test_missing_nwell_ring_fails(tmp_path):
    path = cases.clean_case(nwell_ring=False).write(tmp_path / "no_nwell_ring.gds")
    assert_fail(path, "no n-well ring found")


def test_missing_substrate_ring_fails(tmp_path):
    path = cases.clean_case(substrate_ring=False).write(tmp_path / "no_substrate_ring.gds")
    assert_fail(path, "no substrate ring found")


def test_no_pmos_fails(tmp_path):
    path = cases.clean_case(devices=False).write(tmp_path / "no_pmos.gds")
    assert_fail(path, "no PMOS device found")


# Broken rings

def test_nwell_ring_activ_cut_fails(tmp_path):
    cut = [(11.4, 2.0, 12.1, 2.3)]
    path = cases.clean_case(nwell_activ_cuts=cut).write(tmp_path / "nwell_activ_cut.gds")
    assert_fail(path, "n-well ring broken", "open (1 piece,")


def test_nwell_ring_cut_twice_fails(tmp_path):
    cuts = [(11.4, 2.0, 12.1, 2.3), (-3.1, 4.0, -2.4, 4.3)]
    path = cases.clean_case(nwell_activ_cuts=cuts).write(tmp_path / "nwell_activ_cut2.gds")
    assert_fail(path, "n-well ring broken", "open (2 pieces,")


def test_nwell_ring_metal_cut_fails(tmp_path):
    cut = [(5.0, -3.1, 5.3, -2.4)]
    path = cases.clean_case(nwell_metal_cuts=cut).write(tmp_path / "nwell_metal_cut.gds")
    assert_fail(path, "n-well ring broken", "Metal1 over the Activ loop is 1 piece with 0 holes")


def test_substrate_ring_activ_cut_fails(tmp_path):
    cut = [(5.0, 8.4, 5.3, 9.1)]
    path = cases.clean_case(substrate_activ_cuts=cut).write(tmp_path / "substrate_activ_cut.gds")
    assert_fail(path, "substrate ring broken")


def test_substrate_ring_metal_cut_fails(tmp_path):
    cut = [(-5.1, 6.0, -4.4, 6.3)]
    path = cases.clean_case(substrate_metal_cuts=cut).write(tmp_path / "substrate_metal_cut.gds")
    assert_fail(path, "substrate ring broken", "Metal1")


def test_psd_over_nwell_ring_fails(tmp_path):
    case = cases.clean_case()
    case.rect(cases.PSD, 11.3, 1.0, 12.2, 1.6)
    assert_fail(case.write(tmp_path / "psd_on_ntap.gds"), "n-well ring broken")


def test_nwell_ring_crossbar_fails(tmp_path):
    case = cases.clean_case()
    case.rect(cases.ACTIV, 5.4, -2.6, 5.8, 6.6)
    assert_fail(case.write(tmp_path / "crossbar.gds"), "n-well ring broken", "2 holes")


def test_nwell_ring_not_rectangular_fails(tmp_path):
    case = cases.clean_case()
    case.rect(cases.ACTIV, 4.0, -3.4, 6.0, -2.9)
    assert_fail(case.write(tmp_path / "notch.gds"), "n-well ring is not a rectangular annulus")


def test_ring_without_contacts_fails(tmp_path):
    case = cases.clean_case(nwell_ring=False)
    case.ring(cases.NWELL_RING, contacts=False)
    output = assert_fail(case.write(tmp_path / "no_contacts.gds"),
                         "n-well ring broken", "48.000 um of ring without Cont")
    assert "n-well ring: 0 contacts" in output


# Contact stretch limit

@pytest.mark.parametrize("ring", ["nwell", "substrate"])
@pytest.mark.parametrize("length, passes", [(2.0, True), (2.001, False)])
def test_stretch_limit(tmp_path, ring, length, passes):
    gaps = [gap(ring, 0, 0.4, length)]
    options = {f"{ring}_gaps": gaps}
    path = cases.clean_case(**options).write(tmp_path / f"{ring}_{length}.gds")
    name = "n-well ring" if ring == "nwell" else "substrate ring"
    if passes:
        output = assert_pass(path)
        assert f"{name}: " in output and f"without Cont {length:.3f} um" in output
    else:
        assert_fail(path, f"{name} broken", f"{length:.3f} um of ring without Cont")


@pytest.mark.parametrize("ring", ["nwell", "substrate"])
@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_longest_stretch_fails(tmp_path, ring, first, second):
    gaps = [gap(ring, 0, 0.3, first), gap(ring, 2, 0.6, second)]
    path = cases.clean_case(**{f"{ring}_gaps": gaps}).write(tmp_path / f"{ring}_{first}.gds")
    assert_fail(path, "2.500 um of ring without Cont")


@pytest.mark.parametrize("ring", ["nwell", "substrate"])
@pytest.mark.parametrize("first, second", [(1.2, 1.9), (1.9, 1.2)])
def test_longest_stretch_passes(tmp_path, ring, first, second):
    gaps = [gap(ring, 1, 0.3, first), gap(ring, 3, 0.6, second)]
    path = cases.clean_case(**{f"{ring}_gaps": gaps}).write(tmp_path / f"{ring}_{first}.gds")
    output = assert_pass(path)
    assert "longest stretch without Cont 1.900 um" in output


def test_stretch_across_start_fails(tmp_path):
    # A gap that runs over the lower left corner, where the centreline walk begins
    perimeter = cases.perimeter(cases.NWELL_RING)
    gaps = [(round(perimeter - 1.2, 3), 2.4)]
    path = cases.clean_case(nwell_gaps=gaps).write(tmp_path / "corner_gap.gds")
    assert_fail(path, "n-well ring broken", "2.400 um of ring without Cont from (-2.750, -1.550)")


# Ties

def test_nwell_ring_not_tied_fails(tmp_path):
    path = cases.clean_case(vin_via=False).write(tmp_path / "vin_open.gds")
    assert_fail(path, "n-well ring not tied", "expected VIN")


def test_substrate_ring_not_tied_fails(tmp_path):
    path = cases.clean_case(vss_via=False).write(tmp_path / "vss_open.gds")
    assert_fail(path, "substrate ring not tied", "expected VSS")


def test_nwell_ring_tied_to_vss_fails(tmp_path):
    path = cases.clean_case(vin_name="VSS").write(tmp_path / "vin_as_vss.gds")
    assert_fail(path, "n-well ring tied to VSS, expected VIN")


def test_substrate_ring_tied_to_vin_fails(tmp_path):
    path = cases.clean_case(vss_name="VIN").write(tmp_path / "vss_as_vin.gds")
    assert_fail(path, "substrate ring tied to VIN, expected VSS")


def test_rings_shorted_fails(tmp_path):
    case = cases.clean_case()
    case.rect(cases.METAL2, -4.9, 5.8, -2.6, 6.2)
    case.rect(cases.VIA1, -4.85, 5.9, -4.65, 6.1)
    case.rect(cases.VIA1, -2.85, 5.9, -2.65, 6.1)
    assert_fail(case.write(tmp_path / "short.gds"), "n-well ring net VIN is shorted to VSS")


def test_label_off_metal_fails(tmp_path):
    case = cases.clean_case(vin_name="VIN_OFF")
    case.label(cases.METAL2_LABEL, "VIN", -8.0, 2.0)
    assert_fail(case.write(tmp_path / "label_off.gds"), "n-well ring tied to VIN_OFF")


def test_label_on_wrong_layer_fails(tmp_path):
    case = cases.clean_case(vin_name="VIN_M1")
    case.label(cases.METAL1_LABEL, "VIN", -6.2, 2.0)
    assert_fail(case.write(tmp_path / "label_layer.gds"), "n-well ring tied to VIN_M1")


# Nesting

def test_device_outside_ring_fails(tmp_path):
    # The device shares the ring's n-well, which reaches out past the n-well ring
    case = cases.clean_case(substrate_outer=(-5.0, -5.0, 14.0, 20.0))
    case.rect(cases.NWELL, 3.0, 7.0, 9.0, 17.0)
    cases.lone_device(case, 5.0, 14.0)
    assert_fail(case.write(tmp_path / "outside.gds"),
                "1 of 7 PMOS devices of the array outside the n-well ring's hole", "(6.000, 14.500)")


def test_driver_in_its_own_well_passes(tmp_path):
    case = cases.clean_case()
    cases.lone_device(case, 20.0, 2.0)
    output = assert_pass(case.write(tmp_path / "driver.gds"))
    assert "all 6 PMOS devices of the array lie inside the n-well ring's hole, 1 others lie outside both rings" in output


def test_device_between_rings_fails(tmp_path):
    case = cases.clean_case()
    case.rect(cases.NWELL, -4.4, -1.0, -3.2, 1.0)
    case.rect(cases.ACTIV, -4.1, -0.5, -3.7, 0.5)
    case.rect(cases.PSD, -4.2, -0.6, -3.6, 0.6)
    case.rect(cases.GATPOLY, -4.3, -0.065, -3.5, 0.065)
    assert_fail(case.write(tmp_path / "between.gds"), "PMOS devices of the array outside the n-well ring's hole")


@pytest.mark.parametrize("loop_first", [True, False])
def test_second_nwell_loop_takes_the_larger(tmp_path, loop_first):
    # The ring around most devices is taken, and the small guarded device outside both rings is not the array's
    case = cases.Case()
    if loop_first:
        cases.lone_device(case, 20.0, 2.0, loop=True)
    clean = cases.clean_case()
    case.cell.copy_shapes(clean.cell)
    if not loop_first:
        cases.lone_device(case, 20.0, 2.0, loop=True)
    output = assert_pass(case.write(tmp_path / f"two_loops_{loop_first}.gds"))
    assert "n-well ring: closed Activ and Metal1 loop, outline 15.000 x 10.000 um at (-3.000, -3.000)" in output
    assert "1 others lie outside both rings" in output


def test_nwell_ring_outside_substrate_ring_fails(tmp_path):
    shifted = (20.0, -5.0, 39.0, 9.0)
    path = cases.clean_case(substrate_outer=shifted).write(tmp_path / "apart.gds")
    assert_fail(path, "no substrate ring around the n-well ring")


@pytest.mark.parametrize("extra_first", [True, False])
@pytest.mark.parametrize("bad", ["inner", "outer"])
def test_innermost_substrate_ring_is_checked(tmp_path, extra_first, bad):
    outer = (-7.0, -7.0, 16.0, 11.0)
    outer_gaps = [cases.gap_on_side(outer, 0, 0.5, 3.0)] if bad == "outer" else []
    inner_gaps = [gap("substrate", 0, 0.5, 3.0)] if bad == "inner" else []
    case = cases.Case()
    if extra_first:
        case.ring(outer, ptype=True, gaps=outer_gaps)
    clean = cases.clean_case(substrate_gaps=inner_gaps)
    case.cell.copy_shapes(clean.cell)
    if not extra_first:
        case.ring(outer, ptype=True, gaps=outer_gaps)
    path = case.write(tmp_path / f"two_substrate_{bad}_{extra_first}.gds")
    if bad == "inner":
        assert_fail(path, "substrate ring broken", "3.000 um of ring without Cont")
    else:
        output = assert_pass(path)
        assert "outline 19.000 x 14.000 um at (-5.000, -5.000)" in output


# Bad input

def test_missing_file_fails(tmp_path):
    assert_fail(tmp_path / "absent.gds", "file not found")


def test_garbled_file_fails(tmp_path):
    assert_fail(cases.write_garbled(tmp_path / "garbled.gds"), "cannot read")


def test_truncated_file_fails(tmp_path):
    assert_fail(cases.write_truncated(tmp_path / "truncated.gds"), "cannot read")


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    assert_fail(path, "cannot read")


def test_no_top_cell_fails(tmp_path):
    assert_fail(cases.write_empty(tmp_path / "no_cells.gds"), "has no top cell")


def test_wrong_cell_fails(tmp_path):
    path = cases.clean_case().write(tmp_path / "clean.gds")
    assert_fail(path, "cell nokit_array not found", options=("--cell", "nokit_array"))


def test_other_cell_name_passes(tmp_path):
    case = cases.clean_case()
    case.cell.name = "ring_copy"
    code, output, last = run_rule(case.write(tmp_path / "renamed.gds"), "--cell", "ring_copy")
    assert code == 0 and last == "guard_ring: PASS", output


# Drawn array

def test_drawn_array_passes():
    gds = ROOT / "build" / "gds" / "dldo_switch_array.gds"
    if not gds.is_file():
        pytest.fail(f"{gds} is missing: run make views first")
    output = assert_pass(gds)
    assert "86 PMOS devices of the array" in output
