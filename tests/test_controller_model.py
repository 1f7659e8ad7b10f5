"""Loop controller model against the RTL"""

import random
import shutil
import subprocess
import time
from dataclasses import fields, replace

import pytest

from apadrop.controller import FULL, LSB, Controller, Settings, decision
from conftest import ROOT

RTL = [ROOT / "rtl" / "dldo_sync.v", ROOT / "rtl" / "dldo_ctrl.v"]
TRACE_TB = ROOT / "tb" / "dldo_ctrl_trace_tb.sv"
MOST_EARLY = 11
MOST_LATE = 20
EDGE0_NS = 250.0
PERIOD_NS = 100.0
DEFINES = {"fraction_bits": "TRACE_F", "integral": "TRACE_I", "integral_shift": "TRACE_I_SHIFT",
           "kick": "TRACE_P", "kick_shift": "TRACE_P_SHIFT", "pulse": "TRACE_B", "pulse_shift": "TRACE_B_SHIFT",
           "window": "TRACE_WINDOW", "lock_changes": "TRACE_LOCK_CHANGES"}


# Decision scripts
DRIVES = {"1": True, "5": True, "2": False, "6": False, "7": False}


def drives(script):
    """Decisions of the scripted runs of tb/dldo_ctrl_tb.sv, by drive code"""
    return [DRIVES[code] for code in script]


def targeted(plan, flips, seed, lsb=LSB):
    """Decide on the last code against a target that changes over the run

    Within 4 LSB of the target a decision flips with the given chance, as noise on the phase would.
    """
    rng = random.Random(seed)

    def decide(k, code):
        target = next((value for end, value in plan if k < end), plan[-1][1])
        up = code < target
        return not up if abs(code - target) < 4 * lsb and rng.random() < flips else up
    return decide


def scripted(ups):
    def decide(k, code):
        return ups[k] if k < len(ups) else ups[-1]
    return decide


def runs(seed, cycles):
    """Short runs of 1 to 3 for 40 to 80 cycles, then one long run, over and over

    The long runs are 20 to 40 cycles, and every third one is 300, longer than the window.
    """
    rng = random.Random(seed)
    ups = []
    up = True
    blocks = 0
    while len(ups) < cycles:
        block = len(ups) + rng.randint(40, 80)
        while len(ups) < block:
            ups += [up] * rng.randint(1, 3)
            up = not up
        blocks += 1
        ups += [up] * (300 if blocks % 3 == 0 else rng.randint(20, 40))
        up = not up
    return ups[:cycles]


def edge_times(early, late):
    """FDIV edge times after the fref edge, as the trace testbench places them, 2 ns apart"""
    return [0.25 * PERIOD_NS + 2.0 * i for i in range(early)] + [0.55 * PERIOD_NS + 2.0 * i for i in range(late)]


# Stimulus from decisions
def gives(model, count):
    if not model.released:
        return None
    rises = model.divider_rises(count)
    return rises <= 1 if model.pending else rises == 0


def stimulus(setup, cycles, decide, seed):
    """FDIV edge counts per cycle that make the RTL's PFD take the decisions, and the decisions"""
    rng = random.Random(seed)
    model = Controller(**setup)
    ups = []
    edges = []
    up = True
    for k in range(cycles):
        model.edge(up)
        ups.append(up)
        following = decide(k + 1, model.code) if k >= 1 else True
        limit = MOST_EARLY + MOST_LATE if model.ref_on else MOST_LATE
        fits = [count for count in range(limit + 1) if gives(model, count) in (None, following)]
        if not fits:
            raise ValueError(f"cycle {k}: no edge count up to {limit} gives {'UP' if following else 'DN'}")
        count = rng.choice(fits[len(fits) // 2:])
        early = rng.randint(max(0, count - MOST_LATE), min(count, MOST_EARLY)) if model.ref_on else 0
        model.fdiv(count, early, edge_times(early, count - early))
        edges.append((early, count - early))
        up = following
    return ups, edges


# Icarus run
@pytest.fixture(scope="session")
def trace_build(tmp_path_factory):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog and vvp must be on PATH")
    built = {}
    folder = tmp_path_factory.mktemp("trace")

    def build(settings):
        if settings not in built:
            target = folder / f"trace_{len(built)}.vvp"
            defines = [f"-D{DEFINES[field.name]}={getattr(settings, field.name)}" for field in fields(Settings)]
            subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "rtl"), *defines, "-o", str(target),
                            str(TRACE_TB), *map(str, RTL)], check=True)
            built[settings] = target
        return built[settings]
    return build, folder


def parse(text):
    edge0 = None
    settings = None
    lines = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "TRACE":
            continue
        if words[1] == "FAIL":
            raise AssertionError(line)
        if words[1] == "EDGE0":
            edge0 = float(words[2])
        elif words[1] == "SETTINGS":
            settings = Settings(*map(int, words[2:]))
        elif words[1].isdigit():
            k, lock, boost_en, up, sw, acc, steps, pulses = map(int, words[1:9])
            lines[k] = dict(lock=bool(lock), boost_en=bool(boost_en), up=bool(up), sw=sw, acc=acc,
                            steps=steps, pulses=pulses, pattern="" if words[9] == "-" else words[9])
    if edge0 is None or settings is None or not lines:
        raise AssertionError("trace testbench printed no trace:\n" + text[-2000:])
    return edge0, settings, [lines[k] for k in range(len(lines))]


def run_rtl(trace_build, name, setup, edges, phase_ns):
    build, folder = trace_build
    settings = setup.get("settings", Settings())
    path = folder / f"{name}.txt"
    path.write_text("".join(f"{early} {late}\n" for early, late in edges))
    command = ["vvp", "-n", str(build(settings)), f"+stimulus={path}", f"+n={setup['n']}",
               f"+boost_ns={setup.get('ring_ns', 2.0)}", f"+phase_ns={phase_ns}"]
    done = subprocess.run(command, capture_output=True, text=True, check=True, timeout=600)
    edge0, built, lines = parse(done.stdout)
    assert built == settings, f"trace testbench built with {built}, not {settings}"
    return edge0, lines


def run_model(setup, edges, ups=None):
    model = Controller(**setup)
    cycles = []
    for k, (early, late) in enumerate(edges):
        cycles.append(model.step(None if ups is None else ups[k], early + late, early, times_ns=edge_times(early, late)))
    return model, cycles


def differences(rtl, cycles):
    """Every field where the trace and the model part; the RTL's acc is the code as well"""
    found = []
    for k, line in enumerate(rtl):
        if k < len(cycles):
            cycle = cycles[k]
            for name in ("lock", "boost_en", "up"):
                if line[name] != getattr(cycle, name):
                    found.append(f"edge {k}: {name} RTL {line[name]} model {getattr(cycle, name)}")
        if k >= 1:
            cycle = cycles[k - 1]
            for name, field in (("sw", "sw"), ("code", "acc"), ("acc", "acc"), ("steps", "steps"),
                                ("pulses", "pulses"), ("pattern", "pattern")):
                if line[field] != getattr(cycle, name):
                    found.append(f"cycle {k - 1}: {name} RTL {line[field]} model {getattr(cycle, name)}")
    return found


@pytest.mark.parametrize("lines,arguments,fails", [
    ("11 20\n", ["+boost_ns=9.6", "+phase_ns=0.37"], False),
    ("12 0\n", [], True),
    ("0 21\n", [], True),
    ("-1 0\n", [], True),
    ("1 x\n", [], True),
    ("3\n", [], True),
    ("1 2 3\n", [], True),
    ("0 0\n", ["+boost_ns=9.7"], True),
    ("0 0\n", ["+boost_ns=2.0", "+phase_ns=2.0"], True),
    (None, [], True),
])
def test_trace_bench_rejects_bad_input(trace_build, tmp_path, lines, arguments, fails):
    build, _ = trace_build
    command = ["vvp", "-n", str(build(Settings())), *arguments]
    if lines is not None:
        path = tmp_path / "stimulus.txt"
        path.write_text(lines)
        command.append(f"+stimulus={path}")
    text = subprocess.run(command, capture_output=True, text=True, check=True, timeout=60).stdout
    assert ("TRACE FAIL" in text) is fails, text


def test_trace_bench_takes_every_setting(trace_build, tmp_path):
    # Give each field a value of its own, so a define that lands on the wrong parameter shows.
    settings = Settings(fraction_bits=9, integral=3, integral_shift=12, kick=20, kick_shift=8, pulse=5,
                        pulse_shift=4, window=100, lock_changes=6)
    build, _ = trace_build
    path = tmp_path / "stimulus.txt"
    path.write_text("0 0\n")
    text = subprocess.run(["vvp", "-n", str(build(settings)), f"+stimulus={path}"], capture_output=True,
                          text=True, check=True, timeout=60).stdout
    assert parse(text)[1] == settings


def test_trace_parse_rejects_missing_settings():
    with pytest.raises(AssertionError):
        parse("TRACE EDGE0 250.0\nTRACE 0 0 0 1 0 0 0 0 -\n")


# Compared sequences
# Targets are in units of 1 / 1024 LSB (1 / 512 in gains), and each plan entry holds until the
# cycle before its end. The arith sequence starts with the decision script of the arith run in
# the controller testbench, and its long UP run then drops LOCK and climbs in bursts of 16.
GAINS = Settings(fraction_bits=9, integral=3, integral_shift=10, kick=20, kick_shift=8, pulse=4, pulse_shift=5,
                 window=127, lock_changes=6)
STARTUP = [(170, 300 * LSB + 11), (380, 520 * LSB + 7), (600, 420 * LSB + 25)]
GAINS_PLAN = [(170, 300 * 512 + 11), (380, 520 * 512 + 7), (600, 420 * 512 + 25)]
SEQUENCES = {
    "startup": (dict(n=12), targeted(STARTUP, 0.03, 1), 600),
    "rails": (dict(n=8), targeted([(60, 20), (420, FULL + 100)], 0.0, 2), 420),
    "slowring": (dict(n=16, ring_ns=6.25), targeted(STARTUP, 0.03, 3), 600),
    "slowring7": (dict(n=16, ring_ns=7.0), targeted(STARTUP, 0.03, 4), 600),
    "slowring8": (dict(n=16, ring_ns=8.33), targeted(STARTUP, 0.03, 7), 600),
    "gains": (dict(n=10, ring_ns=3.3, settings=GAINS), targeted(GAINS_PLAN, 0.05, 5, 512), 600),
    "runs": (dict(n=14), scripted(runs(6, 600)), 600),
    "arith": (dict(n=8), scripted(drives("1111111176665556565656565" "6565655556666555" + "5" * 300)), 340),
}

# What each sequence must hold for its comparison to count
NEEDS = {
    "startup": {"climb", "reload", "lock", "kick", "fraction", "drop", "restart"},
    "rails": {"climb", "full", "zero", "lock", "floor"},
    "slowring": {"cut", "reload", "lock", "fraction", "drop", "restart"},
    "slowring7": {"cut", "reload", "lock", "fraction", "drop", "restart"},
    "slowring8": {"cut", "reload", "lock", "fraction", "drop", "restart"},
    "gains": {"reload", "lock", "kick", "fraction", "drop"},
    "runs": {"reload", "lock", "drop", "restart"},
    "arith": {"climb", "reload", "lock", "kick", "fraction", "drop", "restart"},
}


def features(model, cycles):
    """Names of what the run holds

    A lock step is a filter step in a cycle with LOCK high at both ends, which leaves out the
    last burst. Its kick is a step of integral + 2 kick at a reversal, and the floor is such a
    step downwards that saturates at zero.
    """
    found = {"reload"} if model.reloads else set()
    locked_before = False
    for before, cycle in zip(cycles, cycles[1:]):
        if cycle.steps == 16 and cycle.sw == before.sw + 16:
            found.add("climb")
        if cycle.steps > 8 and locked_before:
            found.add("restart")
        if cycle.steps not in (0, 1, 2, 4, 8, 16):
            found.add("cut")
        if before.lock and not cycle.lock:
            found.add("drop")
        if cycle.lock and not cycle.boost_en and cycle.steps:
            found.add("lock")
            locked_before = True
        if before.lock and cycle.lock and cycle.steps:
            reversing = model.integral_step(before.acc) + 2 * model.kick(before.acc)
            if abs(cycle.acc - before.acc) == reversing:
                found.add("kick")
            if not cycle.up and cycle.acc == 0 and 0 < before.acc < reversing:
                found.add("floor")
            if cycle.fraction and cycle.pulses:
                found.add("fraction")
        if cycle.code == model.full:
            found.add("full")
        if cycle.code == 0 and before.code > 0:
            found.add("zero")
    return found


@pytest.mark.parametrize("name", list(SEQUENCES))
def test_model_matches_rtl(trace_build, name):
    setup, decide, cycles_wanted = SEQUENCES[name]
    phase_ns = {"slowring7": 1.9, "slowring8": 5.02, "gains": 2.71}.get(name, 0.37)
    print(f"{name}: building the stimulus for {cycles_wanted} cycles")
    ups, edges = stimulus(dict(setup, ring_phase_ns=phase_ns - EDGE0_NS), cycles_wanted, decide, 10)

    print(f"{name}: running the trace testbench")
    edge0, rtl = run_rtl(trace_build, name, setup, edges, phase_ns)
    assert len(rtl) == len(edges) + 1 and edge0 == EDGE0_NS
    setup = dict(setup, ring_phase_ns=phase_ns - edge0)

    model, cycles = run_model(setup, edges, ups)
    found = differences(rtl, cycles)
    print(f"{name}: {len(edges)} cycles, {len(found)} differences")
    assert not found, "\n".join(found[:20])

    # the decisions that the RTL took are the script's, and the model's own PFD takes them too
    assert [line["up"] for line in rtl[2:len(ups)]] == ups[2:]
    _, pfd_cycles = run_model(setup, edges)
    assert [c.up for c in pfd_cycles[2:]] == ups[2:]
    assert not differences(rtl, pfd_cycles)

    present = features(model, cycles)
    print(f"{name}: holds {sorted(present)}")
    assert NEEDS[name] <= present, f"sequence lacks {sorted(NEEDS[name] - present)}"
    if name.startswith("slowring"):
        most = {"slowring": {15}, "slowring7": {13, 14}, "slowring8": {11}}[name]
        full_bursts = {c.steps for c in cycles if c.steps > 8 and not c.lock}
        assert full_bursts == most, f"full bursts of {sorted(full_bursts)} steps"


@pytest.mark.parametrize("shift", [9])
def test_model_matches_rtl_at_pulse_shift_limit(trace_build, shift):
    # LSB << 9 is the largest threshold that fits the 20-bit accumulator; Settings refuses 10
    setup = dict(n=12, settings=Settings(pulse_shift=shift))
    print(f"pulse shift {shift}: building the stimulus")
    ups, edges = stimulus(dict(setup, ring_phase_ns=0.37 - EDGE0_NS), 120, targeted(STARTUP, 0.03, 1), 10)
    edge0, rtl = run_rtl(trace_build, f"shift{shift}", setup, edges, 0.37)
    model, cycles = run_model(dict(setup, ring_phase_ns=0.37 - edge0), edges, ups)
    found = differences(rtl, cycles)
    print(f"pulse shift {shift}: {len(edges)} cycles, {len(found)} differences")
    assert not found, "\n".join(found[:20])


def test_gains_differ_from_default_in_every_setting():
    default = Settings()
    assert all(getattr(GAINS, field.name) != getattr(default, field.name) for field in fields(Settings))


# Model alone
def stepped(decisions, **setup):
    model = Controller(**dict(dict(n=8), **setup))
    return model, [model.step(up) for up in decisions]


ARITH_LOCK = "1111111176665556565656565"


def test_hand_worked_codes():
    # Bursts from 0 take pulses of (acc >> 6) | 2: 2 below 64 and 128 to 191, 3 from 64 to 127.
    # Edges 3 to 7 climb 32, 64, 112, 150 (six of 3, ten of 2) and 182. Reversal 1 (edge 8) keeps
    # 16 pulses, 182 - 32 = 150, then bursts of 8: 134, 114 (four of 2, four of 3), 90. Each later
    # reversal loads the mean of its acc and the last reversal's: (90 + 182) / 2 = 136 + 7 x 2 = 150,
    # then 158, 166; (166 + 90) / 2 = 128 - 2 - 3 - 3 = 120; (120 + 166) / 2 = 143 + 2 = 145; then
    # single pulses 132, 138, 135, 136, 135, 135, 135, with LOCK on the eighth change at edge 24.
    model, cycles = stepped(drives(ARITH_LOCK))
    assert [c.acc for c in cycles] == [0, 0, 0, 32, 64, 112, 150, 182, 150, 134, 114, 90, 150, 158, 166, 120,
                                       145, 132, 138, 135, 136, 135, 135, 135, 135]
    assert all(c.code == c.acc and c.sw == 0 for c in cycles)
    assert [c.lock for c in cycles].index(True) == 24

    # Below 512 the integral step is 1 and the kick 32, so a reversal steps 65. Edges 25 and 26
    # step nothing, edge 27 (DN) reverses against the last burst pulse (UP): 135 - 65 = 70.
    locked = [model.step(up) for up in drives("6565655556666555")]
    assert [c.steps for c in locked[:3]] == [0, 0, 1]
    assert [c.acc for c in locked] == [135, 135, 70, 135, 70, 135, 136, 137, 138, 73, 72, 71, 70, 135, 136, 137]


def test_saturates_at_full_scale():
    model, cycles = stepped([True] * 110)
    assert cycles[-1].code == FULL and cycles[-1].acc == FULL
    assert (cycles[-1].sw, cycles[-1].fraction) == (1023, 1023)
    assert sum(c.sw == 1023 for c in cycles) > 10

    # from 64 LSB up every pulse is one LSB, so a burst adds 16 LSB until the rail
    whole = [(b.acc, c.acc) for b, c in zip(cycles, cycles[1:]) if b.acc >= 64 * LSB and c.acc < FULL]
    assert len(whole) > 50 and all(after - before == 16 * LSB for before, after in whole)

    # the first fall is the first reversal, a whole burst of 16 that keeps the fraction
    falling = model.step(False)
    assert (falling.sw, falling.fraction) == (1007, 1023)


def test_saturates_at_zero():
    model, cycles = stepped([True] * 6 + [False] * 8)
    # 112 after the climb. Reversal 1 keeps 16 pulses of 3 to 64, then bursts of 8 take 3 + 7 x 2
    # to 47, 31, 15, and 15 - 7 x 2 = 1 less 2 floors at 0, which must hold.
    assert [c.acc for c in cycles[3:]] == [32, 64, 112, 64, 47, 31, 15, 0, 0, 0, 0]


def lock_at(target, settings=None):
    """Lock against a target acc, then return the model and the first cycle with the ring stopped"""
    model = Controller(8, settings)
    code = 0
    for k in range(400):
        cycle = model.step(k < 2 or code < target, 4, 2)
        code = cycle.code
        if cycle.lock and not cycle.boost_en and cycle.steps:
            return model, cycle
    raise AssertionError("no lock")


def test_kick_floors_at_zero():
    # Locked against 20, the burst last steps UP to 20. Edges 19 and 20 step nothing, and the first
    # lock step (DN) is a reversal of 1 + 2 x 32 = 65, which floors at 0 instead of -45.
    model = Controller(8)
    cycles = []
    for k in range(19):
        cycles.append(model.step(k < 2 or (k < 3 or cycles[-1].acc < 20)))
    assert cycles[-1].lock and cycles[-1].acc == 20 and not model.last_down
    cycles += [model.step(False) for _ in range(3)]
    assert [c.steps for c in cycles[-3:]] == [0, 0, 1] and cycles[-1].acc == 0

    # UP reverses to 65, DN reverses by exactly 65 to 0, DN again takes the integral step of 1 from 0
    assert [model.step(up).acc for up in (True, False, False)] == [65, 0, 0]


def test_kick_saturates_at_full_scale():
    model, cycle = lock_at(FULL - 4)
    acc = cycle.acc
    assert not cycle.up and acc > FULL - 8 * LSB

    # UP reverses by (acc >> 11 | 1) + 2 (acc >> 9 | 32), then steps by (acc >> 11 | 1) into the rail
    # (from 1043970: 509 + 2 x 2039 = 4587 to 1048557, then 511 to the rail at 1048575).
    reversing = (acc >> 11 | 1) + 2 * (acc >> 9 | 32)
    rising = model.step(True)
    assert rising.acc == min(acc + reversing, FULL)
    cycles = [model.step(True) for _ in range(20)]
    assert all(c.lock for c in cycles) and cycles[-1].acc == FULL and cycles[-1].code == FULL

    # DN from the rail reverses by 511 + 2 x 2047 = 4605
    assert model.step(False).acc == FULL - 4605


# Edges 0 to 11 bring the burst down to one pulse with four reversals, so the window counts from
# edge 9 and holds 255 at edge 264. Seven runs of 36 put changes on edges 12 to 228.
WINDOW_LEAD = drives("111112121111")
WINDOW_CHANGES = [run % 2 == 1 for run in range(7) for _ in range(36)]


def test_eighth_change_on_last_window_cycle_locks():
    model, cycles = stepped(WINDOW_LEAD + WINDOW_CHANGES)
    assert len(cycles) == 264 and not cycles[-1].lock
    assert model.step(True).lock


def test_eighth_change_one_cycle_past_window_does_not_lock():
    model, cycles = stepped(WINDOW_LEAD + WINDOW_CHANGES + [False])
    assert not cycles[-1].lock
    assert not model.step(True).lock


@pytest.mark.parametrize("length,held", [(256, True), (257, False)])
def test_run_longer_than_window_drops_lock(length, held):
    # the run counter restarts at the reversal, so 256 equal decisions hold LOCK and the 257th drops it
    model, cycle = lock_at(600 * LSB)
    up = not cycle.up
    cycles = [model.step(up) for _ in range(length)]
    assert all(c.lock for c in cycles[:-1])
    assert cycles[-1].lock is held
    if not held:
        # ring back, select, reference side lets go, then bursts of 16 in the run's direction
        more = [model.step(up) for _ in range(6)]
        assert [c.steps for c in more] == [1, 1, 1, 0, 16, 16]
        assert more[-1].acc - more[-2].acc == (16 * LSB if up else -16 * LSB)


@pytest.mark.parametrize("edge,recorded,current,mean,pulses,acc", [
    (12, 182, 90, 136, [2] * 7, 150),
    (15, 90, 166, 128, [-2, -3, -3], 120),
    (17, 120, 145, 132, [], 132),
])
def test_mean_reload_in_either_order(edge, recorded, current, mean, pulses, acc):
    # the reversal's first pulse loads (acc + reversal acc) >> 1, floored, and the rest of its burst
    # steps on from there with pulses of (acc >> 6) | 2
    model, cycles = stepped(drives(ARITH_LOCK))
    assert cycles[edge - 1].acc == current and (current + recorded) >> 1 == mean
    assert cycles[edge].steps == 1 + len(pulses) and cycles[edge].acc == mean + sum(pulses) == acc


@pytest.mark.parametrize("acc,pulse", [(63, 2), (64, 3), (127, 3), (128, 2), (64 * LSB - 1, 1023), (64 * LSB, LSB)])
def test_pulse_size_at_its_steps(acc, pulse):
    # (acc >> 6) | 2 below 64 LSB (1023 | 2 = 1023 just under it), one LSB from 64 LSB on
    assert Controller(8).pulse(acc) == pulse


@pytest.mark.parametrize("ring_ns,steps", [(6.25, [15, 15, 15, 15, 8, 8]), (2.0, [16, 16, 16, 16, 8, 8])])
def test_burst_cut_only_past_ring_limit(ring_ns, steps):
    # bursts of 16 are cut to 15 at 6.25 ns, bursts of 8 are not; the reversing burst keeps 16
    model, cycles = stepped([True] * 6 + [False] * 3, ring_ns=ring_ns)
    assert [c.steps for c in cycles[3:]] == steps


def test_phase_detector_needs_two_divider_edges_after_up():
    model = Controller(8)
    # reset synchroniser takes two FDIV edges, then the divider rises on the first counted edge
    assert model.step(True, 2).next_up
    model.step(True, 0)
    assert model.divider_rises(1) == 1
    assert model.step(True, 1).next_up
    # with an UP pending, the first divider edge clears it and the second sets DN
    assert model.divider_rises(7) == 1 and model.divider_rises(8) == 2
    assert model.step(True, 7).next_up
    assert model.divider_rises(4) == 1 and model.divider_rises(5) == 2
    assert not model.step(True, 5).next_up
    # after DN the PFD is idle, so one divider edge is DN and none is UP
    assert model.divider_rises(3) == 0 and model.divider_rises(4) == 1
    assert not model.step(None, 4).next_up
    cycle = model.step(None, 0)
    assert cycle.up is False and cycle.next_up


def test_dither_follows_fraction():
    model, cycle = lock_at(300 * LSB + 12)
    before = cycle.fraction
    residue = model.residue
    cycle = model.step(not cycle.up, edges=24, early=10)
    total = residue + 10 * before + 14 * cycle.fraction
    assert before != cycle.fraction
    assert cycle.pulses == total // LSB and model.residue == total % LSB
    assert len(cycle.pattern) == 24 and cycle.pattern.count("1") == cycle.pulses


def slow_start():
    # two FDIV edges in cycle 0 release the divider's reset, so the sigma-delta starts from 0
    model = Controller(8, ring_ns=6.25, ring_phase_ns=0.37)
    for edges in (2, 0, 0):
        model.step(True, edges)
    assert model.residue == 0 and model.reg_held == 0
    return model


def test_dither_inside_slow_burst():
    # At 6.25 ns the first burst (edge 3) has its first ring rise at 0.37 ns, so pulse k lands at
    # 19.12 + 6.25 k and leaves acc 2 (k + 1). Thirteen pulses fit before the next edge, the last
    # two land at 0.37 and 6.62 ns of the next cycle.
    model = slow_start()

    # edges at 55 to 61 ns see 6, 7, 7 and 7 pulses, 12 + 14 + 14 + 14 = 54 (104 without times)
    cycle = model.step(True, 4, 0, times_ns=[55.0, 57.0, 59.0, 61.0])
    assert cycle.steps == 15 and model.residue == 54

    # an edge on the same picosecond as a pulse sees the acc before it: 10 at 50.37, 12 at 56.62
    model = slow_start()
    model.step(True, 2, 0, times_ns=[50.37, 56.62])
    assert model.residue == 22

    # the next cycle's edges at 3 and 6.62 ns see the first pulse of the tail only, 28 + 28
    model.step(True, 2, 0, times_ns=[3.0, 6.62])
    assert model.residue == 22 + 56


@pytest.mark.parametrize("value", ["up", 1, 0, 2, "x", 0.5, "DOWN", [True]])
def test_garbled_decision_fails(value):
    model = Controller(8)
    with pytest.raises(ValueError):
        model.step(value)


@pytest.mark.parametrize("setup", [dict(n=7), dict(n=2), dict(n=64), dict(n=8, ring_ns=8.4), dict(n=8, ring_ns=0.9),
                                   dict(n=8, settings=dict(integral=1)), dict(n=8, period_ns=0.0)])
def test_garbled_setup_fails(setup):
    with pytest.raises(ValueError):
        Controller(**setup)


# each Settings field just past both ends of its range, and garbled types
PAST_RANGE = [("fraction_bits", 0), ("fraction_bits", 17), ("integral", 0), ("integral", 1025),
              ("integral_shift", 1), ("integral_shift", 21), ("kick", -1), ("kick", 1025), ("kick_shift", 1),
              ("kick_shift", 21), ("pulse", 0), ("pulse", 1025), ("pulse_shift", -1), ("pulse_shift", 10),
              ("window", 0), ("window", 256), ("lock_changes", 0), ("lock_changes", 16),
              ("integral", True), ("kick", 32.0), ("window", "255")]
AT_RANGE = [("fraction_bits", 1), ("fraction_bits", 16), ("integral", 1), ("integral", 1024), ("integral_shift", 2),
            ("integral_shift", 20), ("kick", 0), ("kick", 1024), ("kick_shift", 2), ("kick_shift", 20), ("pulse", 1),
            ("pulse", 1024), ("pulse_shift", 0), ("pulse_shift", 9), ("window", 1), ("window", 255),
            ("lock_changes", 1), ("lock_changes", 15)]


@pytest.mark.parametrize("name,value", PAST_RANGE)
def test_garbled_settings_fail(name, value):
    with pytest.raises(ValueError):
        replace(Settings(), **{name: value})


@pytest.mark.parametrize("name,value", AT_RANGE)
def test_settings_at_range_ends_pass(name, value):
    # one fraction bit leaves room for steps of at most 2
    narrow = dict(integral=1, kick=2, pulse=2) if (name, value) == ("fraction_bits", 1) else {}
    settings = replace(Settings(), **narrow, **{name: value})
    assert getattr(Controller(8, settings).settings, name) == value


def test_every_setting_has_a_range_case():
    assert {name for name, _ in PAST_RANGE} == {field.name for field in fields(Settings)} == set(DEFINES)


@pytest.mark.parametrize("edges,early", [(-1, 0), (4, 5), (2.5, 0), (True, 0)])
def test_garbled_edges_fail(edges, early):
    with pytest.raises(ValueError):
        Controller(8).step(True, edges, early)


@pytest.mark.parametrize("times", [[55.0], [55.0, 57.0, 59.0], [57.0, 55.0], [55.0, 55.0], [0.0, 55.0],
                                   [55.0, 100.0], [55.0, True], "55 57", None])
def test_garbled_edge_times_fail(times):
    model = Controller(8)
    model.step(True, 2)
    with pytest.raises(ValueError):
        model.fdiv(2, 0, times if times is not None else [55.0, float("nan")])


def test_decision_words():
    assert decision("UP") is True and decision("DN") is False


def test_speed():
    # 9 points, 2 loads and 1000 cycles with about 8 FDIV edges each
    rng = random.Random(7)
    began = time.process_time()
    for _ in range(18):
        model = Controller(16)
        code = 0
        for k in range(1000):
            cycle = model.step(k < 2 or code < 500 * LSB + rng.randrange(2 * LSB), 8, 4)
            code = cycle.code
    spent = time.process_time() - began
    print(f"18 runs of 1000 cycles in {spent:.2f} s")
    assert spent < 10.0
