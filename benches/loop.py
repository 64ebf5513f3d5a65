"""Closed loop: lock from preset codes and vctrl with a phase error, at one corner.

The whole transistor deck runs at about 75 ms a time point, so a 260 ns lock
run takes well over 30 minutes. We therefore use two runs. The settling run
has the transistor PFD, charge pump, bias and filter with a behavioural ring
and divider chain fitted to this corner's ring tuning. The transistor run has
the whole top on transistors, started in lock with a small phase error, for
ten reference cycles. --single runs the whole lock on transistors instead,
and --reference runs the settling run alone.
"""

import os
import resource
import sys
import time

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402

F_REF = 312.5e6
T_REF = 1 / F_REF
DIVIDER = {12: (0, 0, 0), 13: (0, 0, 1), 14: (0, 1, 0), 15: (0, 1, 1), 16: (1, 0, 0)}
LOCK_N = {"tt": 16, "ss": 16, "ff": 12}

# Loop gain target: 100 uA at K_v = 1.5 GHz/V and N = 14
NOMINAL_GAIN = 100e-6 * 1.5e9 / 14

# Band guesses from the tuning bench; the bench checks and steps them
BAND_GUESS = {"tt": 8, "ss": 1, "ff": 24}

# Reference rising edges at REF_DELAY + k T_REF
REF_DELAY = 1.6e-9
RING_ENABLE = 0.3e-9
TOLERANCE = 5e-12
TAIL_CYCLES = 10

# Settling run: release one reference period in, 250 ps late, then 80 cycles
SETTLING = {"release_edge": 1, "error": 250e-12, "cycles": 80}

# Transistor run: release on the second edge, after the bias has started, then
# the ten cycles. The ring's phase at release sets where the first fb edge
# lands, anywhere within half a ring period of the reference edge, so a short
# run first finds that edge and the reference is then moved to put it
# IN_LOCK_ERROR late.
IN_LOCK = {"release_edge": 1, "error": 20e-12, "cycles": TAIL_CYCLES + 1}
IN_LOCK_ERROR = 20e-12

STEP_MARK = decks.STEP_MARK
RAMP = decks.RAMP
bits, level, step = decks.bits, decks.level, decks.step


def timing(plan, shift=0.0):
    """Divider release, PFD enable (the falling reference edge after release) and stop time.

    shift moves the reference alone, and leaves the release where the plan puts it.
    """
    edge = REF_DELAY + plan["release_edge"] * T_REF
    return edge + plan["error"], edge + shift + T_REF / 2, edge + shift + plan["cycles"] * T_REF + 0.5e-9


def reference_source(shift=0.0):
    return decks.reference_source(REF_DELAY, shift)


top_includes, top_instance = decks.top_includes, decks.top_instance


def static_codes(band, icode, n, enables):
    return decks.static_codes(band, icode, n, enables)


# Lock band

def tune_band(band, levels, period):
    """The ring bench's staircase for one band."""
    body, windows, largest_step = decks.band_deck(band, levels, period)
    waves = decks.run_with_retry(f"tune_b{band:02d}", body, ["v(p0)"], os.environ["SIGNOFF_DIR"],
                                 [largest_step, largest_step * 0.6], "loop")
    return np.array(decks.frequencies(waves, "v(p0)", windows, float(os.environ["SIGNOFF_VDD"])))


def choose_band(corner, target, folder):
    """Step from the guess toward the target until the target sits inside the window."""
    levels = decks.control_levels(corner["vdd"])
    band, seen = BAND_GUESS[corner["name"]], {}
    for _ in range(8):
        seen[band] = tune_band(band, levels, 1.15 / target)
        frequencies = seen[band]
        if frequencies[0] <= target <= frequencies[-1]:
            return band, levels, frequencies
        # Band 0 is the fastest, so a higher code lowers the frequency
        band = band + 1 if frequencies[0] > target else band - 1
        if band < 0 or band > 31 or band in seen:
            break
    raise spicerun.SimulationError(f"no band reaches {target / 1e9:.4g} GHz inside the window; tried {sorted(seen)}")


def lock_point(levels, frequencies, target):
    """vctrl that gives the target, K_v there, and the cubic fit about mid-window as (vmid, coefficients)."""
    if not np.all(np.isfinite(frequencies)):
        raise measure.MeasureError(f"the lock band's tuning holds a non-number: {frequencies}")
    vmid = float(np.mean(levels))
    fit = np.polyfit(levels - vmid, frequencies, 3)
    fine = np.linspace(levels[0], levels[-1], 2001)
    curve = np.polyval(fit, fine - vmid)
    if not curve.min() <= target <= curve.max():
        raise measure.MeasureError(f"{target / 1e9:.4g} GHz lies outside the band's {curve.min() / 1e9:.4g} to {curve.max() / 1e9:.4g} GHz")
    at = int(np.argmin(abs(curve - target)))
    slope = np.polyval(np.polyder(fit), fine[at] - vmid)
    return fine[at], slope, (vmid, fit)


def top_tune(band, n, levels, folder):
    """Frequency of the whole top, loop open, at each vctrl of a staircase: the ring bench lacks the rest of the chip."""
    settle, hold, start = 0.4e-9, 0.8e-9, RING_ENABLE + 0.6e-9
    corners, windows, at = [(0.0, levels[0])], [], start - settle
    for value in levels:
        corners += [(at, value), (at + settle + hold - 10e-12, value)]
        windows.append((at + settle, at + settle + hold))
        at += settle + hold
    enables = {"en_bias": 1, "en_ring": step(RING_ENABLE), "en_cp": 0, "en_pfd": 0, "en_out": 1, "rstb": 0}
    staircase = " ".join(f"{time:.6g} {value:.6g}" for time, value in corners)
    body = "\n".join([
        top_includes(), f"Vdd vdd 0 {RAMP}", reference_source(), top_instance(static_codes(band, 9, n, enables)),
        f"Vforce vctrl 0 pwl({staircase})", f".tran 2p {at:.6g}",
    ])
    waves = spicerun.run(f"top_b{band:02d}", body, ["v(xtop.p0)"], folder=folder)
    rising = measure.crossings(waves.time, waves["v(xtop.p0)"], float(os.environ["SIGNOFF_VDD"]) / 2)
    return np.array([measure.frequency(rising[(rising >= begin) & (rising <= end)]) for begin, end in windows])


def cp_code(kv, n):
    if not kv > 0:
        raise ValueError(f"K_v must be positive to set the pump code, got {kv}")
    current = NOMINAL_GAIN * n / kv
    return int(np.clip(round(current / 10e-6 - 1), 0, 15))


# Runs

def transistor_run(name, plan, band, icode, n, vctrl_lock, folder, shift=0.0, stop=None):
    release, pfd_enable, end = timing(plan, shift)
    stop = stop or end
    enables = {"en_bias": 1, "en_ring": step(RING_ENABLE), "en_cp": 1, "en_pfd": step(pfd_enable),
               "en_out": 1, "rstb": step(release)}
    body = "\n".join([
        top_includes(), f"Vdd vdd 0 {RAMP}", reference_source(shift), top_instance(static_codes(band, icode, n, enables)),
        f".ic v(vctrl)={vctrl_lock:.6g} v(xtop.xfilter.zero)={vctrl_lock:.6g}",
        f".tran {STEP_MARK} {stop:.6g}",
    ])
    probes = ["v(ref)", "v(fb)", "v(xtop.p0)", "v(vctrl)", "i(vdd)"]
    return run_with_retry(name, body, probes, folder), "v(xtop.p0)"


def behavioural_run(plan, band_fit, icode, n, vctrl_lock, folder, delay_cycles=0.0):
    """The transistor loop core around the behavioural ring and divider chain."""
    release, pfd_enable, stop = timing(plan)
    vmid, (k3, k2, k1, f0) = band_fit
    codes = [f"icode{3 - at}" for at in range(4)]
    sources = {"en_bias": RAMP, "en_ring": step(RING_ENABLE), "en_cp": RAMP, "en_pfd": step(pfd_enable),
               "rstb": step(release), "preset1": "0", "preset0": "0"}
    sources |= {name: level(bit) for name, bit in zip(codes, bits(icode, 4))}
    body = "\n".join([
        f'.include "{spicerun.project_file("benches/behavioural.sp")}"',
        f"Vdd vdd 0 {RAMP}", reference_source(),
        *(f"V{name} {name} 0 {value}" for name, value in sources.items()),
        "xbias vdd 0 en_bias nbias pbias icp_ref bias",
        "xpfd vdd 0 en_pfd ref fb up upb dn dnb pfd",
        f"xcp vdd 0 en_cp up upb dn dnb {' '.join(codes)} icp_ref vctrl charge_pump",
        "xfilter vdd 0 preset1 preset0 vctrl loop_filter",
        f"xmodel vdd 0 en_ring rstb vctrl p0 p180 fb ring_divider_model f0={f0:.6g} k1={k1:.6g} k2={k2:.6g} "
        f"k3={k3:.6g} vmid={vmid:.6g} n={n} delay_cycles={delay_cycles:.4g}",
        *(f"Cw_{name} {name} 0 {{wire_cap}}" for name in ("nbias", "pbias", "icp_ref", "up", "upb", "dn", "dnb", "vctrl", "fb")),
        f".ic v(vctrl)={vctrl_lock:.6g} v(xfilter.zero)={vctrl_lock:.6g}",
        f".tran {STEP_MARK} {stop:.6g}",
    ])
    probes = ["v(ref)", "v(fb)", "v(p0)", "v(vctrl)", "i(vdd)"]
    return run_with_retry("settling", body, probes, folder), "v(p0)"


def run_with_retry(name, body, probes, folder):
    return decks.run_with_retry(name, body, probes, folder, ("4p", "2p", "1p"), "loop")


def timed(function, *arguments):
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = function(*arguments)
    return result, (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started) / 60


# Figures

def edges(waves, probe, corner):
    half = corner["vdd"] / 2
    found = [measure.crossings(waves.time, waves[name], half) for name in ("v(ref)", "v(fb)", probe)]
    pairs = np.asarray(measure.paired_errors(found[0], found[1]), dtype=float)
    if len(pairs) < TAIL_CYCLES + 1:
        raise measure.MeasureError(f"only {len(pairs)} fb edges in the run")
    return pairs[:, 0], pairs[:, 1], found[2]


def settling_figures(waves, probe, corner):
    """Errors at the divided clock through the settling, and the settled tail."""
    ref_times, errors, _ = edges(waves, probe, corner)
    figures = {
        "initial_error_ps": abs(errors[0]) * 1e12,
        "final_error_ps": float(np.max(abs(errors[-TAIL_CYCLES:]))) * 1e12,
        "static_error_ps": float(np.mean(errors[-TAIL_CYCLES:])) * 1e12,
    }
    try:
        settled = measure.settling_time(ref_times, errors, TOLERANCE, TAIL_CYCLES)
        figures["settle_ns"] = (settled - ref_times[0]) * 1e9
    except measure.MeasureError:
        figures["settle_ns"] = -1
    return figures


def first_correction(waves, ref_times, errors, kv):
    """1 where vctrl moved over the first compared cycle against the error's sign (K_v > 0 wants fb late to raise vctrl)."""
    end = ref_times[0] + T_REF - 0.1e-9
    if end > waves.time[-1]:
        raise measure.MeasureError("the record ends inside the first compared cycle")
    before = np.interp(ref_times[0] - 0.1e-9, waves.time, waves["v(vctrl)"])
    after = np.interp(end, waves.time, waves["v(vctrl)"])
    if after == before:
        raise measure.MeasureError("vctrl did not move over the first compared cycle")
    return int(np.sign(after - before) != np.sign(errors[0]) * np.sign(kv)), (after - before) * 1e3


def in_lock_figures(waves, probe, corner, n, kv):
    """Count, first correction, spur and power over the last ten reference cycles."""
    ref_times, errors, ring = edges(waves, probe, corner)
    tail = ref_times[-TAIL_CYCLES - 1:]
    wrong, moved = first_correction(waves, ref_times, errors, kv)
    return {
        "count_error": measure.count_error(tail, ring, n),
        "wrong_sign": wrong,
        "first_step_mv": moved,
        "spur_dbc": measure.spur_dbc(waves.time, waves[probe], F_REF, n, tail[0], TAIL_CYCLES),
        "power_mw": measure.average_power(waves.time, waves["i(vdd)"], corner["vdd"], tail[0], tail[-1]) * 1e3,
        "tail_error_ps": float(np.max(abs(errors[-TAIL_CYCLES:]))) * 1e12,
    }


def say(figures, prefix=""):
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


def main():
    corner = spicerun.corner()
    folder = os.environ["SIGNOFF_DIR"]
    n = LOCK_N.get(corner["name"], 16)
    target = n * F_REF

    band, levels, frequencies = choose_band(corner, target, folder)
    vctrl_ring, _, (vmid, fit) = lock_point(levels, frequencies, target)

    # Move the ring bench's curve onto the whole top's, measured about the lock point
    near = vctrl_ring + np.array([-0.03, 0.0, 0.03])
    on_top = top_tune(band, n, near, folder)
    slope, offset = np.polyfit(near - vctrl_ring, on_top, 1)
    fit = (vmid, fit + np.array([0, 0, 0, offset - np.polyval(fit, vctrl_ring - vmid)]))
    vctrl_lock, kv = vctrl_ring + (target - offset) / slope, slope
    icode = cp_code(kv, n)
    say({"lock_n": n, "band": band, "icode": icode, "vctrl_lock_v": vctrl_lock, "kv_ghz_per_v": kv / 1e9,
         "top_offset_mhz": (offset - target) / 1e6})

    if "--single" in sys.argv:
        (waves, probe), minutes = timed(transistor_run, "single", SETTLING, band, icode, n, vctrl_lock, folder)
        say({"single_run_cpu_min": minutes})
        say(settling_figures(waves, probe, corner))
        say(in_lock_figures(waves, probe, corner, n, kv))
        return

    (waves, probe), minutes = timed(behavioural_run, SETTLING, fit, icode, n, vctrl_lock, folder)
    say({"settling_run_cpu_min": minutes})
    say(settling_figures(waves, probe, corner))
    if "--reference" in sys.argv:
        return

    release, _, _ = timing(IN_LOCK)
    compared = REF_DELAY + (IN_LOCK["release_edge"] + 1) * T_REF
    (waves, _), align_minutes = timed(transistor_run, "align", IN_LOCK, band, icode, n, vctrl_lock, folder,
                                      0.0, compared + 0.5e-9)
    first = measure.crossings(waves.time, waves["v(fb)"], corner["vdd"] / 2)
    shift = float(first[first > release][0]) - compared - IN_LOCK_ERROR
    (waves, probe), minutes = timed(transistor_run, "in_lock", IN_LOCK, band, icode, n, vctrl_lock, folder, shift)
    say({"reference_shift_ps": shift * 1e12, "transistor_run_cpu_min": minutes + align_minutes})
    say(in_lock_figures(waves, probe, corner, n, kv))


if __name__ == "__main__":
    started = time.time()
    try:
        main()
    except (spicerun.SimulationError, measure.MeasureError) as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"wall_min = {(time.time() - started) / 60:.2f}")
