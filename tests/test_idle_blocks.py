import math

import numpy as np
import pytest

import idle_blocks
import loop
from idle_blocks import StandinError
from measure import MeasureError
from spicerun import Waves

BLOCK = """
* small block
.subckt block vdd vss a en y
Na1 b a vss vss nmos_lvt l=20n nfin=1 nf=1 $ input inverter
Na2 b a vdd vdd pmos_lvt l=20n nfin=1 nf=1
Nb1 c b vss vss nmos_lvt l=20n nfin=1 nf=1
Nc1 y c vdd vdd pmos_lvt l=20n nfin=1 nf=1
Nd1 c en vss vss nmos_lvt l=20n nfin=1 nf=1
xd vss vdd en enb INVx1_ASAP7_75t_R
Cb b vss {wire_cap}
Cc c vss {wire_cap}
.ends block
"""

SETTINGS = {"instances": 1, "live": ["a", "b"], "vss": ["c"]}


def small_block():
    return idle_blocks.subcircuits(BLOCK)["block"]


# stand-in construction

def test_standin_keeps_the_devices_on_live_nets_and_ties_held_nets():
    text, kept, dropped = idle_blocks.standin(small_block(), SETTINGS)
    lines = text.splitlines()
    assert lines[0] == ".subckt block_idle vdd vss a en y"
    assert lines[1:-1] == [
        "Na1 b a vss vss nmos_lvt l=20n nfin=1 nf=1",
        "Na2 b a vdd vdd pmos_lvt l=20n nfin=1 nf=1",
        "Nb1 vss b vss vss nmos_lvt l=20n nfin=1 nf=1",
        "Cb b vss {wire_cap}",
    ]
    assert lines[-1] == ".ends block_idle"
    assert (kept, dropped) == (3, 4)


def test_a_kept_device_on_a_net_neither_live_nor_held_fails():
    with pytest.raises(StandinError, match="neither live nor held"):
        idle_blocks.standin(small_block(), {"live": ["a", "b"]})


@pytest.mark.parametrize("settings, message", [
    ({"live": ["a", "b", "nowhere"], "vss": ["c"]}, "no element reaches"),
    ({"live": ["a", "b", "c"], "vss": ["c"]}, "both live and held"),
    ({"live": ["a", "b"], "vss": ["c"], "vdd": ["c"]}, "both rails"),
    ({"live": ["b"], "vss": ["c"]}, "no port is live"),
    ({"live": ["a", "b", "vdd"], "vss": ["c"]}, "rails"),
    ({"live": ["a", "b"], "vss": ["c", "enb"]}, "reach no kept element"),
])
def test_inconsistent_settings_fail(settings, message):
    with pytest.raises(StandinError, match=message):
        idle_blocks.standin(small_block(), settings)


@pytest.mark.parametrize("text, message", [
    (".subckt block vdd vss a\nNa1 b a vss\n.ends", "too few words"),
    (".subckt block vdd vss a\nLa b a 1n\n.ends", "kind"),
    (".subckt block vdd vss a\nNa1 b a vss vss nmos_lvt\n", "no .ends"),
    ("+ a b\n", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(StandinError, match=message):
        idle_blocks.subcircuits(text)


def test_product_blocks_drop_no_device_on_a_live_net():
    counts = {}
    for name, settings in idle_blocks.BLOCKS.items():
        block = idle_blocks.read_subcircuit(name)
        kept, dropped = idle_blocks.split(block, settings["live"], idle_blocks.held_rails(settings))
        live = set(settings["live"])
        assert not [element for element in dropped if live & set(element[1])]
        known = {"ripple_counter_stage": idle_blocks.read_subcircuit(
            "ripple_counter_stage", idle_blocks.os.path.join(idle_blocks.ROOT, "spice", "ripple_counter.sp"))}
        counts[name] = (idle_blocks.devices(kept, known), idle_blocks.devices(dropped, known))
    assert counts == {"phase_detector": (68, 210), "duty_sensor": (18, 43), "ripple_counter": (9, 233),
                      "vcentre_monitor": (6, 60)}
    whole = sum((kept + dropped) * idle_blocks.BLOCKS[name]["instances"] for name, (kept, dropped) in counts.items())
    assert whole == 708


def test_the_stand_in_top_swaps_exactly_the_idle_instances():
    with open(idle_blocks.os.path.join(idle_blocks.ROOT, "spice", "quadclock.sp")) as handle:
        top = handle.read()
    text = idle_blocks.standin_top(top)
    cells = [line.split()[-1] for line in text.splitlines() if line.lower().startswith("x")]
    assert cells.count("phase_detector_idle") == 1
    assert cells.count("duty_sensor_idle") == 2
    assert not {"phase_detector", "duty_sensor", "ripple_counter", "vcentre_monitor"} & set(cells)
    assert text.splitlines()[0].startswith(".subckt quadclock_idle vdd vss ref ")


def test_the_stand_in_top_needs_every_idle_instance():
    with open(idle_blocks.os.path.join(idle_blocks.ROOT, "spice", "quadclock.sp")) as handle:
        top = handle.read()
    with pytest.raises(StandinError, match="duty_sensor"):
        idle_blocks.standin_top("\n".join(line for line in top.splitlines() if not line.startswith("xduty90")))


def test_the_committed_stand_in_top_is_the_generated_one():
    with open(idle_blocks.TOP_FILE) as handle:
        assert handle.read() == idle_blocks.generated()


# power sum

def held_waves(currents, stop=idle_blocks.HELD_STOP):
    time = np.linspace(0.0, stop, 301)
    return Waves(time, {f"i(vvdd_{name})": np.full_like(time, value) for name, value in currents.items()})


def test_held_current_is_each_block_less_its_stand_in():
    waves = held_waves({"xdetector_full": -10e-6, "xdetector_idle": -4e-6, "xduty0_full": -3e-6,
                        "xduty0_idle": -1e-6})
    probes = waves.names
    currents = idle_blocks.held_current(waves, probes)
    assert currents == pytest.approx({"xdetector": 6e-6, "xduty0": 2e-6})
    assert idle_blocks.held_power_mw(currents, 0.7) == pytest.approx(0.7 * 8e-6 * 1e3)


def test_held_current_reads_the_last_window_alone():
    time = np.linspace(0.0, idle_blocks.HELD_STOP, 301)
    start_up = np.where(time < idle_blocks.HELD_STOP - idle_blocks.HELD_WINDOW, -1e-3, -5e-6)
    waves = Waves(time, {"i(vvdd_xmonitor_full)": start_up, "i(vvdd_xmonitor_idle)": np.full_like(time, -1e-6)})
    currents = idle_blocks.held_current(waves, waves.names)
    assert currents["xmonitor"] == pytest.approx(4e-6, rel=0.02)


@pytest.mark.parametrize("currents, stop, message", [
    ({"xdetector_full": -1e-6}, idle_blocks.HELD_STOP, "no stand-in current"),
    ({"xdetector_full": -1e-6, "xdetector_idle": -5e-6}, idle_blocks.HELD_STOP, "more than the block"),
    ({"xdetector_full": math.nan, "xdetector_idle": -5e-6}, idle_blocks.HELD_STOP, "finite"),
    ({"xdetector_full": -1e-6, "xdetector_idle": -5e-7}, idle_blocks.HELD_STOP / 2, "before its stop"),
    ({"xdetector_idle": -5e-7}, idle_blocks.HELD_STOP, "no block"),
])
def test_a_garbled_held_run_fails(currents, stop, message):
    waves = held_waves(currents, stop)
    with pytest.raises(StandinError, match=message):
        idle_blocks.held_current(waves, waves.names)


@pytest.mark.parametrize("currents, vdd", [({}, 0.7), ({"xdetector": math.nan}, 0.7), ({"xdetector": 1e-6}, 0.0),
                                           ({"xdetector": "1e-6"}, 0.7)])
def test_a_garbled_power_sum_fails(currents, vdd):
    with pytest.raises(StandinError):
        idle_blocks.held_power_mw(currents, vdd)


def test_held_power_is_added_to_the_in_lock_power_and_printed_alone():
    figures = loop.with_held_power({"spur_dbc": -60.0, "power_mw": 0.95, "lock_error_ps": 1.2}, 0.008)
    assert list(figures) == ["held_power_mw", "spur_dbc", "power_mw", "lock_error_ps"]
    assert figures["power_mw"] == pytest.approx(0.958)
    assert figures["held_power_mw"] == 0.008


@pytest.mark.parametrize("figures, held", [({"power_mw": 0.95}, math.nan), ({"power_mw": 0.95}, -0.001),
                                           ({"spur_dbc": -60.0}, 0.008), ({"power_mw": 0.95}, None)])
def test_a_missing_or_garbled_held_power_fails(figures, held):
    with pytest.raises(MeasureError):
        loop.with_held_power(figures, held)
