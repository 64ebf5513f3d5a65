"""The whole loop, advanced one reference period at a time."""

import heapq
import math
from dataclasses import dataclass, field
from typing import Optional

import numpy as np

from model import ParameterError, finite, positive
from model.centring import Centring
from model.charge_pump import ChargePump, pump_code
from model.divider import Divider
from model.loop_filter import LoopFilter
from model.oscillator import Oscillator, band_code
from model.pfd import PhaseFrequencyDetector

PRESET_LEVELS = {0: None, 1: 0.31, 2: 0.50, 3: 0.69}
COUNTER_BITS = 10

# While the pump drives, vctrl moves up to about 1 V/ns into C2 and the pump
# current follows it, so it is evaluated again at this step
PUMP_STEP = 20e-12

# Below this the fast exponential of vctrl is left to the quadrature (volts)
SMALL_KICK = 1e-4

# Breaks (in units of the filter's tau) that follow the exponential after a pump change
KICK_BREAKS = (1.0, 3.0, 8.0, 20.0)

NODES, WEIGHTS = (tuple(float(value) for value in array) for array in np.polynomial.legendre.leggauss(3))

# Event kinds, in the order they are taken at equal times
RESET, RELEASE, RING_START, FB_OUT, REF_RISE, FB_PFD, REF_FALL, END = range(8)


@dataclass
class Inputs:
    """The logic's outputs for one reference period.

    band and icode default to the codes the loop was built with, and gear
    closes the filter's gear switch (R times gear_resistance_ratio) from this
    period's rising edge; the logic doubles the pump's code along with it, and
    the switch puts gear_injection onto vctrl as it opens. pfd_enable,
    count_gate and count_clear take effect at this period's falling edge. A
    rise of divider_release takes effect at this period's rising edge plus
    release_delay (the parameter unless given here), and a fall at the rising
    edge itself. vdd and temp default to the parameters' own.
    """
    band: Optional[int] = None
    icode: Optional[int] = None
    gear: bool = False
    en_bias: bool = True
    en_ring: bool = True
    en_cp: bool = True
    pfd_enable: bool = True
    divider_release: bool = True
    release_delay: Optional[float] = None
    vctrl_preset: int = 0
    centre_en: bool = True
    centre_hold: bool = False
    centre_preset: bool = False
    count_gate: bool = False
    count_clear: bool = False
    vdd: Optional[float] = None
    temp: Optional[float] = None


@dataclass
class Outputs:
    """What one reference period gives back.

    fb_times are the divider's fb edges and fb_errors each minus the nearest
    reference rising edge. fb_count covers the window between the last two
    falling edges and ripple_count is the 10-bit counter at the period's end.
    difference is the widest up-dn difference pulse, which sets wide against
    lock_window. The monitor bits are strobed at the falling edge, and the
    voltages are taken at the period's end.
    """
    fb_times: list = field(default_factory=list)
    fb_errors: list = field(default_factory=list)
    fb_count: int = 0
    ripple_count: int = 0
    wide: bool = False
    difference: float = 0.0
    up_intervals: list = field(default_factory=list)
    down_intervals: list = field(default_factory=list)
    monitor_high: bool = False
    monitor_low: bool = False
    vctrl: float = 0.0
    zero: float = 0.0
    vcentre: float = 0.0


class Loop:
    """Integer-N loop with divide ratio n, stepped by step(inputs) -> Outputs.

    Reference rising edges come at k T and falling edges at k T + T/2, k
    counting the steps. Between events the filter follows its exact solution,
    and the ring phase integrates f(vctrl(t)) along it by Gauss-Legendre
    quadrature, with a root finder for the divider's crossings.

    The filter starts at vctrl (vdd/2 unless given) with zero equal to it, and
    vcentre at vdd/2. The ring starts parked unless ring_running, and the
    divider and the PFD start in reset.
    """

    def __init__(self, params, n, oscillator=None, band=None, icode=9, vctrl=None, zero=None, vcentre=None,
                 ring_running=False):
        self.params = params
        self.vdd = positive(params.vdd, "vdd")
        self.temp = finite(params.temp, "temp")
        self.period = 1 / positive(params.f_ref, "f_ref")
        self.lock_window = positive(params.lock_window, "lock_window")
        self.droop_rate = finite(params.droop_rate, "droop_rate")
        self.ring_start = finite(params.ring_start, "ring_start")
        self.release_delay = finite(params.release_delay, "release_delay")
        self.skew = finite(params.pfd_skew, "pfd_skew")
        if self.ring_start < 0 or self.release_delay < 0:
            raise ParameterError("ring_start and release_delay must not be negative")
        self.monitor = _monitor_thresholds(params)
        self.gear_ratio = positive(params.gear_resistance_ratio, "gear_resistance_ratio")
        self.gear_injection = finite(params.gear_injection, "gear_injection")
        self.gear = False

        self.oscillator = oscillator or Oscillator.from_params(params)
        self.band = band_code(min(self.oscillator.measured) if band is None else band)
        self.icode = pump_code(icode)
        self.curve = self.oscillator.curve(self.band)
        start = self.vdd / 2 if vctrl is None else finite(vctrl, "vctrl")
        self.filter = LoopFilter(params.r, params.c1, params.c2, start, None if zero is None else finite(zero, "zero"))
        self.pump = ChargePump(params)
        self.pfd = PhaseFrequencyDetector(params.t_rst)
        self.divider = Divider(params, n)
        if self.divider.delay < 0 or self.divider.delay + self.skew < 0:
            raise ParameterError("divider_delay and divider_delay + pfd_skew must not be negative")
        self.centring = Centring(params, vcentre)

        self.cycle = 0
        self.time = 0.0
        self.events = []
        self.sequence = 0

        # Ring and divider
        self.ring_enabled = bool(ring_running)
        self.ring_from = -math.inf if ring_running else math.inf
        self.ring_phase = 0.0
        self.rstb = False
        self.divider_generation = 0
        self.ring_generation = 0

        # Pump drive
        self.preset = None
        self.pump_enabled = True
        self.bias = True
        self.droop = 0.0
        self.row = self.oscillator.centring_row(self.centring.vcentre)
        self.drift = 1.0

        # Counters and the period's vctrl integral for the centring path
        self.vctrl_area = 0.0
        self.prescaler_phase = 0.0
        self.gate_open = False
        self.gate_floor = 0
        self.count = 0
        self.fb_window = 0

    # Stepping

    def step(self, inputs=None):
        inputs = inputs or Inputs()
        start = self.cycle * self.period
        fall, end = start + self.period / 2, start + self.period
        vdd = self.vdd if inputs.vdd is None else positive(inputs.vdd, "vdd")
        temp = self.temp if inputs.temp is None else finite(inputs.temp, "temp")

        # Codes and analog controls at the rising edge
        if inputs.band is not None and inputs.band != self.band:
            self.band = band_code(inputs.band)
            self.curve = self.oscillator.curve(self.band)
        if inputs.icode is not None:
            self.icode = pump_code(inputs.icode)
        if bool(inputs.gear) != self.gear:
            self._shift(bool(inputs.gear))
        self.row = self.oscillator.centring_row(self.centring.vcentre)
        self.drift = self.oscillator.drift(vdd, temp)
        self._drive(inputs, vdd)

        # Ring enable
        if inputs.en_ring and not self.ring_enabled:
            self.ring_generation += 1
            self.ring_from = start + self.ring_start
            self._push(self.ring_from, RING_START, self.ring_generation)
        elif not inputs.en_ring:
            self.ring_from = math.inf
        self.ring_enabled = bool(inputs.en_ring)

        # Divider reset
        if bool(inputs.divider_release) != self.rstb:
            self.rstb = bool(inputs.divider_release)
            self.divider_generation += 1
            if self.rstb:
                delay = self.release_delay if inputs.release_delay is None else finite(inputs.release_delay, "release_delay")
                if delay < 0:
                    raise ParameterError(f"release_delay must not be negative, got {delay}")
                self._push(start + delay, RELEASE, self.divider_generation)
            else:
                self.divider.hold()

        self._push(start, REF_RISE)
        self._push(fall, REF_FALL)
        self._push(end, END)

        outputs = Outputs()
        self.vctrl_area = 0.0
        while True:
            when, kind, payload = self._next()
            crossing = self._advance(when)
            if crossing is not None:
                self.divider.crossed()
                edge = crossing + self.divider.delay
                self._push(edge, FB_OUT, self.divider_generation)
                self._push(edge + self.skew, FB_PFD, self.divider_generation)
                continue
            if kind != RESET:
                heapq.heappop(self.events)
            if self._take(kind, payload, when, inputs, outputs):
                break

        # Period end
        up, down, widest = self.pfd.take_period(end)
        self.centring.step(self.vctrl_area / self.period, self.period, vdd, inputs.centre_en, inputs.centre_hold,
                           inputs.centre_preset)
        outputs.up_intervals, outputs.down_intervals = up, down
        outputs.difference, outputs.wide = widest, widest > self.lock_window
        outputs.ripple_count = self._count_value() % (1 << COUNTER_BITS)
        outputs.vctrl, outputs.zero, outputs.vcentre = self.filter.vctrl, self.filter.zero, self.centring.vcentre
        self.cycle += 1
        return outputs

    def _shift(self, gear):
        """Close or open the gear switch; vctrl sits on C2, so only the switch's own charge moves it."""
        self.gear = gear
        self.filter.set_resistance(self.params.r * (self.gear_ratio if gear else 1.0))
        if not gear:
            self.filter.inject(self.gear_injection)

    def _drive(self, inputs, vdd):
        """Preset, pump enables and droop for the period."""
        if inputs.vctrl_preset not in PRESET_LEVELS:
            raise ParameterError(f"vctrl_preset must be 0 to 3, got {inputs.vctrl_preset!r}")
        fraction = PRESET_LEVELS[inputs.vctrl_preset]
        self.preset = None if fraction is None else fraction * vdd
        self.pump_enabled, self.bias = bool(inputs.en_cp), bool(inputs.en_bias)
        if self.preset is not None:
            self.filter.preset(self.preset)
        self.droop = self.droop_rate if not inputs.en_cp and self.preset is None else 0.0

    def _take(self, kind, payload, when, inputs, outputs):
        """Act on one event; True at the period's end."""
        if kind == RESET:
            self.pfd.reset(when)
        elif kind == REF_RISE:
            self.pfd.reference_edge(when)
        elif kind == FB_PFD and payload == self.divider_generation:
            self.pfd.feedback_edge(when)
        elif kind == FB_OUT and payload == self.divider_generation:
            outputs.fb_times.append(when)
            outputs.fb_errors.append(when - round(when / self.period) * self.period)
            self.fb_window += 1
        elif kind == RELEASE and payload == self.divider_generation:
            self.divider.release(self.ring_phase)
        elif kind == REF_FALL:
            self._falling_edge(when, inputs, outputs)
        elif kind == END:
            return True
        return False

    def _falling_edge(self, when, inputs, outputs):
        if bool(inputs.pfd_enable) != self.pfd.enabled:
            self.pfd.set_enabled(when, inputs.pfd_enable)

        # fb count over the window that closes here
        outputs.fb_count, self.fb_window = self.fb_window, 0

        # Ripple counter gate and clear
        count = 0 if inputs.count_clear else self._count_value()
        self.count, self.gate_open = count, bool(inputs.count_gate)
        self.gate_floor = math.floor(self.prescaler_phase)

        # vcentre monitor strobe
        if self.monitor is not None:
            low, high = self.monitor
            outputs.monitor_high = self.centring.vcentre > high
            outputs.monitor_low = self.centring.vcentre < low

    def _count_value(self):
        if not self.gate_open:
            return self.count
        return self.count + math.floor(self.prescaler_phase) - self.gate_floor

    # Events

    def _push(self, when, kind, payload=None):
        self.sequence += 1
        heapq.heappush(self.events, (when, kind, self.sequence, payload))

    def _next(self):
        when, kind, _, payload = self.events[0]
        reset = self.pfd.next_event()
        if reset <= when:
            return reset, RESET, None
        return when, kind, payload

    # Integration between events

    def _advance(self, stop):
        """Move the state from self.time to stop with the drive fixed.

        Returns the time of a divider crossing where one comes first, with the
        state moved to it, and None otherwise.
        """
        while self.time < stop:
            driving = self.preset is None and self.pump_enabled and self.bias and (self.pfd.up or self.pfd.down)
            if driving:
                end = min(stop, self.time + PUMP_STEP)
                current = self._pump_current(end - self.time)
            else:
                end, current = stop, 0.0
            crossing = self._segment(end, current)
            if crossing is not None:
                return crossing
        return None

    def _pump_current(self, length):
        """Current for a sub-step, taken at vctrl halfway along the path under the starting current."""
        up, down = self.pfd.up, self.pfd.down
        first = self.pump.current(self.icode, self.filter.vctrl, up, down)
        a, b, c = self.filter.path(first)
        half = 0.5 * length
        return self.pump.current(self.icode, a + b * half + c * math.exp(-half / self.filter.tau), up, down)

    def _segment(self, end, current):
        """One interval under a constant current; stops early at a divider crossing."""
        tau = self.filter.tau
        length = end - self.time
        if self.preset is not None:
            a, b, c = self.preset, 0.0, 0.0
        else:
            a, b, c = self.filter.path(current, self.droop)

        running = self.time >= self.ring_from
        if running:
            breaks = [0.0]
            if abs(c) > SMALL_KICK:
                breaks += [tau * step for step in KICK_BREAKS if tau * step < length]
            breaks.append(length)
            target = self.divider.target - self.ring_phase if self.divider.running else math.inf
            cycles = 0.0
            for begin, finish in zip(breaks, breaks[1:]):
                piece = self._cycles(a, b, c, begin, finish)
                if cycles + piece >= target:
                    at = self._root(a, b, c, begin, finish, target - cycles, piece)
                    self._move(at, current, a, b, c, target)
                    return self.time
                cycles += piece
        else:
            cycles = 0.0
        self._move(length, current, a, b, c, cycles)
        self.time = end
        return None

    def _frequency(self, a, b, c, t):
        vctrl = a + b * t + c * math.exp(-t / self.filter.tau)
        return self.drift * (1 + self.row(vctrl)) * self.curve(vctrl)

    def _cycles(self, a, b, c, begin, finish):
        """Ring cycles from begin to finish: the integral of f(vctrl(t)) dt."""
        half, middle = 0.5 * (finish - begin), 0.5 * (finish + begin)
        return half * sum(weight * self._frequency(a, b, c, middle + half * node)
                          for node, weight in zip(NODES, WEIGHTS))

    def _root(self, a, b, c, begin, finish, needed, piece):
        """Time in [begin, finish] at which the ring has run `needed` cycles from begin (Newton, bracketed)."""
        low, high = begin, finish
        at = begin + (finish - begin) * needed / piece if piece > 0 else finish
        for _ in range(30):
            error = self._cycles(a, b, c, begin, at) - needed
            if error > 0:
                high = at
            else:
                low = at
            if abs(error) < 1e-10 or high - low < 1e-17:
                break
            slope = self._frequency(a, b, c, at)
            step = at - error / slope if slope > 0 else 0.5 * (low + high)
            at = step if low < step < high else 0.5 * (low + high)
        return at

    def _move(self, length, current, a, b, c, cycles):
        """Advance the filter, the ring and the counters by length, with `cycles` ring cycles run."""
        tau = self.filter.tau
        self.vctrl_area += a * length + 0.5 * b * length * length + c * tau * (1 - math.exp(-length / tau))
        if self.preset is None:
            self.filter.advance(current, length, self.droop)
        self.ring_phase += cycles
        self.prescaler_phase += cycles * self.divider.prescaler_rate()
        self.time += length


def _monitor_thresholds(params):
    """(low, high), or None where neither threshold was measured."""
    low, high = finite(params.monitor_low, "monitor_low"), finite(params.monitor_high, "monitor_high")
    if low == high == 0.0:
        return None
    if not low < high:
        raise ParameterError(f"monitor_low {low} must lie below monitor_high {high}")
    return low, high
