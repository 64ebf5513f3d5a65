"""Block measurements for the loop model, at the corner that signoff sets."""

import math
import os
import shutil
import sys
import threading
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import decks  # noqa: E402
import measure  # noqa: E402
import monitors  # noqa: E402
import spicerun  # noqa: E402
from model import ParameterError  # noqa: E402
from model.loop import Inputs, Loop  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from model.runs import cp_code, lock_point  # noqa: E402

F_REF = decks.F_REF
T_REF = decks.T_REF
BANDS = 32

# Every run of this module takes a slot, so threads can be used freely
SIMULTANEOUS_RUNS = spicerun.worker_count(2)
_slots = threading.BoundedSemaphore(SIMULTANEOUS_RUNS)

SUPPLY_RANGE = (0.665, 0.735)
TEMPERATURE_RANGE = (-40.0, 125.0)

# Disabled blocks leave nodes that only leakage defines. Without a shunt on
# every node the kit models' operating point does not converge there, and a
# 1e12 ohm shunt moved the standby droop at tt by 12 % against 1e16 ohm.
SHUNT = 1e16


# Runs

class Unsteady(spicerun.SimulationError):
    """ngspice reached the operating point only through a transient, which ends before every node settles."""


def _transient(name, body, probes, folder, steps):
    """A transient with decks.STEP_MARK in its .tran line, repeated at the next step when it stalls."""
    with _slots:
        return decks.run_with_retry(name, body, probes, folder, steps, "characterise")


def _plain(name, body, probes, folder):
    with _slots:
        return spicerun.run(name, body, probes, folder=os.path.join(folder, name))


def _table(name, body, control, columns, folder, scale, last=None, steady=False):
    """A dc or ac run whose control block leaves the named vectors in its last plot.

    last is where the sweep must end; a run that stopped short fails. A steady
    run fails where ngspice fell back to a transient operating point, which
    ends before every node has settled.
    """
    run_folder = os.path.join(folder, name)
    os.makedirs(run_folder, exist_ok=True)
    deck, log, data = (os.path.join(run_folder, f"{name}.{suffix}") for suffix in ("sp", "log", "dat"))
    if os.path.exists(data):
        os.remove(data)
    header, netlist = (spicerun._environment(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    spicerun.write_deck(deck, name, body, columns, control, header, netlist)
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise spicerun.SimulationError(f"{name}: ngspice is not on PATH")
    with _slots:
        code = spicerun.simulate(name, deck, run_folder, header, netlist, simulator)
    with open(log, errors="replace") as handle:
        text = handle.read()
    spicerun.check_log(text, log)
    if steady and "Transient op started" in text:
        raise Unsteady(f"{log}: the operating point did not converge without a transient")
    if code != 0:
        raise spicerun.SimulationError(f"{log}: ngspice exited with code {code}")
    table = read_table(data, scale, columns)
    if last is not None and not math.isclose(table[scale][-1], last, rel_tol=1e-6, abs_tol=1e-9):
        raise spicerun.SimulationError(f"{log}: the sweep ended at {table[scale][-1]:.6g}, not at {last:.6g}")
    return table


def read_table(path, scale, columns):
    """wrdata output with a header line (wr_vecnames, wr_singlescale): {name: array}, the scale included."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise spicerun.SimulationError(f"cannot read {path}: {error}") from None
    expected = [scale] + list(columns)
    if not lines or [name.lower() for name in lines[0]] != [name.lower() for name in expected]:
        raise spicerun.SimulationError(f"{path}: header {lines[0] if lines else None}, expected {expected}")
    rows = lines[1:]
    if not rows:
        raise spicerun.SimulationError(f"{path}: no data rows")
    for number, fields in enumerate(rows, start=2):
        if len(fields) != len(expected):
            raise spicerun.SimulationError(f"{path}:{number}: {len(fields)} columns, expected {len(expected)}")
    try:
        data = np.array(rows, dtype=float)
    except ValueError:
        raise spicerun.SimulationError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise spicerun.SimulationError(f"{path}: a value is not finite")
    return {name: data[:, index] for index, name in enumerate(expected)}


def _parallel(tasks):
    """Call each zero-argument function in its own thread; the first failure is raised after all end."""
    with ThreadPoolExecutor(max_workers=max(1, len(tasks))) as pool:
        futures = [pool.submit(task) for task in tasks]
        errors = [future.exception() for future in futures]
    for error in errors:
        if error is not None:
            raise error
    return [future.result() for future in futures]


def _wire(nets):
    return "\n".join(f"Cw_{net} {net} 0 {{wire_cap}}" for net in nets)


def ports(cell, path=None):
    """Port names of a cell's subcircuit, from its .subckt line."""
    path = path or spicerun.project_file(f"spice/{cell}.sp")
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
                return fields[2:]
    raise spicerun.SimulationError(f"{path}: no .subckt line for {cell}")


def pump_bits():
    """Width of the pump's code: 5 with icode4, 4 before it."""
    return 5 if "icode4" in ports("charge_pump") else 4


def pump_instance(name, enable, up, upb, down, downb, code, vctrl):
    """The pump with the code bits its subcircuit has, most significant first."""
    bits = " ".join(f"{code}{bit}" for bit in range(pump_bits() - 1, -1, -1))
    return f"{name} vdd 0 {enable} {up} {upb} {down} {downb} {bits} icp_ref {vctrl} charge_pump"


def filter_instance(gear="0"):
    """The loop filter, idle, with its gear input where it has one."""
    gear = f" {gear}" if "gear" in ports("loop_filter") else ""
    return f"xfilter vdd 0 0 0{gear} vctrl loop_filter"


def _code_sources(prefix, value, width):
    """DC sources for a code, most significant bit first."""
    return "\n".join(f"V{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if high else '0'}"
                     for bit, high in zip(range(width - 1, -1, -1), decks.bits(value, width)))


# Loop filter and integrator capacitor

# Current steps into vctrl and vcentre, once the supply ramp's kick on vctrl
# has died away. The kick decays with the filter's fast time constant, R C2
# with the pump and the OTA's input on C2, and 24 ns leaves it settled with R
# at twice its value (at 12 ns a doubled R at ss, with C2 at 115 fF, still
# moved vctrl three times faster than SETTLED_SHARE allows). We use a
# transient because the disabled ring's operating point, which an ac run
# needs, does not converge at ff and -40 C.
STEP_AT = 24e-9
STEP_LENGTH = 10e-9
STEP_RISE = 1e-12
STEP_LARGEST = (20e-12, 10e-12, 5e-12)
FILTER_STEP = 5e-6
CENTRE_STEP = 5e-6
SETTLED_SHARE = 0.005
FILTER_FIT_TOLERANCE = 0.002


def step_response(t, r, c1, c2):
    """vctrl's rise per ampere at time t after a current step into the filter."""
    total = c1 + c2
    tau = r * c1 * c2 / total
    return t / total + r * c1 * c1 / total ** 2 * (1 - np.exp(-t / tau))


def _record(times, volts, name):
    times, volts = np.asarray(times, dtype=float), np.asarray(volts, dtype=float)
    if times.ndim != 1 or times.size < 20 or volts.shape != times.shape:
        raise measure.MeasureError(f"{name}: the step response needs 20 or more points, got {times.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(volts))) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError(f"{name}: the step response holds a non-number or a time that does not rise")
    return times - times[0], volts - volts[0]


def fit_filter(times, volts, current):
    """R, C1 and C2 of the R-C1 with C2 filter from vctrl's response to a current step at times[0].

    The line through the second half gives C1 + C2 from its slope and
    R C1^2 / (C1 + C2)^2 from its intercept, the early departure from it the
    time constant R C1 C2 / (C1 + C2), and a least-squares fit takes it from there.
    """
    t, v = _record(times, volts, "filter")
    late = t >= t[-1] / 2
    slope, intercept = np.polyfit(t[late], v[late], 1)
    if not (slope > 0 and intercept > 0):
        raise measure.MeasureError(f"vctrl's step response has no rising line ({slope:.3g} V/s, {intercept:.3g} V)")
    total = current / slope
    share = intercept / current
    tail = intercept + slope * t - v
    early = (tail > 0.05 * intercept) & (tail < 0.9 * intercept)
    if np.count_nonzero(early) < 3:
        raise measure.MeasureError("vctrl's step response shows no exponential part")
    tau = -1 / np.polyfit(t[early], np.log(tail[early] / intercept), 1)[0]
    if not tau > 0:
        raise measure.MeasureError("vctrl's step response shows no decaying part")
    fraction = total / (tau / share + total)
    start = np.log([share / fraction ** 2, fraction * total, (1 - fraction) * total])
    swing = np.max(np.abs(v))

    def residual(logs):
        return (current * step_response(t, *np.exp(logs)) - v) / swing

    fitted = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    r, c1, c2 = np.exp(fitted.x)
    worst = float(np.max(np.abs(residual(fitted.x))))
    if worst > FILTER_FIT_TOLERANCE:
        raise measure.MeasureError(f"vctrl's step response departs from the R-C1 with C2 form by {worst * 100:.2f} %")
    return {"r": float(r), "c1": float(c1), "c2": float(c2)}


def fit_capacitor(times, volts, current):
    """C from the slope of a node's response to a current step at times[0]."""
    t, v = _record(times, volts, "vcentre")
    slope, intercept = np.polyfit(t, v, 1)
    if not slope > 0:
        raise measure.MeasureError(f"vcentre does not rise under the current step ({slope:.3g} V/s)")
    worst = float(np.max(np.abs(slope * t + intercept - v)) / np.max(np.abs(v)))
    if worst > FILTER_FIT_TOLERANCE:
        raise measure.MeasureError(f"vcentre's step response departs from a straight line by {worst * 100:.2f} %")
    return float(current / slope)


def check_settled(times, volts, name):
    """The node must be still before the step: its drift there, kept up over the step's length,
    must stay under SETTLED_SHARE of the step's own swing."""
    before = (times > STEP_AT - 2e-9) & (times < STEP_AT)
    after = times >= STEP_AT
    if np.count_nonzero(before) < 2 or not np.any(after):
        raise measure.MeasureError(f"{name}: no points before or after the step")
    drift = abs(np.polyfit(times[before], volts[before], 1)[0])
    swing = np.max(np.abs(volts[after] - np.interp(STEP_AT, times, volts)))
    if drift * STEP_LENGTH > SETTLED_SHARE * swing:
        raise measure.MeasureError(f"{name} still moves at {drift:.3g} V/s before the step")


_step_cache = {}
_step_lock = threading.Lock()

# The pump sits on vctrl disabled, with a mid code. Enabled, its bias starts
# up through the supply ramp and pushes microamperes into vctrl for longer
# than the run waits; its output switches are off in either state.
STEP_PUMP_CODE = 7


def step_run(folder, gear=False):
    """Filter with the disabled ring, the idle pump and the centring OTA's input on vctrl, and the held
    integrator's capacitor with the ring's vcentre input, each given a current step. One run serves
    filter_values and the capacitor; gear closes the filter's gear switch."""
    with _step_lock:
        if (folder, gear) not in _step_cache:
            _step_cache[folder, gear] = _step_waves(folder, gear)
        return _step_cache[folder, gear]


def _step_waves(folder, gear=False):
    def step(current):
        return (f"pwl(0 0 {STEP_AT:.6g} 0 {STEP_AT + STEP_RISE:.6g} {current:.6g} "
                f"{STEP_AT + STEP_LENGTH:.6g} {current:.6g})")

    body = "\n".join([
        f'.include "{spicerun.project_file("spice/ring.sp")}"',
        f"Vsup vdd 0 {decks.RAMP}",
        filter_instance("vdd" if gear else "0"),
        "xring vdd 0 0 vctrl vcentre 0 0 0 0 0 p0 p45 p90 p135 p180 p225 p270 p315 ring",
        # Disabled, so its output switch is open and its input pair sits on
        # vctrl. Enabled, its bias starts through megohms and the input pair
        # drags vctrl for longer than the run waits; its pair runs in weak
        # inversion in lock, where the gate holds little channel charge.
        "xcentring vdd 0 0 vdd 0 vctrl vcentre centring",
        "xbias vdd 0 0 nbias pbias icp_ref bias",
        pump_instance("xpump", "0", "0", "vdd", "0", "vdd", "icode", "vctrl"),
        _code_sources("icode", STEP_PUMP_CODE, pump_bits()),
        f"Ifilter 0 vctrl {step(FILTER_STEP)}",
        f"Icentre 0 vcentre {step(CENTRE_STEP)}",
        _wire(["vctrl", "vcentre", "nbias", "pbias", "icp_ref"]),
        ".ic v(vctrl)={vdd/2} v(xfilter.zero)={vdd/2} v(vcentre)={vdd/2}",
        f".tran 1p {STEP_AT + STEP_LENGTH:.6g} 0 {decks.STEP_MARK} uic",
    ])
    return _transient("steps_gear" if gear else "steps", body, ["v(vctrl)", "v(vcentre)"], folder, STEP_LARGEST)


def _after_step(waves, probe):
    start = STEP_AT + STEP_RISE / 2
    keep = waves.time >= start
    times = np.concatenate(([start], waves.time[keep]))
    volts = np.concatenate(([np.interp(start, waves.time, waves[probe])], waves[probe][keep]))
    return times, volts


def filter_values(folder, gear=False):
    """R, C1 and C2 of the filter with the ring's vctrl input, the pump's output, the centring OTA's input and
    the vctrl wire."""
    waves = step_run(folder, gear)
    values = fit_filter(*_after_step(waves, "v(vctrl)"), FILTER_STEP)
    check_settled(waves.time, waves["v(vctrl)"], "vctrl")
    return values


# Until the filter has its gear switch, R/1.6 as the switch is drawn
GEAR_RATIO_DRAWN = 0.625


def gear_ratio(folder, normal):
    """R with the gear switch closed over R without it; the drawn ratio where the filter has no gear input."""
    if "gear" not in ports("loop_filter"):
        return GEAR_RATIO_DRAWN
    geared = filter_values(folder, gear=True)
    return geared["r"] / normal["r"]


def centring_capacitance(folder):
    """The integrator's capacitor with the ring's vcentre input and the vcentre wire."""
    waves = step_run(folder)
    capacitance = fit_capacitor(*_after_step(waves, "v(vcentre)"), CENTRE_STEP)
    check_settled(waves.time, waves["v(vcentre)"], "vcentre")
    return capacitance


# Ring bands

# The slowest band at the slow corner runs above this, so a band run at this
# period is long enough when nothing better is known
SLOWEST_PERIOD = 1 / 2.5e9
RETRY_STEP_FACTOR = 0.6

PROBE_START_UP = 0.6e-9
PROBE_WINDOW = 1.0e-9
PROBE_STEP = 2.2e-12

# The band run's window is sized for the band's slowest point, at the bottom
# of the window, about half a span below mid-window
PERIOD_MARGIN = 1.15


def band_tuning(bands, folder, vcentre=None, workers=2, periods=None, label="band"):
    """{band: Hz at decks.control_levels(vdd)} from one ring run a band.

    periods maps a band to its period at mid-window, where known.
    """
    vdd = spicerun.corner()["vdd"]
    levels = decks.control_levels(vdd)
    periods = periods or {}

    def one(band):
        period = PERIOD_MARGIN * periods[band] if band in periods else SLOWEST_PERIOD
        body, windows, step = decks.band_deck(band, levels, period, "{vdd/2}" if vcentre is None else vcentre)
        waves = _transient(f"{label}{band:02d}", body, ["v(p0)"], folder, [step, step * RETRY_STEP_FACTOR])
        return np.array(decks.frequencies(waves, "v(p0)", windows, vdd))

    bands = list(dict.fromkeys(bands))
    with ThreadPoolExecutor(max_workers=spicerun.worker_count(workers)) as pool:
        return dict(zip(bands, pool.map(one, bands)))


def probe_frequency(band, folder):
    """The band's frequency at mid-window, from a short run."""
    vdd = spicerun.corner()["vdd"]
    start = decks.RING_RELEASE + PROBE_START_UP
    body = decks.ring_deck(band, "{vdd/2}", start + PROBE_WINDOW)
    waves = _transient(f"probe{band:02d}", body, ["v(p0)"], folder, [PROBE_STEP, PROBE_STEP * RETRY_STEP_FACTOR])
    return decks.frequencies(waves, "v(p0)", [(start, start + PROBE_WINDOW)], vdd)[0]


class BandModel:
    """Mid-window period linear in the band code, from the fastest and slowest bands' probes."""

    def __init__(self, fastest, slowest):
        if not (fastest > slowest > 0):
            raise measure.MeasureError(f"band 0 at {fastest:.4g} Hz must be faster than band 31 at {slowest:.4g} Hz")
        self.first, self.last = 1 / fastest, 1 / slowest

    def period(self, band):
        return self.first + (self.last - self.first) * band / (BANDS - 1)

    def band(self, frequency):
        """The nearest code for a mid-window frequency."""
        code = (1 / frequency - self.first) / (self.last - self.first) * (BANDS - 1)
        return int(np.clip(round(code), 0, BANDS - 1))


NEIGHBOUR_CHECK = 0.2
LOCK_BAND_ROUNDS = 8


def window_position(curve, target):
    """Where target sits in the band's window: -0.5 at its bottom, 0 in the middle, 0.5 at its top."""
    low, high = float(np.min(curve)), float(np.max(curve))
    if not high > low:
        raise measure.MeasureError(f"a band's window is empty ({low:.4g} to {high:.4g} Hz)")
    return (target - (low + high) / 2) / (high - low)


def pick_band(curves, target):
    """The measured band whose window holds target nearest its middle, or None."""
    holding = {band: window_position(curve, target) for band, curve in curves.items()}
    holding = {band: position for band, position in holding.items() if abs(position) <= 0.5}
    if not holding:
        return None
    return min(holding, key=lambda band: (abs(holding[band]), band))


def next_candidates(curves, target, model):
    """Bands worth measuring next for target: the neighbour toward it, where the
    target lies off the middle or outside every measured window."""
    chosen = pick_band(curves, target)
    if chosen is None:
        # Band 0 is the fastest, so a faster target wants a lower code
        nearest = min(curves, key=lambda band: min(abs(np.log(curves[band] / target))))
        step = -1 if target > np.max(curves[nearest]) else 1
        return {int(np.clip(nearest + step, 0, BANDS - 1))} - set(curves)
    position = window_position(curves[chosen], target)
    if abs(position) < NEIGHBOUR_CHECK:
        return set()
    neighbour = chosen - 1 if position > 0 else chosen + 1
    if not 0 <= neighbour < BANDS or neighbour in curves:
        return set()
    estimate = curves[chosen] * model.period(chosen) / model.period(neighbour)
    if abs(window_position(estimate, target)) < abs(position):
        return {neighbour}
    return set()


def _lock_bands(folder, ns):
    """({n: band}, {band: curve}, BandModel) with as few band runs as the probes allow."""
    fastest, slowest = _parallel([lambda: probe_frequency(0, folder), lambda: probe_frequency(BANDS - 1, folder)])
    model = BandModel(fastest, slowest)
    targets = {n: n * F_REF for n in ns}
    curves = {}
    wanted = {model.band(target) for target in targets.values()}
    for _ in range(LOCK_BAND_ROUNDS):
        periods = {band: model.period(band) for band in wanted}
        curves |= band_tuning(sorted(wanted), folder, periods=periods)
        wanted = set().union(*(next_candidates(curves, target, model) for target in targets.values()))
        if not wanted:
            break
    chosen = {n: pick_band(curves, target) for n, target in targets.items()}
    if missing := [n for n, band in chosen.items() if band is None]:
        raise measure.MeasureError(f"no measured band holds N f_ref for N = {missing}; measured {sorted(curves)}")
    return chosen, curves, model


def lock_bands(folder, ns=range(12, 17)):
    """{n: band}: the band whose window holds N f_ref nearest its middle."""
    return _lock_bands(folder, ns)[0]


# Charge pump

# Rail to rail: a 0.5 ns error kicks vctrl well past a lock point, where the
# pump's current falls toward zero
CP_SWEEP_STEP = 0.02


def cp_deck():
    """The pump with its bias, up and dn steered through kit inverters, code and steering inputs as sources."""
    return "\n".join([
        "Vsupply vdd 0 {vdd}",
        "Venable enable 0 {vdd}",
        "xbias vdd 0 enable nbias pbias icp_ref bias",
        pump_instance("xpump", "enable", "up", "upb", "dn", "dnb", "code", "vctrl"),
        "Vctrl vctrl 0 {vdd/2}",
        "Vupin upin 0 0",
        "Vdnin dnin 0 {vdd}",
        "xupdrive 0 vdd upin up INVx2_ASAP7_75t_R",
        "xupbdrive 0 vdd up upb INVx2_ASAP7_75t_R",
        "xdndrive 0 vdd dnin dn INVx2_ASAP7_75t_R",
        "xdnbdrive 0 vdd dn dnb INVx2_ASAP7_75t_R",
        _code_sources("code", 0, pump_bits()),
        _wire(["nbias", "pbias", "icp_ref", "up", "upb", "dn", "dnb"]),
    ])


# At ff each sweep's first point needs gmin stepping, and with the gated fifth
# cell the code-31 sweep's failed on the bias's kit inverter. 1 TOhm on every
# node lets it converge and moves the currents by well under a nanoampere.
CP_SHUNT = ".options rshunt=1e12"


def cp_currents(codes, folder):
    """(vctrl points, {code: up A}, {code: down A}) from dc sweeps over 0 to vdd, two runs for every code.

    Each run starts at mid-window and sweeps out to one rail, because at ff
    and -40 C the operating point at vctrl = 0 does not converge from nothing.
    """
    codes = sorted(set(codes))
    width = pump_bits()
    if not codes or any(code not in range(1 << width) for code in codes):
        raise measure.MeasureError(f"pump codes must be 0 to {(1 << width) - 1}, got {codes}")
    vdd = spicerun.corner()["vdd"]
    steps = int(round(vdd / 2 / CP_SWEEP_STEP))
    step = vdd / 2 / steps

    def half(name, end):
        # Half a step past the end, or the sum of the steps can fall just short of it
        direction = 1 if end > vdd / 2 else -1
        sweep = f"dc Vctrl {vdd / 2:.9g} {end + direction * step / 2:.9g} {direction * step:.9g}"
        control, columns, plot = [], [], 0
        for code in codes:
            control += [f"alter Vcode{bit} dc = {vdd if high_bit else 0}"
                        for bit, high_bit in zip(range(width - 1, -1, -1), decks.bits(code, width))]
            control += ["alter Vupin dc = 0", f"alter Vdnin dc = {vdd}", sweep, "let up = i(Vctrl)"]
            control += [f"alter Vupin dc = {vdd}", "alter Vdnin dc = 0", sweep, "let down = -i(Vctrl)"]
            plot += 2
            columns += [(f"up{code}", f"dc{plot - 1}.up"), (f"down{code}", f"dc{plot}.down")]
        control += [f"let {column} = {source}" for column, source in columns]
        return _table(name, cp_deck() + "\n" + CP_SHUNT, "\n".join(control), [column for column, _ in columns], folder,
                      "v-sweep", end)

    low, high = _parallel([lambda: half("cp_dc_low", 0.0), lambda: half("cp_dc_high", vdd)])
    points, up, down = join_sweeps(low, high, codes)
    for code in codes:
        middle = np.interp(vdd / 2, points, up[code]), np.interp(vdd / 2, points, down[code])
        if not (middle[0] > 0 and middle[1] > 0):
            raise measure.MeasureError(f"code {code}: up {middle[0]:.3g} A and down {middle[1]:.3g} A at mid-window")
    return [float(value) for value in points], {code: [float(value) for value in up[code]] for code in codes}, \
        {code: [float(value) for value in down[code]] for code in codes}


def join_sweeps(low, high, codes):
    """One rising sweep from a falling one and a rising one that start at the same point.

    At a rail the output device reverses and passes about a microampere the
    other way, which the model takes as no current.
    """
    if not math.isclose(low["v-sweep"][0], high["v-sweep"][0], abs_tol=1e-9):
        raise measure.MeasureError(f"the sweeps start at {low['v-sweep'][0]:.6g} and {high['v-sweep'][0]:.6g} V")
    points = np.concatenate((low["v-sweep"][::-1], high["v-sweep"][1:]))
    if np.any(np.diff(points) <= 0):
        raise measure.MeasureError("the joined pump sweep does not rise")
    up, down = {}, {}
    for code in codes:
        up[code] = np.maximum(np.concatenate((low[f"up{code}"][::-1], high[f"up{code}"][1:])), 0.0)
        down[code] = np.maximum(np.concatenate((low[f"down{code}"][::-1], high[f"down{code}"][1:])), 0.0)
    return points, up, down


# PFD

PFD_START = 0.3e-9
PFD_QUIET = 0.25e-9
PFD_PROBE_ERROR = 4e-12

# The pump's current into vctrl has died away to 0.001 fC 0.6 ns after the
# edges, so the cycle's charge is taken over this much and the run ends there
PFD_WINDOW = 1.0e-9


def pfd_deck(ref_delay, fb_delay, vctrl, icode):
    """PFD into the pump and bias, both flip-flops cleared at the start, vctrl held."""
    return "\n".join([
        "Vsupply vdd 0 {vdd}",
        "Venable enable 0 {vdd}",
        f"Vrefsource refsource 0 pulse(0 {{vdd}} {ref_delay:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
        f"Vfbsource fbsource 0 pulse(0 {{vdd}} {fb_delay:.6e} 20p 20p {T_REF / 2 - 20e-12:.6e} {T_REF:.6e})",
        "Rref refsource refin 100",
        "Rfb fbsource fbin 100",
        # BUFx6f: the smaller buffers' extracted 10 micro-ohm resistors cost ngspice many Newton iterations
        "xrefbuffer 0 vdd refin ref BUFx6f_ASAP7_75t_R",
        "xfbbuffer 0 vdd fbin fb BUFx6f_ASAP7_75t_R",
        "xpfd vdd 0 enable ref fb up upb dn dnb pfd",
        "xlockdet vdd 0 enable up dn wide lock_detector",
        "cwide wide 0 {wire_cap}",
        "xbias vdd 0 enable nbias pbias icp_ref bias",
        pump_instance("xpump", "enable", "up", "upb", "dn", "dnb", "icode", "vctrl"),
        _code_sources("icode", icode, pump_bits()),
        f"Vctrl vctrl 0 {vctrl:.6g}",
        _wire(["ref", "fb", "up", "upb", "dn", "dnb", "nbias", "pbias", "icp_ref", "refin", "fbin"]),
        ".ic v(xpfd.uy)={vdd} v(xpfd.dy)={vdd}",
        # At 2 ps the charge of a cycle moves by more than half a picosecond of error is worth
        f".tran 1p {PFD_START - PFD_QUIET + PFD_WINDOW + 10e-12:.6e}",
    ])


def cycle_charge(waves):
    """Charge into vctrl over the cycle, from a quiet point before the edges."""
    start = PFD_START - PFD_QUIET
    return measure.time_average(waves.time, waves["i(vctrl)"], start, start + PFD_WINDOW) * PFD_WINDOW


def reset_width(waves, level):
    """Time that up and dn are both high in the first cycle."""
    window = PFD_START - PFD_QUIET
    found = {}
    for name in ("up", "dn"):
        for edge in ("rise", "fall"):
            times = measure.crossings(waves.time, waves[f"v({name})"], level, edge)
            times = times[times > window]
            if times.size == 0:
                raise measure.MeasureError(f"no {edge} of {name} in the first cycle")
            found[name, edge] = times[0]
    width = min(found["up", "fall"], found["dn", "fall"]) - max(found["up", "rise"], found["dn", "rise"])
    if not width > 0:
        raise measure.MeasureError(f"up and dn do not overlap ({width * 1e12:.2f} ps)")
    return float(width)


def zero_charge_error(errors, charges):
    """The fb - ref error where the cycle's charge is zero, on the line through the measured points."""
    errors, charges = np.asarray(errors, dtype=float), np.asarray(charges, dtype=float)
    if errors.size < 2 or errors.shape != charges.shape or not np.all(np.isfinite(charges)):
        raise measure.MeasureError(f"the offset needs two or more charges, got {charges}")
    slope, intercept = np.polyfit(errors, charges, 1)
    if not slope > 0:
        raise measure.MeasureError(f"the cycle's charge does not rise as fb comes later ({slope:.3g} C/s)")
    return float(-intercept / slope)


def pfd_timing(vctrl, icode, folder):
    """dict(t_rst=, offset=): the reset width and the fb - ref error at zero charge per cycle."""
    vdd = spicerun.corner()["vdd"]
    errors = (0.0, PFD_PROBE_ERROR)
    names = ("pfd_zero", "pfd_late")
    probes = ["i(vctrl)", "v(up)", "v(dn)"]
    runs = _parallel([lambda name=name, error=error: _plain(name, pfd_deck(PFD_START, PFD_START + error, vctrl, icode),
                                                           probes, folder)
                      for name, error in zip(names, errors)])
    return {"t_rst": reset_width(runs[0], vdd / 2),
            "offset": zero_charge_error(errors, [cycle_charge(waves) for waves in runs])}


def pfd_skew(t_rst, offset, up, down):
    """Skew on fb, as the model's PFD sees it, that puts the model's lock at the measured offset.

    The model's pump alone settles where up and down charge balance over the
    reset: fb late by t_rst (down - up) / up, or early by t_rst (up - down) / down.
    """
    model_offset = t_rst * (down - up) / (up if down >= up else down)
    return model_offset - offset


# Divider chain

DIVIDER = decks.DIVIDER
EDGE = 20e-12
SOURCE_OHMS = 100
DIVIDER_MAX_STEP = 4e-12
DIVIDER_STEPS = (4e-12, 2e-12, 1e-12)
CLEAR_END = 0.6e-9

# Gate load of the charge pump's switches on each PFD output
CHARGE_PUMP_SWITCH = 8e-15

# Clock input capacitance of the ripple counter, which loads pre_out in the
# runs without it (charge drawn on its rising edges at tt, over vdd)
COUNTER_INPUT = 0.36e-15


def _level(bit):
    return "{vdd}" if bit else "0"


def step_source(name, node, time):
    """Falls at time, so that the driving inverter's output rises."""
    return f"V{name} {node} 0 pwl(0 {{vdd}} {time - EDGE / 2:.6g} {{vdd}} {time + EDGE / 2:.6g} 0)"


def pulse_source(name, node, start, stop):
    """Low from start to stop, so that the driving inverter's output is high."""
    return (f"V{name} {node} 0 pwl(0 {{vdd}} {start - EDGE / 2:.6g} {{vdd}} {start + EDGE / 2:.6g} 0 "
            f"{stop - EDGE / 2:.6g} 0 {stop + EDGE / 2:.6g} {{vdd}})")


def buffered(name, node, source_line):
    """A source with real edges and source resistance, through a kit inverter."""
    return "\n".join([
        source_line,
        f"R{name} {node}_source {node}_r {SOURCE_OHMS}",
        f"x{name}driver 0 vdd {node}_r {node} INVx2_ASAP7_75t_R",
    ])


def divider_deck(n, release, stop, ring_period, gate=None, largest=DIVIDER_MAX_STEP):
    """Clock source, buffered as in the top, into the divider chain, and the counter when gated.

    largest is the transient's largest step, a number or decks.STEP_MARK.
    """
    p1, p0, swallow = DIVIDER[n]
    count_ports = " ".join(f"count{bit}" for bit in range(9, -1, -1))
    half = ring_period / 2 - EDGE
    lines = [
        "vsup vdd 0 {vdd}",

        # ring p0 and the top's tap inverter
        f"Vring p0_source 0 pulse({{vdd}} 0 0 {EDGE:.6g} {EDGE:.6g} {half:.6g} {ring_period:.6g})",
        f"Rring p0_source p0_r {SOURCE_OHMS}",
        "xringdriver 0 vdd p0_r p0 INVx2_ASAP7_75t_R",
        "xtap 0 vdd p0 clk INVx2_ASAP7_75t_R",

        # release, launched by the reference edge through one gate
        buffered("release", "rstb", step_source("release", "rstb_source", release)),

        # codes
        f"Vp1 p1 0 {_level(p1)}",
        f"Vp0 p0code 0 {_level(p0)}",
        f"Vs s 0 {_level(swallow)}",
        "Vpreload preload 0 {vdd}",

        # divider chain
        "xprescaler vdd 0 rstb clk mc pre_out prescaler",
        "xdivider vdd 0 rstb pre_out p1 p0code s preload mc fb program_divider",

        # PFD as the fb load. Its reference input is held low, so its fb gate
        # switches on every edge but it never resets: ngspice stops with
        # "timestep too small" in that reset at ff with steps above 2 ps.
        "Vreference ref 0 0",
        "Vpfd_enable pfd_enable 0 {vdd}",
        "xpfd vdd 0 pfd_enable ref fb up upb dn dnb pfd",
    ]
    lines += [f"Cswitch_{net} {net} 0 {CHARGE_PUMP_SWITCH:.6g}" for net in ("up", "upb", "dn", "dnb")]
    nets = ["p0", "clk", "rstb", "mc", "pre_out", "fb", "up", "upb", "dn", "dnb"]

    # counter, outputs into logic inputs
    if gate:
        lines += [
            f"xcounter vdd 0 pre_out gate clear {count_ports} ripple_counter",
            buffered("clear", "clear", pulse_source("clear", "clear_source", 0.2e-9, CLEAR_END)),
            buffered("gate", "gate", pulse_source("gate", "gate_source", *gate)),
        ]
        lines += [f"xcountload{bit} 0 vdd count{bit} count_load{bit} INVx1_ASAP7_75t_R" for bit in range(10)]
        nets += ["gate", "clear"] + [f"count{bit}" for bit in range(10)]
    else:
        # The counter's clock input in its place, to keep runs short
        lines.append(f"Ccounter pre_out 0 {COUNTER_INPUT:.6g}")

    lines.append(_wire(nets))

    # The kit models' operating point can fail at ss, so every run starts from
    # zero and the resets set each state before the release.
    largest = largest if isinstance(largest, str) else f"{largest:.6g}"
    lines.append(f".tran 1p {stop:.6g} 0 {largest} uic")
    return "\n".join(lines)


DIVIDER_PROBES = ["v(clk)", "v(pre_out)", "v(fb)"]


def fb_delays(clk, pre_out, fb):
    """Delay from the clk edge that launches each fb edge: clk to prescaler output, then to fb."""
    for name, times in (("clk", clk), ("prescaler output", pre_out), ("fb", fb)):
        if not np.all(np.isfinite(times)):
            raise measure.MeasureError(f"{name} edge times hold a non-number")
    delays = []
    for time in fb:
        before = pre_out[pre_out < time]
        if before.size == 0:
            continue
        launch = clk[clk < before[-1]]
        if launch.size == 0:
            continue
        delays.append(time - launch[-1])
    if not delays:
        raise measure.MeasureError("no fb edge with a launching prescaler and clk edge")
    return np.array(delays)


def launching_edge(clk, pre_out, fb_time):
    """The clk edge that launched the fb edge at fb_time."""
    before = pre_out[pre_out < fb_time]
    launch = clk[clk < before[-1]] if before.size else clk[:0]
    if launch.size == 0:
        raise measure.MeasureError(f"no launching clk edge before the fb edge at {fb_time:.4g} s")
    return float(launch[-1])


# Release timing in ring periods: a few clocks in reset first, then the
# release one fb delay after a clk edge, as in lock. The run ends just after
# the first fb edge, whose delay from its clk edge was within 0.2 ps of the
# later edges' at tt.
DIVIDER_RESET_PERIODS = 4
DELAY_GUESS = 60e-12
CLK_GUESS = 25e-12
DIVIDER_TAIL = 0.25e-9


def first_edge(clk, pre_out, fb, release, n, period, delay):
    """first_edge_cycles for a release in lock phase, one delay after a clk edge.

    The run's release lies near, not exactly on, that phase, so the clk edge
    before release - delay stands for the lock-phase anchor.
    """
    after = fb[fb > release]
    if after.size == 0:
        raise measure.MeasureError(f"N = {n}: no fb edge after release")
    launch = launching_edge(clk, pre_out, after[0])
    anchors = clk[clk <= release - delay + period / 2]
    if anchors.size == 0:
        raise measure.MeasureError(f"N = {n}: no clk edge before the release")
    return (launch - (float(anchors[-1]) + delay)) / period - n


def divider_timing(ns, folder):
    """dict(delay=, first_edge_cycles={n: cycles}), each N clocked at N f_ref."""
    vdd = spicerun.corner()["vdd"]
    plans = {}
    for n in ns:
        period = 1 / (n * F_REF)
        # clk rises one inverter pair after the source's rising edge at half a period
        anchor = (DIVIDER_RESET_PERIODS + 0.5) * period + EDGE / 2 + CLK_GUESS
        release = anchor + DELAY_GUESS
        body = divider_deck(n, release, release + n * period + DIVIDER_TAIL, period, largest=decks.STEP_MARK)
        plans[n] = (period, release, body)

    def one(n):
        waves = _transient(f"divider_n{n}", plans[n][2], DIVIDER_PROBES, folder, DIVIDER_STEPS)
        return [measure.crossings(waves.time, waves[probe], vdd / 2) for probe in DIVIDER_PROBES]

    edges = dict(zip(plans, _parallel([lambda n=n: one(n) for n in plans])))
    delays = []
    for n, (clk, pre_out, fb) in edges.items():
        after = fb[fb > plans[n][1]]
        if after.size == 0:
            raise measure.MeasureError(f"N = {n}: no fb edge after release")
        delays.append(fb_delays(clk, pre_out, after[:1])[0])
    delay = float(np.median(delays))
    cycles = {n: float(first_edge(clk, pre_out, fb, plans[n][1], n, plans[n][0], delay))
              for n, (clk, pre_out, fb) in edges.items()}
    return {"delay": delay, "first_edge_cycles": cycles}


# Standby

# The blocks with a device on vctrl, the filter's zero node or vcentre, as the
# top has them in standby. They share only the supply and the held vctrl and vcentre,
# so each is solved alone and the currents add: together their operating
# point fails over to a transient one, which leaves charging currents of
# nanoamperes behind.
# The dc sweep and the noise run of the integrator found no operating point at
# ff and -40 C with 1 Tohm on the series node, and did with 100 Gohm. Either
# way the node reaches vcentre only through the open n switch.
SERIES_SHUNT = 1e12
SERIES_SHUNT_OPEN = 1e11


def series_shunt(instance, ohms=SERIES_SHUNT, noisy=True):
    """A shunt on the centring block's preset series node.

    That node sits between two off devices, and with only the 1e16 ohm shunt
    the kit models' operating point is not found there. At most 0.3 pA flows
    in 1 Tohm, and it moved vcentre's standby current at tt by under 0.1 pA.
    """
    return f"Rshunt_{instance} {instance}.pseries 0 {ohms:.3g}" + ("" if noisy else " noisy=0")


def standby_groups():
    return {
        "pump": ["xbias vdd 0 vdd nbias pbias icp_ref bias",
                 "xpfd vdd 0 0 0 0 up upb dn dnb pfd",
                 pump_instance("xcp", "0", "up", "upb", "dn", "dnb", "icode", "vctrl")],
        "filter": [filter_instance()],
        "centring": ["xcentring vdd 0 0 vdd 0 vctrl vcentre centring", series_shunt("xcentring")],
        "ring": ["xring vdd 0 0 vctrl vcentre band4 band3 band2 band1 band0 p0 p45 p90 p135 p180 p225 p270 p315 ring"],
        "monitor": ["xmonitor vdd 0 0 0 vcentre vc_high vc_low vcentre_monitor"],
    }


def standby_deck(group, vctrl, band, icode, vcentre, temperature=None):
    """One block group in standby (bias on; PFD, pump, ring and centring off; filter idle), vctrl and vcentre held."""
    return "\n".join([
        f'.include "{spicerun.project_file("spice/ring.sp")}"',
        f".options rshunt={SHUNT:.3g}",
        "" if temperature is None else f".temp {temperature:g}",
        "Vdd vdd 0 {vdd}",
        *standby_groups()[group],
        _code_sources("icode", icode, pump_bits()),
        _code_sources("band", band, 5),
        f"Vhold vctrl 0 {vctrl:.6g}",
        f"Vcentre vcentre 0 {vcentre}",
    ])


# At ff and -40 C the kit models' operating point of the off blocks does not
# converge, so such a group is solved again 10 C warmer, up to 25 C. Leakage
# grows with temperature, so the droop then errs high. Which temperatures
# converge changes from one lock point to the next (the centring group at ff
# failed at 20 C alone of 10 to 50 C), so the steps are short. A short
# transient operating point keeps each failed try to seconds.
STANDBY_WARMER = 10.0
STANDBY_WARMEST = 25.0
SHORT_TRANSIENT_OP = "optran 1 1 1 1n 2n 0"


def standby_temperatures(corner_temp):
    warmest = max(corner_temp, STANDBY_WARMEST)
    temperatures = [corner_temp]
    while temperatures[-1] + STANDBY_WARMER <= warmest:
        temperatures.append(temperatures[-1] + STANDBY_WARMER)
    if temperatures[-1] < warmest:
        temperatures.append(warmest)
    return temperatures


# Where a group's operating point last converged, so a later lock point starts there
_standby_start = {}


def standby_leakage(folder, vctrl, band, icode, n, vcentre=None):
    """(current into the source holding vctrl in A, warmest temperature that an operating point needed).

    n sets nothing that touches vctrl and only names the runs.
    """
    held, _, temperature = standby_currents(folder, vctrl, band, icode, n, vcentre)
    return held, temperature


def standby_currents(folder, vctrl, band, icode, n, vcentre=None):
    """(current into the source holding vctrl, current into the source holding vcentre, both in A, and the
    warmest temperature that an operating point needed)."""
    corner_temp = spicerun.corner()["temp"]
    vcentre = "{vdd/2}" if vcentre is None else f"{vcentre:.6g}"
    vctrl = float(f"{vctrl:.6g}")

    # A one-point dc sweep, because an op plot has no scale for wrdata
    control = f"{SHORT_TRANSIENT_OP}\ndc Vhold {vctrl:.6g} {vctrl:.6g} 1\nlet held = i(Vhold)\nlet centred = i(Vcentre)"

    def held(group):
        for temperature in standby_temperatures(_standby_start.get((folder, group), corner_temp)):
            label = f"standby_n{n}_{group}" + ("" if temperature == corner_temp else f"_{temperature:+.0f}c")
            deck = standby_deck(group, vctrl, band, icode, vcentre, None if temperature == corner_temp else temperature)
            try:
                table = _table(label.replace("+", "p").replace("-", "m"), deck, control, ["held", "centred"], folder,
                               "v-sweep", vctrl, steady=True)
            except Unsteady:
                continue
            _standby_start[folder, group] = temperature
            return float(table["held"][0]), float(table["centred"][0]), temperature
        raise spicerun.SimulationError(f"standby {group}: no operating point from {corner_temp:g} to {temperature:g} C")

    found = _parallel([lambda group=group: held(group) for group in standby_groups()])
    return (sum(current for current, _, _ in found), sum(current for _, current, _ in found),
            max(temperature for _, _, temperature in found))


def standby_droop(folder, vctrl, band, icode, n, capacitance=None, vcentre=None):
    """vctrl's droop in standby (V/s, signed): the current that a source holding vctrl
    must give, over C1 + C2 (measured by filter_values unless given)."""
    if capacitance is None:
        values = filter_values(folder)
        capacitance = values["c1"] + values["c2"]
    return leakage_droop(standby_leakage(folder, vctrl, band, icode, n, vcentre)[0], capacitance)


def leakage_droop(source_current, capacitance):
    """dvctrl/dt once the source is gone.

    ngspice gives a source's current as flowing into its + node from the
    circuit, so a circuit that leaks charge out of vctrl makes it negative.
    """
    if not (math.isfinite(source_current) and capacitance > 0):
        raise measure.MeasureError(f"droop from {source_current} A on {capacitance} F")
    return source_current / capacitance


# Centring path

CENTRING_POINTS = 7
CENTRING_FIT_SPAN = 0.02
CENTRING_PERIOD_MARGIN = 1.4

# Below these the path does nothing that the model could use
LEAST_GM = 1e-9
LEAST_TUNING = 0.01


def integrator_deck():
    """Two integrators on one vctrl: one with vcentre held at vdd/2, one left to settle where its output limits."""
    return "\n".join([
        f".options rshunt={SHUNT:.3g}",
        "Vdd vdd 0 {vdd}",
        "Vctrl vctrl 0 {vdd/2}",
        "Vheld held 0 {vdd/2}",
        "xheld vdd 0 vdd 0 0 vctrl held centring",
        "xfree vdd 0 vdd 0 0 vctrl free centring",
        series_shunt("xheld", SERIES_SHUNT_OPEN),
        series_shunt("xfree", SERIES_SHUNT_OPEN),
        _wire(["held", "free"]),
    ])


def tanh_fit(x, current):
    """(gm, imax) of I = imax tanh(gm x / imax), started from the slope at x = 0 and the largest |I|."""
    x, current = np.asarray(x, dtype=float), np.asarray(current, dtype=float)
    if x.size < 5 or x.shape != current.shape or not np.all(np.isfinite(current)):
        raise measure.MeasureError("the integrator's current sweep is short or holds a non-number")
    near = np.abs(x) <= CENTRING_FIT_SPAN
    if np.count_nonzero(near) < 2:
        raise measure.MeasureError("the integrator's sweep has too few points about vdd/2")
    gm = float(np.polyfit(x[near], current[near], 1)[0])
    if not abs(gm) >= LEAST_GM:
        raise measure.MeasureError(f"the centring integrator has no gain ({gm:.3g} S)")
    imax = float(np.max(np.abs(current)))

    def residual(values):
        return (values[1] * np.tanh(values[0] * x / values[1]) - current) / imax

    fitted = least_squares(residual, [gm, imax], x_scale=[abs(gm), imax])
    return float(fitted.x[0]), float(abs(fitted.x[1]))


def centring_integrator(folder):
    """gm, limit current, output range and capacitance of the centring integrator."""
    spicerun.project_file("spice/centring.sp")
    vdd = spicerun.corner()["vdd"]
    low, high = decks.WINDOW_MARGIN, vdd - decks.WINDOW_MARGIN
    steps = 40
    control = "\n".join([f"dc Vctrl {low:.6g} {high:.6g} {(high - low) / steps:.9g}",
                         "let current = i(Vheld)", "let level = v(free)"])
    table = _table("centring_dc", integrator_deck(), control, ["current", "level"], folder, "v-sweep", high)

    # i(Vheld) is the current that the integrator pushes into the held node
    gm, limit = tanh_fit(table["v-sweep"] - vdd / 2, table["current"])
    ends = table["level"][0], table["level"][-1]

    capacitance = centring_capacitance(folder)
    return {"centring_gm": gm, "centring_current": limit, "centring_c": capacitance,
            "vcentre_low": float(min(ends)), "vcentre_high": float(max(ends))}


# vcentre's preset from either rail, sampled for the model
PRESET_RUN = 2e-6
PRESET_SAMPLE = 5e-9
PRESET_STILL = 1e-3


def preset_deck(vdd):
    """The centring block with en, hold and preset high from the start, as the sequencer drives them from its
    first START cycle, and the parked ring's centring stage on vcentre; one copy from 0 V and one from vdd."""
    import centring as centring_bench

    lines = [f'.include "{spicerun.project_file("spice/ring.sp")}"', f".options rshunt={SHUNT:.3g}",
             "Vdd vdd 0 {vdd}", "Von on 0 {vdd}", "Voff off 0 0", "Vctrl vctrl 0 {vdd/2}"]
    for name in ("low", "high"):
        node = f"vcentre_{name}"
        lines += [f"xcentring_{name} vdd 0 on on on vctrl {node} centring",
                  f"xring_{name} vdd 0 off vctrl {node} off on on on on p0_{name} p45_{name} p90_{name} "
                  f"p135_{name} p180_{name} p225_{name} p270_{name} p315_{name} ring",
                  f"Cw_{node} {node} 0 {{wire_cap}}",
                  centring_bench.initial_state(f"centring_{name}", 1, 1, 1, vdd)]
    lines += [f".ic v(vcentre_low)=0 v(vcentre_high)={vdd:.6g}",
              f".tran 0.1n {PRESET_RUN:.6g} 0 {decks.STEP_MARK} uic"]
    return "\n".join(lines)


def preset_samples(time, low, high, sample=PRESET_SAMPLE, still=PRESET_STILL):
    """(times, from_low, from_high) on a grid of sample, each path made monotonic toward its end.

    Each path must have stopped moving (under still over its last tenth) and
    the two must end on one level.
    """
    time, low, high = (np.asarray(values, dtype=float) for values in (time, low, high))
    if time.size < 3 or not (time.shape == low.shape == high.shape) or not np.all(np.isfinite(low + high)):
        raise measure.MeasureError("the preset run is short or holds a non-number")
    grid = np.arange(0.0, time[-1] + sample / 2, sample)
    paths = []
    for name, values, toward in (("low", low, np.maximum), ("high", high, np.minimum)):
        last = values[time >= time[-1] * 0.9]
        if np.ptp(last) > still:
            raise measure.MeasureError(f"vcentre from the {name} rail still moves {np.ptp(last) * 1e3:.3g} mV "
                                       f"at the end of the preset run")
        paths.append(toward.accumulate(np.interp(grid, time, values)))
    if paths[0][-1] > paths[1][-1] + still:
        raise measure.MeasureError(f"the preset from either rail ends on different levels "
                                   f"({paths[0][-1]:.4f} and {paths[1][-1]:.4f} V)")
    return [float(value) for value in grid], *([float(value) for value in path] for path in paths)


def preset_trajectory(folder):
    """The Parameters fields of vcentre's preset from either rail."""
    spicerun.project_file("spice/centring.sp")
    vdd = spicerun.corner()["vdd"]
    waves = _transient("vcentre_preset", preset_deck(vdd), ["v(vcentre_low)", "v(vcentre_high)"], folder,
                       ["1n", "0.2n"])
    times, low, high = preset_samples(waves.time, waves["v(vcentre_low)"], waves["v(vcentre_high)"])
    return {"preset_times": times, "preset_from_low": low, "preset_from_high": high}


def centring_levels(low, high, vdd):
    """Staircase levels across the integrator's range, vdd/2 among them."""
    levels = set(np.round(np.linspace(low, high, CENTRING_POINTS - 1), 6)) | {round(vdd / 2, 6)}
    return sorted(levels)


def centring_table(folder, band, low, high, period=None):
    """(vcentre points, relative frequency change against vdd/2) at vctrl = vdd/2."""
    vdd = spicerun.corner()["vdd"]
    levels = centring_levels(low, high, vdd)
    period = CENTRING_PERIOD_MARGIN * (period or SLOWEST_PERIOD / CENTRING_PERIOD_MARGIN)
    first = decks.RING_RELEASE + (decks.START_UP_PERIODS - decks.SETTLE_PERIODS) * period
    dwell = (decks.SETTLE_PERIODS + decks.MEASURE_PERIODS) * period
    source, windows, stop = decks.staircase(levels, first, dwell, decks.SETTLE_PERIODS * period, ramp_to=vdd / 2)
    body = decks.ring_deck(band, "{vdd/2}", stop, vcentre=source)
    step = min(period / decks.STEPS_PER_PERIOD, decks.LARGEST_STEP)
    waves = _transient(f"centring_b{band:02d}", body, ["v(p0)"], folder, [step, step * RETRY_STEP_FACTOR])
    frequencies = np.array(decks.frequencies(waves, "v(p0)", windows, vdd))
    middle = frequencies[levels.index(round(vdd / 2, 6))]
    table = frequencies / middle - 1
    if not np.ptp(table) >= LEAST_TUNING:
        raise measure.MeasureError(f"vcentre moves band {band} by only {np.ptp(table) * 100:.2f} % over its range")
    return [float(level) for level in levels], [float(value) for value in table]


def relative_surface(levels, by_level, middle):
    """Relative frequency change [vcentre][vctrl] against the row at vcentre = middle."""
    if middle not in by_level or set(by_level) != set(levels):
        raise measure.MeasureError(f"the surface needs a frequency row at each of {levels}, middle {middle} among them")
    base = np.asarray(by_level[middle], dtype=float)
    rows = [np.asarray(by_level[level], dtype=float) for level in levels]
    if any(row.shape != base.shape for row in rows) or not np.all(base > 0):
        raise measure.MeasureError("the surface's rows are ragged or hold a frequency that is not positive")
    return [[float(value) for value in row / base - 1] for row in rows]


def centring_surface(folder, band, low, high, curve, period=None):
    """(vcentre points, table at vctrl = vdd/2, surface [vcentre][vctrl] over decks.control_levels) in band,
    the ring loaded as in the chip; curve is the band at vcentre = vdd/2."""
    vdd = spicerun.corner()["vdd"]
    levels = centring_levels(low, high, vdd)
    middle = round(vdd / 2, 6)
    period = CENTRING_PERIOD_MARGIN * (period or SLOWEST_PERIOD / CENTRING_PERIOD_MARGIN) / PERIOD_MARGIN
    others = [level for level in levels if level != middle]

    def row(level):
        label = f"surface{levels.index(level)}_b"
        return band_tuning([band], folder, vcentre=f"{level:.6g}", periods={band: period}, label=label)[band]

    by_level = dict(zip(others, _parallel([lambda level=level: row(level) for level in others])))
    by_level[middle] = curve
    surface = relative_surface(levels, by_level, middle)
    at = int(np.argmin(np.abs(np.asarray(decks.control_levels(vdd)) - vdd / 2)))
    table = [row[at] for row in surface]
    if not np.ptp(table) >= LEAST_TUNING:
        raise measure.MeasureError(f"vcentre moves band {band} by only {np.ptp(table) * 100:.2f} % over its range")
    return [float(level) for level in levels], table, surface


def centring(folder, band, period=None):
    """The Parameters fields of the centring path, measured with the ring in band."""
    values = centring_integrator(folder)
    values["vcentre_points"], values["centring_table"] = centring_table(
        folder, band, values["vcentre_low"], values["vcentre_high"], period)
    return values


def monitor_thresholds(low, high):
    """10 % of the vcentre range inside each end."""
    if not high > low:
        raise measure.MeasureError(f"vcentre's range {low:.4g} to {high:.4g} V is empty")
    return low + 0.1 * (high - low), high - 0.1 * (high - low)


# Lock detector and vcentre monitor

# Up leading only, because the detector's difference gate is symmetric and
# the monitors bench shows both orders within a picosecond.
WINDOW_WIDTHS_PS = tuple(range(8, 46))

# Monitor sweeps in the direction that a drift takes, 2 mV a strobe with the
# threshold half-way between two strobes
MONITOR_SETTLE = 2
MONITOR_SPAN = 0.013
MONITOR_RAMP = 13

# Each measured trip must lie within this share of the vcentre range of the
# point 10 % inside the range's end.
MONITOR_TOLERANCE = 0.05


def lock_window(folder):
    """The difference-pulse width (s) from which the lock detector toggles, from one run."""
    vdd = spicerun.corner()["vdd"]
    cycles = [monitors.Cycle(width * 1e-12) for width in WINDOW_WIDTHS_PS]
    waves = _transient("lock_window", monitors.detector_deck(cycles), monitors.DETECTOR_PROBES, folder,
                       monitors.detector_steps())
    results = monitors.cycle_results(waves, cycles, vdd)
    return monitors.window([width for width, _ in results], [toggles for _, toggles in results])


def monitor_schedule(vdd):
    """vcentre at each strobe, rising through the high threshold and then falling through the low one,
    and the slices of the two sweeps."""
    high, low = monitors.HIGH_FRACTION * vdd, monitors.LOW_FRACTION * vdd
    rising = np.linspace(high - MONITOR_SPAN, high + MONITOR_SPAN, MONITOR_RAMP + 1)
    falling = np.linspace(low + MONITOR_SPAN, low - MONITOR_SPAN, MONITOR_RAMP + 1)
    levels = np.concatenate(([rising[0]] * MONITOR_SETTLE, rising, [falling[0]] * MONITOR_SETTLE, falling))
    high_sweep = slice(MONITOR_SETTLE, MONITOR_SETTLE + rising.size)
    low_sweep = slice(high_sweep.stop + MONITOR_SETTLE, levels.size)
    return levels, high_sweep, low_sweep


def monitor_trips(folder):
    """(low, high) vcentre at which the monitor trips, from one run."""
    vdd = spicerun.corner()["vdd"]
    levels, high_sweep, low_sweep = monitor_schedule(vdd)
    waves = _transient("monitor_trips", monitors.monitor_deck(levels), monitors.MONITOR_PROBES, folder,
                       monitors.MONITOR_STEPS)
    vcentre, high_outputs = monitors.decisions(waves, "v(high)", levels.size, vdd)
    _, low_outputs = monitors.decisions(waves, "v(low)", levels.size, vdd)
    high = monitors.trip(vcentre[high_sweep], high_outputs[high_sweep], False, True)
    low = monitors.trip(vcentre[low_sweep], low_outputs[low_sweep], False, True)
    return low, high


def check_trips(trips, range_low, range_high):
    """The trips, each within MONITOR_TOLERANCE of the centring range of the point 10 % inside its end."""
    tolerance = MONITOR_TOLERANCE * (range_high - range_low)
    for name, found, target in zip(("low", "high"), trips, monitor_thresholds(range_low, range_high)):
        if not abs(found - target) <= tolerance:
            raise measure.MeasureError(f"the monitor's {name} trip at {found:.4f} V is more than {tolerance * 1e3:.1f} "
                                       f"mV from {target:.4f} V, 10 % inside the centring range")
    return trips


def centring_slope(points, table, vdd):
    """Relative frequency change per volt of vcentre at vdd/2, from the table's neighbours of that point."""
    points, table = np.asarray(points, dtype=float), np.asarray(table, dtype=float)
    at = int(np.argmin(np.abs(points - vdd / 2)))
    low, high = max(at - 1, 0), min(at + 1, points.size - 1)
    if high == low:
        raise measure.MeasureError("the centring table has one point")
    return float((table[high] - table[low]) / (points[high] - points[low]))


# Held-band drift

DRIFT_WINDOW_PERIODS = 6


def line_slope(x, y, at):
    """Slope of the straight line through the points, over its value at `at`."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.size < 2 or np.ptp(x) == 0 or not np.all(np.isfinite(y)):
        raise measure.MeasureError(f"a drift needs two or more distinct points, got {list(x)}")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope / (slope * at + intercept))


def drift(folder, band, period=None):
    """(drift_supply per V, drift_temp per K) of the band at vctrl = vcentre = vdd/2."""
    corner = spicerun.corner()
    vdd, temp = corner["vdd"], corner["temp"]
    period = PERIOD_MARGIN * (period or SLOWEST_PERIOD / PERIOD_MARGIN)

    # Supply: the corner's level first, then the ends of the range
    supplies = list(dict.fromkeys([vdd, *SUPPLY_RANGE]))
    first = decks.RING_RELEASE + (decks.START_UP_PERIODS - decks.SETTLE_PERIODS) * period
    dwell = (decks.SETTLE_PERIODS + decks.MEASURE_PERIODS) * period
    source, windows, stop = decks.staircase(supplies, first, dwell, decks.SETTLE_PERIODS * period)
    body = decks.ring_deck(band, "{vdd/2}", stop)
    held = f"vsup vdd 0 {decks.RAMP}"
    if held not in body:
        raise spicerun.SimulationError("the ring deck's supply line has changed; the drift run cannot step it")
    body = body.replace(held, f"vsup vdd 0 {source}")
    step = min(period / decks.STEPS_PER_PERIOD, decks.LARGEST_STEP)

    # Temperature: each end of the range that the corner is not at
    temperatures = [value for value in TEMPERATURE_RANGE if value != temp]
    start = decks.RING_RELEASE + decks.START_UP_PERIODS * period
    window = [(start, start + DRIFT_WINDOW_PERIODS * period)]
    heated = decks.ring_deck(band, "{vdd/2}", window[0][1])

    tasks = [lambda: _transient(f"drift_supply_b{band:02d}", body, ["v(p0)"], folder, [step, step * RETRY_STEP_FACTOR])]
    tasks += [lambda value=value: _transient(f"drift_temp{value:+.0f}_b{band:02d}".replace("+", "p").replace("-", "m"),
                                             heated + f"\n.temp {value:g}", ["v(p0)"], folder,
                                             [step, step * RETRY_STEP_FACTOR])
              for value in temperatures]
    runs = _parallel(tasks)

    by_supply = decks.frequencies(runs[0], "v(p0)", windows, vdd)
    by_temperature = [decks.frequencies(waves, "v(p0)", window, vdd)[0] for waves in runs[1:]]
    at_corner = by_supply[0]
    supply = line_slope(supplies, by_supply, vdd)
    temperature = line_slope([temp, *temperatures], [at_corner, *by_temperature], temp)
    return supply, temperature


# Calibration of the pump code, as the logic does it

KV_PRESETS = (1, 3)
KV_FRACTIONS = (0.31, 0.69)
KV_SETTLE = 8
KV_COUNT = 64

# The prescaler divides by 2 while the divider is held in reset
PRESCALE = 2


def preset_counts(params, n, band, vdd=None, temp=None, oscillator=None):
    """Ripple counts over KV_COUNT reference cycles at the two K_v presets, vcentre preset and held."""
    loop = Loop(params, n, oscillator, band, ring_running=True)
    counts = []
    for preset in KV_PRESETS:
        for index in range(KV_SETTLE + KV_COUNT + 1):
            outputs = loop.step(Inputs(en_cp=False, pfd_enable=False, divider_release=False, vctrl_preset=preset,
                                       centre_preset=True, centre_hold=True, count_clear=index < KV_SETTLE,
                                       count_gate=KV_SETTLE <= index < KV_SETTLE + KV_COUNT, vdd=vdd, temp=temp))
        counts.append(outputs.ripple_count)
    return counts


def kv_from_counts(counts, vdd, f_ref=F_REF):
    """K_v in Hz/V from the counts at the two presets."""
    low, high = counts
    span = (KV_FRACTIONS[1] - KV_FRACTIONS[0]) * vdd
    return (high - low) * PRESCALE * f_ref / KV_COUNT / span


def calibrated_code(params, n, band, vdd=None, temp=None, oscillator=None):
    """(K_v, icode) that the calibration finds in band at the given supply and temperature."""
    vdd = params.vdd if vdd is None else vdd
    counts = preset_counts(params, n, band, vdd, temp, oscillator)
    kv = kv_from_counts(counts, vdd, params.f_ref)
    if not kv > 0:
        raise measure.MeasureError(f"N = {n}, band {band}: K_v counts {counts} are not rising")
    return kv, cp_code(kv, n)


# Everything at once

def pump_at(params, icode, vctrl):
    """(up, down) in A at vctrl, from the measured sweeps."""
    up = float(np.interp(vctrl, params.cp_vctrl, params.cp_up[icode]))
    down = float(np.interp(vctrl, params.cp_vctrl, params.cp_down[icode]))
    return up, down


def worst_droop(rates):
    """The droop of largest magnitude, sign kept."""
    rates = list(rates)
    if not rates:
        raise measure.MeasureError("no droop was measured")
    return max(rates, key=abs)


class CentringUnmeasured(RuntimeError):
    """The centring path could not be measured; partial holds the rest, with the centring at its defaults."""

    def __init__(self, message, partial, lock_points):
        super().__init__(message)
        self.partial = partial
        self.lock_points = lock_points


def parameters(corner, folder, ns=range(12, 17), notes=None):
    """(Parameters, lock_points) at the corner: lock_points[n] = dict(band=, vctrl=, icode=) at vcentre = vdd/2.

    notes, where given, receives standby_temp_c, the warmest temperature that
    a standby operating point needed, and vcentre_leakage, the current into
    the source holding vcentre in standby (A). Raises CentringUnmeasured with the rest
    of the parameters when the centring path fails.
    """
    ns = list(ns)
    notes = {} if notes is None else notes
    vdd = corner["vdd"]
    middle_n = ns[len(ns) // 2]

    # Tasks wait only on tasks submitted before them, so a pool of any size
    # works through them in order
    with ThreadPoolExecutor(max_workers=spicerun.worker_count(16)) as pool:
        locking = pool.submit(_lock_bands, folder, ns)
        filtering = pool.submit(filter_values, folder)
        pumping = pool.submit(cp_currents, range(1 << pump_bits()), folder)
        dividing = pool.submit(divider_timing, ns, folder)
        integrating = pool.submit(centring_integrator, folder)
        presetting = pool.submit(preset_trajectory, folder)
        windowing = pool.submit(lock_window, folder)
        monitoring = pool.submit(monitor_trips, folder)

        # The held-band figures are taken in the middle N's band
        chosen, curves, model = locking.result()
        band = chosen[middle_n]
        period = model.period(band)
        drifting = pool.submit(drift, folder, band, period)

        def tabling():
            found = integrating.result()
            return centring_surface(folder, band, found["vcentre_low"], found["vcentre_high"], curves[band], period)

        tabulating = pool.submit(tabling)

        filtered, (cp_vctrl, cp_up, cp_down), divided = filtering.result(), pumping.result(), dividing.result()
        provisional = Parameters(
            corner=corner["name"], vdd=vdd, temp=corner["temp"],
            r=filtered["r"], c1=filtered["c1"], c2=filtered["c2"],
            vctrl_points=[float(level) for level in decks.control_levels(vdd)],
            bands={band: [float(value) for value in curve] for band, curve in sorted(curves.items())},
            cp_vctrl=cp_vctrl, cp_up=cp_up, cp_down=cp_down,
            divider_delay=divided["delay"], first_edge_cycles=divided["first_edge_cycles"])

        lock_points = {}
        for n in ns:
            vctrl = lock_point(provisional, chosen[n], n)
            _, icode = calibrated_code(provisional, n, chosen[n])
            lock_points[n] = {"band": chosen[n], "vctrl": vctrl, "icode": icode}

        middle = lock_points[middle_n]
        timing = pool.submit(pfd_timing, middle["vctrl"], middle["icode"], folder)
        capacitance = filtered["c1"] + filtered["c2"]
        # Leakage follows vctrl, so the lowest and highest lock points bound it
        extremes = {min(lock_points, key=lambda n: lock_points[n]["vctrl"]),
                    max(lock_points, key=lambda n: lock_points[n]["vctrl"])}
        leaking = pool.submit(lambda: [standby_currents(folder, lock_points[n]["vctrl"], lock_points[n]["band"],
                                                        lock_points[n]["icode"], n) for n in sorted(extremes)])
        gearing = pool.submit(gear_ratio, folder, filtered)

        timed = timing.result()
        up, down = pump_at(provisional, middle["icode"], middle["vctrl"])
        provisional.t_rst = timed["t_rst"]
        provisional.pfd_skew = pfd_skew(timed["t_rst"], timed["offset"], up, down)
        leaked = leaking.result()
        provisional.droop_rate = worst_droop(leakage_droop(current, capacitance) for current, _, _ in leaked)
        notes["standby_temp_c"] = max(temperature for _, _, temperature in leaked)
        notes["vcentre_leakage"] = worst_droop(current for _, current, _ in leaked)
        provisional.gear_resistance_ratio = gearing.result()
        provisional.drift_supply, provisional.drift_temp = drifting.result()
        provisional.lock_window = windowing.result()

        try:
            integrator = integrating.result() | presetting.result()
            points, table, surface = tabulating.result()
            trips = check_trips(monitoring.result(), integrator["vcentre_low"], integrator["vcentre_high"])
        except (spicerun.SimulationError, measure.MeasureError, ParameterError) as error:
            raise CentringUnmeasured(f"centring path: {error}", provisional, lock_points) from error

    for name, value in integrator.items():
        setattr(provisional, name, value)
    provisional.vcentre_points, provisional.centring_table = points, table
    provisional.centring_surface = surface
    provisional.vcentre_droop_rate = leakage_droop(notes["vcentre_leakage"], integrator["centring_c"])
    provisional.monitor_low, provisional.monitor_high = trips
    return provisional, lock_points
