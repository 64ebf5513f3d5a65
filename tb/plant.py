"""The loop model as the logic sees it, stepped once a reference cycle under cocotb."""

import dataclasses
import math
from collections import deque
from dataclasses import dataclass, field

import numpy as np

from model.charge_pump import ChargePump
from model.divider import Divider
from model.loop import Inputs, Loop
from model.trim import BITS, CELLS, OUTPUTS, DutyModel, TrimModel

PERIOD_PS = 3200
HALF_PS = PERIOD_PS // 2
FB_LAG_PS = 2 * PERIOD_PS
SLOTS = 3

# Cycles that a conditional write waits for its condition
WHEN_LIMIT = 5000

# The duty sensors answer from the outputs of DUTY_LAG periods before, since their RC averages lag the codes
DUTY_LAG = 3
DUTY_LSB_PCT = 0.125

# Output word of the testbench top, least significant field first
FIELDS = (("en_bias", 1), ("en_ring", 1), ("en_cp", 1), ("en_pfd", 1), ("en_out", 1), ("en_det", 1), ("band", 5),
          ("icode", 5), ("preset", 2), ("en_centre", 1), ("centre_hold", 1), ("centre_preset", 1), ("rstb", 1),
          ("preload", 1), ("div_p", 2), ("div_s", 1), ("count_gate", 1), ("count_clear", 1), ("trim0", 6),
          ("trim90", 6), ("trim180", 6), ("trim270", 6), ("sel", 2), ("swap", 1), ("mon_strobe", 1),
          ("phase_valid", 1), ("fail", 1), ("en_duty", 1), ("duty_sel", 2), ("duty_swap", 1), ("duty0", 6),
          ("duty90", 6), ("duty180", 6), ("duty270", 6), ("ready", 1), ("gear", 1))
SNAPSHOT_BITS = sum(width for _, width in FIELDS)

# Width of the testbench top's count of mon_strobe rises
STROBE_COUNT_BITS = 8

# Register map
(CONTROL, STATUS, CODES, TRIM_A, TRIM_B, COUNT_MID, COUNT_LOW, COUNT_HIGH, KV, REFRESH, LOCK_CYCLES, TRIM_CYCLES,
 DUTY_A, DUTY_B, GEAR) = range(15)
STATUS_BITS = {"phase_valid": 4, "fail_band": 5, "fail_kv": 6, "fail_lock": 7, "fail_centring": 8, "fail_trim": 9,
               "error": 10, "slip": 11, "trim_done": 12, "standby": 13, "ready": 14, "gear": 15}


class PlantError(RuntimeError):
    pass


def decode(word):
    """Output word to a dict of fields."""
    word = int(word)
    if word < 0 or word >> SNAPSHOT_BITS:
        raise PlantError(f"output word {word:#x} is wider than {SNAPSHOT_BITS} bits")
    fields, at = {}, 0
    for name, width in FIELDS:
        fields[name] = (word >> at) & ((1 << width) - 1)
        at += width
    return fields


def encode(fields):
    """The inverse of decode, for tests."""
    word, at = 0, 0
    for name, width in FIELDS:
        value = int(fields.get(name, 0))
        if not 0 <= value < 1 << width:
            raise PlantError(f"{name} = {value} does not fit {width} bits")
        word |= value << at
        at += width
    return word


def pack_inputs(count, wide, decision, high, low, duty0=False, duty90=False):
    """The testbench's plant_in word: count[9:0], wide, decision, vc_high, vc_low, duty_decision0, duty_decision90."""
    if not 0 <= count < 1024:
        raise PlantError(f"count {count} does not fit 10 bits")
    return int(count) | int(bool(wide)) << 10 | int(bool(decision)) << 11 | int(bool(high)) << 12 | \
        int(bool(low)) << 13 | int(bool(duty0)) << 14 | int(bool(duty90)) << 15


def divide_ratio(div_p, div_s):
    """N = 2 P + S with P = div_p + 6."""
    if div_p > 2:
        raise PlantError(f"div_p = {div_p} has no ratio")
    return 2 * (div_p + 6) + div_s


def strobe_rises(before, now):
    """Rises of mon_strobe between two reads of the testbench top's count."""
    for value in (before, now):
        if not isinstance(value, int) or not 0 <= value < 1 << STROBE_COUNT_BITS:
            raise PlantError(f"strobe count {value!r} does not fit {STROBE_COUNT_BITS} bits")
    return (now - before) % (1 << STROBE_COUNT_BITS)


def monitor_bits(held, rtl, high, low):
    """The vcentre monitor's (high, low) after a period whose outputs are rtl and whose comparators would decide
    (high, low).

    The comparators decide on a rise of the strobe and their latches keep the
    result until the next rise, however long the strobe stays high.
    """
    rises = rtl.get("strobe_rises")
    if not isinstance(rises, int) or rises < 0:
        raise PlantError(f"no count of strobe rises in the outputs ({rises!r})")
    if rises > 1:
        raise PlantError(f"mon_strobe rose {rises} times in one cycle")
    return (bool(high), bool(low)) if rises else held


def status_flags(word):
    return {name: bool(word >> bit & 1) for name, bit in STATUS_BITS.items()} | {"state": word & 0xf}


def model_inputs(now, following, period, release_delay, shift=0.0, vdd=None, temp=None):
    """Inputs for the model period that runs with the logic's outputs `now`.

    following are the next cycle's outputs. A release shifted earlier than the
    reference edge (shift < 0) is placed in this period when rstb rises in the
    next one, with a delay of a period plus the release delay plus the shift.
    Returns (inputs, released_early).
    """
    delay = None
    early = shift < 0 and following["rstb"] and not now["rstb"]
    if early:
        delay = period + release_delay + shift
        if delay < 0:
            raise PlantError(f"a release {shift * 1e9:g} ns early lands before the previous reference edge")
    elif shift > 0:
        delay = release_delay + shift
    inputs = Inputs(band=now["band"], icode=now["icode"], gear=bool(now["gear"]), en_bias=bool(now["en_bias"]),
                    en_ring=bool(now["en_ring"]), en_cp=bool(now["en_cp"]), pfd_enable=bool(now["en_pfd"]),
                    divider_release=bool(now["rstb"]) or early, release_delay=delay, vctrl_preset=now["preset"],
                    centre_en=bool(now["en_centre"]), centre_hold=bool(now["centre_hold"]),
                    centre_preset=bool(now["centre_preset"]), count_gate=bool(now["count_gate"]),
                    count_clear=bool(now["count_clear"]), vdd=vdd, temp=temp)
    return inputs, early


def fb_waits(fb_times, origin_ps, now_ps):
    """Waits in ps from now to each model fb edge, placed FB_LAG_PS late on the logic's time axis."""
    waits = []
    for time in fb_times:
        wait = int(round(origin_ps + time * 1e12 + FB_LAG_PS - now_ps))
        if wait <= 0:
            raise PlantError(f"an fb edge at {time * 1e9:.4f} ns would land {-wait} ps in the past")
        waits.append(wait)
    if len(waits) > SLOTS:
        raise PlantError(f"{len(waits)} fb edges in one period, more than the {SLOTS} slots")
    return waits


def ideal_trim(n, f_ref, offsets_ps=(0.0,) * CELLS, detector_ps=None, lsb_ps=0.25):
    """Binary-weighted cells of lsb_ps, phase offsets and detector flip points (ps) at the output period."""
    steps = np.array([[lsb_ps * (1 << bit) for bit in range(BITS)]] * CELLS) * 1e-12
    detector = np.zeros((CELLS, 2)) if detector_ps is None else np.asarray(detector_ps, dtype=float)
    return TrimModel(1 / (n * f_ref), steps, np.asarray(offsets_ps, dtype=float) * 1e-12, detector * 1e-12)


def ideal_duty(base_pct=(0.0,) * OUTPUTS, offsets_pct=None, lsb_pct=DUTY_LSB_PCT):
    """Binary-weighted duty trims of lsb_pct on their own outputs, duty errors at mid code and sensor flip points,
    all in percent."""
    steps = np.array([[lsb_pct * (1 << bit) for bit in range(BITS)]] * OUTPUTS)
    offsets = np.zeros((OUTPUTS, 2)) if offsets_pct is None else np.asarray(offsets_pct, dtype=float)
    return DutyModel(np.asarray(base_pct, dtype=float), steps, offsets)


def duty_decisions(duty, rtl):
    """(duty_decision0, duty_decision90) for the logic's outputs rtl; duty_sel[1] picks the side of both pairs."""
    if not rtl["en_duty"]:
        return False, False
    codes = [rtl["duty0"], rtl["duty90"], rtl["duty180"], rtl["duty270"]]
    side = 2 * (rtl["duty_sel"] >> 1)
    return tuple(duty.decision(codes, pair + side, rtl["duty_swap"]) for pair in (0, 1))


def scaled_pump(params, factor):
    """Parameters with every pump current scaled by factor."""
    scale = {code: [value * factor for value in values] for code, values in params.cp_up.items()}
    down = {code: [value * factor for value in values] for code, values in params.cp_down.items()}
    return dataclasses.replace(params, cp_up=scale, cp_down=down)


@dataclass
class Record:
    """One model period with the logic's outputs that drove it."""
    cycle: int
    rtl: dict
    fb_times: list = field(default_factory=list)
    fb_errors: list = field(default_factory=list)
    fb_count: int = 0
    references: list = field(default_factory=list)
    wide: bool = False
    vctrl: float = 0.0
    vcentre: float = 0.0
    vdd: float = 0.0


class Plant:
    """Steps the model one reference period behind the running logic.

    Model period j takes the logic's outputs of cycle j and is stepped at the
    next cycle's falling edge. Its count, wide toggle, decisions and monitor bits
    reach the logic half a cycle after the period ends, and its fb edges exactly
    two periods late. The duty sensors answer from the outputs of cycle
    j - DUTY_LAG, while en_duty is high in cycle j.
    """

    def __init__(self, dut, params, n, oscillator=None, trim=None, duty=None):
        if abs(params.f_ref * PERIOD_PS * 1e-12 - 1) > 1e-9:
            raise PlantError(f"the testbench clock is 3.2 ns and the parameters give f_ref = {params.f_ref:g}")
        self.dut = dut
        self.params = params
        self.n = n
        self.loop = Loop(params, n, oscillator)
        self.trim = trim or ideal_trim(n, params.f_ref)
        self.duty = duty or ideal_duty()
        self.period = 1 / params.f_ref

        # Disturbances and slow inputs. monitor_force(rtl) gives (high, low) to put on the monitor bits in place of
        # the model's for the period that runs with the outputs rtl, or None.
        self.release_shift = 0.0
        self.environment = None
        self.slip_pending = False
        self.monitor_force = None

        # Responses held between periods
        self.wide = False
        self.high = self.low = False
        self.decision = False
        self.duty_decisions = (False, False)
        self.duty_history = deque(maxlen=DUTY_LAG + 1)
        self.fire = 0

        # Internal signals recorded with the outputs, {name: handle}
        self.probes = {}

        self.records = []
        self.order_faults = []
        self.releases = []
        self.origin = None
        self.cycle = None
        self.running = False
        self._bus_queue = []
        self._bus_busy = None
        self._tick = None

    # Driving loop

    async def start(self):
        import cocotb
        from cocotb.triggers import Event, Timer
        from cocotb.utils import get_sim_time

        now = int(get_sim_time(unit="ps"))
        cycle = 0
        while snapshot_ps(cycle) <= now:
            cycle += 1
        self._tick = Event()
        self.running = True
        self._task = cocotb.start_soon(self._run(cycle))
        await Timer(snapshot_ps(cycle) - now + 1, unit="ps")

    def stop(self):
        self.running = False

    async def _run(self, cycle):
        from cocotb.triggers import Event, Timer
        from cocotb.utils import get_sim_time

        await Timer(snapshot_ps(cycle) - int(get_sim_time(unit="ps")), unit="ps")
        self.origin = cycle
        previous = None
        strobe_count = None
        while self.running:
            now_ps = int(get_sim_time(unit="ps"))
            if now_ps != snapshot_ps(cycle):
                raise PlantError(f"the plant woke at {now_ps} ps, not at {snapshot_ps(cycle)} ps")
            current = decode(self.dut.snapshot.value.to_unsigned())
            for name, handle in self.probes.items():
                current[name] = int(handle.value)
            count = self.dut.strobe_rises.value.to_unsigned()
            current["strobe_rises"] = 0 if strobe_count is None else strobe_rises(strobe_count, count)
            strobe_count = count
            self.cycle = cycle
            self._bus(current)
            if previous is not None:
                self._check_order(previous, current, cycle - 1)
                self._step(previous, current, cycle - 1, now_ps)
            previous = current
            cycle += 1
            tick, self._tick = self._tick, Event()
            tick.set()
            await Timer(PERIOD_PS, unit="ps")

    def _step(self, rtl, following, cycle, now_ps):
        period_index = cycle - self.origin
        self._follow_ratio(rtl)
        vdd = temp = None
        if self.environment is not None:
            vdd, temp = self.environment(period_index)
        inputs, early = model_inputs(rtl, following, self.period, self.loop.release_delay, self.release_shift, vdd,
                                     temp)
        if (early or (rtl["rstb"] and not self._previous_rstb)) and self.release_shift:
            self.release_shift = 0.0
        if inputs.divider_release and not self._previous_release:
            self.releases.append(cycle)
        self._previous_rstb = bool(rtl["rstb"])
        self._previous_release = inputs.divider_release

        if self.slip_pending:
            # a slip: the ring falls one fb period behind, so one window counts no edge
            self.loop.ring_phase -= self.n
            self.slip_pending = False
        outputs = self.loop.step(inputs)

        # Responses
        if outputs.wide:
            self.wide = not self.wide
        self.high, self.low = monitor_bits((self.high, self.low), rtl, outputs.monitor_high, outputs.monitor_low)
        forced = self.monitor_force(rtl) if self.monitor_force is not None else None
        if forced is not None:
            self.high, self.low = (bool(bit) for bit in forced)
        codes = [rtl["trim0"], rtl["trim90"], rtl["trim180"], rtl["trim270"]]
        self.decision = bool(rtl["en_det"]) and self.trim.decision(codes, rtl["sel"], rtl["swap"])
        self.duty_history.append(rtl)
        lagged = self.duty_history[0] if len(self.duty_history) > DUTY_LAG else None
        self.duty_decisions = (False, False)
        if rtl["en_duty"] and lagged is not None:
            self.duty_decisions = duty_decisions(self.duty, lagged)
        self.dut.plant_in.value = pack_inputs(outputs.ripple_count, self.wide, self.decision, self.high, self.low,
                                              *self.duty_decisions)
        # Writes land at the end of the time step, so the fire bits are kept here
        bank = SLOTS * (period_index % 2)
        waits = fb_waits(outputs.fb_times, rising_ps(self.origin), now_ps)
        for slot, wait in enumerate(waits):
            getattr(self.dut, f"fb_wait{bank + slot}").value = wait
            self.fire ^= 1 << (bank + slot)
        if waits:
            self.dut.fb_fire.value = self.fire

        references = [self.origin + round((time - error) / self.period)
                      for time, error in zip(outputs.fb_times, outputs.fb_errors)]
        self.records.append(Record(cycle, rtl, outputs.fb_times, outputs.fb_errors, outputs.fb_count, references,
                                   outputs.wide, outputs.vctrl, outputs.vcentre, self.loop.vdd if vdd is None else vdd))

    _previous_rstb = False
    _previous_release = False

    # A part changed between two runs, for retries after a failure

    def replace_oscillator(self, oscillator):
        self.loop.oscillator = oscillator
        self.loop.curve = oscillator.curve(self.loop.band)

    def replace_pump(self, params):
        self.loop.pump = ChargePump(params)

    def _follow_ratio(self, rtl):
        """The model's divider takes the logic's N while it is held, as the program divider loads it at release."""
        ratio = divide_ratio(rtl["div_p"], rtl["div_s"])
        if not rtl["rstb"] and not self.loop.divider.running and ratio != self.loop.divider.n:
            self.loop.divider = Divider(self.params, ratio)

    def _check_order(self, rtl, following, cycle):
        """The PFD runs only with the divider released, and every release comes with the preload and N."""
        if rtl["en_pfd"] and not rtl["rstb"]:
            self.order_faults.append((cycle, "PFD enabled with the divider held"))
        # en_pfd is sampled after the falling edge, so it holds through the next rising edge
        if rtl["en_pfd"] and not (following["en_cp"] and following["rstb"]):
            self.order_faults.append((cycle + 1, "pump or divider off before the PFD"))
        if rtl["rstb"] and not self._order_rstb:
            if not rtl["preload"]:
                self.order_faults.append((cycle, "divider released without its preload"))
            if divide_ratio(rtl["div_p"], rtl["div_s"]) != self.n:
                self.order_faults.append((cycle, f"divider released at N = {divide_ratio(rtl['div_p'], rtl['div_s'])}"))
        if following["en_pfd"] and not rtl["en_pfd"] and not following["rstb"]:
            self.order_faults.append((cycle + 1, "PFD enabled with the divider held"))
        self._order_rstb = bool(rtl["rstb"])

    _order_rstb = False

    # Waiting

    async def cycles(self, count):
        for _ in range(count):
            await self._tick.wait()

    async def until(self, predicate, limit):
        """Cycles waited until predicate(last record) holds, or None after limit cycles."""
        for waited in range(1, limit + 1):
            await self._tick.wait()
            if self.records and predicate(self.records[-1]):
                return waited
        return None

    # Bus, one access every other cycle unless chained

    def _bus(self, current):
        dut = self.dut
        if self._bus_busy is not None:
            access, done = self._bus_busy
            if not access[0]:
                access[3].append(dut.bus_rdata.value.to_unsigned())
            access[4].append(self.cycle)
            dut.bus_valid.value = 0
            dut.bus_write.value = 0
            self._bus_busy = None
            done.set()
            if self._bus_queue and self._bus_queue[0][3]:
                self._issue()
        elif self._bus_queue:
            when, deadline = self._bus_queue[0][2], self._bus_queue[0][4]
            if when is None or when(current):
                self._issue()
            elif self.cycle >= deadline:
                # the condition never came: drop the access and the ones chained to it, untaken
                self._bus_queue.pop(0)[1].set()
                while self._bus_queue and self._bus_queue[0][3]:
                    self._bus_queue.pop(0)[1].set()

    def _issue(self):
        dut = self.dut
        access, done = self._bus_queue.pop(0)[:2]
        write, address, data = access[:3]
        dut.bus_valid.value = 1
        dut.bus_write.value = int(write)
        dut.bus_addr.value = address
        dut.bus_wdata.value = data
        self._bus_busy = (access, done)

    def _queue(self, write, address, data=0, when=None, chained=False, limit=None):
        from cocotb.triggers import Event

        if not 0 <= address < 16 or not 0 <= data < 1 << 16:
            raise PlantError(f"bus access out of range: address {address}, data {data}")
        done = Event()
        access = (write, address, data, [], [])
        deadline = math.inf if limit is None or self.cycle is None else self.cycle + limit
        self._bus_queue.append((access, done, when, chained, deadline))
        return access, done

    async def _access(self, write, address, data=0):
        access, done = self._queue(write, address, data)
        await done.wait()
        return access

    async def write(self, address, data):
        """Write; returns the cycle in which the logic took it."""
        access = await self._access(True, address, data)
        return access[4][0]

    async def writes(self, words, when=None, limit=WHEN_LIMIT):
        """Writes of (address, data) in consecutive cycles, the first issued in the first cycle whose outputs
        (probes included) satisfy when, so the logic takes it in the cycle after; returns the cycles of each, or
        None where when did not hold within limit cycles and nothing was written."""
        queued = [self._queue(True, address, data, when if index == 0 else None, index > 0, limit)
                  for index, (address, data) in enumerate(words)]
        for _, done in queued:
            await done.wait()
        if not all(access[4] for access, _ in queued):
            return None
        return [access[4][0] for access, _ in queued]

    async def read(self, address):
        access = await self._access(False, address)
        return access[3][0]


def snapshot_ps(cycle):
    """Sample time of cycle `cycle`: 1 ps after its falling edge (rising edges at 1.6 ns + k 3.2 ns)."""
    return HALF_PS + PERIOD_PS * cycle + HALF_PS + 1


def rising_ps(cycle):
    return HALF_PS + PERIOD_PS * cycle

