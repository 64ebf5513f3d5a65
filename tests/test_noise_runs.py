import math

import numpy as np
import pytest

import measure
import noise_runs
import spicerun

PERIOD = 200e-12


def kicked_edges(steps, phases, start=1e-9, spacing=3, cycles_before=5, tail=4):
    """Edges one a period, with each kick moving every later edge by its step."""
    kicks = start + (cycles_before + spacing * np.arange(len(steps)) + np.asarray(phases)) * PERIOD
    count = cycles_before + spacing * len(steps) + tail
    edges = start + np.arange(count) * PERIOD
    for kick, step in zip(kicks, steps):
        edges[edges > kick] += step
    return edges, kicks


def area(time, value):
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)))


# Impulse sensitivity

def test_a_delaying_kick_is_a_negative_phase_step():
    steps = [1e-12, -0.5e-12, 0.2e-12]
    phases = [0.1, 0.45, 0.8]
    edges, kicks = kicked_edges(steps, phases)
    measured, shifts, period = noise_runs.phase_shifts(edges, kicks, settle=1.0)
    assert period == pytest.approx(PERIOD, rel=1e-9)
    assert shifts == pytest.approx([-2 * math.pi * step / PERIOD for step in steps], rel=1e-6)
    earlier = np.concatenate(([0.0], np.cumsum(steps)[:-1]))
    assert measured == pytest.approx(np.array(phases) - earlier / PERIOD, abs=1e-6)


def test_phase_is_measured_from_the_shifted_edges():
    # After a 10 ps delay the next kick, planned at 0.5 of the old cycle, lands at 0.45 of the new one.
    edges, kicks = kicked_edges([10e-12, 1e-12], [0.2, 0.5])
    measured, _, _ = noise_runs.phase_shifts(edges, kicks, settle=1.0)
    assert measured == pytest.approx([0.2, 0.45], abs=1e-6)


def test_kicks_too_close_for_a_settled_edge_fail():
    edges, kicks = kicked_edges([1e-12, 1e-12], [0.1, 0.2], spacing=1)
    with pytest.raises(measure.MeasureError):
        noise_runs.phase_shifts(edges, kicks, settle=1.5)


def test_missing_edges_fail():
    edges, kicks = kicked_edges([1e-12], [0.3])
    with pytest.raises(measure.MeasureError):
        noise_runs.phase_shifts(np.delete(edges, 7), kicks, settle=1.0)


def test_kick_source_carries_the_charge():
    line = noise_runs.kick_source([1e-9, 2e-9], [0.2e-15, 0.4e-15], width=2e-12)
    values = [float(value) for value in line.split("pwl(")[1].rstrip(")").split()]
    times, currents = np.array(values[0::2]), np.array(values[1::2])
    assert line.startswith(f"ikick 0 {noise_runs.KICKED_NODE} ")
    assert area(times, currents) == pytest.approx(0.6e-15, rel=1e-6)
    assert area(times[times < 1.5e-9], currents[times < 1.5e-9]) == pytest.approx(0.2e-15, rel=1e-6)


def test_edge_slopes_in_both_directions():
    time = np.arange(0, 100e-12, 1e-12)
    rising = 0.02e12 * time
    assert noise_runs.edge_slopes(time, rising, 0.35) == pytest.approx([0.02e12])
    assert noise_runs.edge_slopes(time, 0.7 - rising, 0.35, edge="fall") == pytest.approx([0.02e12])
    with pytest.raises(measure.MeasureError):
        noise_runs.edge_slopes(time, rising, 0.35, edge="fall")


# Noise records

NAMES = ["frequency", "inoise_spectrum", "onoise_n.x1.nm1", "onoise_n.x1.nm1_1overf", "onoise_n.x1.nm1_id",
         "onoise_r.x1.r1", "onoise_r.x1.r1_thermal", "onoise_spectrum"]


def record_data():
    frequency = np.array([1e3, 1e6, 1e9])
    flicker = np.sqrt(1e-18 / frequency)
    channel = np.full(3, 3e-12)
    resistor = np.full(3, 4e-12)
    device = np.hypot(flicker, channel)
    total = np.sqrt(device ** 2 + resistor ** 2)
    return np.column_stack([frequency, total, device, flicker, channel, resistor, resistor, total])


def write_raw(path, names, data):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {data.shape[0]}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for point, row in enumerate(data):
        lines.append(f" {point}\t{row[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in row[1:]]
    path.write_text("\n".join(lines) + "\n")


def test_raw_file_round_trip(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, NAMES, record_data())
    names, data = noise_runs.read_raw(str(path))
    assert names == NAMES
    assert data == pytest.approx(record_data(), rel=1e-12)


def test_record_splits_flicker_and_devices(tmp_path):
    data = record_data()
    record = noise_runs.noise_record(NAMES, data)
    assert record.total == pytest.approx(data[:, -1] ** 2)
    assert record.flicker == pytest.approx(1e-18 / data[:, 0])
    assert record.white == pytest.approx(np.full(3, 9e-24 + 16e-24))
    assert record.part("r.x1") == pytest.approx(np.full(3, 16e-24))
    assert sorted(record.devices) == ["n.x1.nm1", "r.x1.r1"]


def test_record_must_match_the_wrdata_record():
    data = record_data()
    waves = spicerun.Waves(data[:, 0], {"onoise_spectrum": data[:, -1]})
    noise_runs.noise_record(NAMES, data, waves)
    wrong = spicerun.Waves(data[:, 0], {"onoise_spectrum": 1.01 * data[:, -1]})
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.noise_record(NAMES, data, wrong)


def test_devices_that_do_not_add_up_fail():
    data = record_data()
    data[:, 2] *= 0.5
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.noise_record(NAMES, data)


def test_silent_output_fails():
    data = record_data()
    data[:, 1:] = 0.0
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.noise_record(NAMES, data)


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.read_raw(str(tmp_path / "none.raw"))


@pytest.mark.parametrize("damage", ["truncate", "letters", "count", "index"])
def test_garbled_raw_file_fails(tmp_path, damage):
    path = tmp_path / "a.raw"
    write_raw(path, NAMES, record_data())
    text = path.read_text()
    if damage == "truncate":
        text = text[: len(text) - 40]
    elif damage == "letters":
        text = text.replace("e-12", "e-1x", 1)
    elif damage == "count":
        text = text.replace("No. Points: 3", "No. Points: 4")
    else:
        text = text.replace("\n 1\t", "\n 2\t")
    path.write_text(text)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.read_raw(str(path))


def test_record_keeps_each_device_flicker():
    data = record_data()
    record = noise_runs.noise_record(NAMES, data)
    assert record.device_flicker("n.x1.nm1") == pytest.approx(1e-18 / data[:, 0])
    assert record.device_white("n.x1.nm1") == pytest.approx(np.full(3, 9e-24))
    assert record.device_flicker("r.x1.r1") == pytest.approx(np.zeros(3))
    assert record.device_white("r.x1.r1") == pytest.approx(np.full(3, 16e-24))


# Slopes and sweeps

def two_ramps(first, second):
    """A rising ramp of slope `first` crossing 0.35 V near 50 ps, and one of slope `second` near 150 ps."""
    time = np.arange(0, 200e-12, 0.5e-12)
    value = np.where(time < 100e-12, np.clip(0.35 + first * (time - 50e-12), 0, 0.7),
                     np.clip(0.35 + second * (time - 150e-12), 0, 0.7))
    return time, value


@pytest.mark.parametrize("first, second", [(0.02e12, 0.05e12), (0.05e12, 0.02e12)])
def test_edge_slope_at_takes_the_last_crossing_before_the_time(first, second):
    time, value = two_ramps(first, second)
    assert noise_runs.edge_slope_at(time, value, 0.35, "rise", 100e-12) == pytest.approx(first, rel=1e-6)
    assert noise_runs.edge_slope_at(time, value, 0.35, "rise", 190e-12) == pytest.approx(second, rel=1e-6)


def test_edge_slope_at_with_no_crossing_before_fails():
    time, value = two_ramps(0.02e12, 0.05e12)
    with pytest.raises(measure.MeasureError):
        noise_runs.edge_slope_at(time, value, 0.35, "rise", 20e-12)
    rising = np.clip(0.02e12 * time, 0, 0.7)
    with pytest.raises(measure.MeasureError):
        noise_runs.edge_slope_at(time, rising, 0.35, "fall", 190e-12)


SWEEP_NAMES = ["v-sweep", "i(vhold)"]


def sweep_data(slope, points=3):
    volts = 0.3 + 0.005 * np.arange(points)
    return np.column_stack([volts, 1e-6 + slope * (volts - 0.3)])


@pytest.mark.parametrize("slope", [4e-5, -7e-5])
def test_sweep_slope_keeps_its_sign(tmp_path, slope):
    path = tmp_path / "g.raw"
    write_raw(path, SWEEP_NAMES, sweep_data(slope))
    assert noise_runs.sweep_slope(str(path), "vhold") == pytest.approx(slope, rel=1e-9)


def test_sweep_slope_needs_its_vector_and_three_points(tmp_path):
    path = tmp_path / "g.raw"
    write_raw(path, SWEEP_NAMES, sweep_data(4e-5))
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.sweep_slope(str(path), "vmeter")
    write_raw(path, SWEEP_NAMES, sweep_data(4e-5, points=2))
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.sweep_slope(str(path), "vhold")


def test_conductance_control_sweeps_each_line_about_its_value():
    text = noise_runs.conductance_control("stage_03", {"pbias": 0.4, "nbias": 0.3}, step=0.005)
    assert "dc vpbias 0.395 0.405 0.005" in text
    assert "dc vnbias 0.295 0.305 0.005" in text
    assert "write stage_03_pbias.raw i(vhold)" in text and "write stage_03_nbias.raw i(vhold)" in text


# Sources from the runs

def stage_record(scale, names=("n.xstage.nspc", "n.xstage.nsnc", "n.xstage.nmpb")):
    frequency = np.array([1e3, 1e6, 1e9])
    devices = {name: scale * np.full(3, 2e-24) for name in names}
    flickers = {name: scale * np.full(3, 1e-24) for name in names}
    total = np.sum(list(devices.values()), axis=0)
    return noise_runs.NoiseRecord(frequency, total, np.sum(list(flickers.values()), axis=0), devices, flickers)


def test_stage_devices_marks_the_starving_pair_shared():
    points = np.array([0.0, 0.5])
    devices = noise_runs.stage_devices([stage_record(1.0), stage_record(3.0)], np.array([0.0, 0.25]), points)
    assert {name: entry[2] for name, entry in devices.items()} == {
        "n.xstage.nspc": True, "n.xstage.nsnc": True, "n.xstage.nmpb": False}
    white, flicker, _ = devices["n.xstage.nmpb"]
    assert white[1] == pytest.approx(np.full(3, 2e-24))
    assert flicker[0] == pytest.approx(np.full(3, 1e-24))


def test_stage_devices_without_the_starving_pair_fail():
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.stage_devices([stage_record(1.0, names=("n.xstage.nmpb",))] * 2, np.array([0.0]),
                                 np.array([0.0, 0.5]))


def test_bias_densities_line_up_the_devices():
    frequency = np.array([1e3, 1e6])
    pbias = noise_runs.NoiseRecord(frequency, np.full(2, 3.0), np.zeros(2),
                                   {"n.xring.nvn": np.full(2, 1.0), "n.xring.npd": np.full(2, 2.0)})
    nbias = noise_runs.NoiseRecord(frequency, np.full(2, 7.0), np.zeros(2),
                                   {"n.xring.nvn": np.full(2, 4.0), "n.xring.nnd": np.full(2, 3.0)})
    on_pbias, on_nbias = noise_runs.bias_densities({"pbias": pbias, "nbias": nbias})
    # devices sorted: nnd, npd, nvn
    assert on_pbias[:, 0] == pytest.approx([0.0, 2.0, 1.0])
    assert on_nbias[:, 0] == pytest.approx([3.0, 0.0, 4.0])


def flat_edge_record(density):
    frequency = np.logspace(3, 13, 101)
    white = density / (1 + (frequency / 1e10) ** 2)
    return noise_runs.NoiseRecord(frequency, white, np.zeros(frequency.size), {"n.x": white})


def test_chain_noise_adds_the_edges_in_power_over_their_slopes():
    records = {"a": flat_edge_record(1e-17), "b": flat_edge_record(4e-17)}
    single = noise_runs.chain_noise(records, {"a": 1e10, "b": 1e10}, ["a"])[0]
    both = noise_runs.chain_noise(records, {"a": 1e10, "b": 1e10}, ["a", "b"])[0]
    steep = noise_runs.chain_noise(records, {"a": 2e10, "b": 1e10}, ["a"])[0]
    assert single == pytest.approx(1e-17 * 1e10 * math.pi / 2 / 1e20, rel=0.02)
    assert both == pytest.approx(5 * single, rel=1e-9)
    assert steep == pytest.approx(single / 4, rel=1e-9)


def test_chain_noise_that_has_not_rolled_off_fails():
    frequency = np.logspace(3, 13, 101)
    flat = noise_runs.NoiseRecord(frequency, np.full(frequency.size, 1e-17), np.zeros(frequency.size),
                                  {"n.x": np.full(frequency.size, 1e-17)})
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.chain_noise({"a": flat}, {"a": 1e10}, ["a"])


def test_stand_in_edges_take_the_largest_measured_one():
    records = {"a": flat_edge_record(1e-17), "b": flat_edge_record(4e-17)}
    slopes = {"a": 1e10, "b": 1e10}
    plain = noise_runs.chain_noise(records, slopes, ["a", "b"])
    padded = noise_runs.chain_noise(records, slopes, ["b", "a"], stand_ins=2)
    largest = noise_runs.chain_noise(records, slopes, ["b"])[0]
    assert padded[0] == pytest.approx(plain[0] + 2 * largest, rel=1e-9)
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.chain_noise(records, slopes, [], stand_ins=2)


def test_stand_ins_without_measured_edges_take_the_reference():
    records = {"a": flat_edge_record(1e-17), "b": flat_edge_record(4e-17)}
    slopes = {"a": 1e10, "b": 1e10}
    largest = noise_runs.chain_noise(records, slopes, ["b"])[0]
    assert noise_runs.chain_noise(records, slopes, [], stand_ins=3, reference=["a", "b"])[0] == pytest.approx(
        3 * largest, rel=1e-9)


def driven_nodes(deck):
    return [line.split()[1] for line in deck.splitlines() if line.lower().startswith("v")]


@pytest.mark.parametrize("name", [name for name, plan in noise_runs.CHAIN_EDGES.items() if plan[0] == "divider"])
def test_divider_decks_drive_the_clock_once_and_hold_the_pfd_cleared(name):
    deck, swept, _, held, _ = noise_runs.CHAIN_EDGES[name]
    (body,) = noise_runs.chain_decks(deck, swept, held, 16)
    driven = driven_nodes(body)
    assert len(driven) == len(set(driven))
    prescaler = any(line.startswith("xprescaler ") for line in body.splitlines())
    assert driven.count("pre_out") == (0 if prescaler else 1)
    for node in noise_runs.PFD_IDLE:
        assert f"{node} 0 {{vdd}}" in body


def test_divider_output_deck_holds_the_clock_high():
    deck, swept, _, held, _ = noise_runs.CHAIN_EDGES["divider_output"]
    (body,) = noise_runs.chain_decks(deck, swept, held, 16)
    assert "pre_out 0 {vdd}" in body
    assert "xprescaler" not in body


def test_a_held_node_that_is_also_swept_fails():
    with pytest.raises(noise_runs.NoiseError):
        noise_runs.chain_decks("divider", "pre_out", {"pre_out": "{vdd}"}, 16)
