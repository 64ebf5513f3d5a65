import math

import numpy as np
import pytest

import characterise
from measure import MeasureError
from spicerun import SimulationError, Waves

R, C1, C2 = 9.5e3, 4.7e-12, 0.116e-12
CURRENT = 5e-6
TIMES = np.linspace(0, 10e-9, 1001)


def step(r=R, c1=C1, c2=C2, times=TIMES):
    return 0.35 + CURRENT * characterise.step_response(times - times[0], r, c1, c2)


# Filter fit

@pytest.mark.parametrize("r, c1, c2", [(R, C1, C2), (R * 1.2, C1 * 1.1, C2 * 1.1), (R * 0.8, C1 * 0.9, C2 * 0.9),
                                       (2 * R, C1, C2), (R, C1, 2 * C2), (R, 2 * C1, C2)])
def test_filter_fit_recovers_r_c1_c2(r, c1, c2):
    found = characterise.fit_filter(TIMES, step(r, c1, c2), CURRENT)
    assert found["r"] == pytest.approx(r, rel=1e-4)
    assert found["c1"] == pytest.approx(c1, rel=1e-4)
    assert found["c2"] == pytest.approx(c2, rel=1e-4)


def test_filter_fit_takes_the_step_from_the_first_point():
    later = TIMES + 5e-9
    found = characterise.fit_filter(later, step(times=later), CURRENT)
    assert found["r"] == pytest.approx(R, rel=1e-4)


def test_filter_fit_scales_with_the_current():
    # the same response read with twice the current is twice each capacitor and half R
    found = characterise.fit_filter(TIMES, step(), 2 * CURRENT)
    assert found["c1"] == pytest.approx(2 * C1, rel=1e-4)
    assert found["r"] == pytest.approx(R / 2, rel=1e-4)


def test_filter_fit_rejects_another_network():
    # a plain capacitor has no exponential part
    with pytest.raises(MeasureError):
        characterise.fit_filter(TIMES, 0.35 + CURRENT * TIMES / C1, CURRENT)

    # and the filter does not ring
    ringing = step() + 0.01 * np.sin(2 * np.pi * TIMES / 2e-9)
    with pytest.raises(MeasureError):
        characterise.fit_filter(TIMES, ringing, CURRENT)


@pytest.mark.parametrize("damage", ["nan", "short", "backwards", "falling"])
def test_filter_fit_rejects_a_garbled_record(damage):
    times, volts = TIMES.copy(), step()
    if damage == "nan":
        volts[70] = np.nan
    elif damage == "short":
        times, volts = times[:10], volts[:10]
    elif damage == "backwards":
        times[50] = times[49]
    else:
        volts = 0.7 - volts
    with pytest.raises(MeasureError):
        characterise.fit_filter(times, volts, CURRENT)


def test_capacitor_from_the_slope():
    assert characterise.fit_capacitor(TIMES, 0.35 + CURRENT * TIMES / 5e-12, CURRENT) == pytest.approx(5e-12)
    with pytest.raises(MeasureError):
        characterise.fit_capacitor(TIMES, 0.35 - CURRENT * TIMES / 5e-12, CURRENT)
    with pytest.raises(MeasureError):
        characterise.fit_capacitor(TIMES, 0.35 + 0.01 * np.sin(TIMES / 1e-9), CURRENT)


def test_node_must_be_still_before_the_step():
    # a 10 mV step response after a still node, then after a node drifting 0.1 % and 1 % of it
    times = np.linspace(0, characterise.STEP_AT + characterise.STEP_LENGTH, 400)
    response = 0.01 * np.clip(times - characterise.STEP_AT, 0, None) / characterise.STEP_LENGTH
    characterise.check_settled(times, 0.35 + response, "vcentre")
    slow = 0.001 * 0.01 / characterise.STEP_LENGTH * np.minimum(times, characterise.STEP_AT)
    characterise.check_settled(times, 0.35 + response + slow, "vcentre")
    with pytest.raises(MeasureError):
        characterise.check_settled(times, 0.35 + response + 10 * slow, "vcentre")


# ac and dc records

def write(tmp_path, text):
    path = tmp_path / "run.dat"
    path.write_text(text)
    return str(path)


def test_table_reads_named_columns(tmp_path):
    path = write(tmp_path, " v-sweep up3 down3\n 0.1 1e-5 2e-5\n 0.2 1.1e-5 2.1e-5\n")
    table = characterise.read_table(path, "v-sweep", ["up3", "down3"])
    assert table["v-sweep"] == pytest.approx([0.1, 0.2])
    assert table["down3"] == pytest.approx([2e-5, 2.1e-5])


@pytest.mark.parametrize("text", [
    "",
    " v-sweep up3\n 0.1 1e-5\n",
    " frequency up3 down3\n 0.1 1e-5 2e-5\n",
    " v-sweep up3 down3\n",
    " v-sweep up3 down3\n 0.1 1e-5\n",
    " v-sweep up3 down3\n 0.1 1e-5 abc\n",
    " v-sweep up3 down3\n 0.1 1e-5 nan\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(SimulationError):
        characterise.read_table(write(tmp_path, text), "v-sweep", ["up3", "down3"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError):
        characterise.read_table(str(tmp_path / "absent.dat"), "v-sweep", ["up3"])


# Lock bands

LEVELS = np.linspace(0.18, 0.52, 5)


def band_curve(middle, span=0.12):
    return middle * (1 + span * (LEVELS - 0.35) / 0.34)


def test_window_position():
    curve = band_curve(4e9)
    assert characterise.window_position(curve, 4e9) == pytest.approx(0.0)
    assert characterise.window_position(curve, curve[-1]) == pytest.approx(0.5)
    assert characterise.window_position(curve, curve[0]) == pytest.approx(-0.5)


def test_lock_band_is_the_one_nearest_its_middle():
    # the target sits 0.35 of the span above band 5's middle and 0.1 below band 4's
    curves = {5: band_curve(4.0e9), 4: band_curve(4.0e9 * (1 + 0.12 * 0.45))}
    target = 4.0e9 * (1 + 0.12 * 0.35)
    assert characterise.pick_band(curves, target) == 4
    assert characterise.pick_band({4: curves[4], 5: curves[5]}, target) == 4
    assert characterise.pick_band({5: curves[5]}, target) == 5


def test_no_band_holds_the_target():
    assert characterise.pick_band({5: band_curve(4.0e9)}, 5e9) is None


def test_band_model_and_next_candidates():
    model = characterise.BandModel(6e9, 3e9)
    assert model.band(6e9) == 0
    assert model.band(3e9) == 31
    assert model.band(4.8e9) == 8
    with pytest.raises(MeasureError):
        characterise.BandModel(3e9, 6e9)

    # off-middle toward the faster side: band - 1 is worth a run, centred: nothing
    curves = {10: band_curve(1 / model.period(10))}
    off = 1 / model.period(10) * (1 + 0.12 * 0.35)
    assert characterise.next_candidates(curves, off, model) == {9}
    assert characterise.next_candidates(curves, 1 / model.period(10), model) == set()

    # outside every window: the neighbour toward the target
    assert characterise.next_candidates(curves, 1 / model.period(10) * 1.2, model) == {9}
    assert characterise.next_candidates(curves, 1 / model.period(10) * 0.8, model) == {11}


# PFD

def test_zero_charge_error_on_the_line():
    # 0.1 fC at zero error, 80 uA slope: zero charge 1.25 ps early
    errors = [0.0, 4e-12]
    charges = [0.1e-15, 0.1e-15 + 80e-6 * 4e-12]
    assert characterise.zero_charge_error(errors, charges) == pytest.approx(-1.25e-12, rel=1e-9)


def test_zero_charge_error_needs_a_rising_charge():
    with pytest.raises(MeasureError):
        characterise.zero_charge_error([0.0, 4e-12], [0.1e-15, 0.05e-15])
    with pytest.raises(MeasureError):
        characterise.zero_charge_error([0.0], [0.1e-15])
    with pytest.raises(MeasureError):
        characterise.zero_charge_error([0.0, 4e-12], [0.1e-15, math.nan])


def pulses(up, dn, vdd=0.7):
    """up and dn high over the given (rise, fall) times, 1 ps edges."""
    time = np.arange(0, 1.2e-9, 0.5e-12)
    columns = {}
    for name, (rise, fall) in (("v(up)", up), ("v(dn)", dn)):
        columns[name] = np.interp(time, [0, rise, rise + 1e-12, fall, fall + 1e-12, 2e-9], [0, 0, vdd, vdd, 0, 0])
    return Waves(time, columns)


def test_reset_width_is_the_overlap():
    start = characterise.PFD_START
    waves = pulses((start, start + 50e-12), (start + 8e-12, start + 50e-12))
    assert characterise.reset_width(waves, 0.35) == pytest.approx(42e-12, abs=0.1e-12)


def test_reset_width_without_overlap_fails():
    start = characterise.PFD_START
    with pytest.raises(MeasureError):
        characterise.reset_width(pulses((start, start + 20e-12), (start + 30e-12, start + 60e-12)), 0.35)


def test_pfd_skew_moves_the_model_onto_the_measured_offset():
    # equal currents: the model locks at zero, so the skew is the offset's negative
    assert characterise.pfd_skew(40e-12, -1.5e-12, 80e-6, 80e-6) == pytest.approx(1.5e-12)

    # down 10 % strong: the model alone locks 4 ps late
    assert characterise.pfd_skew(40e-12, 0.0, 80e-6, 88e-6) == pytest.approx(4e-12)
    assert characterise.pfd_skew(40e-12, 0.0, 88e-6, 80e-6) == pytest.approx(-4e-12)


# Divider

def divider_edges(n, period, delay, launch_cycles, release):
    clk = 0.4e-9 + period * np.arange(60)
    anchor = clk[clk <= release - delay + period / 2][-1]
    launch = anchor + launch_cycles * period
    pre_out = np.array([launch + 20e-12])
    fb = np.array([launch + delay])
    return clk, pre_out, fb


@pytest.mark.parametrize("offset", [0.0, 15e-12, -15e-12])
def test_first_edge_in_lock_phase(offset):
    n, period, delay = 14, 1 / (14 * 312.5e6), 57e-12
    release = 0.4e-9 + 4 * period + delay + offset
    clk, pre_out, fb = divider_edges(n, period, delay, n, release)
    assert characterise.first_edge(clk, pre_out, fb, release, n, period, delay) == pytest.approx(-delay / period)

    # one clk edge late
    clk, pre_out, fb = divider_edges(n, period, delay, n + 1, release)
    assert characterise.first_edge(clk, pre_out, fb, release, n, period, delay) == pytest.approx(1 - delay / period)


def test_first_edge_without_an_fb_edge_fails():
    clk = np.arange(10) * 200e-12
    with pytest.raises(MeasureError):
        characterise.first_edge(clk, clk + 20e-12, np.array([0.1e-9]), 1e-9, 12, 200e-12, 57e-12)


# Standby droop

def test_standby_temperatures_warm_to_room_temperature():
    assert characterise.standby_temperatures(-40.0) == [-40.0, -30.0, -20.0, -10.0, 0.0, 10.0, 20.0, 25.0]
    assert characterise.standby_temperatures(5.0) == [5.0, 15.0, 25.0]
    assert characterise.standby_temperatures(25.0) == [25.0]
    assert characterise.standby_temperatures(125.0) == [125.0]


def test_droop_keeps_the_sign_of_the_leak():
    # 2.7 nA out of vctrl shows as -2.7 nA in the holding source and droops vctrl
    assert characterise.leakage_droop(-2.7e-9, 5.3e-12) == pytest.approx(-2.7e-9 / 5.3e-12)
    assert characterise.leakage_droop(1e-10, 5e-12) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        characterise.leakage_droop(math.nan, 5e-12)
    with pytest.raises(MeasureError):
        characterise.leakage_droop(-1e-9, 0.0)


@pytest.mark.parametrize("rates, expected", [([-3.0, 10.0, -20.0], -20.0), ([-20.0, 10.0, -3.0], -20.0),
                                             ([5.0, -4.0], 5.0), ([-4.0, 5.0], 5.0)])
def test_worst_droop_is_the_largest_magnitude(rates, expected):
    assert characterise.worst_droop(rates) == expected


def test_worst_droop_of_nothing_fails():
    with pytest.raises(MeasureError):
        characterise.worst_droop([])


# Centring

def test_tanh_fit():
    x = np.linspace(-0.17, 0.17, 41)
    gm, imax = characterise.tanh_fit(x, 2e-7 * np.tanh(5e-6 * x / 2e-7))
    assert gm == pytest.approx(5e-6, rel=1e-4)
    assert imax == pytest.approx(2e-7, rel=1e-4)

    gm, imax = characterise.tanh_fit(x, -2e-7 * np.tanh(5e-6 * x / 2e-7))
    assert gm == pytest.approx(-5e-6, rel=1e-4)


def test_tanh_fit_without_gain_fails():
    x = np.linspace(-0.17, 0.17, 41)
    with pytest.raises(MeasureError, match="no gain"):
        characterise.tanh_fit(x, np.zeros_like(x))
    with pytest.raises(MeasureError):
        characterise.tanh_fit(x[:3], x[:3])


def test_centring_levels_hold_mid_supply():
    levels = characterise.centring_levels(0.05, 0.65, 0.7)
    assert 0.35 in levels
    assert levels[0] == pytest.approx(0.05) and levels[-1] == pytest.approx(0.65)
    assert levels == sorted(levels)


def test_centring_slope_and_thresholds():
    points = [0.1, 0.25, 0.35, 0.45, 0.6]
    table = [-0.2, -0.08, 0.0, 0.08, 0.2]
    assert characterise.centring_slope(points, table, 0.7) == pytest.approx(0.8)
    assert characterise.monitor_thresholds(0.1, 0.6) == pytest.approx((0.15, 0.55))
    with pytest.raises(MeasureError):
        characterise.monitor_thresholds(0.6, 0.1)


# Drift

def test_line_slope_is_relative_to_the_value_at_the_corner():
    supplies = [0.7, 0.665, 0.735]
    frequencies = [5e9 * (1 + 1.2 * (v - 0.7)) for v in supplies]
    assert characterise.line_slope(supplies, frequencies, 0.7) == pytest.approx(1.2)
    assert characterise.line_slope([25, -40, 125], [5e9 * (1 - 6e-4 * (t - 25)) for t in (25, -40, 125)], 25) \
        == pytest.approx(-6e-4)
    with pytest.raises(MeasureError):
        characterise.line_slope([0.7], [5e9], 0.7)


# K_v counts

def test_kv_from_counts():
    # 5 GHz and 5.4 GHz at the presets, counted through the /2 prescaler over 64 cycles
    low, high = (f / 2 * 64 / 312.5e6 for f in (5.0e9, 5.4e9))
    assert characterise.kv_from_counts((low, high), 0.7) == pytest.approx(0.4e9 / (0.38 * 0.7))


# Ports of cells that gain inputs

@pytest.mark.parametrize("header, bits", [
    ("charge_pump vdd vss en up upb dn dnb icode3 icode2 icode1 icode0 icp_ref vctrl", 4),
    ("charge_pump vdd vss en up upb dn dnb icode4 icode3 icode2 icode1 icode0 icp_ref vctrl", 5),
])
def test_pump_instance_follows_the_code_width(tmp_path, monkeypatch, header, bits):
    path = tmp_path / "charge_pump.sp"
    path.write_text(f"* pump\n.subckt {header}\n.ends charge_pump\n")
    monkeypatch.setattr(characterise.spicerun, "project_file", lambda relative: str(path))
    assert characterise.pump_bits() == bits
    line = characterise.pump_instance("xp", "en", "u", "ub", "d", "db", "code", "vctrl")
    expected = " ".join(f"code{bit}" for bit in range(bits - 1, -1, -1))
    assert line == f"xp vdd 0 en u ub d db {expected} icp_ref vctrl charge_pump"


@pytest.mark.parametrize("header, line", [
    ("loop_filter vdd vss preset1 preset0 vctrl", "xfilter vdd 0 0 0 vctrl loop_filter"),
    ("loop_filter vdd vss preset1 preset0 gear vctrl", "xfilter vdd 0 0 0 vdd vctrl loop_filter"),
])
def test_filter_instance_ties_the_gear_where_there_is_one(tmp_path, monkeypatch, header, line):
    path = tmp_path / "loop_filter.sp"
    path.write_text(f"* filter\n.subckt {header}\n.ends loop_filter\n")
    monkeypatch.setattr(characterise.spicerun, "project_file", lambda relative: str(path))
    assert characterise.filter_instance("vdd") == line


def test_ports_without_the_subcircuit_fail(tmp_path):
    path = tmp_path / "other.sp"
    path.write_text(".subckt other a b\n.ends\n")
    with pytest.raises(SimulationError):
        characterise.ports("charge_pump", str(path))


# f(vctrl, vcentre)

def test_relative_surface_against_the_middle_row():
    levels = [0.2, 0.35, 0.5]
    rows = {0.2: [3.6e9, 4.5e9], 0.35: [4.0e9, 5.0e9], 0.5: [4.2e9, 5.5e9]}
    surface = characterise.relative_surface(levels, rows, 0.35)
    assert surface == [pytest.approx([-0.1, -0.1]), pytest.approx([0.0, 0.0]), pytest.approx([0.05, 0.1])]


@pytest.mark.parametrize("rows", [
    {0.2: [3.6e9, 4.5e9], 0.5: [4.2e9, 5.5e9]},
    {0.2: [3.6e9], 0.35: [4.0e9, 5.0e9], 0.5: [4.2e9, 5.5e9]},
    {0.2: [3.6e9, 4.5e9], 0.35: [0.0, 5.0e9], 0.5: [4.2e9, 5.5e9]},
])
def test_garbled_surface_fails(rows):
    with pytest.raises(MeasureError):
        characterise.relative_surface([0.2, 0.35, 0.5], rows, 0.35)


def test_vcentre_droop_keeps_the_sign_of_its_leak():
    # 0.81 nA out of 5.5 pF is 0.15 mV/us down
    assert characterise.leakage_droop(-0.81e-9, 5.5e-12) == pytest.approx(-147.3, rel=1e-3)
    assert characterise.leakage_droop(0.81e-9, 5.5e-12) == pytest.approx(147.3, rel=1e-3)


# Pump sweeps from mid-window to each rail

def half_sweep(points, up, down):
    return {"v-sweep": np.array(points), "up7": np.array(up), "down7": np.array(down)}


def test_pump_sweeps_join_into_one_rising_sweep():
    low = half_sweep([0.35, 0.2, 0.0], [80e-6, 81e-6, 82e-6], [79e-6, 60e-6, -1e-6])
    high = half_sweep([0.35, 0.5, 0.7], [80e-6, 70e-6, 5e-6], [79e-6, 78e-6, 77e-6])
    points, up, down = characterise.join_sweeps(low, high, [7])
    assert list(points) == [0.0, 0.2, 0.35, 0.5, 0.7]
    assert list(up[7]) == pytest.approx([82e-6, 81e-6, 80e-6, 70e-6, 5e-6])
    # the reversed current at the rail is taken as none
    assert list(down[7]) == pytest.approx([0.0, 60e-6, 79e-6, 78e-6, 77e-6])


@pytest.mark.parametrize("low_points", [[0.34, 0.2, 0.0], [0.35, 0.4, 0.0]])
def test_pump_sweeps_that_do_not_meet_fail(low_points):
    low = half_sweep(low_points, [1e-6] * 3, [1e-6] * 3)
    high = half_sweep([0.35, 0.5, 0.7], [1e-6] * 3, [1e-6] * 3)
    with pytest.raises(MeasureError):
        characterise.join_sweeps(low, high, [7])


# vcentre's preset path

def preset_record(tau=80e-9, level=0.346, stop=2e-6, step=1e-9):
    time = np.arange(0.0, stop + step / 2, step)
    fall = np.exp(-time / tau)
    return time, level * (1 - fall), level + (0.7 - level) * fall


def test_preset_samples_keep_each_path_on_the_grid():
    times, low, high = characterise.preset_samples(*preset_record())
    assert times[0] == 0.0 and times[1] == pytest.approx(5e-9) and len(times) == len(low) == len(high)
    index = times.index(min(times, key=lambda value: abs(value - 160e-9)))
    assert low[index] == pytest.approx(0.346 * (1 - math.exp(-2)), rel=1e-3)
    assert high[index] == pytest.approx(0.346 + 0.354 * math.exp(-2), rel=1e-3)
    assert low[-1] == pytest.approx(0.346, abs=1e-6) and high[-1] == pytest.approx(0.346, abs=1e-6)


def test_preset_samples_swap_of_the_rails_fails():
    time, low, high = preset_record()
    with pytest.raises(MeasureError):
        characterise.preset_samples(time, high, low + 0.1)


def test_preset_samples_still_moving_fails():
    with pytest.raises(MeasureError):
        characterise.preset_samples(*preset_record(tau=600e-9))


@pytest.mark.parametrize("damage", ["short", "nan", "ragged"])
def test_preset_samples_garbled_record_fails(damage):
    time, low, high = preset_record()
    if damage == "short":
        time, low, high = time[:2], low[:2], high[:2]
    elif damage == "nan":
        low[100] = float("nan")
    else:
        high = high[:-1]
    with pytest.raises(MeasureError):
        characterise.preset_samples(time, low, high)
