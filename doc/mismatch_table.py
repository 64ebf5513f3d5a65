"""Per-seed table of the mismatch trim for the datasheet, from a trim_mismatch run's folder.

    python3 doc/mismatch_table.py build/mismatch/spec/trim_mismatch/tt COMMIT

Prints an RST list-table for pasting into the datasheet.
"""

import json
import math
import os
import re
import sys

from margin_table import limits

SEED_LINE = re.compile(r"seed(\d+)_(\w+)\s*=\s*(\S+)\s*$")
HEADINGS = (
    "Seed",
    "Spacing before, after (°)",
    "Duty before, after (%)",
    "Largest step, range (ps)",
    "Duty step, range (%)",
    "Comparator offset (mV)",
    "Largest detector offset (ps of P − Q)",
    "Search model's spacing (°)",
    "Codes, duty codes",
    "Against the search (detector, sensors)",
)
FIGURES = ("spacing_before_deg", "spacing_error_deg", "duty_before_pct", "duty_error_pct", "lsb_ps", "range_ps",
           "duty_lsb_pct", "duty_range_pct", "decision_disagreements", "sensor_disagreements")


class TableError(RuntimeError):
    pass


def row_limits():
    """Largest spacing and duty errors that the mismatch rows allow."""
    rows = limits()
    try:
        return rows["phase_spacing_mismatch"][1], rows["duty_cycle_mismatch"][1]
    except KeyError as missing:
        raise TableError(f"no limit for {missing}") from None


def read_log(path):
    """{seed: {figure: value}} from the bench's command.log."""
    seeds = {}
    try:
        with open(path) as handle:
            for line in handle:
                match = SEED_LINE.match(line)
                if not match:
                    continue
                seed, name, text = match.groups()
                try:
                    value = float(text)
                except ValueError:
                    raise TableError(f"{path}: cannot read {line.strip()!r}") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: cannot read {line.strip()!r}")
                seeds.setdefault(int(seed), {})[name] = value
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    if not seeds:
        raise TableError(f"{path}: no seed figures")
    for seed, figures in seeds.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise TableError(f"{path}: seed {seed} has no {', '.join(missing)}")
    return seeds


def read_json(path):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise TableError(f"{path}: {error}") from None


def comparator_text(offset, bracket):
    """The comparator's flip point, or the side it lies on where no frame decided the other way."""
    low, high = bracket
    if low is not None and high is not None:
        return f"{offset:+.1f}"
    if low is not None:
        return f"≥ {low:+.1f}"
    if high is not None:
        return f"≤ {high:+.1f}"
    raise TableError("the comparator's flip point has neither side")


def largest_offset(offsets):
    """Largest detector offset over every select and swap, by size."""
    flat = [value for pair in offsets for value in pair]
    if not flat:
        raise TableError("no detector offsets")
    return max(flat, key=abs)


def seed_rows(folder, limits):
    spacing_limit, duty_limit = limits
    seeds = read_log(os.path.join(folder, "command.log"))
    rows = []
    for seed in sorted(seeds):
        figures = seeds[seed]
        fit = read_json(os.path.join(folder, f"seed{seed:02d}", "figures_refit.json"))
        search = read_json(os.path.join(folder, f"seed{seed:02d}", "search_refit.json"))
        try:
            offset, bracket = fit["comparator_offset_mv"], fit["comparator_bracket_mv"]
            offsets = fit["detector_offsets_ps"]
            predicted = search["spacing_error_deg"]
            codes, duty_codes = search["codes"], search["duty_codes"]
        except KeyError as missing:
            raise TableError(f"seed {seed}: no {missing} in its refit files") from None
        spacing = f"{figures['spacing_before_deg']:.2f}, {figures['spacing_error_deg']:.2f}"
        if figures["spacing_error_deg"] > spacing_limit:
            spacing += " (missed)"
        duty = f"{figures['duty_before_pct']:.2f}, {figures['duty_error_pct']:.2f}"
        if figures["duty_error_pct"] > duty_limit:
            duty += " (missed)"
        rows.append([
            str(seed),
            spacing,
            duty,
            f"{figures['lsb_ps']:.2f}, {figures['range_ps']:.2f}",
            f"{figures['duty_lsb_pct']:.2f}, {figures['duty_range_pct']:.2f}",
            comparator_text(offset, bracket),
            f"{abs(largest_offset(offsets)):.1f}",
            f"{predicted:.2f}",
            f"{codes}, {duty_codes}",
            f"{figures['decision_disagreements']:.0f}, {figures['sensor_disagreements']:.0f}",
        ])
    return rows


COUNTS = ("no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten")


def table(rows, commit):
    count = COUNTS[len(rows)] if len(rows) < len(COUNTS) else str(len(rows))
    seeds = "seed" if len(rows) == 1 else "seeds"
    lines = [f".. list-table:: Trim over {count} mismatch {seeds} at tt (`make mismatch`, schematic, commit {commit})",
             "   :header-rows: 1", ""]
    for row in [list(HEADINGS)] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        raise TableError("usage: mismatch_table.py FOLDER COMMIT")
    print(table(seed_rows(argv[1], row_limits()), argv[2]), end="")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except TableError as error:
        sys.exit(f"mismatch_table: {error}")
