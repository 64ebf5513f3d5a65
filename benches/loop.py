"""Closed loop at one corner: the settling run, short runs of the whole top, and the model beside them."""

import math
import os
import resource
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, BENCHES)
sys.path.insert(1, os.path.dirname(BENCHES))
import characterise  # noqa: E402
import decks  # noqa: E402
import idle_blocks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from model import runs  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402
from model.parameters import Parameters  # noqa: E402

T_REF = decks.T_REF
LOCK_N = {"tt": 16, "ss": 16, "ff": 12}

# Lock band last found at each corner's lock N. Adjacent bands sit about 4 %
# apart, which gives the guess at another N and the jump after a miss.
LOCK_BAND = {"tt": (16, 8), "ss": (16, 1), "ff": (12, 29)}
BAND_STEP = 0.04
BAND_TRIES = 6
TOP_BAND_TRIES = 2

# A node set by .ic may start this far off, no more
START_TOLERANCE = 10e-3

# vcentre under its preset: settled within this time and to this much
PRESET_SETTLE = 2e-6
PRESET_STILL = 0.05e-3

# Time steps, finest last. ff stalls at 4 ps in both long runs, so it starts at 2 ps.
# The whole top stalls at 4 ps at tt as well, in the align, early and in-lock
# runs alike, at a reference edge on the bench's reference inverters. At 3 ps
# those runs go through at tt, for three quarters of the CPU time at 2 ps. At
# ff the top stalls at 3 ps too, so it starts at 2 ps.
STEPS = ("4p", "3p", "2p", "1p")
FIRST_STEP = {"ff": "2p"}
TOP_FIRST_STEP = {"tt": "3p", "ff": "2p"}

# Reference rising edges at REF_DELAY + k T_REF
REF_DELAY = 1.6e-9
RING_ENABLE = 0.3e-9
TOLERANCE = 5e-12
TAIL_CYCLES = 10

# Settling run: the divider is released 250 ps after reference edge 1, then 80 cycles
SETTLING = {"release_edge": 1, "release_delay": 250e-12, "cycles": 80}

# Runs of the whole top: release on the second edge, after the bias has
# started, then ten cycles. The ring's phase at release sets where the first
# fb edge lands (within half a ring period of the reference edge), so two
# short align runs find that edge, and the reference alone is then moved to
# put it where each run wants it.
TOP = {"release_edge": 1, "release_delay": 20e-12, "cycles": TAIL_CYCLES + 1}

# The align runs start vctrl this far apart. The ring runs free from the
# release to the first fb edge, which gives the top's own frequency and K_v.
ALIGN_STEP = 5e-3

# The early run starts fb well ahead, so its first correction has to pull
# vctrl down against vctrl's own recovery from the ring start.
EARLY_ERROR = -120e-12

# Runs in parallel, each ngspice single-threaded. LOOP_WORKERS lowers it on a shared machine.
WORKERS = 3


def timing(plan, shift=0.0):
    """Divider release, PFD enable (the falling reference edge after release) and stop time.

    shift moves the reference alone, and leaves the release where the plan puts it.
    """
    edge = REF_DELAY + plan["release_edge"] * T_REF
    return edge + plan["release_delay"], edge + shift + T_REF / 2, edge + shift + plan["cycles"] * T_REF + 0.5e-9


def workers():
    text = os.environ.get("LOOP_WORKERS", str(WORKERS))
    if not text.isdigit() or int(text) < 1:
        raise ValueError(f"LOOP_WORKERS must be a positive whole number, got {text!r}")
    return spicerun.worker_count(int(text))


def steps_for(corner_name, first_steps=FIRST_STEP):
    first = first_steps.get(corner_name, STEPS[0])
    return STEPS[STEPS.index(first):]


# CPU of each run

class CpuMeter:
    """CPU seconds of every ngspice this process starts, by run name.

    Runs in parallel threads share one RUSAGE_CHILDREN, so each child is read
    from /proc while it lives. A run loses its last poll interval, under a
    second against runs of minutes.
    """

    def __init__(self, interval=0.5):
        self.interval = interval
        self.seconds = {}
        self.tick = os.sysconf("SC_CLK_TCK")
        self._stop = threading.Event()
        self._thread = threading.Thread(target=self._watch, daemon=True)

    def __enter__(self):
        self._thread.start()
        return self

    def __exit__(self, *exc):
        self._stop.set()
        self._thread.join()

    def _watch(self):
        own = os.getpid()
        while not self._stop.is_set():
            self.poll(own)
            self._stop.wait(self.interval)

    def poll(self, parent):
        for entry in os.listdir("/proc"):
            if not entry.isdigit():
                continue
            try:
                with open(f"/proc/{entry}/stat") as handle:
                    ppid, ticks = read_stat(handle.read())
                if ppid != parent:
                    continue
                with open(f"/proc/{entry}/cmdline", "rb") as handle:
                    name = run_name(handle.read())
            except (OSError, ValueError):
                continue
            if name is not None:
                key = (entry, name)
                self.seconds[key] = max(self.seconds.get(key, 0.0), ticks / self.tick)

    def minutes(self):
        """Minutes by run, retries folded into their run."""
        total = {}
        for (_, name), seconds in list(self.seconds.items()):
            base = name.split("_retry")[0]
            total[base] = total.get(base, 0.0) + seconds / 60
        return total


def read_stat(text):
    """(parent pid, user + system clock ticks) from a /proc/PID/stat line."""
    fields = text[text.rindex(")") + 2:].split()
    if len(fields) < 13:
        raise ValueError(f"short stat line: {text!r}")
    return int(fields[1]), int(fields[11]) + int(fields[12])


def run_name(cmdline):
    """Run name of an ngspice command line (NUL-separated), or None for another program."""
    words = [word.decode(errors="replace") for word in cmdline.split(b"\0") if word]
    if not words or os.path.basename(words[0]) != "ngspice":
        return None
    decks_given = [word for word in words[1:] if word.endswith(".sp")]
    return os.path.basename(decks_given[-1])[:-3] if decks_given else None


# Lock band

def band_guess(corner_name, n):
    lock_n, band = LOCK_BAND.get(corner_name, LOCK_BAND["tt"])
    return int(np.clip(band + round(math.log(lock_n / n) / math.log(1 + BAND_STEP)), 0, 31))


def next_band(band, frequencies, target):
    """The band to try after one whose window misses the target: a jump by the 4 % step, at least one code."""
    middle = frequencies[len(frequencies) // 2]
    jump = round(math.log(middle / target) / math.log(1 + BAND_STEP))

    # Band 0 is the fastest, so a higher code lowers the frequency
    if frequencies[0] > target:
        jump = max(jump, 1)
    else:
        jump = min(jump, -1)
    return int(np.clip(band + jump, 0, 31))


def tune_band(band, levels, period, folder):
    """The ring bench's staircase for one band."""
    body, windows, largest_step = decks.band_deck(band, levels, period)
    waves = decks.run_with_retry(f"tune_b{band:02d}", body, ["v(p0)"], folder,
                                 [largest_step, largest_step * 0.6], "loop")
    return np.array(decks.frequencies(waves, "v(p0)", windows, float(os.environ["SIGNOFF_VDD"])))


def choose_band(corner, n, folder):
    """From the guess, jump toward the target until it sits inside a band's window."""
    target = n * decks.F_REF
    levels = decks.control_levels(corner["vdd"])
    band, seen = band_guess(corner["name"], n), {}
    for _ in range(BAND_TRIES):
        seen[band] = tune_band(band, levels, 1.15 / target, folder)
        frequencies = seen[band]
        if frequencies[0] <= target <= frequencies[-1]:
            return band, levels, frequencies
        band = next_band(band, frequencies, target)
        if band in seen:
            break
    raise spicerun.SimulationError(f"no band reaches {target / 1e9:.4g} GHz inside the window; tried {sorted(seen)}")


def lock_point(levels, frequencies, target):
    """vctrl that gives the target, K_v there, and the cubic fit about mid-window as (vmid, coefficients)."""
    if not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError(f"the lock band's tuning holds a non-number: {frequencies}")
    vmid = float(np.mean(levels))
    fit = np.polyfit(levels - vmid, frequencies, 3)
    fine = np.linspace(levels[0], levels[-1], 2001)
    curve = np.polyval(fit, fine - vmid)
    if not curve.min() <= target <= curve.max():
        raise measure.MeasureError(f"{target / 1e9:.4g} GHz lies outside the band's {curve.min() / 1e9:.4g} to {curve.max() / 1e9:.4g} GHz")
    at = int(np.argmin(abs(curve - target)))
    slope = np.polyval(np.polyder(fit), fine[at] - vmid)
    return fine[at], slope, (vmid, fit)


def matched_fit(fit, vmid, vctrl, frequency, slope):
    """The cubic with a straight line added so that it meets the given frequency and slope at vctrl."""
    x = vctrl - vmid
    extra_slope = slope - np.polyval(np.polyder(fit), x)
    extra_offset = frequency - np.polyval(fit, x) - extra_slope * x
    return np.asarray(fit, dtype=float) + np.array([0.0, 0.0, extra_slope, extra_offset])


# Runs

def preset_vcentre(vctrl, folder):
    """Where the centring block holds vcentre with its preset on, as in the top's runs.

    The preset takes hundreds of nanoseconds to get there, far longer than the
    top's runs, so they start vcentre at this value to keep it from drifting
    through them.
    """
    vdd = float(os.environ["SIGNOFF_VDD"])
    body = "\n".join([
        "Vsupply vdd 0 {vdd}",
        "Ven en 0 {vdd}",
        "Vhold hold 0 0",
        "Vpreset preset 0 {vdd}",
        f"Vctrl vctrl 0 {vctrl:.6g}",
        "xcentring vdd 0 en hold preset vctrl vcentre centring",
        "Cw_vcentre vcentre 0 {wire_cap}",
        f".ic v(vcentre)={vdd / 2:.6g}",
        f".tran {decks.STEP_MARK} {PRESET_SETTLE:.6g}",
    ])
    waves = decks.run_with_retry("vcentre_preset", body, ["v(vcentre)"], folder, ("100p", "20p"), "loop")
    final = float(waves["v(vcentre)"][-1])
    before = float(np.interp(waves.time[-1] - PRESET_SETTLE / 5, waves.time, waves["v(vcentre)"]))
    if abs(final - before) > PRESET_STILL:
        raise measure.MeasureError(f"vcentre still moves {abs(final - before) * 1e3:.3g} mV at the end of the preset run")
    return final


def held_vcentre(vcentre):
    return f".ic v(vcentre)={vcentre:.6g}"


def top_includes():
    """The chip top, with the blocks that these runs hold idle on their stand-ins (benches/idle_top.sp)."""
    return decks.top_includes() + f'\n.include "{spicerun.project_file("benches/idle_top.sp")}"'


def held_power(vcentre, folder):
    """Supply power in mW of the devices that the stand-ins drop, with their blocks held as in the top's runs."""
    with open(spicerun.project_file("spice/quadclock.sp")) as handle:
        top = handle.read()
    body, probes = idle_blocks.held_deck(top, decks.RAMP, vcentre, decks.STEP_MARK)
    waves = decks.run_with_retry("held_power", body, probes, folder, ("10p", "2p"), "loop")
    try:
        currents = idle_blocks.held_current(waves, probes)
        return idle_blocks.held_power_mw(currents, float(os.environ["SIGNOFF_VDD"]))
    except idle_blocks.StandinError as error:
        raise measure.MeasureError(f"held power: {error}") from None


def transistor_run(name, plan, band, icode, n, vctrl_start, vcentre, folder, steps, shift=0.0, stop=None):
    release, pfd_enable, end = timing(plan, shift)
    stop = stop or end
    # The pump is enabled with the divider's release and the PFD on the falling edge after it, in the
    # sequencer's order. Held on from the start, the pump's dump node was still settling at the first
    # event and added about 6 fC to it at tt.
    enables = {"en_bias": 1, "en_ring": decks.step(RING_ENABLE), "en_cp": decks.step(release),
               "en_pfd": decks.step(pfd_enable), "en_out": 1, "rstb": decks.step(release)}

    # The top's operating point does not converge at ff once vctrl and
    # vcentre are set (gmin and source stepping fail, and the fallback drops
    # the .ic values). The run therefore starts with uic: every node at zero,
    # as the supply ramp wants, apart from the filter and vcentre.
    body = "\n".join([
        top_includes(), f"Vdd vdd 0 {decks.RAMP}", decks.reference_source(REF_DELAY, shift),
        decks.top_instance(decks.static_codes(band, icode, n, enables), idle_blocks.STANDIN_TOP),
        f".ic v(vctrl)={vctrl_start:.6g} v(xtop.xfilter.zero)={vctrl_start:.6g}", held_vcentre(vcentre),
        f".tran {decks.STEP_MARK} {stop:.6g} 0 {decks.STEP_MARK} uic",
    ])
    probes = ["v(ref)", "v(fb)", "v(xtop.p0)", "v(vctrl)", "v(xtop.xfilter.zero)", "v(vcentre)", "i(vdd)"]
    waves = decks.run_with_retry(name, body, probes, folder, steps, "loop")
    # The zero node keeps the value set on C1; vctrl shares its charge with
    # the gates on it at the first step, about 12 mV on C2's 50 fF at tt.
    started(waves, {"v(xtop.xfilter.zero)": vctrl_start, "v(vcentre)": vcentre}, name)
    return Run(waves, "v(xtop.p0)", "v(xtop.xfilter.zero)", release)


def started(waves, values, name):
    """Each node's first sample is near the value it was set to.

    The filter shares its charge with the gates on vctrl at the first step, a
    few millivolts.
    """
    for probe, value in values.items():
        first = float(waves[probe][0])
        if abs(first - value) > START_TOLERANCE:
            raise spicerun.SimulationError(f"{name}: {probe} started at {first:.4g} V, not at the {value:.4g} V set")


def behavioural_run(plan, band_fit, icode, n, vctrl_start, folder, steps, delay_cycles=0.0):
    """The transistor loop core around the behavioural ring and divider chain."""
    release, pfd_enable, stop = timing(plan)
    vmid, (k3, k2, k1, f0) = band_fit
    codes = [f"icode{4 - at}" for at in range(5)]
    sources = {"en_bias": decks.RAMP, "en_ring": decks.step(RING_ENABLE), "en_cp": decks.RAMP,
               "en_pfd": decks.step(pfd_enable), "rstb": decks.step(release), "preset1": "0", "preset0": "0",
               "gear": "0"}
    sources |= {name: decks.level(bit) for name, bit in zip(codes, decks.bits(icode, 5))}
    body = "\n".join([
        f'.include "{spicerun.project_file("benches/behavioural.sp")}"',
        f"Vdd vdd 0 {decks.RAMP}", decks.reference_source(REF_DELAY),
        *(f"V{name} {name} 0 {value}" for name, value in sources.items()),
        "xbias vdd 0 en_bias nbias pbias icp_ref bias",
        "xpfd vdd 0 en_pfd ref fb up upb dn dnb pfd",
        f"xcp vdd 0 en_cp up upb dn dnb {' '.join(codes)} icp_ref vctrl charge_pump",
        "xfilter vdd 0 preset1 preset0 gear vctrl loop_filter",
        f"xmodel vdd 0 en_ring rstb vctrl p0 p180 fb ring_divider_model f0={f0:.6g} k1={k1:.6g} k2={k2:.6g} "
        f"k3={k3:.6g} vmid={vmid:.6g} n={n} delay_cycles={delay_cycles:.4g}",
        *(f"Cw_{name} {name} 0 {{wire_cap}}" for name in ("nbias", "pbias", "icp_ref", "up", "upb", "dn", "dnb", "vctrl", "fb")),
        f".ic v(vctrl)={vctrl_start:.6g} v(xfilter.zero)={vctrl_start:.6g}",
        f".tran {decks.STEP_MARK} {stop:.6g}",
    ])
    probes = ["v(ref)", "v(fb)", "v(p0)", "v(vctrl)", "v(xfilter.zero)", "i(vdd)"]
    waves = decks.run_with_retry("settling", body, probes, folder, steps, "loop")
    return Run(waves, "v(p0)", "v(xfilter.zero)", release)


class Run:
    """A run's waves with its ring probe, the filter's inner node and the divider release time."""

    def __init__(self, waves, ring, zero, release):
        self.waves, self.ring, self.zero, self.release = waves, ring, zero, release


def first_fb_edge(waves, after, vdd):
    """The first fb rising edge after the release."""
    return fb_edges(waves, after, vdd)[0]


def fb_edges(waves, after, vdd):
    try:
        rising = measure.crossings(waves.time, waves["v(fb)"], vdd / 2)
    except measure.MeasureError:
        raise measure.MeasureError("fb never rose: the divider gave no edge") from None
    rising = rising[rising > after]
    if rising.size == 0:
        raise measure.MeasureError(f"no fb edge after the divider release at {after * 1e9:.4g} ns")
    return rising


def reference_edge(waves, near, vdd):
    """The reference's rising edge nearest a time."""
    rising = measure.crossings(waves.time, waves["v(ref)"], vdd / 2)
    return float(rising[np.argmin(abs(rising - near))])


# Top's lock point

class AlignPoint:
    """What an align run gives: mean vctrl and ring frequency while it runs free, where its
    first fb edge lands against the reference edge, and that edge's time since the ring started."""

    def __init__(self, vctrl, frequency, landing, ring_time):
        self.vctrl, self.frequency, self.landing, self.ring_time = vctrl, frequency, landing, ring_time


def align_point(run, vdd):
    compared_edge = REF_DELAY + (TOP["release_edge"] + 1) * T_REF
    first = first_fb_edge(run.waves, run.release, vdd)
    landing = first - reference_edge(run.waves, compared_edge, vdd)

    # Free running from the reference edge that releases the divider to the first fb edge
    start, stop = REF_DELAY + TOP["release_edge"] * T_REF, first - 0.1e-9
    rising = measure.crossings(run.waves.time, run.waves[run.ring], vdd / 2)
    inside = rising[(rising >= start) & (rising <= stop)]
    if inside.size < 4:
        raise measure.MeasureError(f"only {inside.size} ring edges between the release and the first fb edge")
    vctrl = measure.time_average(run.waves.time, run.waves["v(vctrl)"], start, stop)
    return AlignPoint(vctrl, measure.frequency(inside), landing, first - rising[0])


def shifted_landing(point, frequency):
    """Landing with the ring at another frequency: the fb edge is the same ring edge, earlier by df/f of its time."""
    return point.landing - (frequency - point.frequency) / point.frequency * point.ring_time


def top_lock(low, high, target):
    """vctrl, K_v and first fb landing of the top running at the target, from two align runs.

    Returns (vctrl while free running, K_v, landing). The landing is taken
    between the two runs where they agree with the ring's frequency change,
    and moved from the nearer run otherwise: there a ring edge has crossed the
    release, so one run counts a ring cycle more before its first fb edge.
    """
    if not high.vctrl - low.vctrl > 1e-4:
        raise measure.MeasureError(f"the align runs ran free at {low.vctrl:.5g} and {high.vctrl:.5g} V, too close")
    kv = (high.frequency - low.frequency) / (high.vctrl - low.vctrl)
    if not kv > 0:
        raise measure.MeasureError(f"the top's frequency does not rise with vctrl ({kv / 1e9:.3g} GHz/V)")
    vctrl = low.vctrl + (target - low.frequency) / kv
    share = (vctrl - low.vctrl) / (high.vctrl - low.vctrl)
    step = high.landing - low.landing
    if abs(step - (shifted_landing(low, high.frequency) - low.landing)) < 0.25 / target:
        return vctrl, kv, low.landing + share * step
    nearer = low if abs(share) <= abs(share - 1) else high
    return vctrl, kv, shifted_landing(nearer, target)


# Figures

def edges(waves, probe, corner, after=-math.inf):
    """Reference edge and error of every fb edge after `after`, the fb edges, and the ring's rising edges."""
    half = corner["vdd"] / 2
    reference = measure.crossings(waves.time, waves["v(ref)"], half)
    feedback = fb_edges(waves, after, corner["vdd"])
    ring = measure.crossings(waves.time, waves[probe], half)
    pairs = np.asarray(measure.paired_errors(reference, feedback), dtype=float)
    if len(pairs) < TAIL_CYCLES + 1:
        raise measure.MeasureError(f"only {len(pairs)} fb edges in the run")
    return pairs[:, 0], pairs[:, 1], feedback, ring


def settling_figures(waves, probe, corner, after=-math.inf):
    """Errors at the divided clock through the settling, and the settled tail."""
    ref_times, errors, _, _ = edges(waves, probe, corner, after)
    figures = {
        "initial_error_ps": abs(errors[0]) * 1e12,
        "final_error_ps": float(np.max(abs(errors[-TAIL_CYCLES:]))) * 1e12,
        "static_error_ps": float(np.mean(errors[-TAIL_CYCLES:])) * 1e12,
    }
    try:
        figures["settle_ns"] = settle_time(ref_times, errors) * 1e9
    except measure.MeasureError:
        figures["settle_ns"] = -1
    return figures


def settle_time(ref_times, errors):
    """From the first compared reference edge to the edge after which the error stays under 5 ps."""
    return measure.settling_time(ref_times, errors, TOLERANCE, TAIL_CYCLES) - ref_times[0]


def fb_period_cycles(fb_times, ring_edges):
    """Ring cycles between successive fb edges, the ring's phase taken between its rising edges."""
    fb = np.asarray(fb_times, dtype=float)
    ring = np.asarray(ring_edges, dtype=float)
    if fb.ndim != 1 or ring.ndim != 1 or fb.size < 2 or ring.size < 2:
        raise measure.MeasureError(f"need two fb edges and two ring edges, got {fb.size} and {ring.size}")
    if not (np.all(np.isfinite(fb)) and np.all(np.isfinite(ring))):
        raise measure.MeasureError("fb or ring edge times hold a non-number")
    if np.any(np.diff(fb) <= 0) or np.any(np.diff(ring) <= 0):
        raise measure.MeasureError("fb or ring edge times do not increase")
    if not (ring[0] <= fb[0] and fb[-1] <= ring[-1]):
        raise measure.MeasureError("the ring's edges do not span the fb edges")
    index = np.clip(np.searchsorted(ring, fb, side="right") - 1, 0, ring.size - 2)
    phase = index + (fb - ring[index]) / (ring[index + 1] - ring[index])
    return np.diff(phase)


def fb_count_error(fb_times, ring_edges, n):
    """Largest |ring cycles in an fb period - N|."""
    if isinstance(n, bool) or not isinstance(n, (int, np.integer)) or n < 1:
        raise measure.MeasureError(f"n must be a positive integer, got {n!r}")
    return int(np.max(np.abs(np.rint(fb_period_cycles(fb_times, ring_edges)) - n)))


def first_correction(waves, ref_times, errors, kv):
    """1 where vctrl moved over the first compared cycle against the error's sign (K_v > 0 wants fb late to raise vctrl).

    The cycle starts before the earlier of the fb and reference edges.
    """
    begin = ref_times[0] + min(errors[0], 0.0) - 0.1e-9
    end = ref_times[0] + T_REF - 0.1e-9
    if end > waves.time[-1]:
        raise measure.MeasureError("the record ends inside the first compared cycle")
    before = np.interp(begin, waves.time, waves["v(vctrl)"])
    after = np.interp(end, waves.time, waves["v(vctrl)"])
    if after == before:
        raise measure.MeasureError("vctrl did not move over the first compared cycle")
    return int(np.sign(after - before) != np.sign(errors[0]) * np.sign(kv)), (after - before) * 1e3


def early_figures(waves, probe, corner, n, kv, after=-math.inf):
    """Start error, first correction and the count per fb period."""
    ref_times, errors, feedback, ring = edges(waves, probe, corner, after)
    wrong, moved = first_correction(waves, ref_times, errors, kv)
    return {
        "early_error_ps": errors[0] * 1e12,
        "count_error": fb_count_error(feedback, ring, n),
        "wrong_sign": wrong,
        "first_step_mv": moved,
    }


def in_lock_figures(waves, probe, corner, n, after=-math.inf):
    """Spur, power and largest error over the last ten reference cycles."""
    ref_times, errors, _, _ = edges(waves, probe, corner, after)
    tail = ref_times[-TAIL_CYCLES - 1:]
    return {
        "spur_dbc": measure.spur_dbc(waves.time, waves[probe], decks.F_REF, n, tail[0], TAIL_CYCLES),
        "power_mw": measure.average_power(waves.time, waves["i(vdd)"], corner["vdd"], tail[0], tail[-1]) * 1e3,
        "lock_error_ps": float(np.max(abs(errors[-TAIL_CYCLES:]))) * 1e12,
    }


def with_held_power(figures, held_mw):
    """The in-lock figures with the dropped devices' held power added to power_mw, and that power on its own line."""
    if isinstance(held_mw, bool) or not isinstance(held_mw, (int, float, np.floating)) or not math.isfinite(held_mw) \
            or held_mw < 0:
        raise measure.MeasureError(f"the held power of the idle blocks is not a power: {held_mw!r}")
    if "power_mw" not in figures:
        raise measure.MeasureError("the in-lock figures hold no power_mw to add the held power to")
    return {"held_power_mw": float(held_mw)} | figures | {"power_mw": figures["power_mw"] + held_mw}


# Agreement with the model

def edge_numbers(ref_times, origin):
    """Reference edge numbers, counted in periods from origin."""
    return np.rint((np.asarray(ref_times, dtype=float) - origin) / T_REF).astype(int)


def _sequence(numbers, errors, name):
    numbers = np.asarray(numbers)
    try:
        errors = np.asarray(errors, dtype=float)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{name}: errors are not numbers") from None
    if numbers.ndim != 1 or errors.shape != numbers.shape or numbers.size == 0:
        raise measure.MeasureError(f"{name}: {numbers.size} edge numbers for {errors.size} errors")
    if not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"{name}: errors hold a non-number")
    if np.any(np.diff(numbers) <= 0):
        raise measure.MeasureError(f"{name}: edge numbers do not increase")
    return numbers, errors


def sequence_difference_pct(model, transistors):
    """Largest |model - transistor error| over the transistors' edges, in % of the transistors' first error.

    Each sequence is (reference edge numbers, errors); the model must hold every edge the transistors do.
    """
    model_numbers, model_errors = _sequence(*model, "model")
    numbers, errors = _sequence(*transistors, "transistors")
    if abs(errors[0]) < 1e-12:
        raise measure.MeasureError(f"the transistors' first error {errors[0] * 1e12:.3g} ps is too small to divide by")
    where = {number: index for index, number in enumerate(model_numbers)}
    if missing := [int(number) for number in numbers if number not in where]:
        raise measure.MeasureError(f"the model has no fb edge at reference edges {missing}")
    matched = model_errors[[where[number] for number in numbers]]
    return float(np.max(abs(matched - errors)) / abs(errors[0]) * 100)


def positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise measure.MeasureError(f"{name} is not a number: {value!r}") from None
    if not number > 0 or not math.isfinite(number):
        raise measure.MeasureError(f"{name} must be positive and finite, got {value!r}")
    return number


def settle_time_difference_pct(model_time, transistor_time):
    """|model - transistor time to 5 ps|, in % of the transistors' time."""
    model_time = positive(model_time, "the model's settle time")
    transistor_time = positive(transistor_time, "the transistors' settle time")
    return abs(model_time - transistor_time) / transistor_time * 100


def worst_agreement(figures):
    values = []
    for name, value in figures.items():
        if not isinstance(value, (int, float, np.floating)) or isinstance(value, bool) or not math.isfinite(value) or value < 0:
            raise measure.MeasureError(f"{name} is not a percentage: {value!r}")
        values.append(float(value))
    if not values:
        raise measure.MeasureError("no agreement figure to pick from")
    return max(values)


def model_parameters(corner, n, band, levels, frequencies, icode, vctrl_lock, filter_values, currents, pfd):
    """Loop parameters for the model from this bench's own block runs."""
    points, up, down = currents
    if icode not in up or icode not in down:
        raise measure.MeasureError(f"the pump's currents were not measured at code {icode}")
    at_lock = [float(np.interp(vctrl_lock, points, table[icode])) for table in (up, down)]

    # The PFD sees fb skewed so that the model settles at the measured static offset
    skew = characterise.pfd_skew(pfd["t_rst"], pfd["offset"], *at_lock)
    return Parameters(
        corner=corner["name"], vdd=corner["vdd"], temp=corner["temp"],
        r=filter_values["r"], c1=filter_values["c1"], c2=filter_values["c2"],
        vctrl_points=[float(value) for value in levels], bands={band: [float(value) for value in frequencies]},
        cp_vctrl=[float(value) for value in points],
        cp_up={icode: [float(value) for value in up[icode]]}, cp_down={icode: [float(value) for value in down[icode]]},
        t_rst=pfd["t_rst"], pfd_skew=skew, divider_delay=max(0.0, -skew), first_edge_cycles={n: 0.0},
    )


def start_vctrl(run, ref_times, errors, filter_values):
    """vctrl that the filter's charge gives just before the first compared cycle."""
    at = ref_times[0] + min(errors[0], 0.0) - 0.1e-9
    waves = run.waves
    vctrl = np.interp(at, waves.time, waves["v(vctrl)"])
    zero = np.interp(at, waves.time, waves[run.zero])
    c1, c2 = filter_values["c1"], filter_values["c2"]
    return float((c2 * vctrl + c1 * zero) / (c1 + c2))


def model_sequence(params, n, band, icode, vctrl0, first_error, last_number, oscillator):
    """The model's (edge numbers, errors), released so that its first fb edge lands at first_error."""
    release = first_error
    for _ in range(12):
        ref_times, errors = runs.phase_step(params, n, band, icode, vctrl0, release, 2, oscillator=oscillator)
        if len(errors) == 0:
            raise measure.MeasureError("the model gave no fb edge after its release")
        miss = first_error - errors[0]
        if abs(miss) < 0.01e-12:
            break
        release += miss
    else:
        raise measure.MeasureError(f"the model's first fb edge could not be put at {first_error * 1e12:.4g} ps")
    ref_times, errors = runs.phase_step(params, n, band, icode, vctrl0, release, last_number, oscillator=oscillator)
    return edge_numbers(ref_times, 0.0), np.asarray(errors)


def compared(run, corner, origin):
    """A run's (edge numbers, errors) and its reference edges."""
    ref_times, errors, _, _ = edges(run.waves, run.ring, corner, run.release)
    return (edge_numbers(ref_times, origin), errors), ref_times


def model_beside(run, corner, origin, cubic, n, band, icode, params, filter_values):
    """A run's (edge numbers, errors) with the model's from the same codes, start and first error."""
    (numbers, errors), ref_times = compared(run, corner, origin)
    vmid, fit = cubic
    oscillator = Oscillator.from_cubic(list(fit), vmid, band, params)
    vctrl0 = start_vctrl(run, ref_times, errors, filter_values)
    model = model_sequence(params, n, band, icode, vctrl0, errors[0], int(numbers[-1]), oscillator)
    return (numbers, errors), model


def labelled_settle_time(numbers, errors, who):
    try:
        return settle_time(np.asarray(numbers) * T_REF, errors)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"{who}: {error}") from None


def agreement_figures(settling, early, corner, n, band, icode, params, filter_values, settling_fit, early_fit, shift,
                      record=None):
    """Model against the settling run (sequence and time to 5 ps) and against the early run (sequence).

    record, a file name, gets both pairs of sequences.
    """
    common = (n, band, icode, params, filter_values)
    settling_pair = model_beside(settling, corner, REF_DELAY, settling_fit, *common)
    early_pair = model_beside(early, corner, REF_DELAY + shift, early_fit, *common)
    if record:
        write_sequences(record, {"settling": settling_pair, "early": early_pair})

    (numbers, errors), model = settling_pair
    keep = np.isin(model[0], numbers)
    transistor_time = labelled_settle_time(numbers, errors, "the settling run")
    model_time = labelled_settle_time(model[0][keep], model[1][keep], "the model beside the settling run")
    return {
        "agreement_settling_pct": sequence_difference_pct(model, (numbers, errors)),
        "agreement_settle_time_pct": settle_time_difference_pct(model_time, transistor_time),
        "agreement_transistor_pct": sequence_difference_pct(early_pair[1], early_pair[0]),
    }


def write_sequences(path, pairs):
    """Both error sequences of each comparison, in picoseconds, one row a reference edge."""
    lines = ["run,edge,transistors_ps,model_ps"]
    for name, ((numbers, errors), (model_numbers, model_errors)) in pairs.items():
        model = dict(zip(model_numbers.tolist(), model_errors.tolist()))
        for number, error in zip(numbers.tolist(), errors.tolist()):
            other = f"{model[number] * 1e12:.4f}" if number in model else ""
            lines.append(f"{name},{number},{error * 1e12:.4f},{other}")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


# Bench

def say(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}", flush=True)


def window_step(vctrl, levels):
    """Band code change that brings the top's lock point back inside the window, 0 when it is inside.

    A higher vctrl runs the ring faster, and band 0 is the fastest, so a point
    above the window needs a lower code.
    """
    if vctrl > levels[-1]:
        return -1
    if vctrl < levels[0]:
        return 1
    return 0


def align_top(band, code, n, starts, vcentre, folder, steps, suffix):
    """The top's free-running points from the two align runs at one band.

    K_v comes from the two runs' frequency difference, and the step alone
    moves the frequency by about as much (0.36 against 1.95 GHz/V at tt with
    one run at 4 ps and the other at 2 ps), so a run that needed a finer step
    than its partner is repeated at that step.
    """
    stop = REF_DELAY + (TOP["release_edge"] + 1) * T_REF + 0.5e-9
    names = [name + suffix for name in ("align_low", "align_high")]
    with ThreadPoolExecutor(max_workers=spicerun.worker_count(2)) as pool:
        aligns = [future.result() for future in
                  [pool.submit(transistor_run, name, TOP, band, code, n, start, vcentre, folder, steps, 0.0, stop)
                   for name, start in zip(names, starts)]]
    finest = max(steps.index(run.waves.step) for run in aligns)
    return [run if steps.index(run.waves.step) == finest else
            transistor_run(f"{name}_at_{steps[finest]}", TOP, band, code, n, start, vcentre, folder, steps[finest:],
                           0.0, stop)
            for run, name, start in zip(aligns, names, starts)]


def lock_setup(corner, n, folder, steps):
    """Lock band, the top's lock point from two align runs, pump code, and the two cubic fits."""
    target = n * decks.F_REF
    with ThreadPoolExecutor(max_workers=spicerun.worker_count(2)) as pool:
        filter_values = pool.submit(characterise.filter_values, folder)
        band, levels, frequencies = choose_band(corner, n, folder)
        filter_values = filter_values.result()

    # The ring bench lacks the rest of the chip, so the top is measured
    # itself. Both runs start at the ring bench's code. The rest of the chip
    # slows the ring, so where the top's lock point leaves the window the
    # next band is tried, as the logic's retry would.
    tried = []
    while True:
        tried.append(band)
        vctrl_ring, kv_ring, (vmid, fit) = lock_point(levels, frequencies, target)
        vcentre = preset_vcentre(vctrl_ring, folder)
        starts = (vctrl_ring, vctrl_ring + ALIGN_STEP)
        code = runs.cp_code(kv_ring, n)
        suffix = "" if len(tried) == 1 else f"_b{band:02d}"
        low, high = (align_point(point, corner["vdd"])
                     for point in align_top(band, code, n, starts, vcentre, folder, steps, suffix))
        vctrl, kv, landing = top_lock(low, high, target)
        step = window_step(vctrl, levels)
        if step == 0:
            break
        say({f"top_outside_window_b{band:02d}_v": vctrl})
        band += step
        if band in tried or not 0 <= band <= 31 or len(tried) >= TOP_BAND_TRIES:
            raise measure.MeasureError(f"the top reaches {target / 1e9:.4g} GHz at {vctrl:.4g} V, outside the window, "
                                       f"in bands {tried}")
        frequencies = tune_band(band, levels, 1.15 / target, folder)

    # vctrl settles a little off its initial value after the supply ramp, so
    # the runs start from the align run's offset.
    return {
        "band": band, "levels": levels, "frequencies": frequencies, "filter": filter_values, "vcentre": vcentre,
        "vctrl_lock": vctrl, "start": starts[0] + vctrl - low.vctrl, "kv": kv, "landing": landing,
        "icode": runs.cp_code(kv, n), "top_offset": low.frequency + kv * (vctrl_ring - low.vctrl) - target,
        "settling_fit": (vmid, fit + np.array([0, 0, 0, target - np.polyval(fit, vctrl - vmid)])),
        "early_fit": (vmid, matched_fit(fit, vmid, vctrl, target, kv)),
    }


def main(argv):
    corner = spicerun.corner()
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise spicerun.SimulationError("SIGNOFF_DIR is not set")
    n = LOCK_N.get(corner["name"], 16)
    steps = steps_for(corner["name"])

    meter = CpuMeter()
    try:
        with meter:
            run_bench(argv, corner, folder, n, steps)
    finally:
        say({f"{name}_cpu_min": minutes for name, minutes in sorted(meter.minutes().items())})
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        say({"cpu_min": (usage.ru_utime + usage.ru_stime) / 60})


def run_bench(argv, corner, folder, n, steps):
    top_steps = steps_for(corner["name"], TOP_FIRST_STEP)
    lock = lock_setup(corner, n, folder, top_steps)
    band, icode, vctrl_lock, kv, start = lock["band"], lock["icode"], lock["vctrl_lock"], lock["kv"], lock["start"]
    vcentre = lock["vcentre"]
    say({"lock_n": n, "band": band, "icode": icode, "vctrl_lock_v": vctrl_lock, "vctrl_start_v": start,
         "vcentre_v": vcentre,
         "kv_ghz_per_v": kv / 1e9, "top_offset_mhz": lock["top_offset"] / 1e6, "landing_ps": lock["landing"] * 1e12})

    if "--single" in argv:
        run = transistor_run("single", SETTLING, band, icode, n, start, vcentre, folder, top_steps)
        say(settling_figures(run.waves, run.ring, corner, run.release))
        say(early_figures(run.waves, run.ring, corner, n, kv, run.release))
        say(with_held_power(in_lock_figures(run.waves, run.ring, corner, n, run.release), held_power(vcentre, folder)))
        return

    if "--reference" in argv:
        run = behavioural_run(SETTLING, lock["settling_fit"], icode, n, vctrl_lock, folder, steps)
        say(settling_figures(run.waves, run.ring, corner, run.release))
        return

    # pfd_timing runs two simulations of its own, so it goes ahead alone
    pfd = characterise.pfd_timing(vctrl_lock, icode, folder)
    early_shift, lock_shift = lock["landing"] - EARLY_ERROR, lock["landing"] - pfd["offset"]
    say({"pfd_offset_ps": pfd["offset"] * 1e12, "t_rst_ps": pfd["t_rst"] * 1e12})

    pool = ThreadPoolExecutor(max_workers=workers())
    try:
        early = pool.submit(transistor_run, "early", TOP, band, icode, n, start, vcentre, folder, top_steps,
                            early_shift)
        in_lock = pool.submit(transistor_run, "in_lock", TOP, band, icode, n, start, vcentre, folder, top_steps,
                              lock_shift)
        settling = pool.submit(behavioural_run, SETTLING, lock["settling_fit"], icode, n, vctrl_lock, folder, steps)
        currents = pool.submit(characterise.cp_currents, [icode], folder)
        held = pool.submit(held_power, vcentre, folder)
        settling, early, in_lock, currents = settling.result(), early.result(), in_lock.result(), currents.result()
        held = held.result()
    finally:
        pool.shutdown(wait=True, cancel_futures=True)

    say(settling_figures(settling.waves, settling.ring, corner, settling.release))
    say(early_figures(early.waves, early.ring, corner, n, kv, early.release))
    in_lock_start = edges(in_lock.waves, in_lock.ring, corner, in_lock.release)[1][0]
    say({"lock_start_error_ps": (in_lock_start - pfd["offset"]) * 1e12})
    say(with_held_power(in_lock_figures(in_lock.waves, in_lock.ring, corner, n, in_lock.release), held))

    filter_values = lock["filter"]
    params = model_parameters(corner, n, band, lock["levels"], lock["frequencies"], icode, vctrl_lock,
                              filter_values, currents, pfd)
    agreement = agreement_figures(settling, early, corner, n, band, icode, params, filter_values,
                                  lock["settling_fit"], lock["early_fit"], early_shift,
                                  os.path.join(folder, "agreement.csv"))
    say(agreement)
    say({"agreement_pct": worst_agreement(agreement)})


def entry(argv):
    """Run the bench; a failed simulation or measurement ends with its message and exit code 1."""
    started = time.time()
    try:
        main(argv)
    except (spicerun.SimulationError, measure.MeasureError, ValueError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 1
    finally:
        print(f"wall_min = {(time.time() - started) / 60:.2f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(entry(sys.argv[1:]))
