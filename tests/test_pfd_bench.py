import math
import re

import numpy as np
import pytest

import pfd
import spicerun
from measure import MeasureError
from spicerun import SimulationError, Waves
from waves import edges

VDD = 0.7
STEP = 1e-12
EDGE = 10e-12
STOP = pfd.START + pfd.PERIOD + 0.1e-9


def pulses(time, rises, falls):
    return edges(time, rises, falls, EDGE, VDD)


def outputs(up, dn):
    time = np.arange(0.0, STOP, STEP)
    columns = {"v(up)": pulses(time, *up), "v(dn)": pulses(time, *dn)}
    return Waves(time, columns)


def current_waves(time, current):
    return Waves(time, {"i(vctrl)": current})


# pump current

def test_pump_current_is_the_mean_of_up_and_dn_at_the_last_sample():
    up = current_waves(np.array([0.0, 1e-9]), np.array([5e-6, 102e-6]))
    dn = current_waves(np.array([0.0, 1e-9]), np.array([-3e-6, -98e-6]))
    assert pfd.pump_current(up, dn) * 1e6 == pytest.approx(100.0, abs=1e-9)


def test_pump_current_with_runs_swapped_fails():
    up = current_waves(np.array([0.0, 1e-9]), np.array([0.0, 102e-6]))
    dn = current_waves(np.array([0.0, 1e-9]), np.array([0.0, -98e-6]))
    with pytest.raises(MeasureError):
        pfd.pump_current(dn, up)


def test_pump_current_nan_or_missing_fails():
    good = current_waves(np.array([0.0, 1e-9]), np.array([0.0, 100e-6]))
    with pytest.raises(MeasureError):
        pfd.pump_current(good, current_waves(np.array([0.0, 1e-9]), np.array([0.0, np.nan])))
    with pytest.raises(SimulationError):
        pfd.pump_current(good, Waves(np.array([0.0, 1e-9]), {"v(vctrl)": np.zeros(2)}))


# reset width

@pytest.mark.parametrize("first_rise", ["up", "dn"])
def test_reset_width_is_the_overlap_of_both_pulses(first_rise):
    # One output rises 5 ps early and falls 5 ps late, so its own width is
    # 50 ps and the overlap is 40 ps.
    wide = ([300e-12], [350e-12])
    narrow = ([305e-12], [345e-12])
    up, dn = (wide, narrow) if first_rise == "up" else (narrow, wide)
    assert pfd.reset_width(outputs(up, dn), VDD / 2) == pytest.approx(40e-12, abs=1e-16)


def test_reset_width_ignores_pulses_before_the_quiet_point():
    # The 10 to 30 ps pulse on up lies before START - QUIET.
    up = ([10e-12, 300e-12], [30e-12, 344e-12])
    dn = ([302e-12], [347e-12])
    assert pfd.reset_width(outputs(up, dn), VDD / 2) == pytest.approx(42e-12, abs=1e-16)


def test_reset_width_without_overlap_fails():
    with pytest.raises(MeasureError, match="overlap"):
        pfd.reset_width(outputs(([300e-12], [320e-12]), ([330e-12], [360e-12])), VDD / 2)


def test_reset_width_without_complete_pulses_fails():
    # up falls only before the quiet point, then rises and stays high
    with pytest.raises(MeasureError, match="no complete"):
        pfd.reset_width(outputs(([10e-12, 300e-12], [30e-12]), ([302e-12], [347e-12])), VDD / 2)

    # dn never switches
    with pytest.raises(MeasureError):
        pfd.reset_width(outputs(([300e-12], [345e-12]), ([], [])), VDD / 2)


def test_reset_width_garbled_waves_fail():
    time = np.arange(0.0, STOP, STEP)
    with pytest.raises(SimulationError):
        pfd.reset_width(Waves(time, {"v(up)": pulses(time, [300e-12], [345e-12])}), VDD / 2)
    with pytest.raises(MeasureError):
        pfd.reset_width(Waves(np.array([]), {"v(up)": np.array([]), "v(dn)": np.array([])}), VDD / 2)
    broken = outputs(([300e-12], [345e-12]), ([302e-12], [347e-12]))
    broken["v(dn)"][100] = np.nan
    with pytest.raises(MeasureError):
        pfd.reset_width(broken, VDD / 2)


# doubled wire load

def test_wire_param_sets_the_given_load():
    assert pfd.wire_param(0.3e-15) == ".param wire_cap=3e-16"


@pytest.mark.parametrize("value", [0.0, -0.3e-15, math.nan, None, "0.3f"])
def test_wire_param_garbled_fails(value):
    with pytest.raises(MeasureError):
        pfd.wire_param(value)


def test_error_jobs_end_with_zero_error_at_the_doubled_load():
    jobs = pfd.error_jobs(0.3e-15)
    names = [job["name"] for job in jobs]
    assert names[0] == "zero" and names[-1] == "zero_wire2"
    assert len(set(names)) == len(names) == len(pfd.DEAD_ZONE_ERRORS_PS) + 2
    assert jobs[-1]["body"].splitlines()[0] == ".param wire_cap=3e-16"
    assert jobs[-1]["body"].splitlines()[1:] == jobs[0]["body"].splitlines()
    assert all("wire_cap=" not in job["body"] for job in jobs[:-1])

    # the dead-zone errors in order, fb late for a positive error
    for job, error in zip(jobs[1:-1], pfd.DEAD_ZONE_ERRORS_PS):
        fb = float(re.search(r"vfbsource fbsource 0 pulse\(0 \{vdd\} (\S+) ", job["body"]).group(1))
        assert (fb - pfd.START) * 1e12 == pytest.approx(error, abs=1e-6)


# dead part of the range

def test_dead_part_scales_with_the_reset_pulse():
    # 0.12 rad at 312.5 MHz is a 61.1 ps reset pulse
    assert pfd.dead_part(61.115e-12) == pytest.approx(0.12, abs=1e-5)
    assert pfd.dead_part(40e-12) == pytest.approx(0.078540, abs=1e-6)


@pytest.mark.parametrize("reset", [0.0, -40e-12, math.nan])
def test_dead_part_of_no_pulse_fails(reset):
    with pytest.raises(MeasureError):
        pfd.dead_part(reset)


# cycle charge

def test_cycle_charge_integrates_one_period_from_the_quiet_point():
    picoseconds = np.arange(0, 3600)
    time = picoseconds * 1e-12
    current = np.full_like(time, 20e-6)

    # 1 fC inside the cycle, and 5 fC just before and just after it
    current[(picoseconds >= 300) & (picoseconds < 310)] += 100e-6
    current[(picoseconds >= 20) & (picoseconds < 30)] += 500e-6
    current[(picoseconds >= 3270) & (picoseconds < 3280)] += 500e-6
    assert pfd.cycle_charge(current_waves(time, current)) * 1e15 == pytest.approx(64.0 + 1.0, abs=1e-6)


def test_cycle_charge_on_a_short_record_fails():
    time = np.arange(0.0, 2e-9, STEP)
    with pytest.raises(MeasureError):
        pfd.cycle_charge(current_waves(time, np.full_like(time, 20e-6)))


# dead zone

CURRENT = 100e-6


def proper_charges(fraction=0.9):
    return [fraction * CURRENT * error * 1e-12 for error in pfd.DEAD_ZONE_ERRORS_PS]


def charges_with(changes):
    charges = proper_charges()
    for error, fraction in changes.items():
        charges[pfd.DEAD_ZONE_ERRORS_PS.index(error)] = fraction * CURRENT * error * 1e-12
    return charges


def test_dead_zone_is_zero_when_every_charge_is_right():
    assert pfd.dead_zone(pfd.DEAD_ZONE_ERRORS_PS, proper_charges(), CURRENT) == 0


def test_dead_zone_half_charge_is_the_boundary():
    assert pfd.dead_zone(pfd.DEAD_ZONE_ERRORS_PS, charges_with({-2: 0.5}), CURRENT) == 0
    assert pfd.dead_zone(pfd.DEAD_ZONE_ERRORS_PS, charges_with({-2: 0.49}), CURRENT) == 2


@pytest.mark.parametrize("error", [-1, 0.5, 2])
def test_dead_zone_catches_a_wrong_sign(error):
    assert pfd.dead_zone(pfd.DEAD_ZONE_ERRORS_PS, charges_with({error: -0.9}), CURRENT) == abs(error)


def test_dead_zone_catches_no_charge():
    assert pfd.dead_zone(pfd.DEAD_ZONE_ERRORS_PS, charges_with({0.5: 0.0}), CURRENT) == 0.5


@pytest.mark.parametrize("changes", [
    {-5: 0.3, 0.5: -1.0},
    {-0.5: -1.0, 5: 0.3},
    {-1: 0.1, 2: -0.2},
    {-2: -0.2, 1: 0.1},
])
def test_dead_zone_takes_the_largest_failing_error(changes):
    expected = max(abs(error) for error in changes)
    assert pfd.dead_zone(pfd.DEAD_ZONE_ERRORS_PS, charges_with(changes), CURRENT) == expected


def test_dead_zone_garbled_charges_fail():
    with pytest.raises(MeasureError):
        pfd.dead_zone(pfd.DEAD_ZONE_ERRORS_PS, proper_charges()[:-1], CURRENT)
    with pytest.raises(MeasureError):
        pfd.dead_zone(pfd.DEAD_ZONE_ERRORS_PS, [], CURRENT)
    with pytest.raises(MeasureError):
        pfd.dead_zone(pfd.DEAD_ZONE_ERRORS_PS, charges_with({1: math.nan}), CURRENT)


# static offset

def test_static_offset_sign_and_scale():
    # 2 fC of net up charge at zero error is cancelled by fb 20 ps early.
    assert pfd.static_offset(2e-15, CURRENT) * 1e12 == pytest.approx(-20.0, abs=1e-9)
    assert pfd.static_offset(-1e-15, CURRENT) * 1e12 == pytest.approx(10.0, abs=1e-9)


# valid range

@pytest.mark.parametrize("lag, early", [(37.5e-12, 52.5e-12), (52.5e-12, 37.5e-12)])
def test_valid_range_takes_the_larger_gap(lag, early):
    expected = 2 * math.pi * (3200 - 52.5) / 3200
    assert pfd.valid_range(lag, early) == pytest.approx(expected, rel=1e-12)
    assert expected == pytest.approx(6.18010, abs=1e-5)


# range search

def range_waves(time, current):
    return current_waves(time, np.full_like(time, current))


def test_range_right_reads_the_sign_after_the_second_edge():
    gap = 60e-12
    start = pfd.START + pfd.PERIOD - 0.05e-9
    time = np.arange(0.0, pfd.START + 2 * pfd.PERIOD + 0.2e-9, STEP)

    # a large wrong-way current before the window, the right one inside it
    current = np.where(time < start - 20e-12, -50e-6, 10e-6)
    waves = current_waves(time, current)
    assert pfd.range_right(waves, gap, fb_late=True)
    assert not pfd.range_right(waves, gap, fb_late=False)
    waves = current_waves(time, -current)
    assert not pfd.range_right(waves, gap, fb_late=True)
    assert pfd.range_right(waves, gap, fb_late=False)


def fake_pfd(thresholds, tried):
    """run_many for a PFD that catches the leading edge for gaps of at least thresholds[fb_late]."""
    def run_many(jobs, workers=2):
        results = []
        for job in jobs:
            ref = float(re.search(r"vrefsource refsource 0 pulse\(0 \{vdd\} (\S+) ", job["body"]).group(1))
            fb = float(re.search(r"vfbsource fbsource 0 pulse\(0 \{vdd\} (\S+) ", job["body"]).group(1))
            stop = float(job["control"].split()[2])
            fb_late = fb > ref
            gap = pfd.START + pfd.PERIOD - max(ref, fb)
            tried.append((fb_late, gap))
            caught = gap >= thresholds[fb_late]
            current = 10e-6 if caught == fb_late else -10e-6
            results.append(range_waves(np.array([0.0, stop]), current))
        return results
    return run_many


@pytest.mark.parametrize("lag, early, expected", [
    (37e-12, 52e-12, (37.5e-12, 52.5e-12)),
    (52e-12, 37e-12, (52.5e-12, 37.5e-12)),
    (37e-12, 100e-12, (37.5e-12, 101.25e-12)),
])
def test_range_search_halves_onto_each_boundary(monkeypatch, lag, early, expected):
    tried = []
    monkeypatch.setattr(spicerun, "run_many", fake_pfd({True: lag, False: early}, tried))
    found = pfd.range_search(40e-12)
    assert found == pytest.approx(expected, abs=1e-15)
    assert min(gap for _, gap in tried) == pytest.approx(30e-12, abs=1e-15)


def test_range_search_gives_up_past_the_limit(monkeypatch):
    monkeypatch.setattr(spicerun, "run_many", fake_pfd({True: 37e-12, False: 1e-9}, []))
    with pytest.raises(MeasureError, match="slips"):
        pfd.range_search(40e-12)
