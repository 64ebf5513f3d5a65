"""Deck pieces that several benches share: sources, the ring with its loads, the chip top, and stall retries."""

import os
import sys

import numpy as np

import measure
import spicerun

F_REF = 312.5e6
T_REF = 1 / F_REF

# Supply and code ramps

# Every run ramps the supply and each high code from 0, so the operating point
# is the trivial all-zero one. A biased one fails to converge for the whole top
# at tt and for the loop core at ff.
RAMP_TIME = 100e-12
RAMP = f"pwl(0 0 {RAMP_TIME:.6g} {{vdd}})"


def bits(value, width):
    """Most significant bit first."""
    return [(value >> bit) & 1 for bit in range(width - 1, -1, -1)]


def level(bit):
    return RAMP if bit else "0"


def step(at, rise=20e-12):
    return f"pwl(0 0 {at:.6g} 0 {at + rise:.6g} {{vdd}})"


# Stall retries

# The kit cells' extracted nets (ohm-level resistors with attofarad
# capacitors) stall ngspice with "Timestep too small" now and then, mostly at
# ff and on sharp enable edges. Such a run is repeated at the next finer step.
STALL = "imestep too small"
STEP_MARK = "@step@"


def run_with_retry(name, body, probes, folder, steps, bench="bench"):
    """Run with STEP_MARK replaced by each step in turn until one does not stall."""
    for index, largest in enumerate(steps):
        label = name if index == 0 else f"{name}_retry{index}"
        text = largest if isinstance(largest, str) else f"{largest:.4g}"
        try:
            waves = spicerun.run(label, body.replace(STEP_MARK, text), probes, folder=os.path.join(folder, label))
            waves.step = largest
            return waves
        except spicerun.SimulationError as error:
            if STALL not in str(error) or index == len(steps) - 1:
                raise
            print(f"{bench}: {label} stalled at a {text} step, repeated with a finer one", file=sys.stderr)


# Reference clock

def reference_source(delay, shift=0.0):
    """312.5 MHz with 20 ps edges through a source resistance and two kit inverters on the bench supply.

    Kit inverters in place of a kit buffer: the buffers' extracted nets hold
    1e-5 ohm resistors, which multiply ngspice's Newton iterations.
    """
    high = T_REF / 2 - 20e-12
    return "\n".join([
        f"Vbench vddb 0 {RAMP}",
        f"Vref ref_source 0 pulse(0 {{vdd}} {delay + shift - 10e-12:.6g} 20p 20p {high:.6g} {T_REF:.6g})",
        "Rref ref_source ref_in 200",
        "xref_first 0 vddb ref_in ref_mid INVx2_ASAP7_75t_R",
        "xref_second 0 vddb ref_mid ref INVx2_ASAP7_75t_R",
        *(f"Cw_{name} {name} 0 {{wire_cap}}" for name in ("ref", "ref_mid", "ref_in")),
    ])


# Ring with the loads it has in the chip

RING_RELEASE = 300e-12
RING_EDGE = 50e-12

RING_LOADS = """
* Phase path
xdelay0 vdd 0 p0 p180 d0 d180 mid mid0 mid0 mid0 mid0 mid0 mid mid0 mid0 mid0 mid0 mid0 delay_pair
xdelay90 vdd 0 p90 p270 d90 d270 mid mid0 mid0 mid0 mid0 mid0 mid mid0 mid0 mid0 mid0 mid0 delay_pair
xout0 vdd 0 vdd d0 d180 out0 out180 mid mid0 mid0 mid0 mid0 mid0 mid mid0 mid0 mid0 mid0 mid0 output_pair
xout90 vdd 0 vdd d90 d270 out90 out270 mid mid0 mid0 mid0 mid0 mid0 mid mid0 mid0 mid0 mid0 mid0 output_pair
Cout0 out0 0 20f
Cout90 out90 0 20f
Cout180 out180 0 20f
Cout270 out270 0 20f
vmid mid 0 {ramp}
vmid0 mid0 0 0

* Prescaler tap on p0 and equal dummy taps on the other quadrature phases
xtap0 0 vdd p0 clk_pre INVx2_ASAP7_75t_R
xtap90 0 vdd p90 tap90 INVx2_ASAP7_75t_R
xtap180 0 vdd p180 tap180 INVx2_ASAP7_75t_R
xtap270 0 vdd p270 tap270 INVx2_ASAP7_75t_R
Ctap90 tap90 0 0.4f
Ctap180 tap180 0 0.4f
Ctap270 tap270 0 0.4f
xprescaler vdd 0 vdd clk_pre 0 pre_out prescaler
Cpre_out pre_out 0 1f

* Wire loads
""" + "\n".join(f"Cw_{name} {name} 0 {{wire_cap}}" for name in (
    "p0", "p45", "p90", "p135", "p180", "p225", "p270", "p315", "d0", "d90", "d180", "d270",
    "clk_pre", "tap90", "tap180", "tap270", "pre_out"))


def ring_deck(band, vctrl, stop, vcentre="{vdd/2}"):
    """The ring with its chip loads, released from the parked state at RING_RELEASE.

    vctrl and vcentre are source values (a number, a PWL or a parameter
    expression); the transient line carries STEP_MARK for its largest step.
    """
    band_sources = "\n".join(
        f"vband{bit} band{bit} 0 {level(code)}" for bit, code in zip(range(4, -1, -1), bits(band, 5))
    )
    return f"""
.include "{spicerun.project_file('spice/ring.sp')}"
.options klu
vsup vdd 0 {RAMP}
ven en 0 pwl(0 0 {RING_RELEASE - RING_EDGE:.6g} 0 {RING_RELEASE:.6g} {{vdd}})
vctrl vctrl 0 {vctrl}
vcentre vcentre 0 {vcentre}
{band_sources}
xring vdd 0 en vctrl vcentre band4 band3 band2 band1 band0 p0 p45 p90 p135 p180 p225 p270 p315 ring
{RING_LOADS.replace('{ramp}', RAMP)}
.tran 1p {stop:.6g} 0 {STEP_MARK}
"""


# Band staircase: vctrl stepped through the control window, times in periods
# of the band's slowest point
POINTS = 5
WINDOW_MARGIN = 0.18
START_UP_PERIODS = 2.5
SETTLE_PERIODS = 2
MEASURE_PERIODS = 2
STEPS_PER_PERIOD = 60

# Larger steps stall the kit inverters' extracted nets in some runs.
LARGEST_STEP = 4e-12


def control_levels(vdd):
    return np.linspace(WINDOW_MARGIN, vdd - WINDOW_MARGIN, POINTS)


def band_deck(band, levels, period, vcentre="{vdd/2}", settle_periods=SETTLE_PERIODS):
    """Deck body for one band, and the measurement windows along its vctrl staircase."""
    first = RING_RELEASE + (START_UP_PERIODS - settle_periods) * period
    dwell = (settle_periods + MEASURE_PERIODS) * period
    source, windows, stop = staircase(levels, first, dwell, settle_periods * period)
    return ring_deck(band, source, stop, vcentre), windows, min(period / STEPS_PER_PERIOD, LARGEST_STEP)


def staircase(levels, first, dwell, settle, ramp_to=None):
    """PWL corners holding each level for dwell from time first, and the windows (start + settle, end) to measure in."""
    corners = [(0.0, 0.0), (RAMP_TIME, levels[0] if ramp_to is None else ramp_to)]
    windows = []
    time = first
    for value in levels:
        corners.append((time, value))
        windows.append((time + settle, time + dwell))
        time += dwell
        corners.append((time - 10e-12, value))
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in corners) + ")", windows, time


def frequencies(waves, probe, windows, vdd):
    """Mean frequency of the rising edges of probe inside each window."""
    rising = measure.crossings(waves.time, waves[probe], vdd / 2, edge="rise")
    result = []
    for start, stop in windows:
        edges = rising[(rising >= start) & (rising <= stop)]
        if edges.size < 2:
            raise measure.MeasureError(f"only {edges.size} rising edges of {probe} in {start:.3g} to {stop:.3g} s")
        result.append(measure.frequency(edges))
    return result


# Chip top

TOP_INCLUDES = ("spice/ring.sp", "spice/quadclock.sp")

TOP_INPUTS = (["ref", "en_bias", "en_ring", "en_cp", "en_pfd", "en_out", "en_det", "en_duty"]
              + [f"band{bit}" for bit in range(4, -1, -1)] + [f"icode{bit}" for bit in range(4, -1, -1)]
              + ["gear", "preset1", "preset0", "en_centre", "centre_hold", "centre_preset",
                 "rstb", "preload", "div_p1", "div_p0", "div_s", "count_gate", "count_clear"]
              + [f"{code}{phase}_{bit}" for code in ("trim", "duty") for phase in (0, 180, 90, 270)
                 for bit in range(5, -1, -1)]
              + ["sel1", "sel0", "swap", "duty_sel1", "duty_swap", "mon_strobe"])
TOP_OUTPUTS = (["out0", "out90", "out180", "out270", "vctrl", "vcentre", "fb", "decision",
                "duty_decision0", "duty_decision90", "wide", "vc_high", "vc_low"]
               + [f"count{bit}" for bit in range(9, -1, -1)])
DIVIDER = {12: (0, 0, 0), 13: (0, 0, 1), 14: (0, 1, 0), 15: (0, 1, 1), 16: (1, 0, 0)}
TRIM_MID = 32


def top_includes():
    return "\n".join(f'.include "{spicerun.project_file(name)}"' for name in TOP_INCLUDES)


def top_instance(codes, cell="quadclock"):
    """The chip top with every code and enable port driven by a static or PWL source."""
    ports = ["vdd", "0"] + TOP_INPUTS + TOP_OUTPUTS
    if missing := [port for port in TOP_INPUTS if port != "ref" and port not in codes]:
        raise spicerun.SimulationError(f"top ports left undriven: {missing}")

    lines = ["xtop " + " ".join(ports) + " " + cell]
    for name, value in codes.items():
        lines.append(f"V{name} {name} 0 {value if isinstance(value, str) else level(value)}")
    for name in ("out0", "out90", "out180", "out270"):
        lines.append(f"Cload_{name} {name} 0 20f")
    for name in (["vctrl", "vcentre", "fb", "decision", "duty_decision0", "duty_decision90", "wide", "vc_high",
                  "vc_low"]
                 + [f"count{bit}" for bit in range(10)]):
        lines.append(f"Cw_{name} {name} 0 {{wire_cap}}")
    return "\n".join(lines)


def static_codes(band, icode, n, enables):
    """Codes for a run at one band, pump code and N in the normal gear, with vcentre preset to vdd/2 and the trims mid-range."""
    p1, p0, swallow = DIVIDER[n]
    codes = {f"band{4 - at}": bit for at, bit in enumerate(bits(band, 5))}
    codes |= {f"icode{4 - at}": bit for at, bit in enumerate(bits(icode, 5))}
    codes |= {"gear": 0, "preset1": 0, "preset0": 0, "preload": 1, "div_p1": p1, "div_p0": p0, "div_s": swallow}
    codes |= {"en_centre": 1, "centre_hold": 0, "centre_preset": 1}
    codes |= {"count_gate": 0, "count_clear": 1, "sel1": 0, "sel0": 0, "swap": 0, "en_det": 0, "mon_strobe": 0}
    codes |= {"en_duty": 0, "duty_sel1": 0, "duty_swap": 0}
    codes |= {f"{code}{phase}_{5 - at}": bit for code in ("trim", "duty") for phase in (0, 180, 90, 270)
              for at, bit in enumerate(bits(TRIM_MID, 6))}
    return codes | enables
