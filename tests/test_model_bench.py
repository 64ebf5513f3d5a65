import numpy as np
import pytest

import characterise
import model_bench
from model.oscillator import Oscillator
from model.parameters import Parameters
from model.runs import cp_code, lock_point, phase_step

T = 3.2e-9


# Picks

@pytest.mark.parametrize("bandwidths, expected", [
    ({12: 13e6, 16: 21e6}, 16),
    ({12: 21e6, 16: 13e6}, 12),
    ({12: 9e6, 16: 21e6}, 12),
    ({12: 21e6, 16: 9e6}, 16),
])
def test_bandwidth_pick_is_nearest_a_limit(bandwidths, expected):
    assert model_bench.bandwidth_pick(bandwidths) == expected


@pytest.mark.parametrize("bandwidths, expected", [({12: 7.5e6, 16: 8.2e6}, 12), ({12: 8.2e6, 16: 7.5e6}, 16),
                                                  ({12: 23e6, 16: 25e6}, 16), ({12: 25e6, 16: 23e6}, 12)])
def test_bandwidth_outside_the_limits_is_picked_over_a_close_one_inside(bandwidths, expected):
    assert model_bench.bandwidth_pick(bandwidths) == expected


def test_bandwidth_pick_of_nothing_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.bandwidth_pick({})


@pytest.mark.parametrize("values, largest, smallest", [({12: 140e-9, 16: 180e-9}, 16, 12),
                                                      ({12: 180e-9, 16: 140e-9}, 12, 16)])
def test_worst_and_least(values, largest, smallest):
    assert model_bench.worst(values) == largest
    assert model_bench.least(values) == smallest
    with pytest.raises(model_bench.BenchError):
        model_bench.worst({})


# Refresh period

def test_refresh_holds_two_millivolts():
    # 0.5 mV/us droops 2 mV in 4 us, 1250 cycles
    assert model_bench.refresh_cycles(-500.0, T) == 1250
    assert model_bench.refresh_cycles(500.0, T) == 1250

    # a part of a cycle more would pass 2 mV
    assert model_bench.refresh_cycles(-2e-3 / (100.5 * T), T) == 100


def test_refresh_is_capped_at_64_us():
    assert model_bench.refresh_cycles(-1.0, T) == 20000
    assert model_bench.refresh_cycles(0.0, T) == 20000


def test_refresh_shorter_than_a_cycle_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.refresh_cycles(-1e7, T)


# Sequences

def test_first_settled_needs_a_run_under_tolerance():
    errors = [40e-12, 6e-12] + [4e-12] * 9 + [6e-12] + [1e-12] * 10
    assert model_bench.first_settled(errors) == 12
    assert model_bench.first_settled(errors[:-1]) is None
    assert model_bench.first_settled([-4e-12] * 10) == 0


def test_count_rises():
    assert model_bench.count_rises([False, True, True, False, True]) == 2
    assert model_bench.count_rises([True, False]) == 1
    assert model_bench.count_rises([]) == 0


@pytest.mark.parametrize("high, low, gain, expected", [
    (True, False, 0.5, -1),
    (False, True, 0.5, 1),
    (True, False, -0.5, 1),
    (False, True, -0.5, -1),
    (False, False, 0.5, 0),
])
def test_band_step_direction(high, low, gain, expected):
    assert model_bench.step_direction(high, low, gain) == expected


# Model cases on made-up parameters

LEVELS = list(np.linspace(0.18, 0.52, 5))
VCTRL_POINTS = list(np.linspace(0.1, 0.6, 26))


def made_up(drift_supply=0.0, drift_temp=0.0):
    bands = {band: [5.6e9 / (1 + 0.025 * band) * (1 + 0.3 * (v - 0.35)) for v in LEVELS] for band in range(0, 32, 2)}
    currents = {code: [10e-6 * (code + 1)] * len(VCTRL_POINTS) for code in range(16)}
    return Parameters(corner="tt", vdd=0.7, temp=25, r=9500, c1=4.7e-12, c2=0.116e-12, vctrl_points=LEVELS,
                      bands=bands, cp_vctrl=VCTRL_POINTS, cp_up=currents, cp_down=currents, t_rst=42e-12,
                      divider_delay=57e-12, first_edge_cycles={n: -0.25 for n in range(12, 17)},
                      vcentre_points=[0.1, 0.35, 0.6], centring_table=[-0.12, 0.0, 0.12], centring_gm=3e-6,
                      centring_c=20e-12, centring_current=3e-7, vcentre_low=0.1, vcentre_high=0.6,
                      monitor_low=0.15, monitor_high=0.55, drift_supply=drift_supply, drift_temp=drift_temp)


def test_search_band_takes_the_nearest_mid_window_frequency():
    params = made_up()
    oscillator = Oscillator.from_params(params)
    band = model_bench.search_band(oscillator, 16, 0.7, 25, params.f_ref)
    target = 16 * params.f_ref
    here = abs(oscillator.frequency(band, 0.35) - target)
    assert here <= abs(oscillator.frequency(band - 1, 0.35) - target)
    assert here <= abs(oscillator.frequency(band + 1, 0.35) - target)


def test_loop_figures_follow_the_pump_and_kv():
    params = made_up()
    oscillator = Oscillator.from_params(params)
    band = 4
    point = {"band": band, "vctrl": lock_point(params, band, 16), "icode": 9}
    low = model_bench.loop_figures(params, {16: point}, oscillator)[16]
    high = model_bench.loop_figures(params, {16: dict(point, icode=15)}, oscillator)[16]
    assert low["icp"] == pytest.approx(100e-6)
    assert low["kv"] == pytest.approx(0.3 * 5.6e9 / 1.1, rel=1e-3)
    assert high["f_c"] > low["f_c"] * 1.3


def test_drift_within_the_centring_range_holds_lock():
    # 2.1 % over 2 us
    params = made_up(drift_supply=0.3)
    result = model_bench.drift_case(params, 14, (0.665, 25.0), (0.735, 25.0), 2e-6, 0.2e-6)
    assert result["error"] < 5e-12
    assert result["slips"] == 0
    assert result["trips"] == 0
    assert result["swing"] > 0.0


def test_calibrated_code_follows_kv():
    params = made_up()
    kv, code = characterise.calibrated_code(params, 14, 4)
    assert kv == pytest.approx(0.3 * 5.6e9 / 1.1, rel=0.05)
    assert code == cp_code(kv, 14)


@pytest.mark.parametrize("down_share", [1.1, 0.9, 1.0])
def test_pfd_skew_puts_the_model_lock_on_the_measured_offset(down_share):
    # The centring path off, because its slow pull on the frequency leaves a phase error of its own
    params = made_up()
    params.centring_gm = 0.0
    params.cp_down = {code: [value * down_share for value in values] for code, values in params.cp_up.items()}
    offset = -1.5e-12
    params.pfd_skew = characterise.pfd_skew(params.t_rst, offset, 100e-6, 100e-6 * down_share)
    vctrl = lock_point(params, 4, 16)
    _, errors = phase_step(params, 16, 4, 9, vctrl, 20e-12, 400)
    assert np.mean(errors[-20:]) == pytest.approx(offset, abs=0.05e-12)


BANDS = {12: 12, 13: 12, 14: 12, 16: 12}


def cold_entry(time, error=0.002, band=12, fail=0):
    return {"coldlock": time, "preset_error": error, "band": band, "fail": fail, "run_length": 9.6e-6}


def test_cold_lock_prints_each_start_and_n_and_the_worst(capsys):
    failures = []
    model_bench.cold_lock_figures({("ground", 12): cold_entry(1.5e-6, 0.001), ("supply", 16): cold_entry(1.6e-6, 0.004)},
                                  BANDS, failures)
    printed = capsys.readouterr().out
    assert "coldlock_ground_n12_us = 1.5\n" in printed and "coldlock_us = 1.6\n" in printed
    assert "coldlock_band_supply_n16 = 12\n" in printed and "coldlock_band_error = 0\n" in printed
    assert "preset_error_supply_n16_mv = 4\n" in printed and "preset_error_mv = 4\n" in printed
    assert failures == []


def test_cold_lock_picks_the_worst_in_either_order(capsys):
    model_bench.cold_lock_figures({("ground", 12): cold_entry(2.0e-6, 0.003), ("ground", 13): cold_entry(1.0e-6, band=16)},
                                  BANDS, [])
    first = capsys.readouterr().out
    model_bench.cold_lock_figures({("ground", 12): cold_entry(1.0e-6, band=16),
                                   ("ground", 13): cold_entry(2.0e-6, 0.003)}, BANDS, [])
    second = capsys.readouterr().out
    for printed in (first, second):
        assert "coldlock_us = 2\n" in printed and "preset_error_mv = 3\n" in printed
        assert "coldlock_band_error = 4\n" in printed


def test_cold_lock_that_never_locked_counts_as_its_whole_run(capsys):
    failures = []
    model_bench.cold_lock_figures({("supply", 14): cold_entry(None, 0.16, band=17, fail=1),
                                   ("ground", 14): cold_entry(1.0e-6)}, BANDS, failures)
    captured = capsys.readouterr()
    assert "coldlock_supply_n14_us = 9.6\n" in captured.out and "coldlock_us = 9.6\n" in captured.out
    assert "coldlock_band_error = 5\n" in captured.out
    assert "did not lock at N = 14" in captured.err and failures == []


def test_cold_lock_without_a_count_window_fails(capsys):
    failures = []
    model_bench.cold_lock_figures({("ground", 12): cold_entry(1.0e-6, None)}, BANDS, failures)
    assert "preset_error_mv" not in capsys.readouterr().out
    assert len(failures) == 1 and "no band-search count" in failures[0]


def test_relock_times_prints_each_n_and_the_worst(capsys):
    failures = []
    worst = model_bench.relock_times({12: 160e-9, 16: 141e-9}, failures)
    printed = capsys.readouterr().out
    assert "relock_logic_n16_ns = 141\n" in printed and "relock_logic_ns = 160\n" in printed
    assert worst == pytest.approx(160e-9) and failures == []
    assert model_bench.relock_times({12: 100e-9, 13: 190e-9}, []) == pytest.approx(190e-9)


def test_relock_times_fails_a_run_that_never_settled(capsys):
    failures = []
    assert model_bench.relock_times({12: None, 13: 120e-9}, failures) is None
    assert "relock_logic_ns" not in capsys.readouterr().out
    assert len(failures) == 1 and "N = [12]" in failures[0]


# Refresh from both droops

def test_referred_droop_adds_vcentre_through_the_centring_gain():
    assert model_bench.referred_droop(-100.0, 50.0, 3.0) == pytest.approx(250.0)
    assert model_bench.referred_droop(100.0, -50.0, 0.0) == pytest.approx(100.0)


def test_restore_holds_twice_the_loss():
    # 50 nA over 64 cycles is 10.24 fC; half of it lost at 0.1 nA takes 51.2 us, 16000 cycles
    assert model_bench.restore_cycles(-0.1e-9, 50e-9, T) == 16000
    assert model_bench.restore_cycles(0.1e-9, 50e-9, T) == 16000
    assert model_bench.restore_cycles(0.0, 50e-9, T) is None
    with pytest.raises(model_bench.BenchError):
        model_bench.restore_cycles(0.1e-9, 0.0, T)


@pytest.mark.parametrize("leak, droop, expected, limit", [(-0.1e-9, 50.0, 12500, "droop"),
                                                         (-0.4e-9, 50.0, 4000, "restore"),
                                                         (0.0, 50.0, 12500, "droop")])
def test_refresh_takes_the_tighter_limit(leak, droop, expected, limit):
    # 50 V/s referred droops 2 mV in 40 us, 12500 cycles
    cycles, limits = model_bench.refresh_plan(-droop, 0.0, 2.0, leak, 50e-9, T)
    assert cycles == expected
    assert limits[limit] == expected


def test_refresh_that_cannot_restore_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.refresh_plan(0.0, 0.0, 1.0, -1e-3, 50e-9, T)


def test_centring_ratio_is_kc_over_kv():
    params = made_up()
    # 0.24 over 0.5 V at 14 x 312.5 MHz against 1.5 GHz/V
    assert model_bench.centring_ratio(params, 1.5e9, 14) == pytest.approx(0.48 * 14 * 312.5e6 / 1.5e9, rel=1e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.centring_ratio(params, 0.0, 14)


# Relock cases

def test_threshold_case_locks_at_mid_window():
    params = made_up(drift_temp=-4e-4)
    oscillator = Oscillator.from_params(params)
    point = {"band": 4, "vctrl": lock_point(params, 4, 16), "icode": 9}
    case = model_bench.threshold_case(params, 16, point, params.monitor_high, oscillator, (0.0, 0.0))
    assert case.vctrl == pytest.approx(0.35)
    assert oscillator.frequency(4, case.vctrl, case.vcentre, 0.7, case.temp) == pytest.approx(16 * params.f_ref)
    assert case.vcentre == params.monitor_high


def test_threshold_case_without_a_temperature_term_moves_vctrl():
    params = made_up()
    oscillator = Oscillator.from_params(params)
    point = {"band": 4, "vctrl": lock_point(params, 4, 16), "icode": 9}
    case = model_bench.threshold_case(params, 16, point, params.monitor_low, oscillator, (0.0, 0.0))
    assert case.vctrl > point["vctrl"]
    assert oscillator.frequency(4, case.vctrl, case.vcentre) == pytest.approx(16 * params.f_ref)


def test_relock_case_with_the_gear_is_faster():
    params = made_up()
    point = lock_point(params, 4, 16)
    case = model_bench.Case("centre", 16, 4, 9, point, 0.35)
    assert 0 < case.time(params, 48) < 0.8 * case.time(params, 0)


def test_relock_figures_take_the_worst_case_in_either_order(capsys):
    params = made_up()
    fast = model_bench.Case("centre", 16, 4, 9, lock_point(params, 4, 16), 0.35)
    slow = model_bench.Case("drift", 16, 4, 9, lock_point(params, 4, 16) + 0.02, 0.35)
    found = []
    for cases in ([fast, slow], [slow, fast]):
        failures = []
        found.append(model_bench.relock_figures(params, cases, None, failures))
        printed = capsys.readouterr().out
        assert failures == []
        assert f"relock_model_ns = {found[-1] * 1e9:.6g}\n" in printed
    times = fast.time(params, model_bench.GEAR_CYCLES), slow.time(params, model_bench.GEAR_CYCLES)
    assert times[0] != times[1]
    assert found[0] == found[1] == max(times)


def test_relock_that_never_settles_fails():
    params = made_up()
    # vctrl at the rail with no pump current: the loop cannot pull in
    params.cp_up = {code: [0.0] * len(VCTRL_POINTS) for code in range(16)}
    case = model_bench.Case("centre", 16, 4, 9, lock_point(params, 4, 16), 0.35)
    failures = []
    assert model_bench.relock_figures(params, [case], None, failures) is None
    assert any(item.startswith("relock:") for item in failures)
