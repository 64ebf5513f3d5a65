import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import trim  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.trim import MID_CODE, DutyModel, TrimModel  # noqa: E402
from spicerun import SimulationError, Waves  # noqa: E402

PERIOD = trim.PERIOD
ERRORS = np.array([0.0, 3.0, -2.0, 1.5]) * 1e-12


def edge_lists(errors=ERRORS, start=1e-9, cycles=6, origin=37e-12):
    return [start + origin + pin * PERIOD / 4 + errors[pin] + np.arange(cycles) * PERIOD for pin in range(4)]


def square(duty, cycles=10, step=0.5e-12, edge=10e-12):
    """Square wave of 0.7 V whose rising edges cross mid-level at n T and falling ones at n T + duty T."""
    corners = []
    for cycle in range(cycles):
        start = cycle * PERIOD
        high = start + duty * PERIOD
        corners += [(start - edge / 2, 0), (start + edge / 2, 1), (high - edge / 2, 1), (high + edge / 2, 0)]
    points = np.array(corners)
    time = np.arange(0, cycles * PERIOD, step)
    return time, 0.7 * np.interp(time, points[:, 0], points[:, 1])


# edges and spacing

def test_edge_phases_give_the_spacing_put_in():
    phases = trim.edge_phases(edge_lists(), 1e-9, 2.2e-9)
    assert np.allclose((phases - phases[0] - np.arange(4) * PERIOD / 4) * 1e12, [0, 3, -2, 1.5])


def test_edge_phases_on_an_origin_keep_absolute_moves():
    first = trim.edge_phases(edge_lists(start=1e-9), 1e-9, 2.2e-9)
    later = trim.edge_phases(edge_lists(start=5e-9, origin=37.4e-12), 5e-9, 6.2e-9, first[0])
    assert np.allclose((later - first) * 1e12, 0.4)


def test_edge_phases_fail_without_edges_or_with_wandering_ones():
    edges = edge_lists()
    edges[2] = np.array([])
    with pytest.raises(MeasureError):
        trim.edge_phases(edges, 1e-9, 2.2e-9)
    edges = edge_lists()
    edges[1] = edges[1] + np.linspace(0, 40e-12, edges[1].size)
    with pytest.raises(MeasureError):
        trim.edge_phases(edges, 1e-9, 2.2e-9)
    with pytest.raises(MeasureError):
        trim.edge_phases(edge_lists()[:3], 1e-9, 2.2e-9)


def test_spacing_error_is_the_worst_interval_either_order():
    # intervals 48.5, 53, 45, 53.5 ps: the 45 ps one is 9 degrees off
    phases = np.arange(4) * PERIOD / 4 + ERRORS
    assert trim.spacing_error_deg(phases) == pytest.approx(9.0)
    reverse = np.arange(4) * PERIOD / 4 + np.array([0.0, 2.0, -3.0, -1.5]) * 1e-12
    assert trim.spacing_error_deg(reverse) == pytest.approx(9.0)
    assert trim.spacing_intervals(phases)[2] * 1e12 == pytest.approx(45.0)


def test_spacing_fails_on_swapped_edges():
    phases = np.array([0.0, 100e-12, 50e-12, 150e-12])
    with pytest.raises(MeasureError):
        trim.spacing_error_deg(phases)
    with pytest.raises(MeasureError):
        trim.spacing_error_deg(phases[:3])


# duty

@pytest.mark.parametrize("duty, expected", [(0.52, 2.0), (0.485, -1.5)])
def test_duty_error_of_a_known_square(duty, expected):
    time, value = square(duty)
    errors = trim.duty_errors_pct(time, value, 0.35, 0.1e-9, 1.9e-9)
    assert np.allclose(errors, expected, atol=0.01)


def test_duty_fails_without_a_whole_pulse():
    time, value = square(0.5)
    with pytest.raises(MeasureError):
        trim.duty_errors_pct(time, value, 0.35, 0.01e-9, 0.09e-9)
    with pytest.raises(MeasureError):
        trim.duty_errors_pct(time, np.full(time.size, 0.7), 0.35, 0.1e-9, 1.9e-9)


def test_worst_magnitude_either_order():
    assert trim.worst_magnitude([0.4, -0.9, 0.7]) == -0.9
    assert trim.worst_magnitude([0.7, -0.9, 0.4][::-1]) == -0.9
    assert trim.worst_magnitude([-0.2, 1.1]) == 1.1
    with pytest.raises(MeasureError):
        trim.worst_magnitude([])
    with pytest.raises(MeasureError):
        trim.worst_magnitude([0.1, float("nan")])


# trim steps

def known_steps():
    steps = np.zeros((4, 6, 4))
    for cell in range(4):
        own = np.array([0.21, 0.43, 0.80, 1.66, 3.21, 6.7]) * (1 + 0.05 * cell) * 1e-12
        steps[cell, :, cell] = own
        steps[cell, :, (cell + 2) % 4] = -0.1 * own
    return steps


def test_trim_steps_recover_every_bit_and_the_pair_coupling():
    steps = known_steps()
    model = TrimModel(PERIOD, steps, ERRORS, np.zeros((4, 2)))
    phases = [model.edges(trim.step_codes(slot)) for slot in range(trim.STEP_SLOTS)]
    assert np.allclose(trim.trim_steps(phases), steps, atol=1e-18)


def test_step_slots_toggle_one_bit_of_one_cell_a_pair():
    assert trim.step_codes(0) == [32, 32, 32, 32]
    assert trim.step_codes(1) == [33, 33, 32, 32]
    assert trim.step_codes(6) == [31, 31, 32, 32]
    assert trim.step_codes(8) == [32, 32, 34, 34]


def test_edges_just_after_reference_edges_are_left_out():
    edge = trim.FIRST_EDGE + 3 * trim.T_REF / 2
    times = np.array([edge + 30e-12, edge - 5e-12, edge + 70e-12, edge - 20e-12, 2.0e-9])
    assert list(trim.near_reference_edge(times)) == [True, True, False, False, False]


def test_step_slots_keep_reference_edges_out_of_their_windows():
    starts = trim.step_starts()
    windows = trim.step_windows()
    assert len(starts) == len(windows) == trim.STEP_SLOTS - 1
    for start, (begin, end) in zip(starts, windows):
        assert begin >= start + trim.STEP_SETTLE
        assert end - begin >= 0.35e-9 - 1e-15
        assert not trim.near_reference_edge(np.linspace(begin, end, 200)).any()
    assert windows[-1][1] <= trim.frame_code_start(trim.OFFSET_FIRST_FRAME)


def test_trim_steps_fail_on_a_short_table():
    with pytest.raises(MeasureError):
        trim.trim_steps(np.zeros((12, 4)))


def test_largest_lsb_and_smallest_range():
    steps = np.zeros((4, 6, 4))
    for cell in range(4):
        steps[cell, :, cell] = [0.2e-12 * 2**bit for bit in range(6)]
    steps[2, 5, 2] = 6.6e-12
    steps[1, :5, 1] *= 0.9

    # from 31 to 32, cell 90 steps 0.82 ps and cell 180 0.4 ps; cell 90 reaches 5.58 ps
    assert trim.largest_lsb(steps) * 1e12 == pytest.approx(0.82)
    assert trim.smallest_range(steps) * 1e12 == pytest.approx(0.9 * 6.2)
    steps[1, :5, 1] /= 0.9
    assert trim.largest_lsb(steps) * 1e12 == pytest.approx(0.4)
    steps[3, 5, 3] = 5.0e-12
    assert trim.smallest_range(steps) * 1e12 == pytest.approx(5.0)


# detector offsets

def synthetic_frames(gain=3.4e9, comparator_offset=6e-3, intercepts=None):
    """Frames from a detector with a known gain, path intercepts and comparator offset."""
    intercepts = intercepts if intercepts is not None else np.linspace(-4e-3, 5e-3, 8)
    rows = []
    index = 0
    for select in range(4):
        for swap in (0, 1):
            for difference in np.linspace(-3e-12, 3e-12, 13):
                comparator = (gain if swap else -gain) * difference + intercepts[index]
                rows.append((select, swap, difference, comparator, comparator < comparator_offset))
            index += 1
    return rows


def test_offset_fit_recovers_flip_points():
    gain = 3.4e9
    intercepts = np.linspace(-4e-3, 5e-3, 8)
    offsets, found_gain, comparator_offset, _, _ = trim.offset_fit(synthetic_frames(gain, 6e-3, intercepts))
    assert found_gain == pytest.approx(gain)
    assert comparator_offset == pytest.approx(6e-3, abs=1.1e-3)
    index = 0
    for select in range(4):
        for swap in (0, 1):
            truth = (6e-3 - intercepts[index]) / (gain if swap else -gain)
            assert offsets[select, swap] == pytest.approx(truth, abs=0.35e-12)
            index += 1

    # straight flips below, swapped above, about the same point
    assert offsets[0, 0] < 0 < offsets[0, 1] + 4e-12


def test_bisection_frame_lands_on_the_target():
    steps = known_steps()
    model = TrimModel(PERIOD, steps, ERRORS, np.zeros((4, 2)))
    intercepts = np.linspace(-4e-3, 5e-3, 8).reshape(4, 2)
    select, swap, codes, predicted = trim.bisection_frame(model, 3.4e9, intercepts, 2e-3)
    assert predicted == pytest.approx(2e-3, abs=1.5e-3)
    found = (3.4e9 if swap else -3.4e9) * model.difference(codes, select) + intercepts[select, swap]
    assert found == pytest.approx(predicted)
    assert trim.bisection_target((-4e-3, 2e-3)) == pytest.approx(-1e-3)
    assert trim.bisection_target((None, 2e-3)) == pytest.approx(2e-3 - trim.OPEN_STEP)
    assert trim.bisection_target((-4e-3, None)) == pytest.approx(-4e-3 + trim.OPEN_STEP)


def test_offset_fit_fails_on_missing_select_or_inconsistent_decisions():
    rows = [row for row in synthetic_frames() if row[0] != 3]
    with pytest.raises(MeasureError):
        trim.offset_fit(rows)
    rows = synthetic_frames()
    lowest = int(np.argmin([row[3] for row in rows]))
    rows[lowest] = rows[lowest][:4] + (False,)
    with pytest.raises(MeasureError):
        trim.offset_fit(rows)
    rows = [row for row in synthetic_frames()][::13]
    with pytest.raises(MeasureError):
        trim.offset_fit(rows)


def test_offset_fit_takes_the_middle_of_a_small_overlap():
    # one high decision a little above a low one, as the comparator's offset moves with common mode
    rows = synthetic_frames(comparator_offset=6e-3)
    rows.append((0, 0, 0.0, 6.2e-3, True))
    rows.append((0, 1, 0.0, 6.0e-3, False))
    _, _, comparator_offset, bracket, _ = trim.offset_fit(rows)
    assert bracket[0] == pytest.approx(6.2e-3) and bracket[1] == pytest.approx(6.0e-3)
    assert comparator_offset == pytest.approx(6.1e-3)
    # an overlap wider than OFFSET_OVERLAP still fails
    rows.append((1, 0, 0.0, 6.0e-3 + trim.OFFSET_OVERLAP + 0.1e-3, True))
    with pytest.raises(MeasureError):
        trim.offset_fit(rows)


def test_offset_fit_fails_on_a_rising_comparator_input():
    rows = [(s, w, d, -c, h) for s, w, d, c, h in synthetic_frames()]
    with pytest.raises(MeasureError):
        trim.offset_fit(rows)


# decisions

def frame_waves(levels, comparators, vdd=0.7):
    time = np.arange(0, trim.frame_stop(len(levels) - 1), 2e-12)
    strobe = np.zeros(time.size)
    decision = np.zeros(time.size)
    vp = np.full(time.size, 0.5)
    for frame, (level, comparator) in enumerate(zip(levels, comparators)):
        fire = trim.window_end(frame) + 0.2e-9
        strobe[(time > fire) & (time < fire + 0.2e-9)] = vdd
        vp[(time > fire - 0.3e-9) & (time < fire)] = 0.5 + comparator
        decision[time > fire + 0.05e-9] = level
    columns = {"v(xdet.strobe)": strobe, "v(decision)": decision, "v(xdet.vp)": vp,
               "v(xdet.vq)": np.full(time.size, 0.5)}
    return Waves(time, columns)


def test_frame_readings_give_decisions_and_comparator_inputs():
    waves = frame_waves([0.7, 0.0, 0.7], [-2e-3, 3e-3, -1e-3])
    readings = trim.frame_readings(waves, [0, 1, 2], 0.7)
    assert [high for _, high in readings] == [True, False, True]
    assert np.allclose([value for value, _ in readings], [-2e-3, 3e-3, -1e-3])


def test_run_without_sensor_reads_ends_after_the_detector_read():
    assert trim.frame_stop(2, sensors=False) == pytest.approx(trim.window_end(2) + 1.0e-9)
    assert trim.frame_stop(2) == pytest.approx(trim.window_end(2) + 1.6e-9)
    waves = frame_waves([0.7, 0.0, 0.7], [-2e-3, 3e-3, -1e-3])
    short = waves.time <= trim.frame_stop(2, sensors=False)
    columns = {name: waves[name][short] for name in ("v(xdet.strobe)", "v(decision)", "v(xdet.vp)", "v(xdet.vq)")}
    columns.update({f"v(duty_decision{phase})": np.full(short.sum(), 0.7) for phase in trim.SENSORS})
    cut = Waves(waves.time[short], columns)
    assert [high for _, high in trim.frame_readings(cut, [0, 1, 2], 0.7)] == [True, False, True]
    with pytest.raises(MeasureError):
        trim.sensor_readings(cut, [2], 0.7)


def test_frame_readings_fail_on_a_mid_level_decision_or_a_missing_strobe():
    with pytest.raises(MeasureError):
        trim.frame_readings(frame_waves([0.7, 0.35], [0, 0]), [0, 1], 0.7)
    waves = frame_waves([0.7, 0.0], [0, 0])
    with pytest.raises(MeasureError):
        trim.frame_readings(waves, [0, 1, 2], 0.7)


# mismatch

def test_mismatch_draws_each_device_with_its_sigma():
    lines = [
        "Nap1 ma in vdd vdd pmos_lvt l=20n nfin=2 nf=2          $ drive",
        "Nka0 ka0 ta0 vdd vdd pmos_lvt l=20n nfin=1 nf=1",
        "xtrim5 vss vdd trim5 ta5 INVx1_ASAP7_75t_R",
        "Ca5 ma ka5 {3.74f*cap_factor}",
    ]
    record = []
    result, copies = trim.with_mismatch(lines, np.random.default_rng(3), "xd0", record)
    assert [sigma for _, sigma, _ in record] == pytest.approx([0.015, 0.030])
    assert result[0].startswith("Nap1 ma in vdd vdd pmos_lvt l=20n nfin=2 nf=2 delvtrand=")
    assert "$" not in result[0]
    assert result[2].endswith("INVx1_ASAP7_75t_R_xd0_xtrim5")
    assert copies == [("INVx1_ASAP7_75t_R", "INVx1_ASAP7_75t_R_xd0_xtrim5", "xd0.xtrim5")]
    assert result[3] == lines[3]

    again = []
    trim.with_mismatch(lines, np.random.default_rng(3), "xd0", again)
    assert again == record


def test_mismatch_fails_on_a_device_without_length_or_already_drawn():
    with pytest.raises(trim.BenchError):
        trim.with_mismatch(["N1 a b c c nmos_lvt nfin=2"], np.random.default_rng(1), "x", [])
    with pytest.raises(trim.BenchError):
        trim.with_mismatch(["N1 a b c c nmos_lvt l=20n delvtrand=0.01"], np.random.default_rng(1), "x", [])


def test_thresholds_read_back():
    text = "ngspice 3 -> print @n.xd0.nap1[delvtrand]\n@n.xd0.nap1[delvtrand] = 5.1837628810e-03\n"
    trim.check_thresholds(text, [("n.xd0.nap1", 5.18376288e-3)], "log")
    with pytest.raises(SimulationError):
        trim.check_thresholds(text, [("n.xd0.nap1", 6e-3)], "log")
    with pytest.raises(SimulationError):
        trim.check_thresholds(text, [("n.xd0.nan1", 5e-3)], "log")


# schedules

def test_schedule_parameters_hold_every_slot():
    values = trim.schedule_parameters([0.0, 1e-9], [trim.state_levels([MID_CODE] * 4),
                                                    trim.state_levels([33, 32, 32, 0], 3, 1)], 2e-9)
    assert values["t0_0_1"] == 1 and values["t0_5_1"] == 1
    assert values["t270_5_1"] == 0 and values["sel1_1"] == 1 and values["swap_1"] == 1
    assert values["t0_0_5"] == 1
    assert values["slot_1"] == 1e-9 and values["slot_2"] > 2e-9


def test_schedule_fails_on_unordered_slots_or_bad_codes():
    state = trim.state_levels([MID_CODE] * 4)
    with pytest.raises(trim.BenchError):
        trim.schedule_parameters([0.0, 1e-9, 0.5e-9], [state] * 3, 2e-9)
    with pytest.raises(trim.BenchError):
        trim.state_levels([64, 32, 32, 32])


def test_characterise_schedule_fits_before_the_first_offset_frame():
    starts, states, frames, offset_frames = trim.characterise_schedule()
    assert len(starts) == len(states) <= trim.SLOTS
    assert frames[0] == trim.OFFSET_FIRST_FRAME
    assert {(select, swap) for select, swap, _ in offset_frames} == {(s, w) for s in range(4) for w in (0, 1)}


def test_seed_check_schedule_holds_the_codes_found_alone():
    starts, states, checks = trim.check_schedule([10, 63, 32, 0], moves=trim.SEED_MOVES)
    assert len(checks) == len(starts) == 8
    assert {(select, swap) for _, _, select, swap, _ in checks} == {(s, w) for s in range(4) for w in (0, 1)}
    assert all(trial == [10, 63, 32, 0] and move == 0 for _, trial, _, _, move in checks)
    with pytest.raises(trim.BenchError):
        trim.check_schedule([10, 63, 32, 0], moves=(-1, 1))


def test_check_schedule_covers_every_cell_either_side():
    starts, states, checks = trim.check_schedule([10, 63, 32, 0])
    assert len(checks) == 24
    assert len(starts) <= trim.SLOTS
    codes = {(select, move, swap): trial[select] for _, trial, select, swap, move in checks}
    assert codes[(0, -1, 0)] == 9 and codes[(0, 1, 1)] == 11
    assert codes[(1, 1, 0)] == 63 and codes[(3, -1, 1)] == 0


def test_refitted_offsets_put_the_model_on_the_measured_edges():
    steps = np.zeros((4, 6, 4))
    for cell in range(4):
        steps[cell, :, cell] = 0.1e-12 * 2.0 ** np.arange(6)
        steps[cell, :, (cell + 2) % 4] = 0.06e-12 * 2.0 ** np.arange(6)
    model = TrimModel(trim.PERIOD, steps, [0.0, 1e-12, -2e-12, 0.5e-12], np.zeros((4, 2)))
    codes = [5, 40, 63, 20]
    shift = np.array([0.0, -1.5e-12, 0.7e-12, 2.0e-12])
    measured = model.edges(codes) + shift + 3e-9          # any common time origin
    refitted = trim.refitted_offsets(model, codes, measured)
    assert refitted[0] == pytest.approx(0.0, abs=1e-18)
    again = TrimModel(trim.PERIOD, steps, refitted, np.zeros((4, 2)))
    assert np.allclose(again.edges(codes) - again.edges(codes)[0], measured - measured[0], atol=1e-18)
    # the shift lands on the edges it belongs to, with its sign
    assert np.allclose(refitted - model.offsets, shift, atol=1e-18)


def test_refitted_offsets_garbled_fail():
    model = TrimModel(trim.PERIOD, np.zeros((4, 6)), np.zeros(4), np.zeros((4, 2)))
    with pytest.raises(MeasureError):
        trim.refitted_offsets(model, [32] * 4, [0.0, 50e-12, 100e-12])
    with pytest.raises(MeasureError):
        trim.refitted_offsets(model, [32] * 4, [0.0, 50e-12, np.nan, 150e-12])


def test_fit_rows_need_a_select_and_swap_for_every_frame():
    with pytest.raises(trim.BenchError):
        trim.fit_rows(None, [0, 1], [(0, 0)], 0.7)


# falls, duty steps and duty errors at other codes

def test_fall_phases_fold_onto_half_a_period_after_the_rise():
    rises = trim.edge_phases(edge_lists(), 1e-9, 2.2e-9)
    falls = [times + PERIOD / 2 + delta for times, delta in zip(edge_lists(), np.array([0.5, -1.0, 2.0, 0.0]) * 1e-12)]
    phases = trim.fall_phases(falls, 1e-9, 2.3e-9, rises)
    assert np.allclose((phases - rises - PERIOD / 2) * 1e12, [0.5, -1.0, 2.0, 0.0])


def test_fall_phases_fail_without_edges_or_with_wandering_ones():
    rises = trim.edge_phases(edge_lists(), 1e-9, 2.2e-9)
    falls = [times + PERIOD / 2 for times in edge_lists()]
    falls[3] = np.array([])
    with pytest.raises(MeasureError):
        trim.fall_phases(falls, 1e-9, 2.3e-9, rises)
    falls = [times + PERIOD / 2 for times in edge_lists()]
    falls[0] = falls[0] + np.linspace(0, 40e-12, falls[0].size)
    with pytest.raises(MeasureError):
        trim.fall_phases(falls, 1e-9, 2.3e-9, rises)
    with pytest.raises(MeasureError):
        trim.fall_phases(falls[:3], 1e-9, 2.3e-9, rises)


@pytest.mark.parametrize("duty", [0.52, 0.47])
def test_area_duty_of_a_known_square(duty):
    time, value = square(duty, cycles=12)
    assert trim.area_duty_pct(time, value, 0.7, 1 * PERIOD) == pytest.approx(duty * 100, abs=0.01)


def test_area_duty_fails_beyond_the_run():
    time, value = square(0.5, cycles=6)
    with pytest.raises(MeasureError):
        trim.area_duty_pct(time, value, 0.7, 1 * PERIOD)


def known_duty_tables():
    own = np.array([[0.08, 0.16, 0.31, 0.63, 1.25, 2.5]]) * np.array([[1.0], [1.1], [0.9], [1.2]])
    partner = np.array([[0.3, 0.6, 1.2, 2.4, 4.8, 9.6]]) * np.array([[1.0], [1.2], [0.8], [1.1]]) * 1e-12
    return own, partner


def slot_falls(own, partner):
    """Falls of the four outputs in every step slot, from their duty and partner steps."""
    falls = []
    for slot in range(trim.STEP_SLOTS):
        codes = trim.step_codes(slot)
        moved = np.zeros(4)
        for output in range(4):
            partner_cell = (output + 2) % 4
            moved[output] += ((np.array([(codes[output] >> bit) & 1 for bit in range(6)]) -
                               np.array([(32 >> bit) & 1 for bit in range(6)])) @ own[output]) * PERIOD / 100
            moved[output] += (np.array([(codes[partner_cell] >> bit) & 1 for bit in range(6)]) -
                              np.array([(32 >> bit) & 1 for bit in range(6)])) @ partner[partner_cell]
        falls.append(1e-9 + np.arange(4) * PERIOD / 4 + PERIOD / 2 + moved)
    return falls


def test_duty_steps_recover_own_and_partner_tables():
    own, partner = known_duty_tables()
    found_own, found_partner = trim.duty_steps(slot_falls(own, partner))
    assert np.allclose(found_own, own, atol=1e-9)
    assert np.allclose(found_partner, partner, atol=1e-21)
    with pytest.raises(MeasureError):
        trim.duty_steps(slot_falls(own, partner)[:-1])


def test_duty_shift_follows_the_partner_fall_and_the_own_rise():
    steps = np.zeros((4, 6))
    steps[1] = np.array([0.1, 0.2, 0.4, 0.8, 1.6, 3.2]) * 1e-12
    model = TrimModel(PERIOD, steps, np.zeros(4), np.zeros((4, 2)))
    partner = np.zeros((4, 6))
    partner[3] = np.array([0.15, 0.3, 0.6, 1.2, 2.4, 4.8]) * 1e-12
    # cell 90 four codes late: out90 rises 0.4 ps later, so its duty falls by 0.2 %
    # cell 270 two codes early: out90 falls 0.3 ps earlier, a further 0.15 %
    shift = trim.duty_shift_pct(model, partner, [32, 36, 32, 30])
    assert np.allclose(shift, [0.0, -0.35, 0.0, 0.0])
    with pytest.raises(MeasureError):
        trim.duty_shift_pct(model, partner[:3], [32] * 4)


def test_refitted_duty_base_puts_the_model_on_the_measured_duties():
    own, partner = known_duty_tables()
    model = TrimModel(PERIOD, np.tile(0.2e-12 * 2.0 ** np.arange(6), (4, 1)), np.zeros(4), np.zeros((4, 2)))
    codes, duty_codes = [30, 35, 32, 28], [40, 20, 33, 32]
    measured = np.array([50.4, 49.1, 50.0, 51.3])
    base = trim.refitted_duty_base(measured, own, model, partner, codes, duty_codes)
    again = DutyModel(base + trim.duty_shift_pct(model, partner, codes), own, np.zeros((4, 2)))
    assert np.allclose(again.duty(duty_codes), measured)
    with pytest.raises(MeasureError):
        trim.refitted_duty_base(measured[:3], own, model, partner, codes, duty_codes)


def test_duty_lsb_and_range_in_percent():
    # code 31 to 32 moves 3.6 - 3.1 = 0.5 % on the first output, more than any other step
    table = np.array([[0.1, 0.2, 0.4, 0.8, 1.6, 3.6], [0.09, 0.18, 0.36, 0.72, 1.44, 2.88],
                      [0.1, 0.2, 0.4, 0.8, 1.6, 3.2], [0.1, 0.2, 0.4, 0.8, 1.6, 3.2]])
    for rows in (table, table[::-1]):
        assert trim.largest_duty_lsb(rows) == pytest.approx(0.5)
        assert trim.smallest_duty_range(rows) == pytest.approx(2.79)


# sensors

def test_sensor_outputs_and_frames():
    assert [trim.sensor_output(phase, side) for phase in (0, 90) for side in (0, 1)] == [0, 2, 1, 3]
    assert trim.sensor_config(trim.SENSOR_FIRST_FRAME - 1) is None
    configs = [trim.sensor_config(trim.SENSOR_FIRST_FRAME + index) for index in range(4)]
    assert sorted(configs) == [(0, 0), (0, 1), (1, 0), (1, 1)]


def fake_sensors(flips):
    def decide(levels):
        return {config: (level > flips[config]) != bool(config[2]) for config, level in levels.items()}
    return decide


def test_flip_bisection_finds_each_flip_point_straight_and_swapped():
    flips = {(0, 0, 0): 3.1e-3, (0, 0, 1): -2.7e-3, (90, 1, 0): -11.0e-3, (90, 1, 1): 0.4e-3}
    found = trim.flip_bisection(fake_sensors(flips), list(flips))
    for config, flip in flips.items():
        assert found[config] == pytest.approx(flip, abs=trim.FLIP_SPAN / 2 ** trim.FLIP_STEPS)


def test_flip_bisection_fails_beyond_its_span():
    flips = {(0, 0, 0): 30e-3, (0, 0, 1): 0.0}
    with pytest.raises(MeasureError):
        trim.flip_bisection(fake_sensors(flips), list(flips))
    flips = {(0, 0, 0): 0.0, (0, 0, 1): -30e-3}
    with pytest.raises(MeasureError):
        trim.flip_bisection(fake_sensors(flips), list(flips))


def test_sensor_offsets_take_out_each_outputs_shape():
    flips = {(phase, side, swap): (1e-3 if swap else -2e-3) * (1 + side) for phase in (0, 90) for side in (0, 1)
             for swap in (0, 1)}
    shape = np.array([0.1, -0.2, 0.05, 0.0])
    offsets = trim.sensor_offsets_pct(flips, shape, 0.7)
    assert offsets[0, 0] == pytest.approx(-2e-3 / 0.7 * 100 - 0.1)
    assert offsets[3, 1] == pytest.approx(2e-3 / 0.7 * 100)
    assert offsets[1, 0] == pytest.approx(-2e-3 / 0.7 * 100 + 0.2)


def sensor_waves(levels, vdd=0.7):
    time = np.arange(0, trim.frame_stop(len(levels) - 1), 5e-12)
    columns = {}
    for phase, index in ((0, 0), (90, 1)):
        value = np.zeros(time.size)
        for frame, pair in enumerate(levels):
            value[time > trim.window_end(frame) + 0.1e-9] = pair[index]
        columns[f"v(duty_decision{phase})"] = value
    return Waves(time, columns)


def test_sensor_readings_give_both_sensors_a_frame():
    readings = trim.sensor_readings(sensor_waves([(0.7, 0.0), (0.0, 0.7)]), [0, 1], 0.7)
    assert readings == [[True, False], [False, True]]
    with pytest.raises(MeasureError):
        trim.sensor_readings(sensor_waves([(0.35, 0.0)]), [0], 0.7)
    with pytest.raises(MeasureError):
        trim.sensor_readings(sensor_waves([(0.7, 0.0)]), [0, 1], 0.7)


def test_check_schedule_takes_every_sensor_side_and_swap_once_settled():
    starts, states, checks = trim.check_schedule([10, 63, 32, 0], moves=trim.SEED_MOVES, duty_codes=[1, 2, 3, 60])
    taken = {(state["side"], state["sensor_swap"]) for (frame, *_), state in zip(checks, states)
             if frame >= trim.SENSOR_FIRST_FRAME}
    assert taken == {(0, 0), (0, 1), (1, 0), (1, 1)}
    assert all(state["u270_5"] == 1 and state["u0_0"] == 1 for state in states)


def test_seed_list():
    assert trim.seed_list("1-3,7") == (1, 2, 3, 7)
    assert trim.seed_list("2") == (2,)
    for text in ("", "0-2", "3-1", "1,1", "a"):
        with pytest.raises(trim.BenchError):
            trim.seed_list(text)
