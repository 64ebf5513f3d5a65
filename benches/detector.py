"""Phase detector decisions for shifted middle edges, at every select and swap."""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
import spicerun  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

PERIOD = 200e-12
REFERENCE_PERIOD = 16 * PERIOD

# The reference starts low and rises here. The first low half after it is the
# first window, since the one before it follows the power-up.
FIRST_EDGE = 0.3e-9
EDGE_TIME = 20e-12
SOURCE_RESISTANCE = 100
OUTPUT_LOAD = 20e-15
DECISION_LOAD = 1e-15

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

PHASES = ("out0", "out90", "out180", "out270")


def edge_list(middle, shifts, stop):
    """PWL points for the four phase sources; the middle pin and its pair partner carry the shifts."""
    sources = []
    for pin in range(4):
        points = [(0.0, 0.0)]
        nominal = FIRST_EDGE + PHASE_OFFSET + pin * PERIOD / 4 - PERIOD
        while nominal < stop + PERIOD:
            # A shift takes effect a quarter cycle before its window, while the
            # integrators are precharged.
            frame = int(np.floor((nominal - FIRST_EDGE - REFERENCE_PERIOD / 4) / REFERENCE_PERIOD))
            frame = min(max(frame, 0), len(shifts) - 1)
            # Each output follows its pair partner's input, as the delay pair's
            # latch holds the two together, so the middle pin's partner moves too.
            rise = nominal + (shifts[frame] if pin in (middle, (middle + 2) % 4) else 0.0)
            fall = rise + PERIOD / 2
            if rise - EDGE_TIME / 2 > points[-1][0]:
                points += [
                    (rise - EDGE_TIME / 2, 0.0),
                    (rise + EDGE_TIME / 2, 1.0),
                    (fall - EDGE_TIME / 2, 1.0),
                    (fall + EDGE_TIME / 2, 0.0),
                ]
            nominal += PERIOD
        sources.append(points)
    return sources


def pwl_text(points, vdd):
    return " ".join(f"{time:.9e} {level * vdd:g}" for time, level in points)


def window_end(frame):
    return FIRST_EDGE + (frame + 1) * REFERENCE_PERIOD


def stop_time(frames):
    return window_end(frames - 1) + STROBE_SEARCH + READ_DELAY + 0.1e-9


def deck_body(middle, swap, shifts, vdd):
    stop = stop_time(len(shifts))
    sources = edge_list(middle, shifts, stop)
    code = {"sel1": (middle >> 1) & 1, "sel0": middle & 1, "swap": swap}
    lines = [
        "* supply and codes",
        "Vdd vdd 0 {vdd}",
        "Ven en 0 {vdd}",
    ]
    lines += [f"V{name} {name} 0 {'{vdd}' if bit else 0}" for name, bit in code.items()]

    # reference clock
    lines += [
        "",
        "* reference through a kit buffer",
        f"Vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE - EDGE_TIME / 2:.6e} {EDGE_TIME:.6e} "
        f"{EDGE_TIME:.6e} {REFERENCE_PERIOD / 2 - EDGE_TIME:.6e} {REFERENCE_PERIOD:.6e})",
        f"Rref ref_source ref_in {SOURCE_RESISTANCE}",
        "xref_buffer 0 vdd ref_in ref BUFx2_ASAP7_75t_R",
    ]

    # phases, each through a kit buffer and the output pairs as in the chip
    lines += ["", "* four phases through kit buffers and the output pairs"]
    for pin, points in enumerate(sources):
        name = f"phase{pin * 90}"
        lines += [
            f"V{name} {name}_source 0 pwl({pwl_text(points, vdd)})",
            f"R{name} {name}_source {name}_in {SOURCE_RESISTANCE}",
            f"x{name}_buffer 0 vdd {name}_in {name} BUFx2_ASAP7_75t_R",
        ]
    mid = " ".join(["vdd"] + ["0"] * 5)
    lines += [
        f"xpair0 vdd 0 vdd phase0 phase180 out0 out180 {mid} {mid} output_pair",
        f"xpair90 vdd 0 vdd phase90 phase270 out90 out270 {mid} {mid} output_pair",
    ]
    lines += [f"C{phase} {phase} 0 {OUTPUT_LOAD:.3e}" for phase in PHASES]
    wired = ["ref_in", "ref"] + [f"phase{pin * 90}{end}" for pin in range(4) for end in ("_in", "")] + list(PHASES)
    lines += [f"Cwire_{net} {net} 0 {{wire_cap}}" for net in wired]

    # detector
    lines += [
        "",
        "* detector, loaded by a flip-flop input",
        "xdut vdd 0 en ref out0 out90 out180 out270 sel1 sel0 swap decision phase_detector",
        f"Cdecision decision 0 {DECISION_LOAD:.3e}",
        "Cwire_decision decision 0 {wire_cap}",
    ]

    # The kit buffers' extracted nets hold micro-ohm resistors, which cost about
    # fifteen Newton iterations a step at the default current tolerance, and
    # three at 1 nA. The operating point does not converge with them at all, so
    # the run starts from zero with the integrators full. Steps of 3 ps moved
    # the integrated difference by 0.5 mV against 1 ps steps, 2 ps by 0.06 mV.
    # With the 128-fin comparator pair at ff, the decks at k0 and k2 stopped
    # at a strobe ("timestep too small") with a 2 ps largest step, as k2
    # swapped did with gear, KLU, rshunt, gmin 1e-15, vntol 1e-5, trtol 1 or
    # itl4 100, and k0 with reltol 1e-4 or the enable held low for 0.6 ns.
    # At 1.5 ps all eight ran, for 15.1 s against 13.1 s for the first 3 ns
    # of a deck.
    lines += [
        "",
        "* analysis",
        ".options abstol=1e-9",
        ".ic v(xdut.vp)={vdd} v(xdut.vq)={vdd}",
        f".tran 1p {stop:.6e} 0 1.5p uic",
    ]
    return "\n".join(lines) + "\n"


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
    runs = [(middle, swap, SHIFTS) for middle in range(4) for swap in (0, 1)]

    jobs = [
        {
            "name": f"k{middle}_swap{swap}",
            "body": deck_body(middle, swap, shifts, vdd),
            "probes": ["v(decision)", "v(xdut.strobe)", "v(xdut.vp)", "v(xdut.vq)"],
        }
        for middle, swap, shifts in runs
    ]
    waves = spicerun.run_many(jobs, workers=2)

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


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
