import math

import numpy as np
import pytest

import centring
from measure import MeasureError
from spicerun import SimulationError, Waves

VDD = 0.7
MIDDLE = VDD / 2


# integrator schedule and sources

def test_sweeps_run_from_the_middle_to_each_rail():
    high = centring.sweep_levels(VDD, upward=True)
    low = centring.sweep_levels(VDD, upward=False)
    assert high[0] == pytest.approx(MIDDLE) and high[-1] == pytest.approx(VDD)
    assert low[0] == pytest.approx(MIDDLE) and low[-1] == pytest.approx(0.0, abs=1e-12)
    assert np.all(np.diff(high) > 0) and np.all(np.diff(low) < 0)
    assert np.diff(high)[-1] == pytest.approx(centring.FINE_STEP)
    assert np.diff(high)[0] == pytest.approx(centring.COARSE_STEP)


def test_schedule_drives_the_window_ends_during_the_sweeps():
    schedule, (high_start, high), (low_start, low) = centring.forced_schedule(VDD)
    assert schedule[centring.BALANCE] == (MIDDLE, MIDDLE)
    assert schedule[centring.GM_LOW][0] < MIDDLE < schedule[centring.GM_HIGH][0]
    assert [vctrl for vctrl, _ in schedule[high_start:high_start + len(high)]] == pytest.approx([0.52] * len(high))
    assert [vctrl for vctrl, _ in schedule[low_start:low_start + len(low)]] == pytest.approx([0.18] * len(low))
    assert len(schedule) == low_start + len(low)


def pwl_value(source, time):
    numbers = [float(field) for field in source[len("pwl("):-1].split()]
    return np.interp(time, numbers[0::2], numbers[1::2])


def test_plateau_source_holds_each_value_over_its_window():
    values = [0.1, 0.5, 0.3]
    source = centring.plateau_source(values)
    for value, (start, stop) in zip(values, centring.plateau_windows(len(values))):
        assert pwl_value(source, start) == pytest.approx(value)
        assert pwl_value(source, stop) == pytest.approx(value)
    assert pwl_value(source, centring.PLATEAU + centring.EDGE / 2) == pytest.approx(0.3)


def test_integrator_deck_names_every_probe():
    body, stop = centring.integrator_deck(VDD)
    lines = body.splitlines()
    for probe in centring.INTEGRATOR_PROBES:
        kind, name = probe[0], probe[2:-1]
        if kind == "i":
            assert any(line.startswith(name + " ") for line in lines), probe
        else:
            assert any(f" {name} " in line for line in lines if line.startswith("x")), probe
    assert stop > centring.INTEGRATE_SETTLE + centring.INTEGRATE_TIME
    assert f"v(vcentre_from_high)={VDD:.6g}" in body


def test_integrator_deck_starts_every_copy_from_its_state():
    body, _ = centring.integrator_deck(VDD)
    lines = body.splitlines()
    copies = [line.split()[0][1:] for line in lines if line.startswith("x")]
    assert len(copies) == 5 + len(centring.HELD_COPIES)
    for name in copies:
        assert any(line.startswith(".ic ") and f"v(x{name}.con)=" in line for line in lines), name
    assert lines[-1].startswith(".tran") and lines[-1].endswith(" uic")


def test_held_copies_hold_vcentre_at_the_thresholds_and_vdd_half():
    body, _ = centring.integrator_deck(VDD)
    sources = {line.split()[0]: float(line.split()[3]) for line in body.splitlines() if line.startswith("vheld_")}
    assert sources["vheld_low_off"] == pytest.approx(VDD / 8, abs=1e-6)
    assert sources["vheld_middle_top"] == pytest.approx(MIDDLE, abs=1e-6)
    assert sources["vheld_high_bottom"] == pytest.approx(7 * VDD / 8, abs=1e-6)
    instances = {line.split()[0]: line.split()[1:6] for line in body.splitlines() if line.startswith("xheld_")}
    assert instances["xheld_high_off"][2:5] == ["off", "on", "off"]
    assert instances["xheld_low_top"][2:5] == ["on", "on", "off"]


def nets(line):
    return {field.split("=")[0][2:-1].split(".", 1)[1]: float(field.split("=")[1]) for field in line.split()[1:]}


def test_initial_state_of_a_held_copy_with_the_ota_on():
    levels = nets(centring.initial_state("a", 1, 1, 0, VDD))
    assert levels["enb"] == 0 and levels["eni"] == VDD
    assert levels["holdb"] == 0 and levels["con"] == 0 and levels["conb"] == VDD
    assert levels["presetb"] == VDD and levels["preseti"] == 0
    assert levels["nb"] == pytest.approx(0.26) and levels["blevel"] == pytest.approx(VDD - 0.25)


def test_initial_state_of_an_integrating_copy_and_of_one_switched_off():
    integrating = nets(centring.initial_state("a", 1, 0, 0, VDD))
    assert integrating["con"] == VDD and integrating["conb"] == 0 and integrating["holdb"] == VDD
    off = nets(centring.initial_state("a", 0, 1, 1, VDD))
    assert off["enb"] == VDD and off["eni"] == 0 and off["con"] == 0 and off["nb"] == 0
    assert off["preseti"] == VDD and off["presetb"] == 0 and "tail" not in off


# output range

RAIL_VT = 0.025


def sourcing(levels, full=40e-9):
    # Weak-inversion output: half the current at RAIL_VT ln 2 from the rail.
    return full * (1 - np.exp(-(VDD - np.asarray(levels)) / RAIL_VT))


def test_reach_of_the_sourcing_sweep():
    levels = np.linspace(MIDDLE, VDD, 351)
    assert centring.reach(levels, sourcing(levels), sign=1) == pytest.approx(VDD - RAIL_VT * math.log(2), abs=2e-4)


def test_reach_of_the_sinking_sweep():
    levels = np.linspace(MIDDLE, 0.0, 351)
    currents = -40e-9 * (1 - np.exp(-levels / (2 * RAIL_VT)))
    assert centring.reach(levels, currents, sign=-1) == pytest.approx(2 * RAIL_VT * math.log(2), abs=2e-4)


def test_reach_interpolates_between_levels():
    assert centring.reach([0.35, 0.5, 0.6], [40e-9, 30e-9, 10e-9], sign=1) == pytest.approx(0.55)
    assert centring.reach([0.35, 0.2, 0.1], [-40e-9, -30e-9, -10e-9], sign=-1) == pytest.approx(0.15)


def test_reach_fails_for_the_wrong_sign():
    levels = np.linspace(MIDDLE, VDD, 20)
    with pytest.raises(MeasureError, match="wrong way"):
        centring.reach(levels, -sourcing(levels), sign=1)


def test_reach_fails_when_the_current_never_halves():
    with pytest.raises(MeasureError, match="never falls"):
        centring.reach([0.35, 0.5, 0.7], [40e-9, 35e-9, 30e-9], sign=1)


@pytest.mark.parametrize("currents", [[40e-9, np.nan, 10e-9], [40e-9, 10e-9]])
def test_reach_fails_on_garbled_sweeps(currents):
    with pytest.raises(MeasureError):
        centring.reach([0.35, 0.5, 0.6], currents, sign=1)


# gm, gm/C and preset

def test_transconductance_and_its_sign():
    assert centring.transconductance(-3e-9, 3e-9, 0.01) == pytest.approx(0.6e-6)
    with pytest.raises(MeasureError, match="does not rise"):
        centring.transconductance(3e-9, -3e-9, 0.01)


def test_slope_of_a_ramp_inside_its_window():
    time = np.linspace(0, 5e-6, 501)
    value = np.where(time < 1e-6, 0.35, 0.35 + 1e3 * (time - 1e-6))
    assert centring.slope(time, value, 1.5e-6, 4.5e-6) == pytest.approx(1e3, rel=1e-9)
    with pytest.raises(MeasureError):
        centring.slope(time, value, 6e-6, 7e-6)


def test_gm_per_capacitance_cancels_the_offset():
    gm, capacitance, offset = 0.5e-6, 5e-12, 2e-3
    rising = gm * (0.01 + offset) / capacitance
    falling = gm * (-0.01 + offset) / capacitance
    assert centring.gm_per_capacitance(rising, falling, 0.01) == pytest.approx(gm / capacitance)
    with pytest.raises(MeasureError, match="not up and down"):
        centring.gm_per_capacitance(falling, rising, 0.01)


def preset_record(start_value, tau, stop=600e-9):
    time = np.linspace(0, stop, 6001)
    return time, MIDDLE + (start_value - MIDDLE) * np.exp(-time / tau)


@pytest.mark.parametrize("start_value", [0.0, VDD])
def test_preset_settling_from_either_rail(start_value):
    time, value = preset_record(start_value, 50e-9)
    expected = 50e-9 * math.log(MIDDLE / 0.005)
    assert centring.preset_settling(time, value, 0.0, 600e-9, 0.005) == pytest.approx(expected, abs=0.2e-9)


def test_preset_that_never_settles_fails():
    time, value = preset_record(0.0, 400e-9)
    with pytest.raises(MeasureError, match="never settled"):
        centring.preset_settling(time, value, 0.0, 600e-9, 1e-6)


# held leakage and droop

def held_record(currents):
    levels = {"low": VDD / 8, "middle": MIDDLE, "high": 7 * VDD / 8}
    return {name: (levels[name.split("_")[1]], current) for name, current in currents.items()}


def test_held_leakage_adds_back_the_shunt():
    held = held_record({"held_middle_off": -1e-12})
    leak, worst = centring.held_leakage(held, shunt=1e12)
    assert worst == "held_middle_off"
    assert leak == pytest.approx(-1e-12 + MIDDLE * 1e-12)


@pytest.mark.parametrize("order", [1, -1])
def test_held_leakage_takes_the_largest_magnitude_with_its_sign(order):
    currents = {"held_low_top": 15e-12, "held_middle_off": -3e-12, "held_high_bottom": -25e-12}
    held = held_record(dict(list(currents.items())[::order]))
    leak, worst = centring.held_leakage(held, shunt=math.inf)
    assert worst == "held_high_bottom" and leak == pytest.approx(-25e-12)
    held = held_record({"held_low_top": 25e-12, "held_high_bottom": -15e-12})
    assert centring.held_leakage(held, shunt=math.inf) == (pytest.approx(25e-12), "held_low_top")


@pytest.mark.parametrize("held", [{}, {"held_low_off": (VDD / 8, np.nan)}, {"held_low_off": (np.inf, 1e-12)}])
def test_held_leakage_fails_on_a_missing_or_garbled_record(held):
    with pytest.raises(MeasureError):
        centring.held_leakage(held)


def test_capacitance_from_gm_and_its_ratio():
    assert centring.capacitance(0.5e-6, 1e5) == pytest.approx(5e-12)
    for gm, ratio in ((0.5e-6, -1e5), (0.0, 1e5), (0.5e-6, np.nan)):
        with pytest.raises(MeasureError):
            centring.capacitance(gm, ratio)


def test_droop_figures_of_a_known_leak():
    # 25 pA out of 5 pF is 5 V/s, 0.005 mV/us; through 2.5 GHz/V at 5 GHz, 2.5 ppm/us
    figures = centring.droop_figures(-25e-12, 5e-12, 2.5e9, 5e9)
    assert figures["vcentre_droop_mv_per_us"] == pytest.approx(-0.005)
    assert figures["vcentre_droop_ppm_per_us"] == pytest.approx(-2.5)
    assert centring.droop_figures(10e-12, 5e-12, 2.5e9, 5e9)["vcentre_droop_ppm_per_us"] == pytest.approx(1.0)


@pytest.mark.parametrize("args", [(1e-12, 0.0, 2.5e9, 5e9), (1e-12, 5e-12, -2.5e9, 5e9), (np.nan, 5e-12, 2.5e9, 5e9)])
def test_droop_figures_fail_on_bad_inputs(args):
    with pytest.raises(MeasureError):
        centring.droop_figures(*args)


# ring figures

def rows(up=(1.20, 1.18, 1.16), down=(0.82, 0.84, 0.86), centre=(6.5e9, 4.0e9, 2.8e9)):
    return {band: [f * d, f * 0.99, f, f * 1.01, f * u]
            for band, f, u, d in zip(centring.BANDS, centre, up, down)}


def test_ring_figures_of_known_bands():
    result = centring.ring_figures(rows())
    assert result["range_up_pct"] == pytest.approx(16.0)
    assert result["range_down_pct"] == pytest.approx(14.0)
    assert result["range_pct"] == pytest.approx(14.0)


@pytest.mark.parametrize("up, down", [((1.2, 1.12, 1.3), (0.8, 0.85, 0.8)), ((1.3, 1.2, 1.12), (0.85, 0.8, 0.8))])
def test_ring_figures_take_the_worst_band_in_either_order(up, down):
    result = centring.ring_figures(rows(up=up, down=down))
    assert result["range_up_pct"] == pytest.approx(12.0)
    assert result["range_down_pct"] == pytest.approx(15.0)
    assert result["range_pct"] == pytest.approx(12.0)


def test_a_band_falling_with_vcentre_fails():
    table = rows()
    table[15] = table[15][::-1]
    with pytest.raises(MeasureError, match="does not rise"):
        centring.ring_figures(table)


@pytest.mark.parametrize("row", [[1e9, 2e9, np.nan, 4e9, 5e9], [1e9, 2e9, 3e9], [-1e9, 2e9, 3e9, 4e9, 5e9]])
def test_garbled_rows_fail(row):
    table = rows()
    table[31] = row
    with pytest.raises(MeasureError):
        centring.ring_figures(table)


def test_no_bands_fail():
    with pytest.raises(MeasureError):
        centring.ring_figures({})


def test_gain_and_crossover():
    kc = centring.gain(3.95e9, 4.13e9, 0.025)
    assert kc == pytest.approx(3.6e9)
    kv = centring.gain(4.0e9, 4.09e9, 0.025)
    assert kv == pytest.approx(1.8e9)
    assert centring.crossover(1e5, kc, kv) == pytest.approx(1e5 * 2 / (2 * math.pi))
    with pytest.raises(MeasureError):
        centring.gain(4.13e9, 3.95e9, 0.025)


def test_ring_levels_put_vdd_half_in_the_middle():
    levels, extra = centring.ring_levels(VDD, 0.03, 0.67)
    assert [vcentre for vcentre, _ in levels] == pytest.approx([0.03, 0.325, 0.35, 0.375, 0.67])
    assert [vctrl for _, vctrl in levels] == pytest.approx([MIDDLE] * 5)
    expected = [[MIDDLE, 0.325], [MIDDLE, 0.375], [0.19, 0.325], [0.19, 0.375], [0.51, 0.325], [0.51, 0.375]]
    assert np.array(extra) == pytest.approx(np.array(expected))


def middle_row(kv_down=1.2e9, kv_up=1.5e9):
    # 4 GHz at vdd/2 with K_c 3.6 and K_v 1.8 GHz/V, 3.5 and 4.5 GHz half-way out
    step = centring.GAIN_STEP
    row = [3.2e9, 4e9 - 3.6e9 * step, 4e9, 4e9 + 3.6e9 * step, 4.9e9, 4e9 - 1.8e9 * step, 4e9 + 1.8e9 * step]
    row += [3.5e9 - kv_down * step, 3.5e9 + kv_down * step, 4.5e9 - kv_up * step, 4.5e9 + kv_up * step]
    return row


def test_middle_band_figures_of_known_gains():
    figures, kc, kv = centring.middle_band_figures(middle_row())
    assert kc == pytest.approx(3.6e9) and kv == pytest.approx(1.8e9)
    assert figures["kc_ghz_per_v"] == pytest.approx(3.6)
    assert figures["kv_ghz_per_v"] == pytest.approx(1.8)
    assert figures["half_down_shift_pct"] == pytest.approx(-12.5)
    assert figures["half_up_shift_pct"] == pytest.approx(12.5)
    assert figures["half_down_kv_pct"] == pytest.approx(-100 / 3)
    assert figures["half_up_kv_pct"] == pytest.approx(-100 / 6)


def test_middle_band_figures_keep_down_and_up_apart():
    figures, _, _ = centring.middle_band_figures(middle_row(kv_down=1.5e9, kv_up=1.2e9))
    assert figures["half_down_kv_pct"] == pytest.approx(-100 / 6)
    assert figures["half_up_kv_pct"] == pytest.approx(-100 / 3)


@pytest.mark.parametrize("row", [middle_row()[:7], middle_row()[:10] + [np.nan]])
def test_middle_band_figures_fail_on_a_short_or_garbled_row(row):
    with pytest.raises(MeasureError):
        centring.middle_band_figures(row)


def test_ring_job_holds_vctrl_and_steps_vcentre():
    levels, extra = centring.ring_levels(VDD, 0.03, 0.67)
    job = centring.ring_job(15, levels + extra)
    assert len(job["windows"]) == 11
    assert job["step"] == centring.RING_STEPS[15]
    vcentre = job["body"].split("\nvcentre vcentre 0 ", 1)[1].split("\n", 1)[0]
    vctrl = job["body"].split("\nvctrl vctrl 0 ", 1)[1].split("\n", 1)[0]
    (start, stop) = job["windows"][0]
    assert pwl_value(vcentre, (start + stop) / 2) == pytest.approx(0.03)
    start, stop = job["windows"][5]
    assert pwl_value(vctrl, (start + stop) / 2) == pytest.approx(0.325)
    assert pwl_value(vcentre, (start + stop) / 2) == pytest.approx(MIDDLE)


# whole integrator record

GM = 0.6e-6
CAPACITANCE = 5e-12
HELD_CURRENTS = {"held_low_top": 20e-12, "held_high_off": -50e-12}


def integrator_waves(drop=None):
    schedule, (high_start, high), (low_start, low) = centring.forced_schedule(VDD)
    _, stop = centring.integrator_deck(VDD)
    time = np.arange(0.0, stop, 0.5e-9)
    index = np.minimum((time // centring.PLATEAU).astype(int), len(schedule) - 1)
    vctrl = np.array([level for level, _ in schedule])[index]
    vcentre = np.array([level for _, level in schedule])[index]
    forced = np.where(index < high_start, GM * (vctrl - MIDDLE), 0.0)
    forced = np.where((index >= high_start) & (index < low_start), sourcing(vcentre), forced)
    forced = np.where(index >= low_start, -sourcing(VDD - vcentre), forced)
    columns = {
        "i(vforced)": forced,
        "i(vsupply_forced)": np.full(time.size, -0.3e-6),
        **{f"i(v{name})": np.full(time.size, HELD_CURRENTS.get(name, 1e-12)) for name in centring.HELD_COPIES},
        "v(vcentre_from_low)": MIDDLE * (1 - np.exp(-time / 40e-9)),
        "v(vcentre_from_high)": MIDDLE + MIDDLE * np.exp(-time / 60e-9),
        "v(vcentre_rising)": MIDDLE + GM * 0.01 / CAPACITANCE * time,
        "v(vcentre_falling)": MIDDLE - GM * 0.01 / CAPACITANCE * time,
    }
    if drop:
        del columns[drop]
    return Waves(time, columns)


def test_integrator_figures_of_a_known_record():
    result = centring.integrator_figures(integrator_waves(), VDD)
    assert result["gm_us"] == pytest.approx(0.6, rel=1e-6)
    assert result["current_ua"] == pytest.approx(0.3, rel=1e-6)
    assert set(result["held"]) == set(centring.HELD_COPIES)
    assert result["held"]["held_high_off"] == (pytest.approx(7 * VDD / 8), pytest.approx(-50e-12))
    assert result["held"]["held_low_top"] == (pytest.approx(VDD / 8), pytest.approx(20e-12))
    assert result["held"]["held_middle_bottom"] == (pytest.approx(MIDDLE), pytest.approx(1e-12))
    assert result["vcentre_high_v"] == pytest.approx(VDD - RAIL_VT * math.log(2), abs=2e-3)
    assert result["vcentre_low_v"] == pytest.approx(RAIL_VT * math.log(2), abs=2e-3)
    assert result["gm_per_c"] == pytest.approx(GM / CAPACITANCE, rel=1e-6)
    assert result["preset_ns"] == pytest.approx(60 * math.log(MIDDLE / 0.005), abs=0.6)


@pytest.mark.parametrize("probe", ["i(vforced)", "v(vcentre_falling)", "i(vheld_high_off)"])
def test_integrator_record_missing_a_probe_fails(probe):
    with pytest.raises(SimulationError):
        centring.integrator_figures(integrator_waves(drop=probe), VDD)


# ring run step check

@pytest.fixture
def fake_ring(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    steps = []

    def run_with_retry(name, body, probes, folder, step_list, bench):
        steps.append(step_list[0])
        return None

    monkeypatch.setattr(centring.decks, "run_with_retry", run_with_retry)
    return steps


def test_a_run_fine_enough_is_kept(fake_ring, monkeypatch):
    monkeypatch.setattr(centring.decks, "frequencies", lambda *args: [4e9, 6e9])
    job = {"name": "band15", "body": "", "step": 3e-12, "windows": []}
    assert centring.run_ring(job, VDD) == [4e9, 6e9]
    assert fake_ring == [3e-12]


def test_a_coarse_run_is_repeated_at_a_finer_step(fake_ring, monkeypatch):
    results = iter([[4e9, 10e9], [4.1e9, 10.1e9]])
    monkeypatch.setattr(centring.decks, "frequencies", lambda *args: next(results))
    job = {"name": "band15", "body": "", "step": 3e-12, "windows": []}
    assert centring.run_ring(job, VDD) == [4.1e9, 10.1e9]
    assert fake_ring == [3e-12, pytest.approx(1 / (10e9 * 50))]


def test_a_run_too_coarse_twice_fails(fake_ring, monkeypatch):
    results = iter([[4e9, 10e9], [4e9, 30e9]])
    monkeypatch.setattr(centring.decks, "frequencies", lambda *args: next(results))
    job = {"name": "band15", "body": "", "step": 3e-12, "windows": []}
    with pytest.raises(MeasureError, match="points a cycle"):
        centring.run_ring(job, VDD)
