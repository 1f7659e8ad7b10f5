"""Discrete loop model"""

import math
import shutil
import time

import pytest

from apadrop import controller, loop, spec, tables
from conftest import ROOT, SPEC

VREGS = [0.0, 0.4, 0.8, 1.2]
LIMITS = {"lock_us": 50.0, "vreg_floor": 0.70, "headroom": 0.10, "ripple_mv": 20.0}
# The shipped settings, from the spec file's [loop] section
SETTINGS = loop.settings_of(spec.load(SPEC))
# Whole-LSB steps in lock: an integral step of 1024 units, no kick, no scaling with the code (bursts as chosen)
WHOLE = controller.Settings(integral=1024, integral_shift=20, kick=0, kick_shift=20, pulse_shift=SETTINGS.pulse_shift)

# Points the replica's regulation window misses (plan:window:ss_1p08V_125C:n16): the lock VREG lies within 0.1 V of VIN
WINDOW_MISSES = {("ss_1p08V_125C", 16, 5.0), ("ss_1p08V_125C", 16, 0.0)}


class Swapped(controller.Controller):
    """The controller with UP and DN swapped at the PFD, as the updn_swap fault swaps them in the RTL"""

    def edge(self, up=None):
        super().edge(self.dn if up is None else not controller.decision(up))


class MovedAtLock(controller.Controller):
    """The controller with its code moved by a set number of units once, at the first fref edge after LOCK rises"""

    error = 0

    def __init__(self, *arguments, **settings):
        super().__init__(*arguments, **settings)
        self.move_due = None

    def edge(self, up=None):
        if self.move_due:
            self.acc = self.code = min(max(self.acc + self.error, 0), self.full)
            self.move_due = False
        was_locked = self.lock
        super().edge(up)
        if self.lock and not was_locked and self.move_due is None:
            self.move_due = True


class Idle:
    """A dither that never switches"""

    swd = False

    def edge(self, code):
        pass


def array_table(unit_ua=50.0, off_ua=0.0):
    columns = {"vreg": VREGS, "off_ua": [off_ua] * 4}
    for bit in range(10):
        columns[f"sw{bit}_ua"] = [off_ua + unit_ua * 2**bit * (1.2 - vreg) / 1.2 for vreg in VREGS]
    columns["swd_ua"] = [off_ua + unit_ua * (1.2 - vreg) / 1.2 for vreg in VREGS]
    return tables.Table("array.csv", "# made up", columns)


def replica_table(slope=200.0, trim=3, current_ua=20.0):
    vregs = [0.5, 0.7, 0.9, 1.1]
    columns = {"trim": [trim] * 4, "vreg": vregs, "freg_mhz": [slope * (vreg - 0.3) for vreg in vregs], "ivreg_ua": [current_ua] * 4}
    return tables.Table("replica.csv", "# made up", columns)


def test_a_charging_step_matches_i_over_c():
    # 10 units of 50 uA at VREG 0 charge 150 pF + 100 pF by 500 uA x 2 ns / 250 pF = 4 mV in the first substep
    plant = loop.Plant(array_table(), replica_table(), 3, 150.0, 0.0)
    code = 0b1010 << SETTINGS.fraction_bits
    samples, _, _, _ = plant.cycle(0.0, 0.0, (code, code), 0, Idle(), SETTINGS.fraction_bits)
    print(f"first substep {samples[0] * 1e3:.3f} mV")
    assert samples[0] == pytest.approx(500e-6 * 2e-9 / 250e-12, rel=1e-6)


def test_the_code_before_the_step_holds_until_the_split():
    # bit 1 alone before the fref fall, bit 3 alone after it: 100 uA, then 400 uA at VREG 0
    plant = loop.Plant(array_table(), replica_table(), 3, 150.0, 0.0)
    codes = (2 << SETTINGS.fraction_bits, 8 << SETTINGS.fraction_bits)
    samples, _, _, _ = plant.cycle(0.0, 0.0, codes, 25, Idle(), SETTINGS.fraction_bits)
    first = samples[0]
    assert first == pytest.approx(100e-6 * 2e-9 / 250e-12, rel=0.01)
    assert samples[25] - samples[24] == pytest.approx(4 * first, rel=0.03)


def test_fdiv_edges_count_half_the_replica_cycles():
    # At 0.8 V the replica runs at 100 MHz, so 100 ns hold 5 FDIV cycles; the array is off and the load zero.
    # From a quarter cycle the edges fall at 15, 35, 55, 75 and 95 ns, two of them before the fref fall.
    plant = loop.Plant(array_table(unit_ua=0.0), replica_table(current_ua=0.0), 3, 150.0, 0.0)
    _, phase, edges, early = plant.cycle(0.8, 0.25, (0, 0), 25, Idle(), SETTINGS.fraction_bits)
    assert (edges, early) == (5, 2)
    assert phase == pytest.approx(0.25, abs=1e-9)


class Counting:
    """A dither that switches on at every second FDIV edge, as a fraction of one half does"""

    def __init__(self):
        self.swd = False
        self.edges = 0

    def edge(self, code):
        self.edges += 1
        self.swd = self.edges % 2 == 1


def test_the_dither_unit_charges_the_output_as_a_hand_calculation():
    # At 0.8 V the dither unit of the made-up array carries 50 uA x 0.4 / 1.2 = 16.7 uA, and an FDIV period at 100 MHz / 2 is 20 ns,
    # so each period with the unit on raises 150 pF + 100 pF by 16.7 uA x 20 ns / 250 pF = 1.33 mV
    plant = loop.Plant(array_table(), replica_table(current_ua=0.0), 3, 150.0, 0.0)
    plant.replica_mhz = [100.0] * 4
    dither = Counting()
    samples, _, edges, _ = plant.cycle(0.8, 0.25, (0, 0), 0, dither, SETTINGS.fraction_bits)
    hand = 50e-6 * (1.2 - 0.8) / 1.2 * 20e-9 / 250e-12
    rise = samples[-1] - 0.8
    print(f"{edges} FDIV edges, {rise * 1e3:.3f} mV in all, {hand * 1e3:.3f} mV a period from the hand calculation")
    assert edges == 5

    # The unit switches in the 2 ns substep after each edge (16, 36, 56, 76 and 96 ns), so it is on for two whole
    # periods and the last 4 ns, 2.2 periods in all
    assert rise == pytest.approx(2.2 * hand, rel=0.02)


def test_a_missing_trim_curve_fails():
    with pytest.raises(loop.ModelError, match="TRIM 4"):
        loop.Plant(array_table(), replica_table(trim=3), 4, 150.0, 0.0)


def test_the_loop_locks_on_a_made_up_plant():
    plant = loop.Plant(array_table(), replica_table(), 3, 150.0, 5.0)
    result = loop.run(plant, 8, SETTINGS, 3.0)
    print(result)
    assert result.lock_us < loop.NO_LOCK_US
    # 80 MHz asks 0.7 V of the made-up replica
    assert 0.6 < result.vreg_min <= result.vreg_max < 0.8


def test_the_swapped_controller_inverts_each_decision():
    # The same decisions go in, the opposite directions come out
    plain, swapped = controller.Controller(8, SETTINGS), Swapped(8, SETTINGS)
    for up in (True, False, False, True):
        plain.edge(up)
        swapped.edge(not up)
        assert (plain.code, plain.acc, plain.lock) == (swapped.code, swapped.acc, swapped.lock)


def test_swapped_decisions_never_lock(monkeypatch):
    # DR10: a plant with UP and DN swapped
    plant = loop.Plant(array_table(), replica_table(), 3, 150.0, 5.0)
    monkeypatch.setattr(loop.controller, "Controller", Swapped)
    result = loop.run(plant, 8, SETTINGS, 3.0)
    print(result)
    assert result.lock_us == loop.NO_LOCK_US
    assert result.problems


class Stepping(loop.Plant):
    """A made-up plant whose load jumps to 20 mA after a set number of cycles"""

    def __init__(self, *arguments, after=0):
        super().__init__(*arguments)
        self.cycles = 0
        self.after = after

    def cycle(self, *arguments):
        self.cycles += 1
        if self.cycles == self.after:
            self.load = 20e-3
        return super().cycle(*arguments)


def test_a_lock_lost_inside_the_window_is_not_a_lock():
    # DR12: a 20 mA load, more than the made-up array can carry near VREG, pulls the phase away after LOCK
    plant = loop.Plant(array_table(), replica_table(), 3, 150.0, 5.0)
    locked = loop.run(plant, 8, SETTINGS, 3.0)
    rose = int(round(locked.lock_us * loop.F_REF_MHZ))
    plant = Stepping(array_table(), replica_table(), 3, 150.0, 5.0, after=rose + 50)
    result = loop.run(plant, 8, SETTINGS, 3.0)
    print(result)
    assert result.lock_us == loop.NO_LOCK_US
    assert any("LOCK fell" in problem for problem in result.problems)


@pytest.mark.parametrize("figure,value,fails", [
    ("lock_us", 50.0, False), ("lock_us", 50.1, True),
    ("vreg_min", 0.70, False), ("vreg_min", 0.699, True),
    ("vreg_max", 1.10, False), ("vreg_max", 1.101, True),
    ("ripple_mv", 20.0, False), ("ripple_mv", 20.1, True),
    ("longest_run", 254, False), ("longest_run", 255, True),
])
def test_each_limit_just_inside_and_outside(figure, value, fails):
    result = loop.Result("tt", 8, 5.0, 3, 10.0, 0.8, 0.9, 5.0, 8.0)
    setattr(result, figure, value)
    loop.judge(result, 1.2, LIMITS, 255)
    print(figure, value, result.problems)
    assert bool(result.problems) == fails


@pytest.mark.parametrize("order", ["first", "second"])
def test_the_worst_point_is_found_in_both_orders(order):
    low = loop.Result("tt", 8, 5.0, 3, 10.0, ripple_mv=4.0)
    high = loop.Result("ff", 8, 5.0, 3, 10.0, ripple_mv=12.0)
    empty = loop.Result("ss", 8, 5.0, 3, loop.NO_LOCK_US)
    results = [high, low, empty] if order == "first" else [empty, low, high]
    assert loop.worst(results, "ripple_mv") is high
    assert loop.worst(results, "ripple_mv", highest=False) is low


def test_no_figure_at_all_fails():
    with pytest.raises(loop.ModelError):
        loop.worst([loop.Result("ss", 8, 5.0, 3, loop.NO_LOCK_US)], "ripple_mv")


@pytest.mark.parametrize("decisions,longest", [([True, True, False], 2), ([False, True, True, True], 3), ([], 0)])
def test_longest_run_in_both_orders(decisions, longest):
    assert loop.longest_run(decisions) == longest


def test_interpolation_holds_flat_outside():
    assert loop.interpolate([0.0, 1.0], [2.0, 4.0], 0.5) == pytest.approx(3.0)
    assert loop.interpolate([0.0, 1.0], [2.0, 4.0], -1.0) == 2.0
    assert loop.interpolate([0.0, 1.0], [2.0, 4.0], 2.0) == 4.0
    assert not math.isnan(loop.interpolate([0.0, 1.0], [2.0, 4.0], 1.0))


def test_the_header_matches_the_spec():
    design = spec.load(SPEC)
    text = loop.header_text(loop.settings_of(design), "specs/sg13g2_dldo.toml")
    assert (ROOT / loop.HEADER).read_text() == text


@pytest.mark.parametrize("key,value", [("window", 256), ("integral", 0), ("fraction_bits", 0)])
def test_garbled_loop_settings_fail(key, value):
    design = spec.load(SPEC)
    design["loop"] = dict(design["loop"], **{key: value})
    with pytest.raises(loop.ModelError):
        loop.settings_of(design)


def test_undershoot_estimates_match_a_hand_calculation():
    # 7 mA x 100 ns / 200 pF = 3.5 V, and 7 mA x 6.25 ns / 200 pF = 218.75 mV
    locked, boosted = loop.undershoot_estimates()
    assert locked == pytest.approx(3.5, rel=1e-9)
    assert boosted == pytest.approx(0.21875, rel=1e-9)


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    """apadrop model on the committed tables"""
    from apadrop.cli import main

    out = tmp_path_factory.mktemp("model")
    began = time.process_time()
    monkeypatch = pytest.MonkeyPatch()
    monkeypatch.chdir(ROOT)
    try:
        status = main(["model", "specs/sg13g2_dldo.toml", "--out", str(out)])
    finally:
        monkeypatch.undo()
    return status, (out / "runs" / "model" / "report.md").read_text(), time.process_time() - began


def rows(report):
    found = {}
    for line in report.splitlines():
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) == 11 and cells[0].endswith("C") and cells[1].isdigit():
            found[(cells[0], int(cells[1]), float(cells[2]))] = cells
    return found


def test_the_model_runs_on_the_committed_tables(committed):
    status, report, seconds = committed
    print(report)
    print(f"apadrop model took {seconds:.2f} s of processor time")
    assert report.startswith("<!-- generated by apadrop model specs/sg13g2_dldo.toml")
    assert len(rows(report)) == 18
    # Misses stand in the report and make the command fail
    assert status == (1 if "## Misses\n\nNone." not in report else 0)
    assert seconds < 10.0


def test_every_point_meets_the_limits_but_the_window_misses(committed):
    # DR11, DR19: every corner and N at 5 mA and at no load
    _, report, _ = committed
    misses = {key for key, cells in rows(report).items() if cells[-1] != "none"}
    print(f"misses: {sorted(misses)}")
    assert misses <= WINDOW_MISSES


@pytest.mark.xfail(strict=True, reason="listed miss plan:window:ss_1p08V_125C:n16 in signoff/pending: through dldo_core the replica locks at 1.061 V "
                                       "at ss_1p08V_125C, N = 16, and the array cannot carry 5 mA across the 19 mV left to VIN")
def test_the_window_misses_meet_the_limits(committed):
    _, report, _ = committed
    found = rows(report)
    assert all(found[key][-1] == "none" for key in WINDOW_MISSES)


def test_a_garbled_table_stops_the_model_and_writes_nothing(tmp_path, monkeypatch):
    from apadrop.cli import main

    for name, change in (("garbled", lambda lines: lines[:-1] + [lines[-1].replace(",", ",x", 1)]),
                         ("empty", lambda lines: []), ("missing", None)):
        folder = tmp_path / name / "tables"
        shutil.copytree(ROOT / "runs" / "model" / "tables", folder)
        path = folder / "array_tt_1p20V_27C.csv"
        if change is None:
            path.unlink()
        else:
            path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
        monkeypatch.chdir(ROOT)
        monkeypatch.setattr(tables, "TABLES", folder)
        out = tmp_path / name / "out"
        print(f"{name} table")
        assert main(["model", "specs/sg13g2_dldo.toml", "--out", str(out)]) == 1
        assert not out.exists()


def corner_plant(name, n, load_ma=5.0):
    """The committed tables of a corner at the TRIM table's entry for N."""
    from apadrop import cout

    corners = {corner.name: corner for corner in tables.load_corners()}
    trim = int(loop.trim_table()[corners[name].process][str(n)])
    measured = tables.load(tables.TABLES, list(corners.values()))
    factor = loop.CAP_FACTOR[{"tt_1p20V_27C": "typ", "ss_1p08V_125C": "wcs", "ff_1p32V_m40C": "bcs"}[name]]
    capacitance = cout.plan(spec.load(SPEC)).capacitance_pf() * factor
    plant = loop.Plant(measured["array"][name], measured["replica"][name], trim, capacitance, load_ma, measured["level"][name])
    return plant, measured["boost"][name]["period_ns"]


def test_whole_lsb_steps_limit_cycle_and_the_fraction_bits_do_not():
    # DR3: whole-LSB steps against the chosen fraction bits at ff_1p32V_m40C, N = 8, 5 mA
    plant, ring_ns = corner_plant("ff_1p32V_m40C", 8)
    whole = loop.run(plant, 8, WHOLE, ring_ns)
    fine = loop.run(plant, 8, SETTINGS, ring_ns)
    print(f"ff_1p32V_m40C, N = 8, 5 mA: {whole.ripple_mv:.1f} mV with whole LSBs ({whole.problems}), "
          f"{fine.ripple_mv:.1f} mV with fraction bits")
    assert whole.lock_us == loop.NO_LOCK_US or whole.ripple_mv >= 100.0
    assert fine.ripple_mv <= 20.0


def test_a_two_lsb_error_at_lock_settles_inside_the_window(monkeypatch):
    # DR20: LOCK stays high, and the ripple after the settling allowance stays under 20 mV
    plant, ring_ns = corner_plant("ff_1p32V_m40C", 8)
    plain = []
    loop.run(plant, 8, SETTINGS, ring_ns, trace=plain)
    locked = next(number for number, _, _, lock in plain if lock)
    monkeypatch.setattr(loop.controller, "Controller", MovedAtLock)
    for error in (2, -2):
        monkeypatch.setattr(MovedAtLock, "error", error * 1024)
        trace = []
        result = loop.run(plant, 8, SETTINGS, ring_ns, trace=trace)

        # The code moves in the cycle after LOCK rises; the steps themselves differ by a few units with the code
        assert trace[:locked + 1] == plain[:locked + 1]
        assert trace[locked + 1][1] - plain[locked + 1][1] == pytest.approx(error * 1024, abs=16)
        print(f"error {error:+d} LSB at LOCK: settling {result.settling_mv:.1f} mV, ripple {result.ripple_mv:.1f} mV, "
              f"longest run {result.longest_run}")
        assert result.lock_us < loop.NO_LOCK_US and not result.problems
        assert result.longest_run < SETTINGS.window
        assert result.settling_mv > result.ripple_mv
        assert result.ripple_mv <= 20.0


def test_boost_converges_from_forty_lsb_above_lock():
    # DR13 at ss_1p08V_125C, N = 16 with no load, because at 5 mA the array sits at full scale there
    plant, ring_ns = corner_plant("ss_1p08V_125C", 16, load_ma=0.0)
    locked = loop.run(plant, 16, SETTINGS, ring_ns)
    start = int((locked.code + 40) * 1024)
    trace = []
    result = loop.run(plant, 16, SETTINGS, ring_ns, start=(start, locked.vreg), trace=trace)
    print(f"lock code {locked.code:.2f} LSB; from {start / 1024:.2f} LSB LOCK after {result.lock_us} us at {result.lock_code:.2f} LSB")
    assert result.lock_us < 50.0
    assert abs(result.code - locked.code) < 2.0


def settle(plant, sw, low=0.3, high=1.32):
    """DC VREG where the array at sw carries the load and the replica."""
    for _ in range(60):
        vreg = (low + high) / 2
        replica = loop.interpolate(plant.replica_vreg, plant.replica_ua, vreg)
        if (plant.array_ua(sw, 0.0, vreg) - replica) * 1e-6 > plant.load:
            low = vreg
        else:
            high = vreg
    return (low + high) / 2


def test_millivolts_per_lsb_match_one_unit_over_the_output_conductance():
    # Take the even code that holds VREG nearest the N = 8 lock (about 0.80 V), so that one more LSB turns on bit 0 alone
    plant, _ = corner_plant("ff_1p32V_m40C", 8)
    sw = min(range(2, 1024, 2), key=lambda code: abs(settle(plant, code) - 0.80))
    vreg = settle(plant, sw)
    step = settle(plant, sw + 1) - vreg

    # One unit's current over the slope of the array current at that VREG
    unit = loop.interpolate(plant.vregs, plant.bits[0], vreg) * 1e-6
    delta = 1e-3
    conductance = (plant.array_ua(sw, 0.0, vreg - delta) - plant.array_ua(sw, 0.0, vreg + delta)) * 1e-6 / (2 * delta)
    hand = unit / conductance
    print(f"ff_1p32V_m40C, code {sw} at {vreg:.4f} V: {step * 1e3:.2f} mV per LSB settled, {hand * 1e3:.2f} mV from one unit over the conductance")
    assert step == pytest.approx(hand, rel=0.10)
