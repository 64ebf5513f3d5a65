"""Phase detector decisions for shifted middle edges, at every select and swap."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import decks  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "detector_decisions.sp")
CODES = ".param sel1=0 sel0=0 swap=0"

PERIOD = 200e-12
REFERENCE_PERIOD = 16 * PERIOD

# The reference starts low and rises here. The first low half after it is the
# first window, since the one before it follows the power-up.
FIRST_EDGE = 0.3e-9
EDGE_TIME = 20e-12

# Rising edge of out0 after the rising reference edge at the sources
PHASE_OFFSET = 0.37 * PERIOD

# Middle-edge shifts, one per reference cycle. The signs alternate so that a
# comparator that stops firing shows up as a wrong decision.
SHIFTS = (0.5e-12, -0.5e-12, 1e-12, -1e-12, 2e-12, -2e-12)

# A strobe comes within this time of the reference edge that ends its window,
# and its decision is read this long after it, where it must sit within this
# share of a rail.
STROBE_SEARCH = 0.5e-9
READ_DELAY = 0.4e-9
RAIL_MARGIN = 0.2

# Largest steps, coarsest first
# At 3 ps the comparator input moved by at most 0.1 mV at 1 ps of interval
# difference and 0.4 mV at 2 ps, against 1.5 ps (3.5 to 15 mV at tt). At ff
# the decks stop within the first nanosecond at 3 ps, and some at 2 ps, with
# "timestep too small" on ref_in. Kit inverters in place of the buffers and a
# reference held high from the start stopped alike. So a deck that stops is
# repeated at the next step.
STEPS = ("3p", "2p", "1.5p")

# First steps by corner and sel0 where the coarser ones always stop. At ff
# all eight decks stopped at 3 ps, and the four at sel0 = 0 at 2 ps as well.
FIRST_STEP = {("ff", 0): "1.5p", ("ff", 1): "2p"}
WORKERS = 2
PROBES = ["v(decision)", "v(xdut.strobe)", "v(xdut.vp)", "v(xdut.vq)"]

PULSE = re.compile(r"^Vphase(\d+)_f(\d+) \S+ \S+ pulse\(0 \{vdd\} \{(\S+) \+ shift(\d) \* move(\d)\} "
                   r"20p 20p 80p 200p (\d+)\)$")


def steps_for(corner_name, middle):
    first = FIRST_STEP.get((corner_name, middle & 1), STEPS[0])
    return STEPS[STEPS.index(first):]


def window_end(frame):
    return FIRST_EDGE + (frame + 1) * REFERENCE_PERIOD


def stop_time(frames):
    return window_end(frames - 1) + STROBE_SEARCH + READ_DELAY + 0.1e-9


def deck_body(text, middle, swap):
    """The deck without its title and .end, at the codes given and with the step marked."""
    lines = text.splitlines()[1:]
    if lines.count(CODES) != 1:
        raise spicerun.SimulationError(f"{DECK}: expected the line {CODES!r} once")
    transient = [index for index, line in enumerate(lines) if line.startswith(".tran ")]
    if len(transient) != 1:
        raise spicerun.SimulationError(f"{DECK}: expected one .tran line")
    fields = lines[transient[0]].split()
    if len(fields) != 6 or fields[5] != "uic":
        raise spicerun.SimulationError(f"{DECK}: unexpected transient line {lines[transient[0]]!r}")
    fields[4] = decks.STEP_MARK
    lines[transient[0]] = " ".join(fields)
    lines[lines.index(CODES)] = f".param sel1={middle >> 1} sel0={middle & 1} swap={swap}"
    return "\n".join(line for line in lines if line.strip().lower() != ".end") + "\n"


def deck_stimulus(text):
    """Shifts, stop time and the pulse trains (pin, frame, first start, count, shift, parity) of the deck."""
    shifts = {}
    for line in text.splitlines():
        if line.startswith(".param shift0="):
            for item in line.split()[1:]:
                name, value = item.split("=")
                shifts[int(name[len("shift"):])] = spicerun.parse_spice_number(value)
    trains = []
    for line in text.splitlines():
        if line.startswith("Vphase"):
            match = PULSE.match(line)
            if not match:
                raise MeasureError(f"{DECK}: unreadable phase source {line!r}")
            pin, frame, start, shift, parity, count = match.groups()
            trains.append((int(pin) // 90, int(frame), spicerun.parse_spice_number(start), int(count), int(shift),
                           int(parity)))
    stops = [line.split()[2] for line in text.splitlines() if line.startswith(".tran ")]
    if len(stops) != 1 or not shifts or not trains:
        raise MeasureError(f"{DECK}: no shifts, phase sources or transient line")
    return [shifts[index] for index in sorted(shifts)], spicerun.parse_spice_number(stops[0]), trains


def rising_edges(trains, shifts, sel0):
    """Middle of every rising edge of each pin, as the deck's sources give them at sel0."""
    edges = {}
    for pin, frame, start, count, shift, parity in trains:
        if shift != frame or parity != pin % 2:
            raise MeasureError(f"pin {pin * 90}, frame {frame}: shifted by shift{shift} at parity {parity}")
        moved = shifts[shift] if parity == sel0 else 0.0
        first = start + EDGE_TIME / 2 + moved
        edges.setdefault(pin, []).extend(first + PERIOD * np.arange(count))
    return {pin: np.array(sorted(times)) for pin, times in edges.items()}


def check_stimulus(text):
    """The deck's shifts, stop time and frame boundaries against SHIFTS and the window timing."""
    shifts, stop, trains = deck_stimulus(text)
    if not np.allclose(shifts, SHIFTS, rtol=0, atol=1e-16):
        raise MeasureError(f"{DECK}: shifts {shifts} differ from {SHIFTS}")
    if abs(stop - stop_time(len(SHIFTS))) > 1e-13:
        raise MeasureError(f"{DECK}: stops at {stop:.4g} s, the last decision needs {stop_time(len(SHIFTS)):.4g} s")
    for sel0 in (0, 1):
        for pin, times in rising_edges(trains, shifts, sel0).items():
            nominal = FIRST_EDGE + PHASE_OFFSET + pin * PERIOD / 4 - PERIOD + PERIOD * np.arange(times.size)
            frame = np.clip(np.floor((nominal - FIRST_EDGE - REFERENCE_PERIOD / 4) / REFERENCE_PERIOD), 0,
                            len(SHIFTS) - 1).astype(int)
            wanted = nominal + (np.array(SHIFTS)[frame] if pin % 2 == sel0 else 0.0)
            if nominal[-1] < stop or not np.allclose(times, wanted, rtol=0, atol=1e-15):
                raise MeasureError(f"{DECK}: pin {pin * 90} at sel0 = {sel0} is not shifted frame by frame")
    return shifts


def expected_high(shift, swap):
    """Straight, high when A (ending at the middle edge) is longer; swapped, high when B is."""
    a_longer = shift > 0
    return a_longer != bool(swap)


def read_frames(waves, frames, vdd):
    """Comparator input just before each frame's strobe and the decision it gave."""
    time = waves.time
    strobes = crossings(time, waves["v(xdut.strobe)"], vdd / 2, edge="rise")
    difference = waves["v(xdut.vp)"] - waves["v(xdut.vq)"]
    decision = waves["v(decision)"]
    results = []
    for frame in range(frames):
        # The window of a frame is the low half of its reference cycle, so its
        # strobe follows the rising reference edge once the retimed window closes.
        edge = window_end(frame)
        found = strobes[(strobes > edge - 0.1e-9) & (strobes < edge + STROBE_SEARCH)]
        if found.size != 1:
            raise MeasureError(f"frame {frame}: {found.size} strobes after the reference edge at {edge:.4g} s")
        strobe = found[0]
        read = strobe + READ_DELAY
        if read > time[-1]:
            raise MeasureError(f"frame {frame}: run ends before the decision is read")
        level = float(np.interp(read, time, decision))
        if RAIL_MARGIN * vdd < level < (1 - RAIL_MARGIN) * vdd:
            raise MeasureError(f"frame {frame}: decision at {level:.3f} V is not a logic level")
        results.append((float(np.interp(strobe - 5e-12, time, difference)), level > vdd / 2))
    return results


def offset_estimate(interval_differences, comparator_inputs):
    """Interval difference A - B at which the comparator input crosses zero."""
    x = np.asarray(interval_differences, dtype=float)
    y = np.asarray(comparator_inputs, dtype=float)
    if x.size < 3 or x.size != y.size or np.unique(x).size < 2:
        raise MeasureError("need at least three frames with two different intervals")
    slope, intercept = np.polyfit(x, y, 1)

    # A longer A discharges P further, so the comparator input must fall.
    if not slope < 0:
        raise MeasureError(f"comparator input rises with A - B (slope {slope:.3g} V/s)")
    return -intercept / slope


def main():
    corner = spicerun.corner()
    vdd = corner["vdd"]
    folder = os.environ["SIGNOFF_DIR"]
    with open(DECK) as handle:
        text = handle.read()
    shifts = check_stimulus(text)
    runs = [(middle, swap, shifts) for middle in range(4) for swap in (0, 1)]

    def run(job):
        middle, swap, _ = job
        return decks.run_with_retry(f"k{middle}_swap{swap}", deck_body(text, middle, swap), PROBES, folder,
                                    steps_for(corner["name"], middle), "detector")

    with ThreadPoolExecutor(max_workers=spicerun.worker_count(WORKERS)) as pool:
        waves = list(pool.map(run, runs))

    # decisions
    wrong = 0
    counted = 0
    sweep = []
    for (middle, swap, shifts), wave in zip(runs, waves):
        frames = read_frames(wave, len(shifts), vdd)
        for shift, (comparator_input, high) in zip(shifts, frames):
            difference = 2 * shift
            if (middle, swap) == (0, 0):
                sweep.append((difference, comparator_input))
            if high != (comparator_input < 0):
                print(
                    f"k {middle}, swap {swap}, shift {shift * 1e12:+.1f} ps: decision disagrees "
                    f"with its comparator input of {comparator_input * 1e3:+.3f} mV",
                    file=sys.stderr,
                )
            counted += 1
            if high != expected_high(shift, swap):
                wrong += 1
                print(
                    f"k {middle}, swap {swap}, shift {shift * 1e12:+.1f} ps: wrong decision "
                    f"(comparator input {comparator_input * 1e3:+.3f} mV)",
                    file=sys.stderr,
                )

    offset = offset_estimate(*zip(*sweep))
    print(f"decisions = {counted}")
    print(f"wrong_decisions = {wrong}")
    print(f"offset_ps = {offset * 1e12:.4f}")
    print(f"cpu_min = {spicerun.cpu_minutes():.2f}")


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
