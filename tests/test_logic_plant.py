import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))

import decks  # noqa: E402
from model.loop import Loop  # noqa: E402
from model.parameters import Parameters  # noqa: E402
from plant import (FB_LAG_PS, FIELDS, SNAPSHOT_BITS, PlantError, decode, divide_ratio, duty_decisions,  # noqa: E402
                   encode, fb_waits, ideal_duty, ideal_trim, model_inputs, monitor_bits, pack_inputs, scaled_pump,
                   status_flags, strobe_rises)

T = 3.2e-9
POINTS = [0.1 + 0.05 * k for k in range(11)]


def nominal():
    """Band 8 at 1.5 GHz/V locking at 0.35 V for N = 14, 100 uA at code 9."""
    return Parameters(corner="tt", vdd=0.7, temp=25.0, r=9.5e3, c1=4.7e-12, c2=0.115e-12, vctrl_points=POINTS,
                      bands={8: [14 / T + 1.5e9 * (v - 0.35) for v in POINTS]},
                      cp_vctrl=[0.0, 0.7], cp_up={9: [100e-6, 100e-6]}, cp_down={9: [80e-6, 80e-6]})


def outputs(**changes):
    fields = {name: 0 for name, _ in FIELDS} | {"band": 8, "icode": 9, "en_bias": 1, "en_ring": 1, "preload": 1}
    return fields | changes


# Output word and input word

def test_decode_places_each_field():
    assert decode(1)["en_bias"] == 1 and decode(1)["en_ring"] == 0
    assert decode(5 << 6)["band"] == 5
    assert decode(9 << 11)["icode"] == 9
    word = encode({"band": 17, "icode": 3, "trim90": 45, "trim270": 2, "sel": 2, "fail": 1})
    fields = decode(word)
    assert (fields["band"], fields["icode"], fields["trim90"], fields["trim270"], fields["sel"], fields["fail"]) == \
        (17, 3, 45, 2, 2, 1)
    assert fields["trim0"] == fields["trim180"] == 0


def test_decode_places_the_duty_fields_above_fail():
    assert SNAPSHOT_BITS == 88
    assert decode(1 << 58)["en_duty"] == 1 and decode(1 << 57)["fail"] == 1
    word = encode({"duty_sel": 2, "duty_swap": 1, "duty0": 5, "duty90": 63, "duty180": 17, "duty270": 40, "ready": 1})
    assert word >> 86 == 1
    fields = decode(word)
    assert [fields[name] for name in ("duty_sel", "duty_swap", "duty0", "duty90", "duty180", "duty270", "ready")] == \
        [2, 1, 5, 63, 17, 40, 1]
    assert fields["en_duty"] == fields["fail"] == fields["trim270"] == 0


def test_decode_places_the_five_bit_code_and_the_gear():
    assert decode(19 << 11)["icode"] == 19 and decode(19 << 11)["preset"] == 0
    assert decode(1 << 16)["preset"] == 1 and decode(1 << 16)["icode"] == 0
    fields = decode(1 << 87)
    assert fields["gear"] == 1 and fields["ready"] == 0
    assert decode(1 << 86)["gear"] == 0


def test_decode_refuses_a_wider_word():
    with pytest.raises(PlantError):
        decode(1 << 88)
    with pytest.raises(PlantError):
        encode({"band": 32})


def test_pack_inputs():
    assert pack_inputs(1023, False, False, False, False) == 1023
    assert pack_inputs(5, True, False, True, False) == 5 | 1 << 10 | 1 << 12
    assert pack_inputs(0, False, True, False, True) == 1 << 11 | 1 << 13
    assert pack_inputs(0, False, False, False, False, True, False) == 1 << 14
    assert pack_inputs(0, False, False, False, False, False, True) == 1 << 15
    with pytest.raises(PlantError):
        pack_inputs(1024, False, False, False, False)


@pytest.mark.parametrize("n", range(12, 17))
def test_divide_ratio_matches_the_deck_codes(n):
    p1, p0, swallow = decks.DIVIDER[n]
    assert divide_ratio(2 * p1 + p0, swallow) == n


def test_divide_ratio_refuses_an_unused_code():
    with pytest.raises(PlantError):
        divide_ratio(3, 0)


def test_status_flags():
    flags = status_flags(1 << 4 | 1 << 6 | 1 << 11 | 5)
    assert flags["phase_valid"] and flags["fail_kv"] and flags["slip"] and flags["state"] == 5
    assert not flags["fail_band"] and not flags["error"] and not flags["ready"]
    assert status_flags(1 << 14)["ready"] and not status_flags(1 << 14)["standby"]
    assert status_flags(1 << 15)["gear"] and not status_flags(1 << 14)["gear"]


# Monitor strobe

def test_strobe_rises_count_across_the_wrap():
    assert strobe_rises(5, 6) == 1
    assert strobe_rises(7, 7) == 0
    assert strobe_rises(255, 0) == 1
    assert strobe_rises(254, 1) == 3


@pytest.mark.parametrize("before, now", [(0, 256), (-1, 0), (None, 3), (0, 1.0)])
def test_strobe_rises_garbled_fail(before, now):
    with pytest.raises(PlantError):
        strobe_rises(before, now)


def latched(rises, decided):
    """The monitor bits after each period, from the periods' strobe rises and comparator decisions."""
    held, seen = (False, False), []
    for count, (high, low) in zip(rises, decided):
        held = monitor_bits(held, outputs(mon_strobe=1, strobe_rises=count), high, low)
        seen.append(held)
    return seen


def test_monitor_bits_change_only_on_a_rise_of_the_strobe():
    decided = [(False, False), (True, False), (True, False), (False, True)]
    # a strobe held high after one rise keeps its first decision
    assert latched([1, 0, 0, 0], decided) == [(False, False)] * 4
    # a rise every period follows each decision
    assert latched([1, 1, 1, 1], decided) == decided
    # a rise in the second and fourth periods only
    assert latched([0, 1, 0, 1], decided) == [(False, False), (True, False), (True, False), (False, True)]
    assert latched([0, 0, 1, 0], decided) == [(False, False), (False, False), (True, False), (True, False)]


def test_monitor_bits_without_a_rise_count_or_with_two_rises_fail():
    with pytest.raises(PlantError):
        monitor_bits((False, False), outputs(mon_strobe=1), True, False)
    with pytest.raises(PlantError):
        monitor_bits((False, False), outputs(strobe_rises=2), True, False)
    with pytest.raises(PlantError):
        monitor_bits((False, False), outputs(strobe_rises=-1), True, False)


# Mapping onto the model's inputs

def test_inputs_carry_each_control_to_its_own_field():
    now = outputs(en_cp=1, en_pfd=0, rstb=1, preset=3, count_gate=1, count_clear=0, en_centre=1, centre_hold=0,
                  centre_preset=1, band=12, icode=4)
    inputs, early = model_inputs(now, now, T, 20e-12)
    assert not early
    assert (inputs.band, inputs.icode, inputs.vctrl_preset) == (12, 4, 3)
    assert inputs.en_cp and not inputs.pfd_enable and inputs.divider_release
    assert inputs.count_gate and not inputs.count_clear
    assert inputs.centre_en and not inputs.centre_hold and inputs.centre_preset
    assert inputs.release_delay is None

    swapped = outputs(en_pfd=1, rstb=0, count_gate=0, count_clear=1)
    inputs, _ = model_inputs(swapped, swapped, T, 20e-12)
    assert inputs.pfd_enable and not inputs.divider_release and inputs.count_clear and not inputs.count_gate


def test_gear_reaches_the_model_with_the_five_bit_code():
    inputs, _ = model_inputs(outputs(gear=1, icode=19), outputs(), T, 20e-12)
    assert inputs.gear and inputs.icode == 19
    inputs, _ = model_inputs(outputs(icode=9), outputs(gear=1), T, 20e-12)
    assert not inputs.gear and inputs.icode == 9


def test_gear_divides_r_by_1_6_and_the_doubled_code_doubles_the_current():
    loop = Loop(nominal(), 14, band=8, icode=9, vctrl=0.35, ring_running=True)
    loop.step(model_inputs(outputs(gear=1, icode=19), outputs(), T, loop.release_delay)[0])
    assert loop.filter.r == pytest.approx(9.5e3 / 1.6)
    geared = loop.pump.up_current(loop.icode, 0.35)
    loop.step(model_inputs(outputs(icode=9), outputs(), T, loop.release_delay)[0])
    assert loop.filter.r == pytest.approx(9.5e3)
    assert geared == pytest.approx(2 * loop.pump.up_current(loop.icode, 0.35))


def test_late_release_shifts_the_delay():
    held, released = outputs(rstb=0), outputs(rstb=1)
    inputs, early = model_inputs(released, released, T, 20e-12, shift=0.5e-9)
    assert not early and inputs.release_delay == pytest.approx(0.52e-9)
    inputs, _ = model_inputs(held, released, T, 20e-12, shift=0.5e-9)
    assert not inputs.divider_release


def test_early_release_moves_into_the_period_before():
    held, released = outputs(rstb=0), outputs(rstb=1)
    inputs, early = model_inputs(held, released, T, 20e-12, shift=-0.5e-9)
    assert early and inputs.divider_release
    assert inputs.release_delay == pytest.approx(T - 0.48e-9)

    # Already released: nothing moves
    inputs, early = model_inputs(released, released, T, 20e-12, shift=-0.5e-9)
    assert not early and inputs.release_delay is None


def first_edge(shift):
    """Time of the first fb edge after a release in period 2, with the pump off so the ring holds its frequency."""
    loop = Loop(nominal(), 14, band=8, icode=9, vctrl=0.35, ring_running=True)
    sequence = [outputs(rstb=0), outputs(rstb=0), outputs(rstb=1, en_pfd=1)] + [outputs(rstb=1, en_pfd=1)] * 3
    for now, following in zip(sequence, sequence[1:]):
        inputs, _ = model_inputs(now, following, T, loop.release_delay, shift)
        result = loop.step(inputs)
        if result.fb_times:
            return result.fb_times[0]
    raise AssertionError("no fb edge")


@pytest.mark.parametrize("shift", [0.5e-9, -0.5e-9])
def test_release_shift_moves_the_first_fb_edge_by_its_amount(shift):
    moved = first_edge(shift) - first_edge(0.0)
    assert moved == pytest.approx(shift, abs=10e-12)


# fb edges on the logic's time axis

def test_fb_waits_lag_two_periods():
    origin, now = 1600, 1600 + 3200 + 1601
    assert fb_waits([1.0e-9], origin, now) == [origin + 1000 + FB_LAG_PS - now]
    assert fb_waits([3.2e-9, 3.3e-9], origin, now) == [4799, 4899]


def test_fb_waits_refuse_a_past_edge_or_too_many():
    with pytest.raises(PlantError):
        fb_waits([-4e-9], 1600, 1600 + 3201)
    with pytest.raises(PlantError):
        fb_waits([3.3e-9, 3.4e-9, 3.5e-9, 3.6e-9], 1600, 1600 + 1601)


# Case helpers

def test_ideal_trim_moves_an_edge_by_its_lsb():
    trim = ideal_trim(16, 312.5e6, offsets_ps=(0, 1.0, 0, 0))
    base = trim.edges([32, 32, 32, 32])
    moved = trim.edges([33, 32, 32, 32])
    assert (moved - base)[0] == pytest.approx(0.25e-12)
    assert base[1] - base[0] == pytest.approx(50e-12 + 1e-12)


def test_ideal_duty_moves_an_output_by_its_lsb():
    duty = ideal_duty((0.5, 0, 0, 0), lsb_pct=0.125)
    assert duty.duty([32, 32, 32, 32])[0] == pytest.approx(50.5)
    assert duty.duty([33, 32, 32, 32])[0] == pytest.approx(50.625)
    assert duty.duty([33, 32, 32, 32])[2] == pytest.approx(50)


def duty_outputs(**changes):
    return outputs(en_duty=1, duty0=32, duty90=32, duty180=32, duty270=32) | changes


def test_duty_decisions_answer_for_the_selected_side_of_each_pair():
    # out0 and out270 high, out90 and out180 low
    duty = ideal_duty((0.5, -0.5, -0.5, 0.5))
    assert duty_decisions(duty, duty_outputs(duty_sel=0)) == (True, False)
    assert duty_decisions(duty, duty_outputs(duty_sel=1)) == (True, False)
    assert duty_decisions(duty, duty_outputs(duty_sel=2)) == (False, True)
    assert duty_decisions(duty, duty_outputs(duty_sel=3)) == (False, True)
    assert duty_decisions(duty, duty_outputs(duty_sel=0, duty_swap=1)) == (False, True)


def test_duty_decisions_low_while_the_sensors_are_off():
    duty = ideal_duty((0.5, 0.5, 0.5, 0.5))
    assert duty_decisions(duty, duty_outputs(duty_sel=2, en_duty=0)) == (False, False)


def test_scaled_pump():
    params = scaled_pump(nominal(), 0.5)
    assert params.cp_up[9] == [50e-6, 50e-6] and params.cp_down[9] == [40e-6, 40e-6]
    assert nominal().cp_up[9] == [100e-6, 100e-6]
    assert np.isclose(params.r, 9.5e3)
