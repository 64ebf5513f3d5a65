import csv
import io
import json

import numpy as np
import pytest

import characterise
import monitors
from measure import MeasureError
from spicerun import SimulationError, Waves
from waves import edges

VDD = 0.7
STEP = 0.5e-12
EDGE = 4e-12


def level(time, rises, falls):
    return edges(time, rises, falls, EDGE, VDD)


def detector_waves(cycles, toggles_at):
    """up and dn as the deck drives them, and wide changing at the given times."""
    stop = monitors.cycle_start(len(cycles))
    time = np.arange(0.0, stop, STEP)
    ups, dns, falls = [], [], []
    for index, cycle in enumerate(cycles):
        start = monitors.cycle_start(index)
        lag = start + abs(cycle.width)
        ups.append(start if cycle.width >= 0 else lag)
        dns.append(lag if cycle.width >= 0 else start)
        falls.append(lag + cycle.overlap)
    wide = np.zeros_like(time)
    for at in sorted(toggles_at):
        wide = np.where(time >= at, 1 - wide, wide)
    current = np.full_like(time, -2e-6)
    return Waves(time, {"v(up)": level(time, ups, falls), "v(dn)": level(time, dns, falls),
                        "v(wide)": VDD * wide, "i(vdd)": current})


# Difference pulses

def test_pulse_corners_lead_and_lag():
    cycles = [monitors.Cycle(30e-12, 40e-12), monitors.Cycle(-30e-12, 40e-12)]
    up = monitors.pulse_corners(cycles, up=True)
    dn = monitors.pulse_corners(cycles, up=False)
    start, second = monitors.cycle_start(0), monitors.cycle_start(1)
    half = monitors.EDGE / 2
    # first cycle: up rises at the start, dn 30 ps later, both fall 40 ps after dn
    assert up[1][0] == pytest.approx(start - half) and dn[1][0] == pytest.approx(start + 30e-12 - half)
    assert up[3][0] == pytest.approx(dn[3][0]) == pytest.approx(start + 70e-12 - half)
    # second cycle: dn leads
    assert dn[5][0] == pytest.approx(second - half) and up[5][0] == pytest.approx(second + 30e-12 - half)


def test_cycle_results_read_width_sign_and_toggles():
    cycles = [monitors.Cycle(5e-12), monitors.Cycle(30e-12), monitors.Cycle(-60e-12)]
    second, third = monitors.cycle_start(1), monitors.cycle_start(2)
    waves = detector_waves(cycles, [second + 80e-12, third + 100e-12, third + 120e-12])
    results = monitors.cycle_results(waves, cycles, VDD)
    assert [round(width * 1e12, 1) for width, _ in results] == [5.0, 30.0, -60.0]
    assert [toggles for _, toggles in results] == [0, 1, 2]


def test_cycle_results_without_a_pulse_fail():
    cycles = [monitors.Cycle(10e-12), monitors.Cycle(10e-12)]
    waves = detector_waves(cycles, [])
    flat = Waves(waves.time, {"v(up)": np.zeros_like(waves.time), "v(dn)": waves["v(dn)"],
                              "v(wide)": waves["v(wide)"]})
    with pytest.raises(MeasureError):
        monitors.cycle_results(flat, cycles, VDD)
    with pytest.raises(SimulationError):
        monitors.cycle_results(Waves(waves.time, {"v(up)": waves["v(up)"]}), cycles, VDD)


def test_window_is_half_way_between_quiet_and_toggled():
    widths = np.arange(10, 41) * 1e-12
    toggles = (widths >= 24.5e-12).astype(int)
    assert monitors.window(widths, toggles) == pytest.approx(24.5e-12)
    # order of the sweep and the sign of the width do not matter
    assert monitors.window(-widths[::-1], toggles[::-1]) == pytest.approx(24.5e-12)
    # a late toggle below the last quiet pulse widens the uncertain band both ways
    toggles[5] = 1
    assert monitors.window(widths, toggles) == pytest.approx((24e-12 + 15e-12) / 2)


@pytest.mark.parametrize("toggles", [np.zeros(31, int), np.ones(31, int)])
def test_window_outside_the_sweep_fails(toggles):
    with pytest.raises(monitors.OutsideSweep):
        monitors.window(np.arange(10, 41) * 1e-12, toggles)


def test_detector_figures_keep_missed_flags_when_the_window_is_outside_the_sweep():
    # a detector that never flags inside the sweep still has its missed cycles counted
    kinds = ["false", "sweep", "sweep", "missed", "missed", "missed"]
    widths = [0, 20e-12, 30e-12, 40e-12, 100e-12, 1e-9]
    figures = monitors.detector_figures(kinds, widths, [0, 0, 0, 0, 1, 0])
    assert isinstance(figures["window"], monitors.OutsideSweep)
    assert (figures["false"], figures["missed"]) == (0, 2)


def test_window_garbled_fails():
    with pytest.raises(MeasureError) as error:
        monitors.window([10e-12, 20e-12], [0])
    assert not isinstance(error.value, monitors.OutsideSweep)
    with pytest.raises(MeasureError):
        monitors.window([10e-12, np.nan], [0, 1])


def test_detector_figures_count_false_and_missed():
    kinds = ["false", "false", "sweep", "sweep", "sweep", "missed", "missed", "missed"]
    widths = [0, 5e-12, 20e-12, 25e-12, 30e-12, 40e-12, 100e-12, 1e-9]
    figures = monitors.detector_figures(kinds, widths, [0, 2, 0, 1, 1, 1, 0, 2])
    assert figures == {"window": pytest.approx(22.5e-12), "false": 2, "missed": 2}


def test_detector_current_is_scaled_to_the_reference_period():
    cycles = [monitors.Cycle(0.0, kind="false")] * 4 + [monitors.Cycle(30e-12)]
    waves = detector_waves(cycles, [])
    # 2 uA over half a reference period is 1 uA at one pulse pair a period
    assert monitors.detector_current(waves, cycles) == pytest.approx(2e-6 * monitors.PULSE_CYCLE / monitors.CYCLE)
    split = [monitors.Cycle(0.0, kind="false"), monitors.Cycle(30e-12), monitors.Cycle(0.0, kind="false")]
    with pytest.raises(MeasureError):
        monitors.detector_current(detector_waves(split, []), split)


# Doubled wire load

def test_wire_param_sets_the_given_load():
    assert monitors.wire_param(0.3e-15) == ".param wire_cap=3e-16"
    assert monitors.wire_param(2 * 0.15e-15) == ".param wire_cap=3e-16"


@pytest.mark.parametrize("value", [0.0, -0.3e-15, float("nan"), float("inf"), None, "0.3f"])
def test_wire_param_garbled_fails(value):
    with pytest.raises(MeasureError):
        monitors.wire_param(value)


def test_detector_deck_sets_the_doubled_load_only_when_asked():
    cycles = monitors.detector_cycles(True)
    plain = monitors.detector_deck(cycles)
    doubled = monitors.detector_deck(cycles, 0.3e-15)
    assert "wire_cap=" not in plain
    assert doubled.splitlines()[0] == ".param wire_cap=3e-16"
    assert doubled.count(".param") == 1
    assert doubled.splitlines()[1:] == plain.splitlines()


def detector_figure(window_ps):
    return {"window": window_ps * 1e-12, "false": 0, "missed": 0}


@pytest.mark.parametrize("up, dn", [(24.5, 26.5), (26.5, 24.5)])
def test_window_figures_print_each_side_and_the_worse(up, dn):
    printed, notes = monitors.window_figures([detector_figure(up), detector_figure(dn)], "_wire2")
    assert notes == []
    assert printed == {"window_up_wire2_ps": pytest.approx(up), "window_dn_wire2_ps": pytest.approx(dn),
                       "window_wire2_ps": pytest.approx(26.5)}
    plain, _ = monitors.window_figures([detector_figure(up), detector_figure(dn)])
    assert set(plain) == {"window_up_ps", "window_dn_ps", "window_ps"}


@pytest.mark.parametrize("outside", [0, 1])
def test_window_figures_leave_out_the_worse_when_one_side_is_outside_the_sweep(outside):
    figures = [detector_figure(24.5), detector_figure(25.5)]
    figures[outside] = {"window": monitors.OutsideSweep("never toggled"), "false": 0, "missed": 2}
    printed, notes = monitors.window_figures(figures, "_wire2")
    leading = monitors.LEADING[outside]
    assert "window_wire2_ps" not in printed and f"window_{leading}_wire2_ps" not in printed
    assert len(printed) == 1
    assert len(notes) == 1 and notes[0].startswith(f"window_{leading}_wire2_ps not measured")


def test_window_figures_with_a_side_missing_fail():
    with pytest.raises(MeasureError):
        monitors.window_figures([detector_figure(24.5)])
    with pytest.raises(MeasureError):
        monitors.window_figures([])


def test_detector_results_label_each_row_with_its_wire_load():
    up_cycles = [monitors.Cycle(0.0, kind="false"), monitors.Cycle(20e-12), monitors.Cycle(30e-12),
                 monitors.Cycle(60e-12, kind="missed")]
    dn_cycles = [monitors.Cycle(-cycle.width, cycle.overlap, cycle.kind) for cycle in up_cycles]
    toggles = [monitors.cycle_start(2) + 80e-12, monitors.cycle_start(3) + 100e-12]
    detectors = [(cycles, detector_waves(cycles, toggles)) for cycles in (up_cycles, dn_cycles)]
    handle = io.StringIO()
    figures, currents = monitors.detector_results(detectors, VDD, csv.writer(handle), 0.3e-15)
    rows = list(csv.reader(io.StringIO(handle.getvalue())))
    assert len(rows) == 8
    assert {row[0] for row in rows} == {"0.3"}
    assert [row[1] for row in rows] == ["up"] * 4 + ["dn"] * 4
    assert [figure["window"] for figure in figures] == [pytest.approx(25e-12)] * 2
    assert [figure["missed"] for figure in figures] == [0, 0]
    assert currents == [pytest.approx(2e-6 * monitors.PULSE_CYCLE / monitors.CYCLE)] * 2


def test_detector_results_of_sweep_only_runs_give_the_window_without_a_current():
    cycles = [monitors.Cycle(20e-12), monitors.Cycle(30e-12)]
    detectors = [(cycles, detector_waves(cycles, [monitors.cycle_start(1) + 80e-12]))] * 2
    figures, currents = monitors.detector_results(detectors, VDD, csv.writer(io.StringIO()), 0.3e-15,
                                                  with_current=False)
    assert [figure["window"] for figure in figures] == [pytest.approx(25e-12)] * 2
    assert currents == []
    with pytest.raises(MeasureError):
        monitors.detector_results(detectors, VDD, csv.writer(io.StringIO()), 0.3e-15)


@pytest.mark.parametrize("up_leads", [True, False])
def test_sweep_only_cycles_are_the_full_runs_sweep(up_leads):
    full = monitors.detector_cycles(up_leads)
    sweep = monitors.detector_cycles(up_leads, sweep_only=True)
    assert {cycle.kind for cycle in sweep} == {"sweep"}
    assert [(cycle.width, cycle.overlap) for cycle in sweep] == \
        [(cycle.width, cycle.overlap) for cycle in full if cycle.kind == "sweep"]
    assert len(sweep) == len(monitors.SWEEP_WIDTHS_PS)


# Monitor

def monitor_waves(levels, outputs, probe):
    """Strobes at the bench's times, vcentre at each level, and the output settling 50 ps after each strobe."""
    time = np.arange(0.0, monitors.strobe_time(len(levels)), 2e-12)
    strobes = np.array([monitors.strobe_time(index) for index in range(len(levels))])
    strobe = level(time, strobes, strobes + monitors.CYCLE / 2)
    held = np.clip(np.floor((time - strobes[0] + monitors.CYCLE / 2) / monitors.CYCLE).astype(int), 0, len(levels) - 1)
    settled = np.searchsorted(strobes + 50e-12, time, side="right") - 1
    output = np.where(settled >= 0, np.asarray(outputs, dtype=float)[np.clip(settled, 0, None)], 0.0)
    return Waves(time, {"v(strobe)": strobe, "v(vcentre)": np.asarray(levels)[held], probe: VDD * output})


def test_decisions_pair_each_strobe_with_its_output():
    levels = [0.60, 0.61, 0.62, 0.63]
    outputs = [0, 0, 1, 1]
    waves = monitor_waves(levels, outputs, "v(high)")
    vcentre, decided = monitors.decisions(waves, "v(high)", len(levels), VDD)
    assert vcentre == pytest.approx(levels)
    assert list(decided) == [False, False, True, True]
    with pytest.raises(MeasureError):
        monitors.decisions(waves, "v(high)", len(levels) + 1, VDD)


def test_trip_is_half_way_between_the_last_two_decisions():
    levels = np.linspace(0.600, 0.624, 25)
    outputs = levels > 0.6125
    assert monitors.trip(levels, outputs, False, True) == pytest.approx(0.6125)
    # a falling sweep of the low comparator
    falling = np.linspace(0.099, 0.075, 25)
    assert monitors.trip(falling, falling < 0.0862, False, True) == pytest.approx(0.0865)


def test_trip_needs_both_states():
    levels = np.linspace(0.600, 0.624, 25)
    with pytest.raises(MeasureError):
        monitors.trip(levels, np.ones(25, bool), False, True)
    with pytest.raises(MeasureError):
        monitors.trip(levels, levels > 0.6125, True, False)
    with pytest.raises(MeasureError):
        monitors.trip(levels[:3], [False, True], False, True)


def out_and_back(design, rising_trip, falling_trip, upward_first, output_high_above):
    out = np.linspace(design - 0.012, design + 0.012, 25)
    if not upward_first:
        out = out[::-1]
    levels = np.concatenate((out, out[::-1]))
    rising = np.diff(levels, prepend=levels[0] - (out[1] - out[0])) > 0
    trips = np.where(rising, rising_trip, falling_trip)
    above = levels > trips
    return levels, above if output_high_above else ~above


# The sweep's levels sit on odd half millivolts, so each trip lies between two of them.
@pytest.mark.parametrize("rising_trip, falling_trip, worst", [(0.615, 0.611, 0.0025), (0.614, 0.609, -0.0035)])
def test_threshold_error_picks_the_worse_sweep_with_its_sign(rising_trip, falling_trip, worst):
    design = 0.6125
    levels, outputs = out_and_back(design, rising_trip, falling_trip, True, True)
    error, rising, falling = monitors.threshold_error(levels, outputs, design, True)
    assert rising == pytest.approx(rising_trip)
    assert falling == pytest.approx(falling_trip)
    assert error == pytest.approx(worst)


def test_threshold_error_of_the_low_comparator_sweeps_down_first():
    design = 0.0875
    levels, outputs = out_and_back(design, 0.089, 0.087, False, False)
    error, rising, falling = monitors.threshold_error(levels, outputs, design, False)
    assert (rising, falling) == (pytest.approx(0.089), pytest.approx(0.087))
    assert error == pytest.approx(0.0015)


def test_threshold_error_with_the_wrong_polarity_fails():
    levels, outputs = out_and_back(0.6125, 0.6125, 0.6125, True, True)
    with pytest.raises(MeasureError):
        monitors.threshold_error(levels, outputs, 0.6125, False)
    with pytest.raises(MeasureError):
        monitors.threshold_error(levels[:-1], outputs[:-1], 0.6125, True)


def test_sweep_levels_cross_the_threshold_out_and_back():
    levels = monitors.sweep_levels(0.6125, VDD, upward_first=True)
    quiet = monitors.QUIET_CYCLES + monitors.SETTLE_CYCLES
    assert np.all(levels[:monitors.QUIET_CYCLES] == VDD / 2)
    assert levels[quiet] == pytest.approx(0.6125 - monitors.SPAN)
    assert levels[quiet + monitors.RAMP_CYCLES] == pytest.approx(0.6125 + monitors.SPAN)
    assert levels[-1] == pytest.approx(0.6125 - monitors.SPAN)
    assert monitors.sweep_levels(0.0875, VDD, upward_first=False)[quiet] == pytest.approx(0.0875 + monitors.SPAN)


def test_sweep_steps_one_millivolt_past_the_rows_with_the_threshold_between_strobes():
    quiet = monitors.QUIET_CYCLES + monitors.SETTLE_CYCLES
    out = monitors.sweep_levels(0.6125, VDD, upward_first=True)[quiet:quiet + monitors.RAMP_CYCLES + 1]
    assert np.diff(out) == pytest.approx(np.full(monitors.RAMP_CYCLES, 1e-3))
    assert np.min(np.abs(out - 0.6125)) == pytest.approx(0.5e-3)
    assert monitors.SPAN > 5e-3


# Model parameters from the same blocks

def test_monitor_schedule_rises_through_high_and_falls_through_low():
    levels, high, low = characterise.monitor_schedule(VDD)
    assert levels[high][0] < 0.6125 < levels[high][-1]
    assert levels[low][0] > 0.0875 > levels[low][-1]
    assert high.stop <= low.start and low.stop == levels.size


def test_check_trips_against_the_centring_range():
    # the range 0.02 to 0.68 V puts the 10 % points at 0.086 and 0.614 V, with 33 mV of tolerance
    assert characterise.check_trips((0.0875, 0.6125), 0.02, 0.68) == (0.0875, 0.6125)
    with pytest.raises(MeasureError, match="low"):
        characterise.check_trips((0.125, 0.6125), 0.02, 0.68)
    with pytest.raises(MeasureError, match="high"):
        characterise.check_trips((0.0875, 0.57), 0.02, 0.68)
    with pytest.raises(MeasureError):
        characterise.check_trips((0.6125, 0.0875), 0.02, 0.68)
    with pytest.raises(MeasureError):
        characterise.check_trips((np.nan, 0.6125), 0.02, 0.68)


# Crossings in lock

PERIOD_PS = 3200
CYCLE0_PS = 1600
STATES = [[0, 0], [9, 1], [137, 2], [516, 3], [520, 4], [541, 5]]


def falling_ps(cycle):
    return CYCLE0_PS + cycle * PERIOD_PS + PERIOD_PS // 2


def trace(edges, states=STATES, last_cycle=560, en_centre=([0, 0], [10, 1])):
    return {"n": 14, "period_ps": PERIOD_PS, "cycle0_ps": CYCLE0_PS, "enabled": 8, "last_cycle": last_cycle,
            "states": [list(change) for change in states], "en_centre": [list(change) for change in en_centre],
            "strobe_edges": [list(edge) for edge in edges]}


def held_edges():
    """The strobe held high from the first falling edge in LOCK_WAIT."""
    return [[falling_ps(521), "1"]]


def pulsed_edges(first=521, last=560):
    """A strobe from each falling edge to the next rising edge."""
    return [edge for cycle in range(first, last + 1)
            for edge in ([falling_ps(cycle), "1"], [falling_ps(cycle) + PERIOD_PS // 2, "0"])]


def write_trace(tmp_path, content):
    path = tmp_path / "trace.json"
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return str(path)


def test_read_trace_takes_a_whole_trace(tmp_path):
    read = monitors.read_trace(write_trace(tmp_path, trace(pulsed_edges())))
    assert read["strobe_edges"][:2] == [[falling_ps(521), "1"], [falling_ps(522) - 1600, "0"]]


@pytest.mark.parametrize("garble", [
    lambda found: found.pop("strobe_edges"),
    lambda found: found.update(period_ps=1600),
    lambda found: found["strobe_edges"].__setitem__(0, [falling_ps(521), "x"]),
    lambda found: found["strobe_edges"].__setitem__(1, [falling_ps(521), "0"]),
    lambda found: found["strobe_edges"].insert(1, [falling_ps(521) + 10, "1"]),
    lambda found: found.update(states=[[541, 5], [520, 4]]),
    lambda found: found.update(en_centre=[]),
])
def test_read_trace_garbled_fails(tmp_path, garble):
    found = trace(pulsed_edges())
    garble(found)
    with pytest.raises(MeasureError):
        monitors.read_trace(write_trace(tmp_path, found))


def test_read_trace_missing_or_not_json_fails(tmp_path):
    with pytest.raises(MeasureError):
        monitors.read_trace(str(tmp_path / "none.json"))
    with pytest.raises(MeasureError):
        monitors.read_trace(write_trace(tmp_path, '{"period_ps": 3200,'))


def test_crossing_window_runs_from_before_the_closing_into_lock():
    first, cycles, locked = monitors.crossing_window(trace(held_edges()))
    assert first == 520 - monitors.LEAD_CYCLES
    assert locked == 541 - first
    assert cycles == locked + monitors.LOCKED_CYCLES


@pytest.mark.parametrize("changes", [
    {"states": [[0, 0], [9, 1], [137, 2], [516, 3], [520, 4], [700, 12]]},
    {"states": STATES + [[545, 6]]},
    {"last_cycle": 545},
    {"en_centre": [[0, 0], [10, 1], [530, 0]]},
])
def test_crossing_window_without_a_whole_lock_fails(changes):
    with pytest.raises(MeasureError):
        monitors.crossing_window(trace(held_edges()) | changes)


def test_trace_strobe_places_each_edge_from_the_windows_first_rising_edge():
    half = monitors.EDGE / 2
    corners = monitors.trace_strobe(trace(pulsed_edges()), 519, 4)
    rise = monitors.FIRST_CYCLE + 2.5 * monitors.CYCLE
    fall = monitors.FIRST_CYCLE + 3 * monitors.CYCLE
    assert corners[0] == (0.0, "0")
    assert corners[1] == (pytest.approx(rise - half), "0") and corners[2] == (pytest.approx(rise + half), "{vdd}")
    assert corners[3] == (pytest.approx(fall - half), "{vdd}") and corners[4] == (pytest.approx(fall + half), "0")
    # a second pulse in cycle 522, whose fall lands on the window's end and is left out
    assert len(corners) == 1 + 2 * 3
    assert corners[-1] == (pytest.approx(rise + monitors.CYCLE + half), "{vdd}")


def test_trace_strobe_starts_high_for_a_strobe_that_rose_before_the_window():
    assert monitors.trace_strobe(trace(held_edges()), 530, 10) == [(0.0, "{vdd}")]
    assert len(monitors.trace_strobe(trace(held_edges()), 519, 10)) == 3


def test_trace_strobe_with_edges_closer_than_the_source_edge_fails():
    edges = [[falling_ps(521), "1"], [falling_ps(521) + 10, "0"]]
    with pytest.raises(MeasureError):
        monitors.trace_strobe(trace(edges), 519, 4)


def test_crossing_plan_steps_high_then_low_while_locked():
    cycles, locked = 31, 22
    sides, excursions = monitors.crossing_plan(cycles, locked)
    high = locked + monitors.LOCKED_LEAD
    low = high + monitors.CROSSING_CYCLES + monitors.GAP_CYCLES
    assert excursions == [(high, high + monitors.CROSSING_CYCLES - 1, "high"),
                          (low, low + monitors.CROSSING_CYCLES - 1, "low")]
    assert sides[:high] == ["middle"] * high
    assert sides.count("high") == sides.count("low") == monitors.CROSSING_CYCLES
    assert low + monitors.CROSSING_CYCLES <= cycles
    with pytest.raises(MeasureError):
        monitors.crossing_plan(locked + monitors.LOCKED_CYCLES - 1, locked)


def test_crossing_levels_step_past_each_threshold():
    levels = monitors.crossing_levels(["middle", "high", "low"], VDD)
    assert levels == [pytest.approx(0.35), pytest.approx(0.6225), pytest.approx(0.0775)]


def test_cycle_source_moves_at_the_rising_edge_of_the_cycle():
    source = monitors.cycle_source([0.35, 0.35, 0.6225, 0.35])
    lines = [line.split() for line in source.splitlines()[1:]]
    times = [float(line[1]) for line in lines]
    values = [float(line[2].rstrip(")")) for line in lines]
    edge = monitors.FIRST_CYCLE + 2 * monitors.CYCLE
    assert times == pytest.approx([0.0, edge, edge + monitors.VCENTRE_EDGE, edge + monitors.CYCLE,
                                   edge + monitors.CYCLE + monitors.VCENTRE_EDGE])
    assert values == [0.35, 0.35, 0.6225, 0.6225, 0.35]


def test_crossing_deck_wires_the_monitor_as_the_top():
    deck = monitors.crossing_deck([(0.0, "0"), (2.6e-9, "0"), (2.62e-9, "{vdd}")], [0.35] * 4)
    assert "xmonitor vdd 0 en_centre strobe vcentre high low vcentre_monitor" in deck
    assert "xstrobe_second 0 vddb strobe_mid strobe INVx2_ASAP7_75t_R" in deck
    assert f".tran 1p {monitors.FIRST_CYCLE + 4 * monitors.CYCLE:.6e}" in deck


def crossing_waves(cycles, strobes, high_cycles, low_cycles):
    """Strobes rising on the falling edge of the given cycles, and each output high from 100 ps after the strobe
    of its cycles to the next cycle's strobe."""
    time = np.arange(0.0, monitors.FIRST_CYCLE + cycles * monitors.CYCLE, 2e-12)
    rises = [monitors.FIRST_CYCLE + (cycle + 0.5) * monitors.CYCLE for cycle in strobes]
    strobe = level(time, rises, [at + monitors.CYCLE / 2 for at in rises])

    def output(selected):
        starts = [monitors.FIRST_CYCLE + (cycle + 0.5) * monitors.CYCLE + 100e-12 for cycle in selected]
        return level(time, starts, [at + monitors.CYCLE for at in starts])

    return Waves(time, {"v(strobe)": strobe, "v(high)": output(high_cycles), "v(low)": output(low_cycles)})


def test_cycle_outputs_read_each_cycle_after_its_strobe():
    waves = crossing_waves(8, range(8), [3, 4], [6])
    assert list(monitors.cycle_outputs(waves, "v(high)", 8, VDD)) == [0, 0, 0, 1, 1, 0, 0, 0]
    assert list(monitors.cycle_outputs(waves, "v(low)", 8, VDD)) == [0, 0, 0, 0, 0, 0, 1, 0]
    with pytest.raises(MeasureError):
        monitors.cycle_outputs(waves, "v(high)", 9, VDD)
    with pytest.raises(SimulationError):
        monitors.cycle_outputs(waves, "v(vcentre)", 8, VDD)


def test_strobe_rises_count_the_rises_in_the_cycles():
    waves = crossing_waves(8, [1, 3, 4, 5], [], [])
    assert monitors.strobe_rises(waves, 0, 7, VDD) == 4
    assert monitors.strobe_rises(waves, 4, 7, VDD) == 2
    assert monitors.strobe_rises(waves, 2, 2, VDD) == 0
    held = Waves(waves.time, {"v(strobe)": level(waves.time, [monitors.FIRST_CYCLE + 1.5 * monitors.CYCLE], [])})
    assert monitors.strobe_rises(held, 0, 7, VDD) == 1


def test_crossing_counts_flag_a_crossing_on_its_own_side_only():
    excursions = [(2, 3, "high"), (6, 7, "low")]
    nothing = np.zeros(9, bool)
    high, low = nothing.copy(), nothing.copy()
    high[3], low[6] = True, True
    assert monitors.crossing_counts(high, low, excursions) == (2, 0, 0)
    # a low flag in the high crossing does not count for it and is false
    assert monitors.crossing_counts(nothing, high, excursions) == (0, 2, 1)
    assert monitors.crossing_counts(nothing, nothing, excursions) == (0, 2, 0)
    late = nothing.copy()
    late[4] = True
    assert monitors.crossing_counts(late, low, excursions) == (1, 1, 1)


def test_crossing_counts_garbled_fail():
    with pytest.raises(MeasureError):
        monitors.crossing_counts(np.zeros(9, bool), np.zeros(8, bool), [(2, 3, "high")])
    with pytest.raises(MeasureError):
        monitors.crossing_counts(np.zeros(9, bool), np.zeros(9, bool), [])
    with pytest.raises(MeasureError):
        monitors.crossing_counts(np.zeros(9, bool), np.zeros(9, bool), [(7, 9, "high")])
    with pytest.raises(MeasureError):
        monitors.crossing_counts(np.zeros(9, bool), np.zeros(9, bool), [(2, 3, "middle")])
