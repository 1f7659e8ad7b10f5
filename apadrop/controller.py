"""Loop controller model"""

from dataclasses import dataclass

FRACTION_BITS = 10
LSB = 1 << FRACTION_BITS
FULL = (1 << (10 + FRACTION_BITS)) - 1
RESET_EDGES = 2


@dataclass(frozen=True)
class Settings:
    """The loop filter's and lock detector's parameters, in units of 1 / 2^fraction_bits LSB"""

    fraction_bits: int = FRACTION_BITS
    integral: int = 1
    integral_shift: int = 11
    kick: int = 32
    kick_shift: int = 9
    pulse: int = 2
    pulse_shift: int = 6
    window: int = 255
    lock_changes: int = 8

    def __post_init__(self):
        _whole(self.fraction_bits, "fraction bits", 1, 16)
        top = 10 + self.fraction_bits
        _whole(self.integral, "integral step", 1, 1 << self.fraction_bits)
        _whole(self.kick, "kick", 0, 1 << self.fraction_bits)
        _whole(self.pulse, "burst pulse", 1, 1 << self.fraction_bits)
        # The RTL's step adder and pulse threshold are as wide as the accumulator, so the integral step plus twice
        # the kick must stay under full scale and one LSB shifted by pulse_shift must fit it.
        for name in ("integral_shift", "kick_shift"):
            _whole(getattr(self, name), name.replace("_", " "), 2, top)
        _whole(self.pulse_shift, "pulse shift", 0, 9)
        _whole(self.window, "window", 1, 255)
        _whole(self.lock_changes, "lock changes", 1, 15)


@dataclass(slots=True)
class Cycle:
    up: bool
    code: int
    acc: int
    steps: int
    pulses: int
    pattern: str
    lock: bool
    boost_en: bool
    next_up: bool

    fraction_bits: int = FRACTION_BITS

    @property
    def sw(self):
        return self.code >> self.fraction_bits

    @property
    def fraction(self):
        return self.code & ((1 << self.fraction_bits) - 1)


def decision(value):
    if value is True or value is False:
        return value
    if type(value).__name__ == "bool_":
        return bool(value)
    if value == "UP" or value == "DN":
        return value == "UP"
    raise ValueError(f"decision must be True (UP), False (DN), 'UP' or 'DN', not {value!r}")


def _whole(value, name, lowest, highest):
    if isinstance(value, bool) or not isinstance(value, int) or not lowest <= value <= highest:
        raise ValueError(f"{name} must be an integer from {lowest} to {highest}, not {value!r}")
    return value


class Controller:
    """dldo_ctrl at reference-cycle resolution, from the rise of enable

    Each step is one fref rising edge, the filter steps that it starts (a burst, with any pulses
    that run past the next edge, or the reference step at the fref fall) and the FDIV edges
    before the next edge. Early FDIV edges come before that cycle's filter step and dither on the
    previous code. Steps are in units of 1 / 2^fraction_bits LSB, as the RTL's parameters. The boost
    ring is taken as a free-running grid of rising edges through ring_phase_ns (relative to the
    first fref edge after enable) that boost_en gates, so a restarted ring keeps its phase.

    A burst on a slow ring overlaps the FDIV edges, and its pulses change the fraction. Give fdiv
    the edge times (times_ns, after the fref edge) to dither on the accumulator at each edge, as
    the RTL does; without them every late edge dithers on the code after the pulses of the cycle.
    """

    def __init__(self, n, settings=None, period_ns=100.0, ring_ns=2.0, ring_phase_ns=0.37):
        settings = Settings() if settings is None else settings
        if not isinstance(settings, Settings):
            raise ValueError(f"settings must be a Settings, not {settings!r}")
        self.settings = settings
        self.fraction_bits = settings.fraction_bits
        self.lsb = 1 << settings.fraction_bits
        self.full = (1 << (10 + settings.fraction_bits)) - 1
        self.window = settings.window
        self.lock_changes = settings.lock_changes
        if not period_ns > 0.0:
            raise ValueError(f"reference period must be positive, not {period_ns!r}")
        self.period_ns = float(period_ns)
        self.n = n
        self.ring_ns = ring_ns
        self.ring_next = ring_phase_ns % self.ring_ns or self.ring_ns

        # reset synchronisers
        self.ref_held = RESET_EDGES
        self.reg_held = RESET_EDGES

        # divider and phase detector
        self.count = 0
        self.divided = False
        self.pending = False
        self.dn = False

        # arbiter and lock detector
        self.decision = True
        self.burst_exp = 4
        self.run = 0
        self.window_count = 0
        self.changes = 0
        self.lock = False

        # hand-over and clock switch
        self.select_boost = True
        self.boost_en = False
        self.burst_size = 0
        self.ref_meta = False
        self.ref_on = False
        self.boost_on = False

        # loop filter
        self.acc = 0
        self.code = 0
        self.code_before = 0
        self.code_mid = 0
        self.timeline = []
        self.tail = []
        self.dither_start = 0
        self.last_down = False
        self.reversal_code = 0
        self.reversal_seen = False
        self.steps = 0
        self.reloads = 0

        # sigma-delta
        self.residue = 0
        self.swd = False

    @property
    def n(self):
        return self._n

    @n.setter
    def n(self, value):
        _whole(value, "divider ratio n", 4, 62)
        if value % 2:
            raise ValueError(f"divider ratio n must be even, not {value}")
        self._n = value

    @property
    def ring_ns(self):
        return self._ring_ns

    @ring_ns.setter
    def ring_ns(self, value):
        # Keep to the range compared with the RTL, up to 8.33 ns at a 100 ns reference.
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 1.0 <= value <= self.period_ns / 12.0:
            raise ValueError(f"ring period must be 1 ns to {self.period_ns / 12.0:.3g} ns, not {value!r}")
        self._ring_ns = float(value)

    @property
    def released(self):
        return self.ref_held == 0

    def step(self, up=None, edges=0, early=0, ring_ns=None, times_ns=None):
        """One reference cycle; up=None takes the decision from the model's own divider and PFD"""
        if ring_ns is not None:
            self.ring_ns = ring_ns
        self.edge(up)
        pulses, pattern = self.fdiv(edges, early, times_ns)
        return Cycle(up=self.decision, code=self.code, acc=self.acc, steps=self.steps, pulses=pulses,
                     pattern=pattern, lock=self.lock, boost_en=self.boost_en, next_up=not self.dn,
                     fraction_bits=self.fraction_bits)

    def edge(self, up=None):
        """fref rising edge and the filter steps that follow it"""
        up = not self.dn if up is None else decision(up)

        # start the dither timeline before the tail of the last burst
        self.dither_start = self.code_mid
        self.timeline = [(time - self.period_ns, acc) for time, acc in self.tail]
        self.tail = []
        self.code_before = self.code
        self.code_mid = self.code
        self.steps = 0

        # count ring rising edges up to the next fref edge
        ring = self.ring_ns
        first = self.ring_next
        rises = 0
        if self.ring_next <= self.period_ns:
            rises = int((self.period_ns - self.ring_next) // ring) + 1
        self.ring_next += rises * ring - self.period_ns

        # hold the reference domain in reset
        if self.ref_held:
            self.ref_held -= 1
            self.pending = False
            self.dn = False
            return up

        # update the arbiter and lock detector
        reversal = up != self.decision
        long_run = not reversal and self.run == self.window
        counting = self.burst_exp == 0 and not self.lock
        lock_before = self.lock
        burst_exp_before = self.burst_exp

        self.run = 0 if reversal else (self.run if long_run else self.run + 1)
        if long_run:
            self.burst_exp = 4
        elif reversal and self.burst_exp:
            self.burst_exp -= 1
        changes_before = self.changes
        if long_run or not counting or self.window_count == self.window:
            self.window_count = 0
            self.changes = 0
        else:
            self.window_count += 1
            self.changes += reversal
        if long_run:
            self.lock = False
        elif counting and reversal and changes_before == self.lock_changes - 1:
            self.lock = True
        self.decision = up

        # move the hand-over and the reference side of the clock switch
        burst_go = not lock_before and self.select_boost and not self.ref_on and self.boost_en
        self.burst_size = (1 << burst_exp_before) if burst_go else 0
        ref_meta = not self.select_boost and not self.boost_on
        self.select_boost = not lock_before and (self.select_boost or self.boost_en)
        self.boost_en = not lock_before or not self.ref_on
        self.ref_on, self.ref_meta = self.ref_meta, ref_meta

        # settle the boost side while the ring runs
        if self.boost_en:
            self.boost_on = self.select_boost and not self.ref_on

        # clear or set the PFD
        self.pending = up
        self.dn = False

        # step the loop filter
        if self.ref_on and self.burst_size:
            raise RuntimeError("reference step and burst in one cycle, outside the RTL's hand-over")
        if self.ref_on:
            self._reference_step()
        elif self.burst_size and self.boost_on:
            self._burst(rises, first)
        return up

    def integral_step(self, acc):
        return (acc >> self.settings.integral_shift) | self.settings.integral

    def kick(self, acc):
        return (acc >> self.settings.kick_shift) | self.settings.kick

    def pulse(self, acc):
        if acc >= self.lsb << self.settings.pulse_shift:
            return self.lsb
        return (acc >> self.settings.pulse_shift) | self.settings.pulse

    def _move(self, acc, step, rising):
        return min(acc + step, self.full) if rising else max(acc - step, 0)

    def _reference_step(self):
        # the kick in velocity form: twice the kick at a reversal, so the code holds the kick of its decision
        rising = self.decision
        step = self.integral_step(self.acc)
        if rising == self.last_down:
            step += self.kick(self.acc) << 1
        self.acc = self._move(self.acc, step, rising)
        self.code = self.acc
        self.code_mid = self.acc
        self.timeline.append((self.period_ns / 2.0, self.acc))
        self.last_down = not rising
        self.reversal_seen = False
        self.steps = 1

    def _burst(self, rises, first):
        # Pulses run from the fourth ring edge after fref, and the cut comes on the second ring edge
        # after the next fref edge, so at most rises - 1 pulses fit and the last two land past that edge.
        count = min(self.burst_size, rises - 1)
        times = [first + (3 + k) * self.ring_ns for k in range(count)]
        values = []
        before_edge = min(count, rises - 3)
        rising = self.decision

        # take the first pulse, which may be a reversal
        acc = self.acc
        if rising == self.last_down:
            if self.reversal_seen:
                following = (acc + self.reversal_code) >> 1
                self.reloads += 1
            else:
                following = self._move(acc, self.pulse(acc), rising)
            self.reversal_code = acc
            self.reversal_seen = True
        else:
            following = self._move(acc, self.pulse(acc), rising)
        acc = following
        values.append(acc)
        self.last_down = not rising

        # step the rest in one direction, each pulse sized by the code before it
        for _ in range(count - 1):
            acc = self._move(acc, self.pulse(acc), rising)
            values.append(acc)
        self.code_mid = values[before_edge - 1] if before_edge else self.code_before
        self.timeline += list(zip(times[:before_edge], values[:before_edge]))
        self.tail = list(zip(times[before_edge:], values[before_edge:]))
        self.acc = acc
        self.code = acc
        self.steps = count

    def divider_rises(self, edges):
        """Divider output rises that the next FDIV edges would give, without stepping them"""
        held = min(self.reg_held, edges)
        count = self.count
        divided = self.divided
        half = self.n >> 1
        rises = 0
        for _ in range(edges - held):
            output = count == 0
            rises += output and not divided
            count = count + 1 if ((count + 1) & 31) < half else 0
            divided = output
        return rises

    def _edge_times(self, times_ns, edges):
        if isinstance(times_ns, (str, bytes)) or not hasattr(times_ns, "__len__") or len(times_ns) != edges:
            raise ValueError(f"FDIV edge times must be a list of {edges}, not {times_ns!r}")
        last = 0.0
        for time in times_ns:
            if isinstance(time, bool) or not isinstance(time, (int, float)) or not last < time < self.period_ns:
                raise ValueError(f"FDIV edge times must rise within the reference period, not {times_ns!r}")
            last = time
        return times_ns

    def _acc_at(self, time):
        # An edge at the same picosecond as a pulse dithers on the acc before the pulse, as the RTL's
        # nonblocking assignments do, so times are compared in whole picoseconds.
        acc = self.dither_start
        for when, value in self.timeline:
            if round(when * 1000.0) >= round(time * 1000.0):
                break
            acc = value
        return acc

    def fdiv(self, edges, early=0, times_ns=None):
        """FDIV edges between this fref edge and the next; early ones come before the filter step"""
        _whole(edges, "FDIV edges", 0, 10_000)
        _whole(early, "early FDIV edges", 0, edges)
        times = None if times_ns is None else self._edge_times(times_ns, edges)
        held = min(self.reg_held, edges)
        self.reg_held -= held
        pattern = ["0"] * held

        # run the divider
        half = self.n >> 1
        count = self.count
        divided = self.divided
        rises = 0
        residue = self.residue
        pulses = 0
        mask = self.lsb - 1
        early_fraction = self.code_before & mask
        late_fraction = self.code_mid & mask
        swd = self.swd
        for index in range(held, edges):
            output = count == 0
            rises += output and not divided
            count = count + 1 if ((count + 1) & 31) < half else 0
            divided = output

            # step the sigma-delta
            if times is None:
                residue += early_fraction if index < early else late_fraction
            else:
                residue += self._acc_at(times[index]) & mask
            swd = residue > mask
            residue &= mask
            pulses += swd
            pattern.append("1" if swd else "0")
        self.count = count
        self.divided = divided
        self.residue = residue
        self.swd = swd

        # let divider rises clear a pending UP, then set DN
        if self.released and rises:
            if self.pending:
                self.pending = False
                rises -= 1
            if rises:
                self.dn = True
        return pulses, "".join(pattern)
