"""Phase-spacing and duty trim on transistors: trim steps, detector and sensor offsets, the logic's search and a
check at its codes."""

import argparse
import csv
import json
import os
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(__file__))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import decks  # noqa: E402
import spicerun  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402
from model.trim import BITS, CELLS, MID_CODE, DutyModel, TrimModel, code_bits, full_steps, search  # noqa: E402

sys.path.insert(0, os.path.join(spicerun.REPO_ROOT, "tb"))
import trim_search  # noqa: E402

PERIOD = 200e-12
T_REF = decks.T_REF
PHASES = (0, 90, 180, 270)

# Spacing error put in at the sources, on three phases
SOURCE_ERRORS = (0.0, 3.0e-12, -2.0e-12, 1.5e-12)
SOURCE_EDGE = 20e-12
SOURCE_RESISTANCE = 200
OUTPUT_LOAD = 20e-15
DECISION_LOAD = 1e-15

# Reference and detector frames. Frame f integrates in the low half of the
# reference cycle that starts at FIRST_EDGE + f T_REF, and its decision is read
# READ_DELAY after the strobe that follows. Codes for frame f are set
# CODE_DELAY after the previous frame's window has closed. The sensors' latches
# hold their decisions for a whole cycle and resolve a near tie slowly (0.4 ns
# at ss with the wire load doubled), so theirs are read SENSOR_READ after the
# reference edge that closes the window.
FIRST_EDGE = 0.3e-9
PHASE_OFFSET = 0.37 * PERIOD
CODE_DELAY = 0.5e-9
STROBE_SEARCH = 0.5e-9
READ_DELAY = 0.4e-9
SENSOR_READ = 1.5e-9
RAIL_MARGIN = 0.2
CODE_EDGE = 20e-12
QUIET_BEFORE = 10e-12
QUIET_AFTER = 60e-12

# Trim steps at the start of the first run: one bit changed in one cell of
# each pair at a time, against the mid code of the offset frames below. The
# top switch settles for some 400 ps at ss, so each slot settles STEP_SETTLE
# before it is measured. Codes change 50 ps ahead of every reference edge,
# so that no edge disturbed by one (see rising_edges) lands in a measurement.
STEP_SLOTS = 1 + 2 * BITS
STEP_SLOT = T_REF / 4
STEP_FIRST_END = 1.05e-9
STEP_SETTLE = 0.45e-9

# Detector offsets come from frames 3 to 12 of the first run. Each select and
# swap is taken once at mid code, and two more frames (select, swap, code
# change) move the middle edge to fix the integrators' gain.
OFFSET_FIRST_FRAME = 3
SLOPE_FRAMES = ((0, 0, 16), (2, 1, -16))

# The frames above bracket the comparator's own offset only coarsely, so it is
# then halved by runs of one frame each, every frame placed by the fitted
# detector at the middle of what is left, or OPEN_STEP beyond a one-sided bound.
BISECTION_STEPS = 4
OPEN_STEP = 10e-3

# The comparator's decision is not a function of its input 5 ps before the
# strobe alone: its flip point moves with the common mode and with how the two
# integrators end, which differ from frame to frame. High and low decisions may
# overlap by this much, and the offset is then the middle of the overlap. With
# the detector's front end inside the swap, seed 3 of the mismatch run overlapped
# by 2.93 mV across the swap states and by 0.86 mV within one select and swap
# (0.71 and 0.21 ps of P - Q at its gain of 4.15 mV/ps). The detector model is
# only the search's guide, since the figures are taken on the transistors at the
# codes found, and 4 mV (about 1 ps) still catches a decision that does not
# follow its input at all.
OFFSET_OVERLAP = 4e-3

SLOTS = 26
LARGEST_STEP = "3p"
FINE_STEP = "1.5p"
STALL = "imestep too small"

# The characterise run of the circuit without mismatch stalls at the larger
# step at tt and ff (ref_in, 19.6 ns in at tt), and its schedule is fixed, so
# there it starts at the finer step that the retry would take anyway. At ff the
# refit run at the codes found stalls as well (6.7 ns in, inside the reference's
# first inverter), and it ends the longest chain of the whole sign-off. At tt
# the check run at the codes after the refit stops at ref_in 0.553 ns in.
FINE_START = {"tt": ("characterise", "check"), "ff": ("characterise", "refit")}

# Duty sensors, one a pair: output j is read by the sensor of pair j mod 2 on
# side j div 2. Every run starts their averages at mid-supply, and the refit
# and check runs read them only from SENSOR_FIRST_FRAME on, once the averages
# have come within a tenth of an LSB of the outputs' duty.
SENSORS = (0, 90)
SENSOR_FIRST_FRAME = 4
SENSOR_NODES = ("mid", "ref1", "ref", "avg_a1", "avg_a", "avg_b1", "avg_b", "inp", "inn")

# Sensor flip points: the sensors alone with DC on their inputs, bisected over
# FLIP_SPAN either side of mid-supply in FLIP_STEPS runs, each read at the last
# of FLIP_STROBES strobes.
FLIP_SPAN = 24e-3
FLIP_STEPS = 8
FLIP_STROBES = 3
FLIP_STEPS_TRIED = ("2p", "1p")

PROBES = ["v(out0)", "v(out90)", "v(out180)", "v(out270)", "v(xdet.vp)", "v(xdet.vq)", "v(xdet.strobe)",
          "v(decision)", "v(duty_decision0)", "v(duty_decision90)"]

# Mismatch: seeds 1 and 2 in CI, TRIM_SEEDS (for example 1-10) outside it
SEEDS = (1, 2)
SIGMA_VT = 0.030
SIGMA_LENGTH = 20e-9
WORKERS = 5


class BenchError(RuntimeError):
    pass


# sources

def code_sources():
    """Names of the PWL code sources: trim and duty bits of every cell, the detector's select and swap, and the
    sensors' side and swap."""
    names = [f"t{phase}_{bit}" for phase in PHASES for bit in range(BITS - 1, -1, -1)]
    names += [f"u{phase}_{bit}" for phase in PHASES for bit in range(BITS - 1, -1, -1)]
    return names + ["sel1", "sel0", "swap", "side", "sensor_swap"]


def slot_text(name):
    """PWL whose level in slot i is the parameter NAME_i and which changes at parameter slot_i."""
    points = [f"0 0 {decks.RAMP_TIME:.6g} {{vdd*{name}_0}}"]
    for index in range(1, SLOTS):
        points.append(f"{{slot_{index}}} {{vdd*{name}_{index - 1}}} "
                      f"{{slot_{index}+{CODE_EDGE:.3g}}} {{vdd*{name}_{index}}}")
    return f"pwl({' '.join(points)})"


def schedule_parameters(starts, states, stop):
    """Parameter values for a schedule: slot start times and, per slot, every code source's level."""
    if len(starts) != len(states) or not 1 <= len(states) <= SLOTS:
        raise BenchError(f"a schedule holds 1 to {SLOTS} slots with a start each, got {len(states)}")
    if starts[0] != 0 or np.any(np.diff(starts) <= CODE_EDGE):
        raise BenchError("slot starts must begin at 0 and rise by more than a code edge")
    values = {}
    for index in range(1, SLOTS):
        values[f"slot_{index}"] = starts[index] if index < len(starts) else stop + index * 1e-9
    for index in range(SLOTS):
        levels = states[min(index, len(states) - 1)]
        for name, level in levels.items():
            values[f"{name}_{index}"] = level
    return values


def state_levels(codes, select=0, swap=0, duty_codes=(MID_CODE,) * CELLS, side=0, sensor_swap=0):
    levels = {}
    for prefix, values in (("t", codes), ("u", duty_codes)):
        if len(values) != CELLS:
            raise BenchError(f"need four codes, got {values}")
        for phase, code in zip(PHASES, values):
            if not 0 <= code < 1 << BITS:
                raise BenchError(f"trim code {code} out of range")
            for bit in range(BITS):
                levels[f"{prefix}{phase}_{bit}"] = (code >> bit) & 1
    levels["sel1"] = (select >> 1) & 1
    levels["sel0"] = select & 1
    levels["swap"] = int(swap)
    levels["side"] = int(side)
    levels["sensor_swap"] = int(sensor_swap)
    return levels


def phase_source(pin, vdd_node="vddb"):
    """One phase at 5 GHz through a source resistance and two kit inverters."""
    start = FIRST_EDGE + PHASE_OFFSET + pin * PERIOD / 4 + SOURCE_ERRORS[pin]
    start -= np.ceil((start - 2 * SOURCE_EDGE) / PERIOD) * PERIOD
    name = f"phase{PHASES[pin]}"
    return "\n".join([
        f"V{name} {name}_source 0 pulse(0 {{vdd}} {start - SOURCE_EDGE / 2:.6g} {SOURCE_EDGE:.3g} "
        f"{SOURCE_EDGE:.3g} {PERIOD / 2 - SOURCE_EDGE:.6g} {PERIOD:.6g})",
        f"R{name} {name}_source {name}_in {SOURCE_RESISTANCE}",
        f"x{name}_first 0 {vdd_node} {name}_in {name}_mid INVx2_ASAP7_75t_R",
        f"x{name}_second 0 {vdd_node} {name}_mid p{PHASES[pin]} INVx2_ASAP7_75t_R",
    ])


def deck_text(title, cells=None, names=None):
    """The bench deck. cells holds extra subcircuit text and names maps each block to the subcircuit to use."""
    names = names or {}
    delay = names.get("delay_pair", {})
    output = names.get("output_pair", {})
    sensor = names.get("duty_sensor", {})
    detector = names.get("phase_detector", "phase_detector")
    header = spicerun._environment("SIGNOFF_HEADER")
    netlist = spicerun._environment("SIGNOFF_NETLIST")

    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    if cells:
        lines += ["", "* blocks with their mismatch", cells.rstrip("\n")]

    lines += ["", "* supply, enables and reference", f"Vsup vdd 0 {decks.RAMP}", f"Ven en 0 {decks.RAMP}",
              decks.reference_source(FIRST_EDGE)]

    lines += ["", "* phases"] + [phase_source(pin) for pin in range(CELLS)]

    lines += ["", "* codes, one level a slot"]
    lines += [f"V{name} {name} 0 {slot_text(name)}" for name in code_sources()]

    trim = {phase: " ".join(f"t{phase}_{bit}" for bit in range(BITS - 1, -1, -1)) for phase in PHASES}
    duty = {phase: " ".join(f"u{phase}_{bit}" for bit in range(BITS - 1, -1, -1)) for phase in PHASES}
    lines += [
        "",
        "* delay pairs, output pairs, duty sensors and detector",
        f"xd0 vdd 0 p0 p180 d0 d180 {trim[0]} {trim[180]} {delay.get(0, 'delay_pair')}",
        f"xd90 vdd 0 p90 p270 d90 d270 {trim[90]} {trim[270]} {delay.get(90, 'delay_pair')}",
        f"xo0 vdd 0 en d0 d180 out0 out180 {duty[0]} {duty[180]} {output.get(0, 'output_pair')}",
        f"xo90 vdd 0 en d90 d270 out90 out270 {duty[90]} {duty[270]} {output.get(90, 'output_pair')}",
        f"xs0 vdd 0 en ref out0 out180 side sensor_swap duty_decision0 {sensor.get(0, 'duty_sensor')}",
        f"xs90 vdd 0 en ref out90 out270 side sensor_swap duty_decision90 {sensor.get(90, 'duty_sensor')}",
        f"xdet vdd 0 en ref out0 out90 out180 out270 sel1 sel0 swap decision {detector}",
        f"Cdecision decision 0 {DECISION_LOAD:.3g}",
    ]
    lines += [f"Cduty{phase} duty_decision{phase} 0 {DECISION_LOAD:.3g}" for phase in SENSORS]
    lines += [f"Cload{phase} out{phase} 0 {OUTPUT_LOAD:.3g}" for phase in PHASES]
    wired = [f"{prefix}{phase}" for prefix in ("p", "d", "out") for phase in PHASES]
    wired += [f"phase{phase}{end}" for phase in PHASES for end in ("_in", "_mid")] + ["decision"]
    wired += [f"duty_decision{phase}" for phase in SENSORS]
    wired += [name for name in code_sources()]
    lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in wired]

    parameters = schedule_parameters([0.0], [state_levels([MID_CODE] * CELLS)], 1e-9)
    lines += ["", "* schedule"]
    lines += [f".param {name}={value:.6g}" for name, value in parameters.items()]

    # The kit cells' extracted nets need a tight current tolerance to converge
    # in few iterations, and the run starts from zero with the integrators full
    # and the sensors' averages at mid-supply.
    held = " ".join(f"v(xs{phase}.{node})={{vdd/2}}" for phase in SENSORS for node in SENSOR_NODES)
    lines += ["", ".options klu abstol=1e-9", ".ic v(xdet.vp)={vdd} v(xdet.vq)={vdd}", f".ic {held}", ".end"]
    return "\n".join(lines) + "\n"


# mismatch

DEVICE_LINE = re.compile(r"^\s*(n\S*)\s", re.IGNORECASE)
SIZE = re.compile(r"\b(nfin|nf|l)\s*=\s*(\S+)", re.IGNORECASE)


def subcircuit(text, name):
    """Body lines of the first subcircuit called name."""
    pattern = rf"^\.subckt\s+{re.escape(name)}\s+(.*?)$(.*?)^\.ends\b"
    match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise BenchError(f"subcircuit {name} not found in the netlist")
    return match.group(1).strip(), match.group(2).strip("\n").splitlines()


def device_sigma(line):
    sizes = {key.lower(): value for key, value in SIZE.findall(line)}
    try:
        fins = spicerun.parse_spice_number(sizes.get("nfin", "1"))
        fingers = spicerun.parse_spice_number(sizes.get("nf", "1"))
        length = spicerun.parse_spice_number(sizes["l"])
    except (KeyError, spicerun.SimulationError):
        raise BenchError(f"device without a readable size: {line.strip()}") from None
    return SIGMA_VT / np.sqrt(fins * fingers * length / SIGMA_LENGTH)


def with_mismatch(lines, rng, prefix, record):
    """Device lines with a drawn DELVTRAND each; kit inverters become own copies with theirs."""
    result = []
    copies = []
    for line in lines:
        stripped = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        if DEVICE_LINE.match(stripped):
            if re.search(r"delvtrand", stripped, re.IGNORECASE):
                raise BenchError(f"device already carries a DELVTRAND: {line.strip()}")
            sigma = device_sigma(stripped)
            value = float(rng.normal(0.0, sigma))
            device = DEVICE_LINE.match(stripped).group(1)
            record.append((f"{prefix}.{device}", sigma, value))
            result.append(f"{stripped} delvtrand={value:.6e}")
        elif stripped.lower().startswith("x") and stripped.split()[-1].lower().startswith("invx"):
            fields = stripped.split()
            copy = f"{fields[-1]}_{prefix.replace('.', '_')}_{fields[0]}"
            copies.append((fields[-1], copy, f"{prefix}.{fields[0]}"))
            result.append(" ".join(fields[:-1] + [copy]))
        else:
            result.append(line)
    return result, copies


def mismatch_cells(netlist, seed, record):
    """Own copies of the blocks for each instance, every device with its drawn threshold offset."""
    rng = np.random.default_rng(seed)
    instances = [("delay_pair", "xd0"), ("delay_pair", "xd90"), ("output_pair", "xo0"), ("output_pair", "xo90"),
                 ("duty_sensor", "xs0"), ("duty_sensor", "xs90"), ("phase_detector", "xdet")]
    text = []
    names = {"delay_pair": {}, "output_pair": {}, "duty_sensor": {}}
    for cell, instance in instances:
        ports, body = subcircuit(netlist, cell)
        copy = f"{cell}_{instance}"
        body, kit = with_mismatch(body, rng, instance, record)
        text += [f".subckt {copy} {ports}"] + body + [f".ends {copy}", ""]
        for kit_cell, kit_copy, kit_prefix in kit:
            kit_ports, kit_body = subcircuit(netlist, kit_cell)
            kit_body, nested = with_mismatch(kit_body, rng, kit_prefix, record)
            if nested:
                raise BenchError(f"{kit_cell} holds kit cells of its own")
            text += [f".subckt {kit_copy} {kit_ports}"] + kit_body + [f".ends {kit_copy}", ""]
        if cell == "phase_detector":
            names[cell] = copy
        else:
            names[cell][int(instance[2:])] = copy
    return "\n".join(text), names


# interactive ngspice process

class Simulator:
    """One interactive ngspice process fed through a pipe, so codes change without losing the mismatch."""

    def __init__(self, folder, deck):
        simulator = shutil.which("ngspice")
        if simulator is None:
            raise spicerun.SimulationError("ngspice is not on PATH")
        self.folder = folder
        self.log_path = os.path.join(folder, "ngspice.log")
        self.log = open(self.log_path, "w")
        self.process = subprocess.Popen([simulator, "-p", deck], cwd=folder, stdin=subprocess.PIPE,
                                        stdout=self.log, stderr=subprocess.STDOUT, text=True)
        self.marks = 0
        self.send("set num_threads=1\nset wr_singlescale\nset wr_vecnames")

    def send(self, commands):
        """Send commands and wait until ngspice has done them; returns what it printed meanwhile."""
        self.marks += 1
        mark = f"trim_mark_{self.marks}"
        start = os.path.getsize(self.log_path)
        try:
            self.process.stdin.write(commands.rstrip("\n") + f"\necho {mark}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise spicerun.SimulationError(f"{self.log_path}: ngspice has exited") from None
        while True:
            with open(self.log_path, errors="replace") as handle:
                handle.seek(start)
                text = handle.read()
            if re.search(rf"^{mark}\s*$", text, re.MULTILINE):
                return text
            if self.process.poll() is not None:
                raise spicerun.SimulationError(f"{self.log_path}: ngspice exited with code {self.process.returncode}")
            time.sleep(0.5)

    def transient(self, name, parameters, stop, thresholds=(), steps=(LARGEST_STEP, FINE_STEP)):
        """Set the schedule, reset and run; a run that stalls is repeated at the next finer step.

        thresholds holds (device, DELVTRAND) pairs that must read back after the reset.
        """
        commands = [f"alterparam {key}={value:.6g}" for key, value in parameters.items()]
        for step in steps:
            data = os.path.join(self.folder, f"{name}.dat")
            if os.path.exists(data):
                os.remove(data)
            text = self.send("\n".join(commands + ["reset"]))
            spicerun.check_log(text, f"{self.log_path} ({name}, reset)")
            check_thresholds(self.send("\n".join(f"print @{device}[delvtrand]" for device, _ in thresholds)),
                             thresholds, f"{self.log_path} ({name})")
            # Only the probes are kept, and each run's plot is dropped once written: reset clears the save list,
            # and ngspice otherwise holds every node of every run in memory (some 4 GB by the check at tt).
            text = self.send("\n".join([f"save {' '.join(PROBES)}", f"tran 1p {stop:.6g} 0 {step} uic",
                                        f"wrdata {name}.dat {' '.join(PROBES)}", "destroy all"]))
            if STALL in text and step != steps[-1]:
                print(f"trim: {name} stalled at a {step} step, repeated at {steps[steps.index(step) + 1]}",
                      file=sys.stderr)
                continue
            spicerun.check_log(text, f"{self.log_path} ({name})")
            if not os.path.isfile(data):
                raise spicerun.SimulationError(f"{self.log_path}: {name} wrote no data")
            waves = spicerun.read_wrdata(data)
            if waves.time[-1] < stop * (1 - spicerun.END_TOLERANCE):
                raise spicerun.SimulationError(
                    f"{self.log_path}: {name} ended at {waves.time[-1]:.6g} s, before {stop:.6g} s")
            return waves

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()


def check_thresholds(text, thresholds, source):
    """Every listed device must report the DELVTRAND that was written for it."""
    for device, value in thresholds:
        match = re.search(rf"^@{re.escape(device)}\[delvtrand\]\s*=\s*(\S+)", text, re.MULTILINE | re.IGNORECASE)
        if not match:
            raise spicerun.SimulationError(f"{source}: no DELVTRAND read back from {device}")
        found = float(match.group(1))
        if abs(found - value) > 1e-6 * max(abs(value), 1e-3):
            raise spicerun.SimulationError(f"{source}: {device} holds DELVTRAND {found:.6g}, {value:.6g} was written")


# frames

def frame_code_start(frame):
    return 0.0 if frame == 0 else window_end(frame - 1) + CODE_DELAY


def window_start(frame):
    return FIRST_EDGE + frame * T_REF + T_REF / 2


def window_end(frame):
    return FIRST_EDGE + (frame + 1) * T_REF


def frame_stop(frame, sensors=True):
    """End of a run whose last frame is frame: after the sensors' read, or after the detector's where no sensor
    is read."""
    read = max(STROBE_SEARCH + READ_DELAY, SENSOR_READ) if sensors else STROBE_SEARCH + READ_DELAY
    return window_end(frame) + read + 0.1e-9


def rising_edges(waves, vdd):
    """Rising edges of the four outputs, less those just after a reference edge.

    An output edge that comes 20 to 40 ps after a reference edge at its source
    reads about a quarter picosecond early, once every half reference cycle,
    so it is left out of every average.
    """
    edges = []
    for phase in PHASES:
        times = crossings(waves.time, waves[f"v(out{phase})"], vdd / 2, edge="rise")
        edges.append(times[~near_reference_edge(times)])
    return edges


def falling_edges(waves, vdd):
    """Falling edges of the four outputs, less those just after a reference edge (as rising_edges)."""
    edges = []
    for phase in PHASES:
        times = crossings(waves.time, waves[f"v(out{phase})"], vdd / 2, edge="fall")
        edges.append(times[~near_reference_edge(times)])
    return edges


def fall_phases(falls, start, stop, rises, period=PERIOD):
    """Mean time of each output's falling edges in (start, stop), folded onto half a period after its rise."""
    rises = np.asarray(rises, dtype=float)
    if len(falls) != CELLS or rises.shape != (CELLS,):
        raise MeasureError(f"need the falls and rises of four outputs, got {len(falls)} and {rises.shape}")
    result = []
    for pin, times in enumerate(falls):
        times = np.asarray(times, dtype=float)
        inside = times[(times > start) & (times < stop)]
        if inside.size == 0:
            raise MeasureError(f"no falling edge of phase {PHASES[pin]} in {start:.4g} to {stop:.4g} s")
        nominal = rises[pin] + period / 2
        folded = inside - np.round((inside - nominal) / period) * period
        if np.ptp(folded) > period / 8:
            raise MeasureError(f"phase {PHASES[pin]} falls wander by {np.ptp(folded) * 1e12:.2f} ps in one slot")
        result.append(float(np.mean(folded)))
    return np.array(result)


def area_duty_pct(time, value, vdd, start, period=PERIOD, cycles=8):
    """Mean of an output over whole periods from start, as a duty in percent: what an RC average sees."""
    stop = start + cycles * period
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"no whole {cycles} periods from {start:.4g} s in the run")
    grid = np.linspace(start, stop, cycles * 400 + 1)
    level = np.interp(grid, time, value)
    area = np.sum((level[1:] + level[:-1]) / 2 * np.diff(grid))
    return float(area / (stop - start) / vdd * 100)


def near_reference_edge(times):
    offset = np.mod(np.asarray(times, dtype=float) - FIRST_EDGE + QUIET_BEFORE, T_REF / 2) - QUIET_BEFORE
    return offset < QUIET_AFTER


def edge_phases(edges, start, stop, origin=None, period=PERIOD):
    """Mean time of each phase's rising edges in (start, stop), folded onto one cycle.

    Phase 0 is folded onto origin (its first edge in the slot if none is
    given) and phase j onto its nominal place a quarter period later, so an
    edge error must stay well under an eighth of a period.
    """
    if len(edges) != CELLS:
        raise MeasureError(f"need the edges of four phases, got {len(edges)}")
    result = []
    anchor = None
    for pin, times in enumerate(edges):
        times = np.asarray(times, dtype=float)
        inside = times[(times > start) & (times < stop)]
        if inside.size == 0:
            raise MeasureError(f"no rising edge of phase {PHASES[pin]} in {start:.4g} to {stop:.4g} s")
        if anchor is None:
            nominal = inside[0] if origin is None else origin
        else:
            nominal = anchor + pin * period / 4
        folded = inside - np.round((inside - nominal) / period) * period
        if np.ptp(folded) > period / 8:
            raise MeasureError(f"phase {PHASES[pin]} wanders by {np.ptp(folded) * 1e12:.2f} ps in one slot")
        result.append(float(np.mean(folded)))
        if anchor is None:
            anchor = result[0]
    return np.array(result)


def spacing_intervals(phases, period=PERIOD):
    """Interval from edge j-1 to edge j, j = 0 to 3, from the phases of one cycle."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CELLS,):
        raise MeasureError(f"need four edge phases, got shape {phases.shape}")
    intervals = phases - np.roll(phases, 1)
    intervals[0] += period
    if np.any(intervals <= 0) or np.any(intervals >= period):
        raise MeasureError(f"edges out of order: intervals {np.round(intervals * 1e12, 2)} ps")
    return intervals


def spacing_error_deg(phases, period=PERIOD):
    """Worst interval from a quarter period, in degrees."""
    return float(np.max(np.abs(spacing_intervals(phases, period) / period * 360 - 90)))


def duty_errors_pct(time, value, level, start, stop, period=PERIOD):
    """High time over the period from 50 %, for every whole high pulse in (start, stop)."""
    rises = crossings(time, value, level, edge="rise")
    falls = crossings(time, value, level, edge="fall")
    rises = rises[(rises > start) & (rises < stop)]
    errors = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size and later[0] < stop and later[0] - rise < period:
            errors.append((later[0] - rise) / period * 100 - 50)
    if not errors:
        raise MeasureError(f"no whole high pulse in {start:.4g} to {stop:.4g} s")
    return np.array(errors)


def worst_magnitude(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to take the worst of")
    return float(values[np.argmax(np.abs(values))])


def trim_steps(phases_by_slot):
    """Per-bit steps (cell, bit, edge) from the step slots.

    Slot 0 is the mid code. Slots 1 to 6 change bit 0 to 5 of cells 0 and 90,
    slots 7 to 12 of cells 180 and 270. A lower bit is set on top of mid code,
    and the top bit is taken from 31 to 32, less the lower bits' steps.
    The bits do not add exactly (a top bit measured from 0 to 32 put code 21
    a picosecond off), so the steps are taken where the search ends, near
    mid code.
    """
    phases = np.asarray(phases_by_slot, dtype=float)
    if phases.shape != (STEP_SLOTS, CELLS):
        raise MeasureError(f"need {STEP_SLOTS} slots of four edges, got shape {phases.shape}")
    steps = np.zeros((CELLS, BITS, CELLS))
    for slot in range(1, STEP_SLOTS):
        bit = (slot - 1) % BITS
        moved = phases[slot] - phases[0]
        cells = (0, 1) if slot <= BITS else (2, 3)
        for cell in cells:
            for edge in (cell % 2, cell % 2 + 2):
                steps[cell, bit, edge] = moved[edge]
    for cell in range(CELLS):
        steps[cell, BITS - 1] = np.sum(steps[cell, : BITS - 1], axis=0) - steps[cell, BITS - 1]
    return steps


def step_codes(slot):
    codes = [MID_CODE] * CELLS
    if slot == 0:
        return codes
    bit = (slot - 1) % BITS
    cells = (0, 1) if slot <= BITS else (2, 3)
    for cell in cells:
        codes[cell] = MID_CODE - 1 if bit == BITS - 1 else MID_CODE | 1 << bit
    return codes


def largest_lsb(steps):
    """Largest edge move of a one-code change anywhere in the range, over the cells."""
    largest = 0.0
    for cell in range(CELLS):
        own = steps[cell, :, cell]
        times = np.array([sum(((code >> bit) & 1) * own[bit] for bit in range(BITS)) for code in range(1 << BITS)])
        largest = max(largest, float(np.max(np.abs(np.diff(times)))))
    return largest


def smallest_range(steps):
    """Smallest move of an edge from mid code to either end code, over the cells, from the steps."""
    ranges = []
    for cell in range(CELLS):
        own = steps[cell, :, cell]
        ranges += [float(np.sum(own[: BITS - 1])), float(own[BITS - 1])]
    return min(ranges)


def duty_steps(falls_by_slot, period=PERIOD):
    """Duty steps of every output's own code (percent) and the fall moves of every spacing cell's partner (s).

    The slots change the duty codes of outputs 0 and 90 together with the
    spacing codes of cells 0 and 90, then 180 and 270 likewise. A duty code
    moves its own output's fall, and a spacing code moves the fall of its
    partner (cell k, output k+2) through the pair latch, so every fall in a
    slot belongs to exactly one of the codes changed. The top bit is taken as
    in trim_steps.
    """
    falls = np.asarray(falls_by_slot, dtype=float)
    if falls.shape != (STEP_SLOTS, CELLS):
        raise MeasureError(f"need {STEP_SLOTS} slots of four falls, got shape {falls.shape}")
    own = np.zeros((CELLS, BITS))
    partner = np.zeros((CELLS, BITS))
    for slot in range(1, STEP_SLOTS):
        bit = (slot - 1) % BITS
        moved = falls[slot] - falls[0]
        for cell in ((0, 1) if slot <= BITS else (2, 3)):
            own[cell, bit] = moved[cell] / period * 100
            partner[cell, bit] = moved[(cell + 2) % CELLS]
    for table in (own, partner):
        table[:, BITS - 1] = np.sum(table[:, : BITS - 1], axis=1) - table[:, BITS - 1]
    return own, partner


def duty_shift_pct(model, partner_falls, codes, period=PERIOD):
    """Move of every output's duty (percent) from mid code to these spacing codes: its partner cell's code
    moves its fall, and the model's edges its rise."""
    rises = model.edges(codes) - model.edges([MID_CODE] * CELLS)
    partner_falls = np.asarray(partner_falls, dtype=float)
    if partner_falls.shape != (CELLS, BITS):
        raise MeasureError(f"partner fall steps must have shape (4, 6), got {partner_falls.shape}")
    falls = np.array([(code_bits(codes[(output + 2) % CELLS]) - code_bits(MID_CODE))
                      @ partner_falls[(output + 2) % CELLS] for output in range(CELLS)])
    return (falls - rises) / period * 100


def largest_duty_lsb(steps):
    """Largest duty move (percent) of a one-code change anywhere in the range, over the outputs."""
    return largest_lsb(full_steps(steps, "duty steps"))


def smallest_duty_range(steps):
    """Smallest move of a duty (percent) from mid code to either end, over the outputs."""
    return smallest_range(full_steps(steps, "duty steps"))


def output_duties(waves, vdd, frames):
    """Each output's duty at its mid-level crossings and as its mean level (percent), over the frames' windows."""
    crossing = np.zeros(CELLS)
    area = np.zeros(CELLS)
    for pin, phase in enumerate(PHASES):
        value = waves[f"v(out{phase})"]
        crossing[pin] = 50 + np.mean([np.mean(duty_errors_pct(waves.time, value, vdd / 2, window_start(frame),
                                                              window_end(frame))) for frame in frames])
        area[pin] = np.mean([area_duty_pct(waves.time, value, vdd, window_start(frame)) for frame in frames])
    return crossing, area


def offset_fit(frames):
    """Detector flip points from frames of (select, swap, P - Q, comparator input, decision high).

    The comparator input vp - vq falls with the interval that the P path
    integrates, straight P and swapped Q, with one gain for both paths and
    an intercept of its own for every select and swap. The decision is high
    below the comparator's own offset, which the frames bracket.
    """
    rows = []
    for select, swap, difference, comparator, high in frames:
        rows.append((int(select), int(swap), float(difference), float(comparator), bool(high)))
    configurations = sorted({(select, swap) for select, swap, *_ in rows})
    if configurations != [(select, swap) for select in range(CELLS) for swap in (0, 1)]:
        raise MeasureError(f"offset frames must cover every select and swap, got {configurations}")
    if len(rows) <= len(configurations):
        raise MeasureError("offset frames need at least one repeat to fix the gain")

    # gain and intercepts
    matrix = np.zeros((len(rows), 1 + len(configurations)))
    target = np.zeros(len(rows))
    for index, (select, swap, difference, comparator, _) in enumerate(rows):
        matrix[index, 0] = difference if swap else -difference
        matrix[index, 1 + configurations.index((select, swap))] = 1.0
        target[index] = comparator
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("offset frames do not fix the gain: repeat a select with another interval difference")
    gain = solution[0]
    if not gain > 0:
        raise MeasureError(f"comparator input does not fall with the integrated interval (gain {gain:.3g} V/s)")

    # comparator offset
    low_side = [comparator for *_, comparator, high in rows if high]
    high_side = [comparator for *_, comparator, high in rows if not high]
    lower = max(low_side) if low_side else None
    upper = min(high_side) if high_side else None
    if lower is not None and upper is not None and lower > upper + OFFSET_OVERLAP:
        raise MeasureError(f"decisions do not follow the comparator input: high at {lower * 1e3:.3f} mV, "
                           f"low at {upper * 1e3:.3f} mV")
    if lower is None and upper is None:
        raise MeasureError("no decisions")
    if lower is None:
        comparator_offset = upper
    elif upper is None:
        comparator_offset = lower
    else:
        comparator_offset = (lower + upper) / 2
    bracket = (lower, upper)

    offsets = np.zeros((CELLS, 2))
    intercepts = np.zeros((CELLS, 2))
    for (select, swap), intercept in zip(configurations, solution[1:]):
        offsets[select, swap] = (comparator_offset - intercept) / (gain if swap else -gain)
        intercepts[select, swap] = intercept
    return offsets, gain, comparator_offset, bracket, intercepts


def bisection_target(bracket):
    lower, upper = bracket
    if lower is None:
        return upper - OPEN_STEP
    if upper is None:
        return lower + OPEN_STEP
    return (lower + upper) / 2


def bisection_frame(model, gain, intercepts, target):
    """Select, swap and codes whose comparator input the fitted detector puts nearest target."""
    best = None
    for select in range(CELLS):
        for swap in (0, 1):
            for code in range(1 << BITS):
                codes = [MID_CODE] * CELLS
                codes[select] = code
                predicted = (gain if swap else -gain) * model.difference(codes, select) + intercepts[select, swap]
                if best is None or abs(predicted - target) < best[0]:
                    best = (abs(predicted - target), select, swap, codes, predicted)
    return best[1:]


def sensor_output(sensor, side):
    """Output index read by the sensor of pair sensor (0 or 90) on side."""
    return SENSORS.index(sensor) + 2 * int(side)


def sensor_config(frame):
    """Side and swap of the sensors in a refit or check frame, or None before their averages have settled."""
    if frame < SENSOR_FIRST_FRAME:
        return None
    index = (frame - SENSOR_FIRST_FRAME) % 4
    return index >> 1, index & 1


def flip_bisection(decide, configurations, span=FLIP_SPAN, steps=FLIP_STEPS):
    """Flip point of each (sensor, side, swap) in input volts from mid-supply, by bisection.

    decide(levels) gives every configuration's decision with its input at
    mid-supply plus levels[configuration]. Straight, a high decision means the
    input is above the flip point; swapped, below it. A flip point that stays
    at an end of the span fails.
    """
    brackets = {configuration: [-span, span] for configuration in configurations}
    for _ in range(steps):
        levels = {configuration: sum(bracket) / 2 for configuration, bracket in brackets.items()}
        decisions = decide(levels)
        for configuration, bracket in brackets.items():
            above = bool(decisions[configuration]) != bool(configuration[2])
            bracket[1 if above else 0] = levels[configuration]
    flips = {}
    for configuration, (lower, upper) in brackets.items():
        if lower <= -span or upper >= span:
            raise MeasureError(f"sensor {configuration[0]} side {configuration[1]} swap {configuration[2]}: flip "
                               f"point beyond {span * 1e3:.0f} mV of mid-supply")
        flips[configuration] = (lower + upper) / 2
    return flips


def sensor_flip_points(folder, vdd, cells=None, names=None, cancel=None):
    """Flip points of both sensors at every side and swap, from the sensors alone with DC inputs.

    A set cancel event stops the bisection before its next run.
    """
    sensor = (names or {}).get("duty_sensor", {})
    configurations = [(phase, side, swap) for phase in SENSORS for side in (0, 1) for swap in (0, 1)]
    strobe = FIRST_EDGE + (FLIP_STROBES - 1) * T_REF
    stop = strobe + SENSOR_READ + 0.1e-9

    def decide(levels):
        if cancel is not None and cancel.is_set():
            raise BenchError("sensor flip runs cancelled")
        decide.runs += 1
        lines = ["* sensors alone, each input at mid-supply plus its level"]
        if cells:
            lines += [cells.rstrip("\n")]
        lines += ["Vsup vdd 0 {vdd}", "Ven en 0 {vdd}", "Vbench vddb 0 {vdd}",
                  f"Vref ref_source 0 pulse(0 {{vdd}} {FIRST_EDGE - 10e-12:.6g} 20p 20p {T_REF / 2 - 20e-12:.6g} "
                  f"{T_REF:.6g})",
                  "Rref ref_source ref_in 200",
                  "xref_first 0 vddb ref_in ref_mid INVx2_ASAP7_75t_R",
                  "xref_second 0 vddb ref_mid ref INVx2_ASAP7_75t_R"]
        lines += [f"Cw_{net} {net} 0 {{wire_cap}}" for net in ("ref", "ref_mid", "ref_in")]
        for index, (phase, side, swap) in enumerate(configurations):
            lines += [f"Vin{index} in{index} 0 {{vdd/2+{levels[(phase, side, swap)]:.6e}}}",
                      f"xf{index} vdd 0 en ref in{index} in{index} {'vdd' if side else '0'} {'vdd' if swap else '0'} "
                      f"dec{index} {sensor.get(phase, 'duty_sensor')}",
                      f"Cdec{index} dec{index} 0 {DECISION_LOAD:.3g}"]
        lines += [".options klu abstol=1e-9", f".tran 1p {stop:.6g} 0 {decks.STEP_MARK}"]
        waves = decks.run_with_retry(f"flip{decide.runs}", "\n".join(lines),
                                     [f"v(dec{index})" for index in range(len(configurations))], folder,
                                     FLIP_STEPS_TRIED, bench="trim")
        decisions = {}
        for index, configuration in enumerate(configurations):
            level = float(np.interp(strobe + SENSOR_READ, waves.time, waves[f"v(dec{index})"]))
            if RAIL_MARGIN * vdd < level < (1 - RAIL_MARGIN) * vdd:
                raise MeasureError(f"sensor flip run {decide.runs}: decision of {configuration} at {level:.3f} V "
                                   "is not a logic level")
            decisions[configuration] = level > vdd / 2
        return decisions

    decide.runs = 0
    os.makedirs(folder, exist_ok=True)
    return flip_bisection(decide, configurations)


def sensor_offsets_pct(flips, shape, vdd):
    """Sensor flip points as DutyModel offsets: percent of duty at the mid-level crossings, output by output.

    The sensor averages the output, so its flip point in crossing duty is
    its flip point in mean level less the output's mean level over its
    crossing duty (shape).
    """
    offsets = np.zeros((CELLS, 2))
    for (phase, side, swap), flip in flips.items():
        output = sensor_output(phase, side)
        offsets[output, swap] = flip / vdd * 100 - shape[output]
    return offsets


def frame_readings(waves, frames, vdd):
    """Comparator input before each frame's strobe and the decision it gave."""
    time = waves.time
    strobes = crossings(time, waves["v(xdet.strobe)"], vdd / 2, edge="rise")
    difference = waves["v(xdet.vp)"] - waves["v(xdet.vq)"]
    decision = waves["v(decision)"]
    readings = []
    for frame in frames:
        edge = window_end(frame)
        found = strobes[(strobes > edge - 0.1e-9) & (strobes < edge + STROBE_SEARCH)]
        if found.size != 1:
            raise MeasureError(f"frame {frame}: {found.size} strobes after the reference edge at {edge:.4g} s")
        read = found[0] + READ_DELAY
        if read > time[-1]:
            raise MeasureError(f"frame {frame}: run ends before the decision is read")
        level = float(np.interp(read, time, decision))
        if RAIL_MARGIN * vdd < level < (1 - RAIL_MARGIN) * vdd:
            raise MeasureError(f"frame {frame}: decision at {level:.3f} V is not a logic level")
        readings.append((float(np.interp(found[0] - 5e-12, time, difference)), level > vdd / 2))
    return readings


def fit_rows(waves, frames, configurations, vdd):
    """Rows (select, swap, P - Q, comparator input, decision) for offset_fit, and each frame's edge times."""
    if len(frames) != len(configurations):
        raise BenchError(f"{len(frames)} frames against {len(configurations)} selects and swaps")
    edges = rising_edges(waves, vdd)
    rows, phases = [], []
    for frame, (select, swap), (comparator, high) in zip(frames, configurations, frame_readings(waves, frames, vdd)):
        difference, frame_phases = window_difference(edges, frame, select)
        rows.append((select, swap, difference, comparator, high))
        phases.append(frame_phases)
    return rows, phases


def window_difference(edges, frame, select):
    """P - Q at select k over the frame's integration window."""
    phases = edge_phases(edges, window_start(frame), window_end(frame))
    intervals = spacing_intervals(phases)
    return float(intervals[select] - intervals[(select + 1) % CELLS]), phases


# one seed or corner

def step_starts():
    """Starts of the step slots 1 to 12; every slot but the first begins 50 ps before a reference edge or
    halfway between two."""
    return [0.0] + [STEP_FIRST_END + index * STEP_SLOT for index in range(STEP_SLOTS - 2)]


def step_windows():
    starts = step_starts()
    ends = starts[1:] + [starts[-1] + STEP_SLOT]
    return [(max(start + STEP_SETTLE, STEP_FIRST_END - STEP_SLOT / 2), end) for start, end in zip(starts, ends)]


def characterise_schedule():
    starts = step_starts()
    states = [state_levels(step_codes(slot), duty_codes=step_codes(slot)) for slot in range(1, STEP_SLOTS)]
    if step_windows()[-1][1] > frame_code_start(OFFSET_FIRST_FRAME):
        raise BenchError("trim steps do not fit before the first offset frame")
    offset_frames = []
    for select in range(CELLS):
        for swap in (0, 1):
            offset_frames.append((select, swap, 0))
    offset_frames += list(SLOPE_FRAMES)
    for index, (select, swap, move) in enumerate(offset_frames):
        codes = [MID_CODE] * CELLS
        codes[select] += move
        starts.append(frame_code_start(OFFSET_FIRST_FRAME + index))
        states.append(state_levels(codes, select, swap))
    frames = [OFFSET_FIRST_FRAME + index for index in range(len(offset_frames))]
    return starts, states, frames, offset_frames


CHECK_MOVES = (-1, 0, 1)
SEED_MOVES = (0,)


def check_schedule(codes, selects=range(CELLS), moves=CHECK_MOVES, duty_codes=(MID_CODE,) * CELLS):
    """Every selected cell at its code (and by default one either side), straight and swapped, a frame each.

    The duty codes stay put, and from SENSOR_FIRST_FRAME on every frame
    also takes the sensors at one side and swap (sensor_config).
    """
    if 0 not in moves:
        raise BenchError("the check frames must hold the codes found, for spacing and duty")
    starts = []
    states = []
    checks = []
    for select in selects:
        for move in moves:
            for swap in (0, 1):
                trial = list(codes)
                trial[select] = min(max(trial[select] + move, 0), (1 << BITS) - 1)
                frame = len(starts)
                side, sensor_swap = sensor_config(frame) or (0, 0)
                starts.append(frame_code_start(frame))
                states.append(state_levels(trial, select, swap, duty_codes, side, sensor_swap))
                checks.append((frame, trial, select, swap, move))
    return starts, states, checks


def refitted_offsets(model, codes, phases):
    """Edge offsets at mid code that put the model's edges at the codes found where they were measured."""
    phases = np.asarray(phases, dtype=float)
    if phases.shape != (CELLS,) or not np.all(np.isfinite(phases)):
        raise MeasureError(f"need four measured edge times, got {phases}")
    measured = phases - phases[0]
    predicted = model.edges(codes) - model.edges(codes)[0]
    return model.offsets + measured - predicted


def refitted_duty_base(measured_pct, duty_steps_pct, model, partner_falls, codes, duty_codes):
    """Duty errors at mid code (percent) that put the duty model on the duties measured at these codes."""
    measured_pct = np.asarray(measured_pct, dtype=float)
    if measured_pct.shape != (CELLS,) or not np.all(np.isfinite(measured_pct)):
        raise MeasureError(f"need four measured duties, got {measured_pct}")
    moved = DutyModel(np.zeros(CELLS), duty_steps_pct, np.zeros((CELLS, 2))).duty(duty_codes) - 50
    return measured_pct - 50 - moved - duty_shift_pct(model, partner_falls, codes)


def save_figures(path, model, duty_model, comparator_offset, bracket, gain):
    figures = model.figures()
    figures.update(duty_model.figures())
    figures["comparator_offset_mv"] = comparator_offset * 1e3
    figures["comparator_bracket_mv"] = [None if value is None else value * 1e3 for value in bracket]
    figures["gain_mv_per_ps"] = gain * 1e-9
    with open(path, "w") as handle:
        json.dump(figures, handle, indent=1)


def logic_search(folder, name, model, duty, comparator_offset, bracket, gain):
    """The logic's whole trim (spacing, then duty) in Icarus on the models.

    duty holds the duty errors at mid code, the duty steps, the sensors'
    offsets and the partner fall steps. The errors are moved to the spacing
    codes that the search will end on before the logic sees them.
    """
    base_pct, duty_steps_pct, sensor_pct, partner_falls = duty
    codes, _, _ = search(model)
    duty_model = DutyModel(base_pct + duty_shift_pct(model, partner_falls, codes), duty_steps_pct, sensor_pct)
    figures = os.path.join(folder, f"figures_{name}.json")
    save_figures(figures, model, duty_model, comparator_offset, bracket, gain)
    result = trim_search.run(figures, os.path.join(folder, f"search_{name}.json"), os.path.join(folder, name))
    found = [int(code) for code in result["codes"]]
    if found != codes:
        raise BenchError(f"the logic's spacing codes {found} differ from the model's search {codes}")
    return result, duty_model


def run_check(simulator, name, codes, duty_codes, selects, thresholds, moves=CHECK_MOVES,
              steps=(LARGEST_STEP, FINE_STEP)):
    starts, states, checks = check_schedule(codes, selects, moves, duty_codes)
    stop = frame_stop(checks[-1][0])
    return simulator.transient(name, schedule_parameters(starts, states, stop), stop, thresholds, steps), checks


def transient_steps(name, corner, cells=None):
    """Largest steps that a run tries in turn: the finer one alone where the run is known to stall."""
    if not cells and name in FINE_START.get(corner, ()):
        return (FINE_STEP,)
    return (LARGEST_STEP, FINE_STEP)


def run_trim(folder, vdd, cells=None, names=None, label="trim", thresholds=(), split=False, moves=CHECK_MOVES,
             corner="", parallel_flips=False):
    """Every figure of one circuit in one ngspice process, with the sensors' flip points from runs of their own.

    With split, a second process of the same circuit (no mismatch) takes half
    of the final decisions, to halve the wall time. moves are the code steps
    of the check frames around the codes found: one LSB either side for the
    decisions run outside CI, the codes found alone otherwise. With
    parallel_flips, the flip point runs go on in a thread of their own from
    the start, since nothing before the search needs them.
    """
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, "trim.sp")
    with open(deck, "w") as handle:
        handle.write(deck_text(f"{label}: delay pairs, output pairs, duty sensors and phase detector", cells, names))
    if split and cells:
        raise BenchError("a circuit with mismatch stays in one ngspice process")

    flip_arguments = (os.path.join(folder, "sensors"), vdd, cells, names, threading.Event())
    flip_pool = ThreadPoolExecutor(max_workers=1) if parallel_flips else None
    pending_flips = flip_pool.submit(sensor_flip_points, *flip_arguments) if flip_pool else None
    simulator = None
    helper = None
    try:
        simulator = Simulator(folder, deck)

        # steps, detector offsets and the outputs at mid code
        starts, states, frames, offset_frames = characterise_schedule()
        stop = frame_stop(frames[-1], sensors=False)
        waves = simulator.transient("characterise", schedule_parameters(starts, states, stop), stop, thresholds,
                                    transient_steps("characterise", corner, cells))
        edges = rising_edges(waves, vdd)
        falls = falling_edges(waves, vdd)
        windows = step_windows()
        first = edge_phases(edges, *windows[0])
        mid_frames = [frame for frame, (_, _, move) in zip(frames, offset_frames) if move == 0]
        middle = [edge_phases(edges, window_start(frame), window_end(frame), first[0]) for frame in mid_frames]
        baseline = np.mean(middle, axis=0)
        slot_phases = [baseline] + [edge_phases(edges, start, end, first[0]) for start, end in windows]
        steps = trim_steps(slot_phases)
        fall_baseline = np.mean([fall_phases(falls, window_start(frame), window_end(frame), phases)
                                 for frame, phases in zip(mid_frames, middle)], axis=0)
        slot_falls = [fall_baseline] + [fall_phases(falls, start, end, phases)
                                        for (start, end), phases in zip(windows, slot_phases[1:])]
        duty_steps_pct, partner_falls = duty_steps(slot_falls)
        offsets = baseline - baseline[0] - np.arange(CELLS) * PERIOD / 4
        before = spacing_error_deg(baseline)
        crossing, area = output_duties(waves, vdd, mid_frames)
        base_pct = crossing - 50
        shape = area - crossing

        offset_rows, _ = fit_rows(waves, frames, [(select, swap) for select, swap, _ in offset_frames], vdd)
        detector_offsets, gain, comparator_offset, bracket, intercepts = offset_fit(offset_rows)
        model = TrimModel(PERIOD, steps, offsets, detector_offsets)

        # comparator offset, one frame a run
        for step in range(BISECTION_STEPS):
            target = bisection_target(bracket)
            select, swap, codes, predicted = bisection_frame(model, gain, intercepts, target)
            stop = frame_stop(0, sensors=False)
            parameters = schedule_parameters([0.0], [state_levels(codes, select, swap)], stop)
            waves = simulator.transient(f"offset{step}", parameters, stop, thresholds)
            (row,), _ = fit_rows(waves, [0], [(select, swap)], vdd)
            comparator, high = row[3:]
            print(f"{label}: offset frame {step}, select {select} swap {swap} code {codes[select]}: comparator "
                  f"{comparator * 1e3:+.2f} mV (predicted {predicted * 1e3:+.2f}), decision {int(high)}",
                  file=sys.stderr)
            offset_rows.append(row)
            detector_offsets, gain, comparator_offset, bracket, intercepts = offset_fit(offset_rows)
            model = TrimModel(PERIOD, steps, offsets, detector_offsets)

        # sensors' flip points
        flips = pending_flips.result() if pending_flips else sensor_flip_points(*flip_arguments)
        sensor_pct = sensor_offsets_pct(flips, shape, vdd)
        print(f"{label}: sensor flip points (mV) " + ", ".join(f"{phase}/{side}/{swap} {flip * 1e3:+.2f}"
                                                               for (phase, side, swap), flip in flips.items()),
              file=sys.stderr)
        write_rows(os.path.join(folder, "offset_frames.csv"),
                   ["select", "swap", "difference_ps", "comparator_mv", "high"],
                   [(s, w, d * 1e12, c * 1e3, int(h)) for s, w, d, c, h in offset_rows])

        # the logic's search on those figures
        result, duty_model = logic_search(folder, "search", model, (base_pct, duty_steps_pct, sensor_pct, partner_falls),
                                          comparator_offset, bracket, gain)
        first_codes = [int(code) for code in result["codes"]]
        first_duty = [int(code) for code in result["duty_codes"]]

        # The models are linear about mid code, and the codes found may lie far from it. So the codes found are
        # taken on transistors, the models are fitted again there (edge offsets and duty errors at those codes,
        # detector with those frames added), and the search runs again from reset.
        refit = run_check(simulator, "refit", first_codes, first_duty, range(CELLS), thresholds, SEED_MOVES,
                          transient_steps("refit", corner, cells))
        rows, phases = fit_rows(refit[0], [frame for frame, *_ in refit[1]],
                                [(select, swap) for _, _, select, swap, _ in refit[1]], vdd)
        offset_rows += rows
        detector_offsets, gain, comparator_offset, bracket, intercepts = offset_fit(offset_rows)
        model = TrimModel(PERIOD, steps, refitted_offsets(model, first_codes, np.mean(phases, axis=0)),
                          detector_offsets)
        measured, _ = output_duties(refit[0], vdd, [frame for frame, *_ in refit[1]])
        base_pct = refitted_duty_base(measured, duty_steps_pct, model, partner_falls, first_codes, first_duty)
        result, duty_model = logic_search(folder, "refit", model, (base_pct, duty_steps_pct, sensor_pct, partner_falls),
                                          comparator_offset, bracket, gain)
        codes = [int(code) for code in result["codes"]]
        duty_codes = [int(code) for code in result["duty_codes"]]
        print(f"{label}: codes {first_codes} and duty {first_duty}, after the refit {codes} and {duty_codes}",
              file=sys.stderr)

        # decisions, spacing and duty at the codes found (the refit's frames serve when it found them again)
        if codes == first_codes and duty_codes == first_duty and tuple(moves) == SEED_MOVES and not split:
            runs = [refit]
        elif split:
            helper_folder = os.path.join(folder, "second")
            os.makedirs(helper_folder, exist_ok=True)
            helper = Simulator(helper_folder, deck)
            with ThreadPoolExecutor(max_workers=spicerun.worker_count(2)) as pool:
                first = pool.submit(run_check, simulator, "check_a", codes, duty_codes, (0, 1), thresholds, moves)
                second = pool.submit(run_check, helper, "check_b", codes, duty_codes, (2, 3), thresholds, moves)
                runs = [first.result(), second.result()]
        else:
            runs = [run_check(simulator, "check", codes, duty_codes, range(CELLS), thresholds, moves,
                              transient_steps("check", corner, cells))]
    finally:
        flip_arguments[-1].set()
        if flip_pool is not None:
            flip_pool.shutdown(wait=True)
        if simulator is not None:
            simulator.close()
        if helper is not None:
            helper.close()

    counts = {"detector": 0, "sensor": 0}
    spacing = []
    duty = []
    rows = []
    for waves, checks in runs:
        check_frames(waves, checks, vdd, model, duty_model, duty_codes, label, rows, spacing, duty, counts)
    write_rows(os.path.join(folder, "check_frames.csv"),
               ["frame", "code0", "code90", "code180", "code270", "select", "swap", "move", "difference_ps",
                "comparator_mv", "high", "expected", "side", "sensor_swap", "sensor0", "expected0", "sensor90",
                "expected90"], rows)

    return {
        "spacing_error_deg": max(spacing),
        "duty_error_pct": abs(worst_magnitude(duty)),
        "lsb_ps": largest_lsb(steps) * 1e12,
        "range_ps": smallest_range(steps) * 1e12,
        "duty_lsb_pct": largest_duty_lsb(duty_steps_pct),
        "duty_range_pct": smallest_duty_range(duty_steps_pct),
        "passes": result["passes"],
        "search_cycles": result["cycles"],
        "decision_disagreements": counts["detector"],
        "sensor_disagreements": counts["sensor"],
        "saturated": int(result["saturated"]),
        "spacing_before_deg": before,
        "duty_before_pct": float(np.max(np.abs(crossing - 50))),
        "comparator_offset_mv": comparator_offset * 1e3,
        "sensor_offset_mv": max(abs(flip) for flip in flips.values()) * 1e3,
        "codes": codes,
        "duty_codes": duty_codes,
    }


def check_frames(waves, checks, vdd, model, duty_model, duty_codes, label, rows, spacing, duty, counts):
    """Detector and sensor decisions against the search's models, and spacing and duty in the frames at the codes
    found."""
    edges = rising_edges(waves, vdd)
    readings = frame_readings(waves, [frame for frame, *_ in checks], vdd)
    sensors = sensor_readings(waves, [frame for frame, *_ in checks], vdd)
    for (frame, trial, select, swap, move), (comparator, high), sensed in zip(checks, readings, sensors):
        expected = model.decision(trial, select, swap)
        difference, phases = window_difference(edges, frame, select)
        row = [frame, *trial, select, swap, move, difference * 1e12, comparator * 1e3, int(high), int(expected)]
        if high != expected:
            counts["detector"] += 1
            print(f"{label}: cell {PHASES[select]} at code {trial[select]}, swap {swap}: decision {int(high)}, "
                  f"the search expects {int(expected)}", file=sys.stderr)
        config = sensor_config(frame)
        if config is None or move != 0:
            row += ["", "", "", "", "", ""]
        else:
            side, sensor_swap = config
            row += [side, sensor_swap]
            for phase, decision in zip(SENSORS, sensed):
                output = sensor_output(phase, side)
                expected = duty_model.decision(duty_codes, output, sensor_swap)
                row += [int(decision), int(expected)]
                if decision != expected:
                    counts["sensor"] += 1
                    print(f"{label}: sensor of out{PHASES[output]}, swap {sensor_swap}: decision {int(decision)}, "
                          f"the search expects {int(expected)}", file=sys.stderr)
        rows.append(row)
        if move == 0:
            spacing.append(spacing_error_deg(phases))
            for phase in PHASES:
                duty.extend(duty_errors_pct(waves.time, waves[f"v(out{phase})"], vdd / 2,
                                            window_start(frame), window_end(frame)))


def sensor_readings(waves, frames, vdd):
    """Both sensors' decisions after the strobe that closes each frame."""
    readings = []
    for frame in frames:
        read = window_end(frame) + SENSOR_READ
        if read > waves.time[-1]:
            raise MeasureError(f"frame {frame}: run ends before the sensors' decisions are read")
        levels = [float(np.interp(read, waves.time, waves[f"v(duty_decision{phase})"])) for phase in SENSORS]
        for phase, level in zip(SENSORS, levels):
            if RAIL_MARGIN * vdd < level < (1 - RAIL_MARGIN) * vdd:
                raise MeasureError(f"frame {frame}: sensor {phase} decision at {level:.3f} V is not a logic level")
        readings.append([level > vdd / 2 for level in levels])
    return readings


def write_rows(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        writer.writerows(rows)


FIGURES = ("spacing_error_deg", "duty_error_pct", "lsb_ps", "range_ps", "duty_lsb_pct", "duty_range_pct", "passes",
           "search_cycles", "decision_disagreements", "sensor_disagreements", "saturated", "spacing_before_deg",
           "duty_before_pct", "comparator_offset_mv", "sensor_offset_mv")


def corner_run(decisions=False):
    corner = spicerun.corner()
    folder = spicerun._environment("SIGNOFF_DIR")

    # The decisions one LSB either side of the codes found take 16 more
    # frames, about 6 CPU minutes a corner, so CI takes the codes found alone.
    figures = run_trim(os.path.join(folder, "trim"), corner["vdd"], split=decisions,
                       moves=CHECK_MOVES if decisions else SEED_MOVES, corner=corner["name"],
                       parallel_flips=spicerun.worker_count(2) == 2)
    print(f"trim: codes {figures['codes']}, duty codes {figures['duty_codes']}", file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]:.4g}")
    print(f"cpu_min = {spicerun.cpu_minutes():.2f}")


def seed_run(seed, vdd, folder, netlist, parallel_flips=False):
    record = []
    cells, names = mismatch_cells(netlist, seed, record)
    seed_folder = os.path.join(folder, f"seed{seed:02d}")
    os.makedirs(seed_folder, exist_ok=True)
    write_rows(os.path.join(seed_folder, "delvtrand.csv"), ["device", "sigma_v", "delvtrand_v"], record)

    # Read back the first device of every block and of one kit inverter.
    chosen = {}
    for device, _, value in record:
        block = device.split(".")[0] + ("_kit" if device.count(".") > 1 else "")
        chosen.setdefault(block, (device_path(device), value))
    return run_trim(seed_folder, vdd, cells, names, label=f"seed {seed}", thresholds=list(chosen.values()),
                    moves=SEED_MOVES, parallel_flips=parallel_flips)


def device_path(name):
    """ngspice's name for a device inside subcircuit instances, from instance.device."""
    return "n." + name.lower()


def seed_list(text):
    """Seeds from TRIM_SEEDS: numbers and ranges such as 1-10 or 1,2,5."""
    seeds = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*(\d+)\s*(?:-\s*(\d+)\s*)?", part)
        if not match:
            raise BenchError(f"TRIM_SEEDS must hold seeds and ranges such as 1-10 or 1,2,5, got {text!r}")
        low = int(match.group(1))
        high = int(match.group(2) or low)
        if not 1 <= low <= high:
            raise BenchError(f"TRIM_SEEDS holds an empty or zero range: {part!r}")
        seeds += range(low, high + 1)
    if len(set(seeds)) != len(seeds):
        raise BenchError(f"TRIM_SEEDS names a seed twice: {text!r}")
    return tuple(seeds)


def mismatch_run():
    corner = spicerun.corner()
    folder = spicerun._environment("SIGNOFF_DIR")
    with open(spicerun._environment("SIGNOFF_NETLIST")) as handle:
        netlist = handle.read()
    seeds = seed_list(os.environ["TRIM_SEEDS"]) if "TRIM_SEEDS" in os.environ else SEEDS
    workers = int(os.environ.get("TRIM_WORKERS", min(len(seeds), WORKERS)))
    if not 1 <= workers <= WORKERS:
        raise BenchError(f"TRIM_WORKERS must be 1 to {WORKERS}, got {workers}")
    workers = spicerun.worker_count(workers)
    parallel_flips = spicerun.worker_count(2 * workers) == 2 * workers
    print(f"trim_mismatch: seeds {', '.join(map(str, seeds))} in {workers} workers"
          + (", each with its flip point runs alongside" if parallel_flips else ""), file=sys.stderr)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {seed: pool.submit(seed_run, seed, corner["vdd"], folder, netlist, parallel_flips) for seed in seeds}
        results = {}
        failures = []
        for seed, future in futures.items():
            try:
                results[seed] = future.result()
            except Exception as error:
                failures.append(f"seed {seed}: {error}")
    if failures:
        raise BenchError(f"{len(failures)} of {len(seeds)} seeds failed:\n" + "\n".join(failures))

    for seed, figures in results.items():
        print(f"trim_mismatch: seed {seed} codes {figures['codes']}, duty codes {figures['duty_codes']}",
              file=sys.stderr)
        for name in FIGURES:
            print(f"seed{seed:02d}_{name} = {figures[name]:.4g}")
    print(f"spacing_error_deg = {max(figures['spacing_error_deg'] for figures in results.values()):.4g}")
    print(f"duty_error_pct = {max(figures['duty_error_pct'] for figures in results.values()):.4g}")
    print(f"lsb_ps = {max(figures['lsb_ps'] for figures in results.values()):.4g}")
    print(f"range_ps = {min(figures['range_ps'] for figures in results.values()):.4g}")
    disagreeing = [seed for seed, figures in results.items()
                   if figures["decision_disagreements"] or figures["sensor_disagreements"]]
    print(f"disagreeing_seeds = {len(disagreeing)}")
    if disagreeing:
        print("seeds whose decisions disagree with the search: " + ", ".join(str(seed) for seed in disagreeing))
    print(f"cpu_min = {spicerun.cpu_minutes():.2f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--mismatch", action="store_true",
                        help="fixed DELVTRAND seeds at this corner: 1 and 2, or those of TRIM_SEEDS")
    parser.add_argument("--decisions", action="store_true", help="decisions one LSB either side of the codes too")
    args = parser.parse_args()
    if args.mismatch:
        mismatch_run()
    else:
        corner_run(args.decisions)


if __name__ == "__main__":
    try:
        main()
    except (spicerun.SimulationError, MeasureError, BenchError, RuntimeError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
