"""Jitter estimate at one corner from the ring's impulse sensitivity and the blocks' .noise runs."""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import decks  # noqa: E402
import measure  # noqa: E402
import spicerun  # noqa: E402
from model import noise  # noqa: E402
from model.charge_pump import ChargePump  # noqa: E402
from model.oscillator import Oscillator  # noqa: E402

# Ring transient
STEPS_PER_CYCLE = 200
# At ss in the slowest band the second period after release is still 0.2 ps
# long (0.1 % of the period) with the phase path's loads; a 1.6 ns run has
# seven rising edges of p0 there, and the last four periods are compared.
SETTLED_AFTER = 1.6e-9
KICKS = 24
KICK_SPACING = 2
KICK_SETTLE = 1.0
KICK_CHARGE = 0.2e-15
KICK_WIDTH = 2e-12
LINEARITY_TOLERANCE = 0.15

# We kick p45, the output of stage 1, and take that stage's noise. The
# quadrature nodes carry the delay cells and the prescaler taps as well, so
# their sensitivity is lower and using p45's for all eight nodes errs high.
KICKED_NODE = "p45"
RING_NODES = 8
STAGE_NODES = {"ip": "p0", "in": "p180", "op": "p45", "on": "p225"}
BIAS_NODES = {"pbias": "xring.pbias", "nbias": "xring.nbias"}
NOISE_POINTS = 12

# Noise sweeps: start, stop, points a decade
SWEEP = (1e3, 1e9, 10)
EDGE_SWEEP = (1e3, 1e13, 10)
ROLL_OFF_SHARE = 0.01
BIAS_CURRENT_RANGE = (5e-6, 20e-6)
SWITCHING_TOLERANCE = 0.01

# Frequency grid of the shaping, the integration and the plot
GRID = np.logspace(3, 9, 6 * 50 + 1)


class NoiseError(spicerun.SimulationError):
    pass


# Impulse sensitivity

def phase_shifts(edges, kicks, settle, width=0.0):
    """Phase step (rad) that each kick leaves on the edges, the kick's phase in the cycle, and the period.

    edges holds one rising edge a cycle from a settled ring, and kicks the
    kicks' centres. The edges are fitted to t_i = a + i T + c_s, with one
    offset c_s for each stretch between kicks and the edges of the first
    settle cycles after a kick left out. A kick that moves later edges by
    dt = c_(k+1) - c_k shifts the phase by -2 pi dt / T.
    """
    edges = np.asarray(edges, dtype=float)
    kicks = np.asarray(kicks, dtype=float)
    if edges.ndim != 1 or kicks.ndim != 1 or kicks.size < 1:
        raise measure.MeasureError("edges and kicks must be lists of times")
    if np.any(np.diff(edges) <= 0) or np.any(np.diff(kicks) <= 0):
        raise measure.MeasureError("edge and kick times must increase")
    before = edges[edges < kicks[0] - width / 2]
    if before.size < 3:
        raise measure.MeasureError(f"{before.size} edges before the first kick, need 3")
    guess = float(np.median(np.diff(before)))
    gaps = np.diff(edges)
    if np.any(gaps < 0.75 * guess) or np.any(gaps > 1.25 * guess):
        raise measure.MeasureError("the edges are not one a cycle")

    # Stretches and the edges that count
    stretch = np.searchsorted(kicks - width / 2, edges, side="right")
    last_kick = np.where(stretch > 0, kicks[np.maximum(stretch - 1, 0)], -np.inf)
    keep = edges >= last_kick + settle * guess
    counts = np.bincount(stretch[keep], minlength=kicks.size + 1)
    if np.any(counts[: kicks.size + 1] == 0):
        missing = int(np.flatnonzero(counts[: kicks.size + 1] == 0)[0])
        raise measure.MeasureError(f"no settled edge after kick {missing - 1}")

    # Least squares for a, T and the offsets
    index = np.arange(edges.size)[keep]
    rows = stretch[keep]
    design = np.zeros((index.size, 2 + kicks.size))
    design[:, 0] = 1.0
    design[:, 1] = index
    for column in range(kicks.size):
        design[rows == column + 1, 2 + column] = 1.0
    solution, *_ = np.linalg.lstsq(design, edges[keep], rcond=None)
    start, period = solution[0], solution[1]
    offsets = np.concatenate(([0.0], solution[2:]))

    steps = np.diff(offsets)
    phases = ((kicks - start - offsets[:-1]) / period) % 1.0
    return phases, -2 * np.pi * steps / period, period


def kick_source(times, charges, width=KICK_WIDTH):
    """Triangular current pulses into a node, one charge each."""
    corners = ["0 0"]
    for time, charge in zip(times, charges):
        peak = 2 * charge / width
        corners.append(f"{time - width / 2:.9g} 0 {time:.9g} {peak:.6g} {time + width / 2:.9g} 0")
    return f"ikick 0 {KICKED_NODE} pwl({' '.join(corners)})"


def rising_edges(waves, probe, level):
    return measure.crossings(waves.time, waves[probe], level, edge="rise")


def edge_slopes(time, value, level, edge="rise"):
    """|dV/dt| at each crossing of level in one direction, from the two samples either side."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value >= level
    if edge == "rise":
        at = np.flatnonzero(~above[:-1] & above[1:])
    elif edge == "fall":
        at = np.flatnonzero(above[:-1] & ~above[1:])
    else:
        raise measure.MeasureError(f"edge must be rise or fall, got {edge!r}")
    if at.size == 0:
        raise measure.MeasureError(f"no {edge} crossing of {level}")
    return np.abs(value[at + 1] - value[at]) / (time[at + 1] - time[at])


# Noise records

def read_raw(path):
    """Names and values (points x variables) of an ngspice ASCII raw file holding one plot."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from None

    def header(key):
        for line in lines:
            if line.startswith(key + ":"):
                try:
                    return int(line.split(":", 1)[1])
                except ValueError:
                    break
        raise NoiseError(f"{path}: no readable {key!r} line")

    count, points = header("No. Variables"), header("No. Points")
    try:
        first = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except ValueError:
        raise NoiseError(f"{path}: no Variables or Values section") from None
    if count < 1 or points < 1 or values_at - 1 != first + count:
        raise NoiseError(f"{path}: {values_at - 1 - first} variable lines for {count} variables")

    names = []
    for number, line in enumerate(lines[first:first + count]):
        fields = line.split("\t")
        if len(fields) < 4 or fields[1].strip() != str(number):
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(fields[2].strip())

    tokens = [line.split() for line in lines[values_at:] if line.strip()]
    if len(tokens) != points * count:
        raise NoiseError(f"{path}: {len(tokens)} value lines for {points} points of {count} variables")
    data = np.empty((points, count))
    try:
        for point in range(points):
            opening = tokens[point * count]
            if len(opening) != 2 or int(opening[0]) != point:
                raise ValueError
            data[point, 0] = float(opening[1])
            for column in range(1, count):
                entry = tokens[point * count + column]
                if len(entry) != 1:
                    raise ValueError
                data[point, column] = float(entry[0])
    except ValueError:
        raise NoiseError(f"{path}: garbled value at point {point}") from None
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path}: a value is not finite")
    return names, data


@dataclass
class NoiseRecord:
    """Single-sided spectral densities of one .noise output (V^2/Hz, or A^2/Hz behind a 1 ohm reading)."""
    frequency: np.ndarray
    total: np.ndarray
    flicker: np.ndarray
    devices: dict = field(default_factory=dict)

    @property
    def white(self):
        return np.maximum(self.total - self.flicker, 0.0)

    def part(self, text):
        """Sum over the devices whose instance path contains text."""
        chosen = [psd for name, psd in self.devices.items() if text in name]
        if not chosen:
            raise NoiseError(f"no device matches {text!r}")
        return np.sum(chosen, axis=0)


def noise_record(names, data, waves=None):
    """Total, flicker and per-device densities of a noise plot written with one summary a point.

    Each device gives onoise_<device> and one onoise_<device>_<source> a
    noise source, and flicker is the sum of the _1overf sources. The
    devices must add up to the total, and the total must match the run's
    own onoise_spectrum record when one is given.
    """
    if names[0] != "frequency" or "onoise_spectrum" not in names:
        raise NoiseError(f"not a noise spectrum plot: {names[:3]}")
    frequency = data[:, 0]
    amplitude = data[:, names.index("onoise_spectrum")]
    if np.any(np.diff(frequency) <= 0):
        raise NoiseError("noise frequencies do not increase")
    if waves is not None:
        if waves.time.size != frequency.size or not np.allclose(waves.time, frequency, rtol=1e-6):
            raise NoiseError("the raw file and the wrdata record hold different frequencies")
        if not np.allclose(waves["onoise_spectrum"], amplitude, rtol=1e-5, atol=0):
            raise NoiseError("the raw file and the wrdata record disagree")

    # Devices and their sources
    vectors = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    present = set(vectors)
    devices, flicker = {}, np.zeros(frequency.size)
    for column, name in enumerate(names):
        if name not in present:
            continue
        stem, _, source = name.rpartition("_")
        if stem in present and "." not in source:
            if source == "1overf":
                flicker += data[:, column] ** 2
        else:
            devices[name[len("onoise_"):]] = devices.get(name[len("onoise_"):], 0.0) + data[:, column] ** 2

    total = amplitude ** 2
    if not devices:
        raise NoiseError("no device contributions in the noise plot")
    if not np.allclose(np.sum(list(devices.values()), axis=0), total, rtol=1e-3, atol=0):
        raise NoiseError("the devices' contributions do not add up to the total")
    if np.any(total <= 0):
        raise NoiseError("the noise output is zero at some frequency, so nothing noisy drives it")
    return NoiseRecord(frequency, total, np.minimum(flicker, total), devices)


def noise_control(name, output, source, sweep, before=""):
    """Control lines for a noise sweep whose wrdata record keeps the runner's time-first layout.

    The runner reads only time-first records, so the frequency is copied
    into a vector named time and made the plot's scale. The noise command
    leaves its integrated plot current, and the spectra are in the one
    before it, whose number depends on the runs before.
    """
    start, stop, per_decade = sweep
    return "\n".join(line for line in [
        before,
        f"noise {output} {source} dec {per_decade} {start:g} {stop:g} 1",
        "setplot previous",
        "set filetype=ascii",
        f"write {name}_noise.raw",
        "let time = frequency",
        "setscale time",
    ] if line)


def noise_run(name, body, output, source, folder, sweep=SWEEP, before="", probes=("onoise_spectrum",)):
    run_folder = os.path.join(folder, name)
    for suffix in ("_noise.raw", "_op.raw"):
        stale = os.path.join(run_folder, name + suffix)
        if os.path.exists(stale):
            os.remove(stale)
    control = noise_control(name, output, source, sweep, before)
    waves = spicerun.run(name, body, list(probes), folder=run_folder, control=control, stop=sweep[1])
    names, data = read_raw(os.path.join(run_folder, f"{name}_noise.raw"))
    return noise_record(names, data, waves), waves


def operating_point(folder, name, vectors):
    names, data = read_raw(os.path.join(folder, name, f"{name}_op.raw"))
    values = dict(zip(names, data[0]))
    missing = [vector for vector in vectors if vector not in values]
    if missing:
        raise NoiseError(f"{name}: operating point lacks {missing} (has {names})")
    return [values[vector] for vector in vectors]


# Decks

def band_sources(band):
    return "\n".join(f"vband{bit} b{bit} 0 {'{vdd}' if code else '0'}"
                     for bit, code in zip(range(4, -1, -1), decks.bits(band, 5)))


def stage_deck(voltages, band):
    """Stage 1 of the ring with every port held at one point of the cycle; the held output's current is read as a voltage."""
    return "\n".join([
        "vsup vdd 0 {vdd}",
        f"vip ip 0 {voltages['ip']:.6g}",
        f"vin in 0 {voltages['in']:.6g}",
        f"vhold op 0 dc {voltages['op']:.6g} ac 1",
        f"von on 0 {voltages['on']:.6g}",
        f"vpbias pbias 0 {voltages['pbias']:.6g}",
        f"vnbias nbias 0 {voltages['nbias']:.6g}",
        band_sources(band),
        "xstage vdd 0 ip in op on 0 vdd 0 vdd vdd 0 pbias nbias b4 b3 b2 b1 b0 ring_stage",
        "hread sense 0 vhold 1",
    ])


def tuning_deck(band, vctrl):
    """The ring at dc with vctrl as the noise input, for the tuning stages' noise at pbias."""
    return "\n".join([
        f'.include "{spicerun.project_file("spice/ring.sp")}"',
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vctrl vctrl 0 dc {vctrl:.6g} ac 1",
        "vcentre vcentre 0 {vdd/2}",
        band_sources(band),
        "xring vdd 0 en vctrl vcentre b4 b3 b2 b1 b0 p0 p45 p90 p135 p180 p225 p270 p315 ring",
    ])


def pump_deck(vctrl, icode):
    """Bias and pump with up and down both steered to vctrl, which a source holds at the lock point.

    The bias feeds the up and the down cells alike, so with both on its
    noise mostly cancels at vctrl, as it does in lock.
    """
    codes = "\n".join(f"vcode{bit} c{bit} 0 {'{vdd}' if value else '0'}"
                      for bit, value in zip(range(3, -1, -1), decks.bits(icode, 4)))
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vup up 0 {vdd}",
        "vupb upb 0 0",
        "vdn dn 0 {vdd}",
        "vdnb dnb 0 0",
        codes,
        "xbias vdd 0 en nbias pbias icp_bias bias",
        "vmeter icp_bias icp_ref 0",
        "xcp vdd 0 en up upb dn dnb c3 c2 c1 c0 icp_ref vctrl charge_pump",
        f"vhold vctrl 0 dc {vctrl:.6g} ac 1",
        "hread sense 0 vhold 1",
        *(f"Cw_{name} {name} 0 {{wire_cap}}" for name in ("nbias", "pbias", "icp_ref", "vctrl")),
    ])


def centring_deck():
    """The centring integrator running with vctrl at vdd/2 and vcentre held, its output current read as a voltage."""
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        "vholdin hold 0 0",
        "vpreset preset 0 0",
        "vctrl vctrl 0 {vdd/2}",
        "vhold vcentre 0 dc {vdd/2} ac 1",
        "xcentre vdd 0 en hold preset vctrl vcentre centring",
        "hread sense 0 vhold 1",
    ])


# Edge noise is taken node by node along the phase path: each inverter's own
# noise at its output, with its input held at the switching point and the
# node before it held by a source. Taken at the cell's output alone, the
# first inverter's noise came through the second one's dc gain and gave
# about 1.5 ps an edge. Nodes that the same edge crosses at that instant
# (the complementary output, or the next output) are held at mid-supply,
# and the output latch cannot fall to one side.
EDGE_NODES = {
    # name: (cell, output, held internal node or None, ring probe, edge direction)
    "delay_first": ("delay", "xdelay.ma", None, "xdelay0.ma", "fall"),
    "delay_output": ("delay", "out", "xdelay.ma", "d0", "rise"),
    "buffer_first": ("buffer", "xbuffer.ya", None, "xout0.ya", "fall"),
    "buffer_output": ("buffer", "out", "xbuffer.ya", "out0", "rise"),
}


def edge_deck(cell, output, held):
    """One delay cell driving its buffer pair, or one buffer with the chip's 20 fF, with the swept source vsweep."""
    if held is None:
        lines = ["vsweep in 0 dc {vdd/2} ac 1"]
        if output != "out":
            lines.append("vout out 0 {vdd/2}")
    else:
        lines = ["vin in 0 {vdd/2}", f"vsweep {held} 0 dc {{vdd/2}} ac 1"]
    lines += ["vsup vdd 0 {vdd}", "voutb outb 0 {vdd/2}"]
    if cell == "delay":
        trims = " ".join("trimhigh" if bit else "0" for bit in decks.bits(decks.TRIM_MID, 6))
        lines += [
            "vtrim trimhigh 0 {vdd}",
            f"xdelay vdd 0 in in out outb {trims} {trims} delay_pair",
            f"xbuffer vdd 0 vdd out outb load loadb {trims} {trims} output_pair",
            "Cload load 0 20f",
            "Cloadb loadb 0 20f",
        ]
    else:
        trims = " ".join("trimhigh" if bit else "0" for bit in decks.bits(decks.TRIM_MID, 6))
        lines += ["vtrim trimhigh 0 {vdd}", f"xbuffer vdd 0 vdd in in out outb {trims} {trims} output_pair",
                  "Cload out 0 20f"]
    return "\n".join(lines + ["Cw_out out 0 {wire_cap}"])


def switching_point(name, node, vdd):
    """Control lines that set vsweep where node crosses mid-supply, in a coarse and then a fine sweep."""
    return "\n".join([
        f"dc vsweep 0 {vdd:.6g} {vdd / 700:.4g}",
        f"meas dc coarse when v({node})={vdd / 2:.6g}",
        "let low = coarse - 0.002",
        "let high = coarse + 0.002",
        "dc vsweep $&low $&high 1e-05",
        f"meas dc vswitch when v({node})={vdd / 2:.6g}",
        "alter vsweep dc = $&vswitch",
        "op",
        "set filetype=ascii",
        f"write {name}_op.raw v({node})",
    ])


def pump_operating_point(name):
    return "\n".join(["op", "set filetype=ascii", f"write {name}_op.raw i(vmeter)"])


# Runs

def free_ring(band, vctrl, steps, folder):
    probes = ["v(p0)"] + [f"v({node})" for node in STAGE_NODES.values()] \
        + [f"v({node})" for node in BIAS_NODES.values()] + [f"v({plan[3]})" for plan in EDGE_NODES.values()]
    body = decks.ring_deck(band, vctrl, decks.RING_RELEASE + SETTLED_AFTER)
    return decks.run_with_retry("ring_free", body, sorted(set(probes)), folder, steps, "noise")


def _ring_runs(free, band, vctrl, steps, vdd, folder, pool):
    """The kicked transient and the stage noise runs, both planned from the free-running ring."""
    edges = rising_edges(free, "v(p0)", vdd / 2)
    if edges.size < 6:
        raise NoiseError(f"only {edges.size} rising edges of p0 in the free-running ring")
    periods = np.diff(edges[-5:])
    if np.ptp(periods) > 1e-3 * periods.mean():
        raise NoiseError(f"the ring has not settled {SETTLED_AFTER * 1e9:.2g} ns after release")
    period = periods.mean()

    # Kicks, with a second one of twice the charge near p45's rising edge
    node_rise = rising_edges(free, f"v({KICKED_NODE})", vdd / 2)
    node_phase = ((node_rise[-1] - edges[-2]) / period) % 1.0
    planned = np.arange(KICKS) / KICKS
    repeat = int(np.argmin(np.abs(((planned - node_phase) + 0.5) % 1.0 - 0.5)))
    phases = np.append(planned, planned[repeat])
    charges = np.append(np.full(KICKS, KICK_CHARGE), 2 * KICK_CHARGE)
    cycles = 1 + KICK_SPACING * np.arange(KICKS + 1) + (np.arange(KICKS + 1) == KICKS)
    times = edges[-1] + (cycles + phases) * period
    stop = times[-1] + (KICK_SETTLE + 2) * period
    body = decks.ring_deck(band, vctrl, stop) + "\n" + kick_source(times, charges) + "\n"
    kicked = pool.submit(decks.run_with_retry, "ring_kicks", body, ["v(p0)"], folder, steps, "noise")

    # Stage noise at points along the last complete cycle
    points = np.arange(NOISE_POINTS) / NOISE_POINTS
    at = edges[-2] + points * (edges[-1] - edges[-2])
    stage_runs = []
    for index, time in enumerate(at):
        voltages = {port: float(np.interp(time, free.time, free[f"v({node})"]))
                    for port, node in (STAGE_NODES | BIAS_NODES).items()}
        stage_runs.append(pool.submit(noise_run, f"stage_{index:02d}", stage_deck(voltages, band), "v(sense)",
                                      "vhold", folder))

    slopes = {name: float(np.mean(edge_slopes(free.time, free[f"v({probe})"], vdd / 2, edge)[-3:]))
              for name, (_, _, _, probe, edge) in EDGE_NODES.items()}
    return dict(kicked=kicked, times=times, charges=charges, points=points,
                stage_runs=stage_runs, slopes=slopes, settled=edges[-5])


def _impulse_sensitivity(ring, vdd):
    waves = ring["kicked"].result()
    edges = rising_edges(waves, "v(p0)", vdd / 2)
    edges = edges[edges >= ring["settled"] - 1e-13]
    phases, shifts, period = phase_shifts(edges, ring["times"], KICK_SETTLE, KICK_WIDTH)
    h = shifts / ring["charges"]

    # The doubled kick must give the shift per coulomb that the single ones give at its phase.
    single, double = float(noise.on_phases([phases[-1]], phases[:-1], h[:-1])[0]), h[-1]
    if single == 0 or abs(double / single - 1) > LINEARITY_TOLERANCE:
        raise NoiseError(f"kicks are not small: {double:.4g} rad/C at twice the charge against {single:.4g} rad/C")
    return phases, h


def _edge_noise(record, slope, name):
    """White timing variance (s^2) and flicker timing density (s^2/Hz) of one edge."""
    white = record.white
    variance = noise.integrate(record.frequency, white, record.frequency[0], record.frequency[-1])

    # Beyond the sweep the output falls as 1/f^2, leaving about S f of tail.
    tail = white[-1] * record.frequency[-1]
    if variance <= 0 or tail > ROLL_OFF_SHARE * variance:
        raise NoiseError(f"{name}: the noise sweep ends before the output rolls off")
    return variance / slope ** 2, record.flicker / slope ** 2


def _loop_values(params, oscillator, pump, n, point):
    band, vctrl, icode = point["band"], point["vctrl"], point["icode"]
    icp = 0.5 * (pump.up_current(icode, vctrl) + pump.down_current(icode, vctrl))
    loop = dict(icp=icp, kv=oscillator.kv(band, vctrl), n=n, r=params.r, c1=params.c1, c2=params.c2,
                f_ref=params.f_ref, divider_delay=params.divider_delay)

    # Centring gain at vdd/2, in Hz/V
    if not params.centring_table:
        raise NoiseError("the parameters hold no centring table, so the centring path's gain is unknown")
    step = 0.01
    middle = params.vdd / 2
    slope = (oscillator.centring(middle + step) - oscillator.centring(middle - step)) / (2 * step)
    kc = oscillator.frequency(band, vctrl) * slope
    return loop, kc


def write_phase_noise(path, frequency, output):
    names = list(output)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frequency_hz"] + [f"{name}_estimate_dbc_hz" for name in names] + ["total_estimate_dbc_hz"])
        total = np.sum([output[name] for name in names], axis=0)
        levels = [noise.l_dbc(output[name]) for name in names] + [noise.l_dbc(total)]
        for row, f in enumerate(frequency):
            writer.writerow([f"{f:.6g}"] + [f"{level[row]:.3f}" for level in levels])


def write_sensitivity(path, phases, charges, h):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["phase_cycles", "charge_fc", "shift_rad_per_fc"])
        for x, charge, value in sorted(zip(phases, charges, h)):
            writer.writerow([f"{x:.5f}", f"{charge * 1e15:.4g}", f"{value * 1e-15:.6g}"])


def jitter(params, lock_points, folder, workers=2):
    """Jitter estimate (ps) of the loop at the corner, worst N and each source there, and phase_noise.csv."""
    corner = spicerun.corner()
    vdd = corner["vdd"]
    if not lock_points:
        raise NoiseError("no lock points")
    ns = sorted(lock_points)
    ring_point = lock_points[ns[-1]]
    os.makedirs(folder, exist_ok=True)
    runs = os.path.join(folder, "noise")

    oscillator = Oscillator.from_params(params)
    pump = ChargePump(params)
    ring_period = 1 / oscillator.frequency(ring_point["band"], ring_point["vctrl"])

    steps = [ring_period / STEPS_PER_CYCLE, ring_period / STEPS_PER_CYCLE / 2]
    pool = ThreadPoolExecutor(max_workers=workers)
    try:
        free = pool.submit(free_ring, ring_point["band"], ring_point["vctrl"], steps, runs)

        # Runs that need nothing from the ring transient
        tuning = pool.submit(noise_run, "tuning", tuning_deck(ring_point["band"], ring_point["vctrl"]),
                             "v(xring.pbias)", "vctrl", runs, probes=("onoise_spectrum", "inoise_spectrum"))
        pumps = {n: pool.submit(noise_run, f"pump_n{n}", pump_deck(lock_points[n]["vctrl"], lock_points[n]["icode"]),
                                "v(sense)", "vhold", runs, before=pump_operating_point(f"pump_n{n}"))
                 for n in ns}
        centring = pool.submit(noise_run, "centring", centring_deck(), "v(sense)", "vhold", runs)
        edge_runs = {name: pool.submit(noise_run, name, edge_deck(cell, output, held), f"v({output})", "vsweep",
                                       runs, EDGE_SWEEP, switching_point(name, output, vdd))
                     for name, (cell, output, held, _, _) in EDGE_NODES.items()}

        ring = _ring_runs(free.result(), ring_point["band"], ring_point["vctrl"], steps, vdd, runs, pool)
        phases, h = _impulse_sensitivity(ring, vdd)
        stages = [run.result()[0] for run in ring["stage_runs"]]
        tuning_waves = tuning.result()[1]
        pump_records = {n: run.result()[0] for n, run in pumps.items()}
        centring_record = centring.result()[0]
        edge_records = {name: run.result()[0] for name, run in edge_runs.items()}
    except BaseException:
        pool.shutdown(cancel_futures=True)
        raise
    pool.shutdown()

    # Operating points
    for n in ns:
        (current,) = operating_point(runs, f"pump_n{n}", ["i(vmeter)"])
        if not BIAS_CURRENT_RANGE[0] <= abs(current) <= BIAS_CURRENT_RANGE[1]:
            raise NoiseError(f"pump_n{n}: bias current {abs(current) * 1e6:.3g} uA; has the bias started?")
    for name, (_, output, _, _, _) in EDGE_NODES.items():
        (level,) = operating_point(runs, name, [f"v({output})"])
        if abs(level - vdd / 2) > SWITCHING_TOLERANCE:
            raise NoiseError(f"{name}: {output} at {level:.4g} V, not at its switching point")
    write_sensitivity(os.path.join(folder, "ring_sensitivity.csv"), phases, ring["charges"], h)
    phases, h = phases[:-1], h[:-1]

    # Ring: stage noise at the kick phases, and the tuning stages' noise
    # referred to vctrl. Both come from the highest N's lock point and serve
    # every N.
    f = stages[0].frequency
    white = noise.on_phases(phases, ring["points"], np.array([record.white for record in stages]))
    flicker = noise.on_phases(phases, ring["points"], np.array([record.flicker for record in stages]))
    stage_phase = noise.ring_phase_noise(f, phases, h, white, flicker, RING_NODES)
    s_vctrl = tuning_waves["inoise_spectrum"] ** 2

    # Edge noise of one delay cell and one buffer, node by node
    edge_white, edge_flicker = 0.0, 0.0
    for name, record in edge_records.items():
        white, flicker = _edge_noise(record, ring["slopes"][name], name)
        edge_white, edge_flicker = edge_white + white, edge_flicker + flicker
    inside = record.frequency <= GRID[-1] * (1 + 1e-6)
    edge_f, edge_flicker = record.frequency[inside], edge_flicker[inside]

    figures, totals, spectra = {}, {}, {}
    reference = np.full(GRID.size, noise.s_phi_from_l(noise.REFERENCE_FLOOR_DBC))
    duty = params.t_rst * params.f_ref
    for n in ns:
        loop, kc = _loop_values(params, oscillator, pump, n, lock_points[n])
        f_out = n * params.f_ref
        record = pump_records[n]
        bias = record.part(".xbias.")
        ring_phase = stage_phase + noise.tuning_phase_noise(f, loop["kv"], s_vctrl)
        edges = noise.edge_phase_noise(edge_f, edge_white, edge_flicker, f_out)

        # The pump's noise reaches vctrl only while it drives, t_rst in every
        # reference period. Its flicker is scaled by that duty too, not by
        # the duty squared, which errs high.
        sources = {
            "ring": noise.resample(f, ring_phase, GRID),
            "cp": duty * noise.resample(record.frequency, np.maximum(record.total - bias, 0.0), GRID),
            "bias": duty * noise.resample(record.frequency, bias, GRID),
            "filter": np.full(GRID.size, noise.resistor_noise(params.r, params.temp)),
            "centring": noise.integrator_noise(
                GRID, noise.resample(centring_record.frequency, centring_record.total, GRID), params.centring_c),
            "reference": reference,
            "buffers": noise.resample(edge_f, edges, GRID),
        }
        seconds, output = noise.loop_jitter(GRID, sources, loop, f_out, kc)
        totals[n] = seconds["total"]
        figures[n] = seconds
        spectra[n] = output

    worst = noise.worst(totals)
    write_phase_noise(os.path.join(folder, "phase_noise.csv"), GRID, spectra[worst])

    result = {"jitter_ps": figures[worst]["total"] * 1e12}
    for name in ("ring", "cp", "filter", "bias", "centring", "reference", "buffers"):
        result[f"jitter_{name}_ps"] = figures[worst][name] * 1e12
    for n in ns:
        result[f"jitter_n{n}_ps"] = totals[n] * 1e12
    return result
