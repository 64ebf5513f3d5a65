"""Jitter estimate at one corner from the ring's impulse sensitivity and the blocks' .noise runs."""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import characterise  # noqa: E402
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
STAGE_NODES = {"ip": "p0", "in": "p180", "op": "p45", "on": "p225"}
BIAS_NODES = {"pbias": "xring.pbias", "nbias": "xring.nbias"}
NOISE_POINTS = 12
STAGES = 4

# The control devices of the starved branch feed op and on alike.
SHARED_DEVICES = ("nspc", "nsnc")

# Bias lines: the step of the dc sweeps that give each stage's conductance
# from the line and the lines' gain from vctrl
CONDUCTANCE_STEP = 5e-3
TUNING_STEP = 5e-3
BIAS_LINES = ("pbias", "nbias")

# The bias lines' K through the kicks must give the ring's K_v within this ratio.
KV_AGREEMENT = (0.5, 2.0)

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


def _crossing_samples(value, level, edge):
    """Indices of the samples just before each crossing of level in one direction."""
    above = value >= level
    if edge == "rise":
        return np.flatnonzero(~above[:-1] & above[1:])
    if edge == "fall":
        return np.flatnonzero(above[:-1] & ~above[1:])
    raise measure.MeasureError(f"edge must be rise or fall, got {edge!r}")


def edge_slopes(time, value, level, edge="rise"):
    """|dV/dt| at each crossing of level in one direction, from the two samples either side."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    at = _crossing_samples(value, level, edge)
    if at.size == 0:
        raise measure.MeasureError(f"no {edge} crossing of {level}")
    return np.abs(value[at + 1] - value[at]) / (time[at + 1] - time[at])


def edge_slope_at(time, value, level, edge, before):
    """|dV/dt| at the last crossing of level in the given direction at or before `before`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    at = _crossing_samples(value, level, edge)
    at = at[time[at] <= before]
    if at.size == 0:
        raise measure.MeasureError(f"no {edge} crossing of {level} before {before:.4g} s")
    last = at[-1]
    return float(abs(value[last + 1] - value[last]) / (time[last + 1] - time[last]))


def sweep_slope(path, column):
    """d(column)/d(sweep) by a straight line through a dc sweep's ASCII raw file (signed)."""
    names, data = read_raw(path)
    chosen = [index for index, name in enumerate(names) if column in name.lower()]
    if len(chosen) != 1:
        raise NoiseError(f"{path}: {len(chosen)} vectors match {column!r} in {names}")
    if data.shape[0] < 3 or np.ptp(data[:, 0]) <= 0:
        raise NoiseError(f"{path}: a sweep needs three or more distinct points, has {data.shape[0]}")
    return float(np.polyfit(data[:, 0], data[:, chosen[0]], 1)[0])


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
    flickers: dict = field(default_factory=dict)

    @property
    def white(self):
        return np.maximum(self.total - self.flicker, 0.0)

    def device_flicker(self, name):
        return np.minimum(self.flickers.get(name, np.zeros(self.frequency.size)), self.devices[name])

    def device_white(self, name):
        return np.maximum(self.devices[name] - self.device_flicker(name), 0.0)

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
    devices, flickers, flicker = {}, {}, np.zeros(frequency.size)
    for column, name in enumerate(names):
        if name not in present:
            continue
        stem, _, source = name.rpartition("_")
        if stem in present and "." not in source:
            if source == "1overf":
                flicker += data[:, column] ** 2
                device = stem[len("onoise_"):]
                flickers[device] = flickers.get(device, 0.0) + data[:, column] ** 2
        else:
            devices[name[len("onoise_"):]] = devices.get(name[len("onoise_"):], 0.0) + data[:, column] ** 2

    total = amplitude ** 2
    if not devices:
        raise NoiseError("no device contributions in the noise plot")
    if not np.allclose(np.sum(list(devices.values()), axis=0), total, rtol=1e-3, atol=0):
        raise NoiseError("the devices' contributions do not add up to the total")
    if np.any(total <= 0):
        raise NoiseError("the noise output is zero at some frequency, so nothing noisy drives it")
    return NoiseRecord(frequency, total, np.minimum(flicker, total), devices, flickers)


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


TRANSIENT_FALLBACK = "Transient op started"


def noise_run(name, body, output, source, folder, sweep=SWEEP, before="", probes=("onoise_spectrum",)):
    run_folder = os.path.join(folder, name)
    for suffix in ("_noise.raw", "_op.raw"):
        stale = os.path.join(run_folder, name + suffix)
        if os.path.exists(stale):
            os.remove(stale)
    control = noise_control(name, output, source, sweep, before)
    waves = spicerun.run(name, body, list(probes), folder=run_folder, control=control, stop=sweep[1])
    with open(os.path.join(run_folder, f"{name}.log"), errors="replace") as handle:
        if TRANSIENT_FALLBACK in handle.read():
            raise NoiseError(f"{name}: the operating point came from ngspice's transient fallback")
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


def conductance_control(name, voltages, step=CONDUCTANCE_STEP):
    """dc sweeps of each bias line about its value, writing the held output's current against it."""
    lines = []
    for line in BIAS_LINES:
        value = voltages[line]
        lines += [f"dc v{line} {value - step:.6g} {value + step:.6g} {step:.6g}",
                  "set filetype=ascii", f"write {name}_{line}.raw i(vhold)"]
    return "\n".join(lines)


def tuning_control(name, vctrl, step=TUNING_STEP):
    """A dc sweep of vctrl about the lock point, writing both bias lines against it."""
    return "\n".join([f"dc vctrl {vctrl - step:.6g} {vctrl + step:.6g} {step:.6g}", "set filetype=ascii",
                      f"write {name}_lines.raw " + " ".join(f"v({node})" for node in BIAS_NODES.values())])


def tuning_deck(band, vctrl):
    """The ring at dc with vctrl as the noise input, for the tuning stage's and the mirrors' noise on the bias lines."""
    return "\n".join([
        f'.include "{spicerun.project_file("spice/ring.sp")}"',
        "vsup vdd 0 {vdd}",
        "ven en 0 {vdd}",
        f"vctrl vctrl 0 dc {vctrl:.6g} ac 1",
        "vcentre vcentre 0 {vdd/2}",
        band_sources(band),
        "xring vdd 0 en vctrl vcentre b4 b3 b2 b1 b0 p0 p45 p90 p135 p180 p225 p270 p315 ring",
    ])


# With ff devices and slow passives the pump deck's operating point failed
# (a singular matrix on the kit cells' inner nets), so the bias core, the
# enables and the steering gates start from where they run.
BIAS_NODESET = "\n".join([
    ".nodeset v(nbias)={0.45*vdd} v(pbias)={0.55*vdd}",
    ".nodeset v(xbias.enb)=0 v(xbias.eni)={vdd} v(xbias.sense)=0",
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
        "xcp vdd 0 en up upb dn dnb 0 c3 c2 c1 c0 icp_ref vctrl charge_pump",
        f"vhold vctrl 0 dc {vctrl:.6g} ac 1",
        "hread sense 0 vhold 1",
        *(f"Cw_{name} {name} 0 {{wire_cap}}" for name in ("nbias", "pbias", "icp_ref", "vctrl")),
        BIAS_NODESET,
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
        characterise.series_shunt("xcentre", characterise.SERIES_SHUNT_OPEN, noisy=False),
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


# Divider and PFD edges, node by node along the path of the fb edge and of
# the reference edge to the pump's steering gates. The fb side of the PFD has
# the same devices and loads as the reference side, so that side is counted
# twice. The reset path is common to up and dn, so its noise cancels in the
# pump's net charge and is left out. A flip-flop that the swept edge would
# fire is held disarmed (and the swallow request held), so that no latch
# regenerates inside a sweep.
# name: (deck, swept node, output, held nodes, edge of the output)
CHAIN_EDGES = {
    "divider_tap": ("divider", "p0", "clk", {}, "rise"),
    "prescaler_clock": ("divider", "clk", "xprescaler.second", {"xprescaler.first": "{vdd}"}, "fall"),
    "prescaler_state": ("divider", "xprescaler.second", "xprescaler.a", {"clk": "{vdd}"}, "rise"),
    "prescaler_buffer": ("divider", "xprescaler.a", "xprescaler.ab", {"clk": "{vdd}"}, "fall"),
    "prescaler_output": ("divider", "xprescaler.ab", "pre_out", {"clk": "{vdd}"}, "rise"),
    "divider_clock": ("divider", "pre_out", "xdivider.ckb", {}, "fall"),
    "divider_pass": ("divider", "pre_out", "xdivider.xq2.s",
                     {"xdivider.xq2.mb": "0", "xdivider.ckb": "{vdd}", "xdivider.xq2.q": "0"}, "fall"),
    "divider_state": ("divider", "xdivider.xq2.s", "xdivider.q2", {"pre_out": "{vdd}", "xdivider.ckb": "0"}, "rise"),
    "divider_gate": ("divider", "xdivider.q2", "xdivider.fbb", {"xdivider.armed": "{vdd}"}, "fall"),
    "divider_output": ("divider", "xdivider.fbb", "fb", {}, "rise"),
    "pfd_ref_gate": ("pfd", "ref", "xpfd.refb", {"xpfd.ux": "0"}, "fall"),
    "pfd_ref_clock": ("pfd", "xpfd.refb", "xpfd.refclk", {"ref": "{vdd}", "xpfd.ux": "0"}, "rise"),
    "pfd_up_state": ("pfd", "xpfd.refclk", "xpfd.uy",
                     {"ref": "{vdd}", "xpfd.ux": "{vdd}", "xpfd.rstb": "{vdd}", "xpfd.uq": "0"}, "fall"),
    "pfd_up_driver": ("pfd", "xpfd.uy", "xpfd.uq", {"ref": "{vdd}"}, "rise"),
    "pfd_up_first": ("pfd", "xpfd.uq", "xpfd.ua1", {"ref": "{vdd}"}, "fall"),
    "pfd_up_output": ("pfd", "xpfd.ua1", "up", {"ref": "{vdd}"}, "rise"),
}

# Edges on the fb path whose operating point ngspice does not find at their
# switching point, even from a settled node set: the tap inverter and the
# prescaler's stages, and the program divider's clock inverter and slave
# latch, where the sweep of the clock flips every flip-flop's latches at
# once. These were found with the PFD's reset loop free in the deck. Each is
# counted at the largest white variance and flicker of the divider's
# measured edges, the gate and output edges, and so is a divider edge whose
# run finds no operating point at a corner. The bench prints how many were
# measured.
DIVIDER_STAND_INS = ("divider_tap", "prescaler_clock", "prescaler_state", "prescaler_buffer", "prescaler_output",
                     "divider_clock", "divider_pass", "divider_state")

PFD_SIDES = 2

# The PFD's cleared state, from which its slope run starts. An operating
# point of the PFD was not found at ss and -40 C (a singular matrix on the
# kit cells' inner nets).
PFD_CLEARED = "\n".join([
    ".ic v(xpfd.uy)={vdd} v(xpfd.dy)={vdd} v(xpfd.uq)=0 v(xpfd.dq)=0 v(xpfd.ux)={vdd} v(xpfd.dx)={vdd}",
    ".ic v(xpfd.both)=0 v(xpfd.del1)={vdd} v(xpfd.del2)=0 v(xpfd.del3)={vdd} v(xpfd.del4)=0",
    ".ic v(xpfd.rstb)={vdd} v(xpfd.enb)=0 v(xpfd.eni)={vdd} v(xpfd.ua1)={vdd} v(xpfd.da1)={vdd}",
    ".ic v(up)=0 v(dn)=0 v(upb)={vdd} v(dnb)={vdd} v(vdd)={vdd} v(enable)={vdd}",
])

PFD_LOADS = [
    "xlockdet vdd 0 enable up dn wide lock_detector",
    "cwide wide 0 {wire_cap}",
    "xbias vdd 0 enable nbias pbias icp_ref bias",
    characterise.pump_instance("xpump", "enable", "up", "upb", "dn", "dnb", "icode", "vctrl"),
]


def _code_lines(prefix, value, width):
    return [f"v{prefix}{bit} {prefix}{bit} 0 {'{vdd}' if high else '0'}"
            for bit, high in zip(range(width - 1, -1, -1), decks.bits(value, width))]


def _inputs(swept, held, names):
    """The swept source, the held nodes, and every named input not among them at 0."""
    if swept in held:
        raise NoiseError(f"{swept} is both swept and held")
    lines = [f"vsweep {swept} 0 dc {{vdd/2}} ac 1"]
    lines += [f"vheld{index} {node} 0 {value}" for index, (node, value) in enumerate(held.items())]
    lines += [f"vlow_{name} {name} 0 0" for name in names if name != swept and name not in held]
    return lines


# The kit inverters' extracted inner nets stop ngspice's dc sweeps, so the
# static outputs of the enable and code inverters are held at their levels.
# Nodes that only leakage defines (between two off devices of a stack) need
# the shunt, as in the model's standby decks; at 1e16 ohm its noise is nil.
SHUNT = "\n.options rshunt=1e16"
PFD_STATIC = {"xpfd.enb": "0", "xpfd.eni": "{vdd}"}


# The PFD's reset loop has a DC solution with every node of the loop near
# mid-supply, which ngspice finds when the loop is free, so both state nodes
# are held at their cleared level.
PFD_IDLE = {"xpfd.uy": "{vdd}", "xpfd.dy": "{vdd}"}


def divider_static(n):
    p1, p0, swallow = decks.DIVIDER[n]
    return {"mc": "0", "xpfd.dx": "0", **PFD_IDLE, "xprescaler.hold": "0", "xdivider.hold": "0",
            "xdivider.p1b": "0" if p1 else "{vdd}", "xdivider.p0b": "0" if p0 else "{vdd}",
            "xdivider.sb": "0" if swallow else "{vdd}", "xdivider.preloadb": "{vdd}"}


def pfd_chain_deck(swept, held, static=True):
    """The PFD with static inputs, one node swept and some held, with the pump's switch gates as its load."""
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "venable enable 0 {vdd}",
        *_inputs(swept, (PFD_STATIC if static else {}) | held, ("ref", "fb")),
        "xpfd vdd 0 enable ref fb up upb dn dnb pfd",
        *(f"Cswitch_{net} {net} 0 8f" for net in ("up", "upb", "dn", "dnb")),
        *(f"Cw_{name} {name} 0 {{wire_cap}}" for name in ("up", "upb", "dn", "dnb")),
    ]) + SHUNT


def divider_chain_deck(swept, held, n):
    """Tap inverter, prescaler and program divider at N, released, with the PFD's fb gate as the load."""
    p1, p0, swallow = decks.DIVIDER[n]
    prescaler = swept in ("p0", "clk") or swept.startswith("xprescaler.")
    static = divider_static(n)
    if not prescaler:
        static = {node: value for node, value in static.items() if not node.startswith("xprescaler.") and node != "mc"}

        # Without the prescaler nothing drives pre_out, and a gate-only node
        # stops every solver at ff. It is held high, where it is once the
        # clock edge has set q2.
        if swept != "pre_out":
            static["pre_out"] = "{vdd}"
    return "\n".join([
        "vsup vdd 0 {vdd}",
        *_inputs(swept, static | held, ("p0",) if swept == "p0" else ()),
        # A held clk would fight the kit's tap inverter, whose inner nets then stop the sweep.
        "xtap 0 vdd p0 clk INVx2_ASAP7_75t_R" if swept == "p0" else
        ("" if swept == "clk" or "clk" in held else "vclk clk 0 {vdd}"),
        "vrelease rstb 0 {vdd}",
        f"vp1 p1 0 {'{vdd}' if p1 else '0'}",
        f"vp0 p0code 0 {'{vdd}' if p0 else '0'}",
        f"vs s 0 {'{vdd}' if swallow else '0'}",
        "vpreload preload 0 0",
        # Past the prescaler's output its stages only load a forced node, and
        # they stop the sweeps, so they are left out there.
        "xprescaler vdd 0 rstb clk mc pre_out prescaler" if prescaler else "vmc mc 0 0",
        "xdivider vdd 0 rstb pre_out p1 p0code s preload mc fb program_divider",
        "vref ref 0 0",
        "vpfd_enable pfd_enable 0 {vdd}",
        "xpfd vdd 0 pfd_enable ref fb up upb dn dnb pfd",
        *(f"vpfd_{node} xpfd.{node} 0 {value}" for node, value in (("enb", "0"), ("eni", "{vdd}"))),
        *(f"Cswitch_{net} {net} 0 8f" for net in ("up", "upb", "dn", "dnb")),
        "Ccounter pre_out 0 0.36f",
        *(f"Cw_{name} {name} 0 {{wire_cap}}" for name in ("p0", "clk", "mc", "pre_out", "fb")),
    ]) + SHUNT


def chain_decks(deck, swept, held, n):
    """The chain deck with the kit cells' outputs held, and for the PFD without."""
    if deck == "pfd":
        return [pfd_chain_deck(swept, held), pfd_chain_deck(swept, held, static=False)]
    return [divider_chain_deck(swept, held, n)]


# Transients for the chain's slopes: the PFD from both edges at once, and
# the divider from its release to its first fb edge
PFD_EDGE_AT = 0.3e-9
PFD_STOP = 0.6e-9
DIVIDER_RESET_PERIODS = 4
DIVIDER_TAIL = 0.25e-9
DIVIDER_STEPS = (4e-12, 2e-12, 1e-12)


def pfd_slope_deck(vctrl, icode):
    """Both inputs rise together through the chip's reference buffering into the PFD and its loads."""
    pulse = f"pulse(0 {{vdd}} {PFD_EDGE_AT:.6e} 20p 20p {decks.T_REF / 2 - 20e-12:.6e} {decks.T_REF:.6e})"
    return "\n".join([
        "vsup vdd 0 {vdd}",
        "venable enable 0 {vdd}",
        f"vrefsource refsource 0 {pulse}",
        f"vfbsource fbsource 0 {pulse}",
        "Rref refsource refin 100",
        "Rfb fbsource fbin 100",
        "xrefbuffer 0 vdd refin ref BUFx6f_ASAP7_75t_R",
        "xfbbuffer 0 vdd fbin fb BUFx6f_ASAP7_75t_R",
        "xpfd vdd 0 enable ref fb up upb dn dnb pfd",
        *PFD_LOADS,
        *_code_lines("icode", icode, characterise.pump_bits()),
        f"vctrl vctrl 0 {vctrl:.6g}",
        *(f"Cw_{name} {name} 0 {{wire_cap}}" for name in ("ref", "fb", "up", "upb", "dn", "dnb", "nbias", "pbias",
                                                          "icp_ref", "refin", "fbin")),
        PFD_CLEARED,
        f".tran 1p {PFD_STOP:.6e} 0 2p uic",
    ])


def divider_slope_deck(n, ring_period):
    """The divider chain clocked by a ring-like source from its release to just after the first fb edge."""
    p1, p0, swallow = decks.DIVIDER[n]
    edge = 20e-12
    release = (DIVIDER_RESET_PERIODS + 0.5) * ring_period + edge / 2 + 85e-12
    stop = release + n * ring_period + DIVIDER_TAIL
    return "\n".join([
        "vsup vdd 0 {vdd}",
        f"vring p0_source 0 pulse({{vdd}} 0 0 {edge:.6g} {edge:.6g} {ring_period / 2 - edge:.6g} {ring_period:.6g})",
        "Rring p0_source p0_r 100",
        "xringdriver 0 vdd p0_r p0 INVx2_ASAP7_75t_R",
        "xtap 0 vdd p0 clk INVx2_ASAP7_75t_R",
        f"vrelease rstb 0 pwl(0 0 {release - 10e-12:.6g} 0 {release + 10e-12:.6g} {{vdd}})",
        f"vp1 p1 0 {'{vdd}' if p1 else '0'}",
        f"vp0 p0code 0 {'{vdd}' if p0 else '0'}",
        f"vs s 0 {'{vdd}' if swallow else '0'}",
        "vpreload preload 0 {vdd}",
        "xprescaler vdd 0 rstb clk mc pre_out prescaler",
        "xdivider vdd 0 rstb pre_out p1 p0code s preload mc fb program_divider",
        "vref ref 0 0",
        "vpfd_enable pfd_enable 0 {vdd}",
        "xpfd vdd 0 pfd_enable ref fb up upb dn dnb pfd",
        *(f"Cswitch_{net} {net} 0 8f" for net in ("up", "upb", "dn", "dnb")),
        "Ccounter pre_out 0 0.36f",
        *(f"Cw_{name} {name} 0 {{wire_cap}}" for name in ("p0", "clk", "mc", "pre_out", "fb")),
        f".tran 1p {stop:.6g} 0 {decks.STEP_MARK} uic",
    ]), release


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


# The divider's and the PFD's operating points are not found from scratch
# near a switching point (gmin and source stepping fail on their latches and
# dynamic nodes), although a dc sweep from 0 passes through it. So a first
# run finds the switching point in one sweep and settles the deck there in a
# short transient from zero, and the noise run starts from a node set of its
# last values.
CHAIN_SWEEP_POINTS = 1400
SETTLE_TIME = 0.5e-9
SETTLE_KEPT = 5e-12


def nodeset_lines(names, values, per_line=8):
    """.nodeset lines for every node voltage of a raw file's last point."""
    pairs = []
    for name, value in zip(names, values):
        lower = name.lower()
        if lower in ("time", "frequency") or "#" in lower or lower.startswith("i("):
            continue
        node = name[2:-1] if lower.startswith("v(") and lower.endswith(")") else name
        pairs.append(f"v({node})={value:.6g}")
    if not pairs:
        raise NoiseError("no node voltages to set")
    return "\n".join(".nodeset " + " ".join(pairs[start:start + per_line])
                     for start in range(0, len(pairs), per_line))


def node_value(names, values, node):
    for name, value in zip(names, values):
        if name.lower() in (node.lower(), f"v({node.lower()})"):
            return float(value)
    raise NoiseError(f"no voltage of {node} among {len(names)} vectors")


def settle_control(label, node, vdd, points=CHAIN_SWEEP_POINTS):
    return "\n".join([
        f"dc vsweep 0 {vdd:.6g} {vdd / points:.4g}",
        f"meas dc vswitch when v({node})={vdd / 2:.6g}",
        "alter vsweep dc = $&vswitch",
        f"tran 1p {SETTLE_TIME:.4g} {SETTLE_TIME - SETTLE_KEPT:.4g} 2p uic",
        "set filetype=ascii",
        f"write {label}.raw",
    ])


def settled_run(name, body, swept, output, folder, vdd, points):
    label = f"{name}_settle"
    run_folder = os.path.join(folder, name)
    spicerun.run(label, body, ["v(vdd)"], folder=run_folder, control=settle_control(label, output, vdd, points),
                 stop=SETTLE_TIME)
    names, data = read_raw(os.path.join(run_folder, f"{label}.raw"))
    point = node_value(names, data[-1], swept)
    before = "\n".join([f"alter vsweep dc = {point:.9g}", "op", "set filetype=ascii",
                        f"write {name}_op.raw v({output})"])
    return noise_run(name, body + "\n" + nodeset_lines(names, data[-1]), f"v({output})", "vsweep", folder,
                     EDGE_SWEEP, before)


def chain_run(name, bodies, swept, output, folder, vdd):
    """A chain edge's noise at its switching point, from the node set of its settled run.

    The kit cells' inner nets stop a sweep now and then at one step and not
    at another, so the coarse and fine sweeps of the delay cells' edges are
    tried next.
    """
    attempts = []
    for body in bodies:
        attempts += [lambda body=body: settled_run(name, body, swept, output, folder, vdd, CHAIN_SWEEP_POINTS),
                     lambda body=body: noise_run(name, body, f"v({output})", "vsweep", folder, EDGE_SWEEP,
                                                 switching_point(name, output, vdd))]
    for index, attempt in enumerate(attempts):
        try:
            return attempt()
        except spicerun.SimulationError as error:
            if index == len(attempts) - 1:
                raise
            print(f"noise: {name} found no operating point ({error}), tried again", file=sys.stderr)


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
        name = f"stage_{index:02d}"
        stage_runs.append(pool.submit(noise_run, name, stage_deck(voltages, band), "v(sense)", "vhold", folder,
                                      before=conductance_control(name, voltages)))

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
    return noise.edge_jitter(record.frequency, white, slope), record.flicker / slope ** 2


def stage_devices(stages, phases, points):
    """Each stage device's white and flicker current into op at the kick phases, and whether it is shared."""
    names = sorted(set().union(*(record.devices for record in stages)))
    devices = {}
    for name in names:
        white = np.array([record.device_white(name) if name in record.devices else np.zeros(record.frequency.size)
                          for record in stages])
        flicker = np.array([record.device_flicker(name) if name in record.devices
                            else np.zeros(record.frequency.size) for record in stages])
        shared = name.rsplit(".", 1)[-1] in SHARED_DEVICES
        devices[name] = (noise.on_phases(phases, points, white), noise.on_phases(phases, points, flicker), shared)
    found = {name.rsplit(".", 1)[-1] for name, entry in devices.items() if entry[2]}
    if found != set(SHARED_DEVICES):
        raise NoiseError(f"the stage runs hold shared devices {sorted(found)}, not {list(SHARED_DEVICES)}")
    return devices


def bias_densities(records):
    """Each device's noise density on each bias line, devices in one order (absent on a line: zero)."""
    names = sorted(set().union(*(record.devices for record in records.values())))
    return [np.array([records[line].devices.get(name, np.zeros(records[line].frequency.size)) for name in names])
            for line in BIAS_LINES]


def chain_noise(records, slopes, names, stand_ins=0, reference=None):
    """Summed white timing variance (s^2) and flicker timing density (s^2/Hz) of the named edges.

    stand_ins more edges are each counted at the largest of the reference
    edges, which are the named ones unless given.
    """
    reference = names if reference is None else reference
    if not names and not (stand_ins and reference):
        raise NoiseError("no measured edges in the chain")

    def edge(name):
        variance, density = _edge_noise(records[name], slopes[name], name)
        return variance, noise.resample(records[name].frequency, density, GRID)

    measured = [edge(name) for name in names]
    largest = [edge(name) for name in reference] if stand_ins else []
    white = sum(variance for variance, _ in measured)
    flicker = np.sum([density for _, density in measured], axis=0) if measured else np.zeros(GRID.size)
    if largest:
        white += stand_ins * max(variance for variance, _ in largest)
        flicker = flicker + stand_ins * np.max([density for _, density in largest], axis=0)
    return white, flicker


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


SOURCES = ("ring", "ring_bias", "cp", "filter", "bias", "centring", "divider", "pfd", "reference", "buffers")


def _chain_slopes(pfd_waves, divider_waves, release, vdd):
    """Slope of each chain edge: the PFD's on its first edges, the divider's on the path of its first fb edge."""
    slopes = {}
    fb_rise = rising_edges(divider_waves, "v(fb)", vdd / 2)
    fb_rise = fb_rise[fb_rise > release]
    if fb_rise.size == 0:
        raise NoiseError("no fb edge after the divider's release")
    for name, (deck, _, output, _, edge) in CHAIN_EDGES.items():
        waves, before = (pfd_waves, PFD_STOP) if deck == "pfd" else (divider_waves, fb_rise[0] + 1e-12)
        slopes[name] = edge_slope_at(waves.time, waves[f"v({output})"], vdd / 2, edge, before)
    return slopes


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
    pool = ThreadPoolExecutor(max_workers=spicerun.worker_count(workers))
    try:
        free = pool.submit(free_ring, ring_point["band"], ring_point["vctrl"], steps, runs)

        # Runs that need nothing from the ring transient
        bias_runs = {line: pool.submit(noise_run, f"bias_{line}", tuning_deck(ring_point["band"], ring_point["vctrl"]),
                                       f"v({BIAS_NODES[line]})", "vctrl", runs,
                                       before=tuning_control(f"bias_{line}", ring_point["vctrl"]))
                     for line in BIAS_LINES}
        pumps = {n: pool.submit(noise_run, f"pump_n{n}", pump_deck(lock_points[n]["vctrl"], lock_points[n]["icode"]),
                                "v(sense)", "vhold", runs, before=pump_operating_point(f"pump_n{n}"))
                 for n in ns}
        centring = pool.submit(noise_run, "centring", centring_deck(), "v(sense)", "vhold", runs)
        edge_runs = {name: pool.submit(noise_run, name, edge_deck(cell, output, held), f"v({output})", "vsweep",
                                       runs, EDGE_SWEEP, switching_point(name, output, vdd))
                     for name, (cell, output, held, _, _) in EDGE_NODES.items()}
        chain_point = lock_points[ns[-1]]
        chain_runs = {}
        for name, (deck, swept, output, held, _) in CHAIN_EDGES.items():
            if name in DIVIDER_STAND_INS:
                continue
            chain_runs[name] = pool.submit(chain_run, name, chain_decks(deck, swept, held, ns[-1]), swept, output,
                                           runs, vdd)
        pfd_slopes = pool.submit(spicerun.run, "pfd_slopes",
                                 pfd_slope_deck(chain_point["vctrl"], chain_point["icode"]),
                                 sorted({f"v({plan[2]})" for plan in CHAIN_EDGES.values() if plan[0] == "pfd"}),
                                 os.path.join(runs, "pfd_slopes"))
        divider_body, release = divider_slope_deck(ns[-1], 1 / (ns[-1] * params.f_ref))
        divider_slopes = pool.submit(decks.run_with_retry, "divider_slopes", divider_body,
                                     sorted({f"v({plan[2]})" for plan in CHAIN_EDGES.values() if plan[0] == "divider"}),
                                     runs, DIVIDER_STEPS, "noise")

        ring = _ring_runs(free.result(), ring_point["band"], ring_point["vctrl"], steps, vdd, runs, pool)
        phases, h = _impulse_sensitivity(ring, vdd)
        stages = [run.result()[0] for run in ring["stage_runs"]]
        bias_records = {line: run.result()[0] for line, run in bias_runs.items()}
        pump_records = {n: run.result()[0] for n, run in pumps.items()}
        centring_record = centring.result()[0]
        edge_records = {name: run.result()[0] for name, run in edge_runs.items()}
        chain_records, unsettled = {}, []
        for name, run in chain_runs.items():
            try:
                chain_records[name] = run.result()[0]
            except spicerun.SimulationError as error:
                if CHAIN_EDGES[name][0] != "divider":
                    raise
                print(f"noise: {name} counted as a stand-in, no operating point ({error})", file=sys.stderr)
                unsettled.append(name)
        chain_slopes = _chain_slopes(pfd_slopes.result(), divider_slopes.result(), release, vdd)
    except BaseException:
        pool.shutdown(cancel_futures=True)
        raise
    pool.shutdown()

    # Operating points
    for n in ns:
        (current,) = operating_point(runs, f"pump_n{n}", ["i(vmeter)"])
        if not BIAS_CURRENT_RANGE[0] <= abs(current) <= BIAS_CURRENT_RANGE[1]:
            raise NoiseError(f"pump_n{n}: bias current {abs(current) * 1e6:.3g} uA; has the bias started?")
    switching = {name: plan[1] for name, plan in EDGE_NODES.items()}
    switching.update({name: plan[2] for name, plan in CHAIN_EDGES.items() if name in chain_records})
    for name, output in switching.items():
        (level,) = operating_point(runs, name, [f"v({output})"])
        if abs(level - vdd / 2) > SWITCHING_TOLERANCE:
            raise NoiseError(f"{name}: {output} at {level:.4g} V, not at its switching point")
    write_sensitivity(os.path.join(folder, "ring_sensitivity.csv"), phases, ring["charges"], h)
    phases, h = phases[:-1], h[:-1]

    # Ring: each stage device at the kick phases, summed in power, with the
    # starving pair coherent over both sides of its stage
    f = stages[0].frequency
    devices = stage_devices(stages, phases, ring["points"])
    ring_phase = noise.ring_phase_noise(f, phases, h, devices, STAGES)

    # Bias lines: K of each from the stages' conductances through the kicks,
    # checked against K_v through the lines' gain from vctrl
    gains = {}
    for line in BIAS_LINES:
        conductance = [sweep_slope(os.path.join(runs, f"stage_{index:02d}", f"stage_{index:02d}_{line}.raw"), "vhold")
                       for index in range(len(stages))]
        gains[line] = noise.isf_gain(phases, h, noise.on_phases(phases, ring["points"], np.array(conductance)),
                                     2 * STAGES)
    lines_path = os.path.join(runs, "bias_pbias", "bias_pbias_lines.raw")
    line_gain = {line: sweep_slope(lines_path, f"v({BIAS_NODES[line]})") for line in BIAS_LINES}
    kv_lines = sum(gains[line] * line_gain[line] for line in BIAS_LINES)
    kv_ratio = kv_lines / oscillator.kv(ring_point["band"], ring_point["vctrl"])
    if not KV_AGREEMENT[0] <= kv_ratio <= KV_AGREEMENT[1]:
        raise NoiseError(f"the bias lines' K through the kicks give K_v {kv_ratio:.3g} times the ring's")
    if not (gains["pbias"] < 0 < gains["nbias"] and line_gain["pbias"] < 0 < line_gain["nbias"]):
        raise NoiseError(f"the bias lines do not move the ring the same way (K {gains}, gain from vctrl {line_gain})")
    bias_f = bias_records["pbias"].frequency
    bias_phase = noise.bias_phase_noise(bias_f, [gains[line] for line in BIAS_LINES], bias_densities(bias_records))

    # Edge noise of one delay cell and one buffer, node by node
    edge_white, edge_flicker = 0.0, 0.0
    for name, record in edge_records.items():
        white, flicker = _edge_noise(record, ring["slopes"][name], name)
        edge_white, edge_flicker = edge_white + white, edge_flicker + flicker
    inside = record.frequency <= GRID[-1] * (1 + 1e-6)
    edge_f, edge_flicker = record.frequency[inside], edge_flicker[inside]

    # Divider and PFD, sampled once a reference period
    chains, measured = {}, {}
    for source in ("divider", "pfd"):
        names = [name for name, plan in CHAIN_EDGES.items() if plan[0] == source and name in chain_records]
        stand_ins = len(DIVIDER_STAND_INS) + len(unsettled) if source == "divider" else 0
        measured[source] = len(names)

        # With no divider edge measured, the PFD's edges, gates of the same
        # kind, set the stand-ins.
        reference = names or [name for name, plan in CHAIN_EDGES.items() if plan[0] == "pfd"]
        chain_white, chain_flicker = chain_noise(chain_records, chain_slopes, names, stand_ins, reference)
        if source == "pfd":
            chain_white, chain_flicker = PFD_SIDES * chain_white, PFD_SIDES * chain_flicker
        chains[source] = (chain_white, noise.sampled_edge_phase_noise(GRID, chain_white, chain_flicker, params.f_ref))

    figures, totals, spectra = {}, {}, {}
    reference = np.full(GRID.size, noise.s_phi_from_l(noise.REFERENCE_FLOOR_DBC))
    duty = params.t_rst * params.f_ref
    for n in ns:
        loop, kc = _loop_values(params, oscillator, pump, n, lock_points[n])
        f_out = n * params.f_ref
        record = pump_records[n]
        bias = record.part(".xbias.")
        edges = noise.edge_phase_noise(edge_f, edge_white, edge_flicker, f_out)

        # The pump's noise reaches vctrl only while it drives, t_rst in every
        # reference period. Its flicker is scaled by that duty too, not by
        # the duty squared, which errs high.
        sources = {
            "ring": noise.resample(f, ring_phase, GRID),
            "ring_bias": noise.resample(bias_f, bias_phase, GRID),
            "cp": duty * noise.resample(record.frequency, np.maximum(record.total - bias, 0.0), GRID),
            "bias": duty * noise.resample(record.frequency, bias, GRID),
            "filter": np.full(GRID.size, noise.resistor_noise(params.r, params.temp)),
            "centring": noise.integrator_noise(
                GRID, noise.resample(centring_record.frequency, centring_record.total, GRID), params.centring_c),
            "divider": chains["divider"][1],
            "pfd": chains["pfd"][1],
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
    for name in SOURCES:
        result[f"jitter_{name}_ps"] = figures[worst][name] * 1e12
    for n in ns:
        result[f"jitter_n{n}_ps"] = totals[n] * 1e12
    result["jitter_worst_n"] = worst
    for line in BIAS_LINES:
        result[f"jitter_k_{line}_ghz_per_v"] = gains[line] / 1e9
    result["jitter_kv_ratio"] = kv_ratio
    for source in ("divider", "pfd"):
        result[f"jitter_{source}_edge_fs"] = np.sqrt(chains[source][0]) * 1e15
        result[f"jitter_{source}_edges_measured"] = measured[source]
    return result
