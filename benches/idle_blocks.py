"""Stand-ins for the blocks that the loop bench's whole-top runs hold idle, and the top that uses them.

`python3 benches/idle_blocks.py` writes benches/idle_top.sp from spice/quadclock.sp and the four
blocks' netlists in spice/.
"""

import os
import re
import sys

import numpy as np

BENCHES = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(BENCHES)
TOP_FILE = os.path.join(BENCHES, "idle_top.sp")
TOP = "quadclock"
STANDIN_TOP = "quadclock_idle"
SUFFIX = "_idle"
RAILS = ("vdd", "vss")


class StandinError(ValueError):
    pass


# Nets that move in the loop runs, and the nets held at each rail
#
# Found in a 20 ns transient at tt of the four blocks alone, held as in the
# loop runs (en_det, en_duty, count_gate and mon_strobe low, count_clear and
# en_centre high, every select low) from the supply ramp, with ref at
# 312.5 MHz, the outputs at 5 GHz, pre_out at 1.25 GHz and vcentre at its
# preset. From the ports that carry those nets, a net that a kept element
# reaches is live where it swings by more than 100 mV after the first
# nanosecond or rests more than 50 mV from both rails, and an element is kept
# where it reaches a live net. Every other net of a kept element rests within
# 50 mV of a rail and is tied to it. A live net keeps every device on it, so
# no gate load needs a capacitor in its place. The same run at ss and ff gave
# the same nets, apart from the detector's rt_x at ss (102 mV), which is kept
# live at every corner since no device more hangs on it.
BLOCKS = {
    "phase_detector": {
        "instances": 1,
        "live": ["clk", "clk_b", "clk_on", "ig_a", "in0", "in180", "in270", "in90", "rt_a", "rt_c", "rt_x",
                 "rt_y", "sb_a", "sb_b", "window_b"],
        "vdd": ["en_b", "k01_n", "k12_n", "k23_n", "k30_n", "strobe_b", "tick", "u0_n", "u1_n", "u2_n", "u3_n",
                "v0_n", "v1_n", "v2_n", "v3_n"],
        "vss": ["en_on", "end_dummy_a", "end_dummy_b", "integrate", "k01", "k12", "k23", "k30", "p_end_pass",
                "p_start_pass", "q_end_pass", "q_start_pass", "rt_b", "start_dummy_a", "start_dummy_b", "u0",
                "u1", "u2", "u3", "v0", "v1", "v2", "v3"],
    },
    "duty_sensor": {
        "instances": 2,
        "live": ["avg_a", "avg_a1", "avg_b", "avg_b1", "clk", "clk_b", "gate_a", "inp", "out", "outb", "sig",
                 "tail"],
        "vdd": ["dn", "dp", "en_b", "side_b", "swap_b"],
        "vss": ["gated", "inn", "refs", "side_on", "strobe", "swap_on"],
    },
    "ripple_counter": {
        "instances": 1,
        "live": ["clk", "clkb", "g1"],
        "vdd": ["gateb", "gclkb", "latch", "latchf"],
        "vss": ["enable"],
    },
    "vcentre_monitor": {
        "instances": 1,
        "live": ["h_tail", "l_tail", "ref_high", "ref_low", "vcentre"],
        "vdd": ["evaluateb", "h_sp", "h_sq"],
        "vss": ["evaluate", "l_sp", "l_sq"],
    },
}


# Netlist

def logical_lines(text):
    """Lines with '+' continuations joined and '*' and '$' comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = re.split(r"(?:^|\s)\$", raw, maxsplit=1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise StandinError(f"a continuation with no line before it: {raw!r}")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


class Subcircuit:
    def __init__(self, name, ports, parameters, elements):
        self.name, self.ports, self.parameters, self.elements = name, ports, parameters, elements


def element_nodes(words):
    """(nodes, the rest) of an element line's words after its name."""
    kind = words[0][0].lower()
    if kind == "n":
        count = 4
    elif kind in "rc":
        count = 2
    elif kind == "x":
        plain = [word for word in words[1:] if "=" not in word]
        count = len(plain) - 1
    else:
        raise StandinError(f"element {words[0]} is of a kind the stand-ins do not handle")
    if count < 1 or len(words) < count + 2:
        raise StandinError(f"element {words[0]} has too few words: {' '.join(words)!r}")
    return [word.lower() for word in words[1:count + 1]], words[count + 1:]


def subcircuits(text):
    """{name: Subcircuit} of every .subckt in a netlist."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise StandinError(f"subcircuit {current.name} has no .ends before {words[1]}")
            ports = [word.lower() for word in words[2:] if "=" not in word]
            parameters = [word for word in words[2:] if "=" in word]
            current = Subcircuit(words[1].lower(), ports, parameters, [])
        elif head == ".ends":
            if current is None:
                raise StandinError(f".ends outside a subcircuit: {line!r}")
            found[current.name] = current
            current = None
        elif current is not None:
            nodes, rest = element_nodes(words)
            current.elements.append((words[0], nodes, rest))
    if current is not None:
        raise StandinError(f"subcircuit {current.name} has no .ends")
    return found


def read_subcircuit(name, path=None):
    path = path or os.path.join(ROOT, "spice", f"{name}.sp")
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise StandinError(f"cannot read {path}: {error}") from None
    found = subcircuits(text)
    if name not in found:
        raise StandinError(f"{path} defines no subcircuit {name}")
    return found[name]


# Stand-ins

def held_rails(settings):
    """{net: rail} of the nets that a stand-in ties to a rail."""
    held = {}
    for rail in RAILS:
        for net in settings.get(rail, []):
            if net.lower() in held:
                raise StandinError(f"{net} is held at both rails")
            held[net.lower()] = rail
    return held


def split(block, live, held):
    """(kept, dropped) elements: an element is kept when any of its nodes is live.

    Every node of a kept element must be live, a rail or held at a rail, and
    no dropped element may reach a live net.
    """
    live = {net.lower() for net in live}
    nodes = {node for _, element, _ in block.elements for node in element}
    for net in sorted(live | set(held)):
        if net not in nodes:
            raise StandinError(f"{block.name}: no element reaches {net}")
    if both := sorted(live & set(held)):
        raise StandinError(f"{block.name}: {both} are both live and held")
    if rails := sorted((live | set(held)) & set(RAILS)):
        raise StandinError(f"{block.name}: the rails {rails} cannot be live or held")
    if not live & set(block.ports):
        raise StandinError(f"{block.name}: no port is live")

    kept, dropped = [], []
    for element in block.elements:
        (kept if live & set(element[1]) else dropped).append(element)
    for name, nodes_of, _ in kept:
        if loose := [node for node in nodes_of if node not in live and node not in held and node not in RAILS]:
            raise StandinError(f"{block.name}: kept {name} reaches {loose}, neither live nor held")
    if unused := sorted(set(held) - {node for _, nodes_of, _ in kept for node in nodes_of}):
        raise StandinError(f"{block.name}: held {unused} reach no kept element")
    return kept, dropped


def devices(elements, known=None):
    """Transistors among elements, a kit inverter as its two and a subcircuit of known as its own."""
    known = known or {}
    count = 0
    for name, nodes, rest in elements:
        kind = name[0].lower()
        if kind == "n":
            count += 1
        elif kind == "x":
            cell = [word for word in rest if "=" not in word][0].lower()
            if cell.startswith("invx"):
                count += 2
            elif cell in known:
                count += devices(known[cell].elements, known)
            else:
                raise StandinError(f"{name} instantiates {cell}, whose devices are not known")
    return count


def standin(block, settings, known=None):
    """The stand-in subcircuit's text, named with SUFFIX, and the counts of kept and dropped devices."""
    held = held_rails(settings)
    kept, dropped = split(block, settings["live"], held)
    lines = [" ".join([".subckt", block.name + SUFFIX] + block.ports + block.parameters)]
    for name, nodes, rest in kept:
        lines.append(" ".join([name] + [held.get(node, node) for node in nodes] + rest))
    lines.append(f".ends {block.name}{SUFFIX}")
    return "\n".join(lines), devices(kept, known), devices(dropped, known)


def standin_top(top_text, blocks=None):
    """The whole top with every idle block's instance on its stand-in, and the stand-ins, as one netlist."""
    blocks = blocks or {name: read_subcircuit(name) for name in BLOCKS}
    known = dict(blocks)
    known["ripple_counter_stage"] = read_subcircuit("ripple_counter_stage",
                                                    os.path.join(ROOT, "spice", "ripple_counter.sp"))
    lines = logical_lines(top_text)
    heads = [index for index, line in enumerate(lines) if line.lower().startswith(f".subckt {TOP} ")]
    if len(heads) != 1:
        raise StandinError(f"the top netlist holds {len(heads)} subcircuits named {TOP}")

    out, swapped = [], {}
    for line in lines[heads[0]:]:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            words[1] = STANDIN_TOP
        elif head == ".ends":
            out.append(f".ends {STANDIN_TOP}")
            break
        elif head[0] == "x" and words[-1].lower() in BLOCKS:
            swapped[words[-1].lower()] = swapped.get(words[-1].lower(), 0) + 1
            words[-1] = words[-1].lower() + SUFFIX
        out.append(" ".join(words))
    else:
        raise StandinError(f"subcircuit {TOP} has no .ends")

    for name, settings in BLOCKS.items():
        if swapped.get(name, 0) != settings["instances"]:
            raise StandinError(f"the top holds {swapped.get(name, 0)} {name} instances, the stand-ins expect "
                               f"{settings['instances']}")
    parts = ["\n".join(out)]
    for name, settings in BLOCKS.items():
        text, kept, dropped = standin(blocks[name], settings, known)
        parts.append(f"* {name}: {kept} devices kept, {dropped} dropped\n{text}")
    return "\n\n".join(parts)


# Held power

# Top nets at their level in the loop runs. The live inputs rest low, because
# a dropped device reaches none of them.
HELD_INPUTS = {"en_det": 0, "en_duty": 0, "count_gate": 0, "count_clear": 1, "mon_strobe": 0, "en_centre": 1,
               "sel1": 0, "sel0": 0, "swap": 0, "duty_sel1": 0, "duty_swap": 0,
               "ref": 0, "out0": 0, "out90": 0, "out180": 0, "out270": 0, "pre_out": 0}
HELD_STOP = 3e-9
HELD_WINDOW = 1e-9
HELD_STEP = 10e-12

# A stand-in may draw a little more than its block where a held net sits a
# few millivolts off its rail, but never more than this.
HELD_TOLERANCE = 1e-9


def instances(top_text):
    """(instance name, nets, subcircuit) of every idle block's instance in the top."""
    found = []
    for line in logical_lines(top_text):
        words = [word for word in line.split() if "=" not in word]
        if words[0][0].lower() == "x" and words[-1].lower() in BLOCKS:
            found.append((words[0].lower(), [word.lower() for word in words[1:-1]], words[-1].lower()))
    return found


def held_deck(top_text, ramp, vcentre, step_mark):
    """Deck body with each idle block and its stand-in on their own supplies, held, and the supply probes.

    ramp is the supply's source value; vcentre is the level it is preset to.
    """
    lines = [f'.include "{TOP_FILE}"']
    levels = dict(HELD_INPUTS)
    for net, level in levels.items():
        lines.append(f"V{net} {net} 0 {ramp if level else 0}")
    lines.append(f"Vvcentre vcentre 0 {vcentre:.6g}")
    driven = set(levels) | {"vcentre"}

    probes = []
    for name, nets, cell in instances(top_text):
        for form, subcircuit in (("full", cell), ("idle", cell + SUFFIX)):
            supply = f"vdd_{name}_{form}"
            mapped = []
            for net in nets:
                if net == "vdd":
                    mapped.append(supply)
                elif net == "vss":
                    mapped.append("0")
                elif net in driven:
                    mapped.append(net)
                else:
                    mapped.append(f"{net}_{name}_{form}")
                    lines.append(f"Cw_{net}_{name}_{form} {net}_{name}_{form} 0 {{wire_cap}}")
            lines.append(f"V{supply} {supply} 0 {ramp}")
            lines.append(" ".join([f"{name}_{form}"] + mapped + [subcircuit]))
            probes.append(f"i(v{supply})")
    lines.append(f".tran {step_mark} {HELD_STOP:.6g} 0 {step_mark} uic")
    return "\n".join(lines), probes


def held_current(waves, probes):
    """{instance: supply current of its dropped devices (A)}, from the last HELD_WINDOW of the held run."""
    time = np.asarray(waves.time, dtype=float)
    if time.size < 2 or time[-1] < HELD_STOP * (1 - 1e-6):
        raise StandinError("the held run ends before its stop time")
    inside = time >= time[-1] - HELD_WINDOW
    if inside.sum() < 2:
        raise StandinError("the held run has fewer than two points in its window")

    drawn = {}
    for probe in probes:
        values = np.asarray(waves[probe], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise StandinError(f"{probe} is not a finite record")
        drawn[probe] = -float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))

    currents = {}
    for probe in probes:
        name, form = probe[len("i(vvdd_"):-1].rsplit("_", 1)
        if form != "full":
            continue
        idle = f"i(vvdd_{name}_idle)"
        if idle not in drawn:
            raise StandinError(f"{name} has no stand-in current")
        currents[name] = drawn[probe] - drawn[idle]
        if currents[name] < -HELD_TOLERANCE:
            raise StandinError(f"{name}'s stand-in draws {-currents[name] * 1e9:.3g} nA more than the block held")
    if not currents:
        raise StandinError("the held run gave no block's current")
    return currents


def held_power_mw(currents, vdd):
    """Supply power of the dropped devices, in mW."""
    if not currents:
        raise StandinError("no held current to add")
    if not (isinstance(vdd, (int, float)) and np.isfinite(vdd) and vdd > 0):
        raise StandinError(f"vdd must be a positive number, got {vdd!r}")
    total = 0.0
    for name, current in currents.items():
        if not isinstance(current, (int, float)) or not np.isfinite(current):
            raise StandinError(f"{name}'s held current is not a number: {current!r}")
        total += current
    return vdd * total * 1e3


def wrapped(line, width=100):
    """A long line as SPICE continuation lines."""
    words, lines = line.split(), []
    if not words:
        return line
    current = words[0]
    for word in words[1:]:
        if len(current) + 1 + len(word) > width:
            lines.append(current)
            current = "+ " + word
        else:
            current += " " + word
    return "\n".join(lines + [current])


def generated():
    with open(os.path.join(ROOT, "spice", f"{TOP}.sp")) as handle:
        body = "\n".join(wrapped(line) for line in standin_top(handle.read()).splitlines())
    return (f"* Whole top with its idle blocks on stand-ins, for the loop bench's whole-top runs\n"
            f"* Generated by benches/idle_blocks.py from spice/{TOP}.sp and the blocks' own netlists\n\n"
            f"{body}\n")


def main():
    text = generated()
    with open(TOP_FILE, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
