"""Margin tables for the datasheet, from the values.csv of sign-off runs.

    python3 doc/margin_table.py doubled BASE.csv[,MORE] DOUBLED.csv[,MORE]
    python3 doc/margin_table.py crossings NAME=VALUES.csv [NAME=VALUES.csv ...]

The first compares every row at each corner with the wire loads as drawn
and doubled, each side read from one or more runs (a row found in two of
them is an error); the second gives every row at each crossing. A run is a
values.csv, or BENCH@CORNER:LOG (or ROW@CORNER:LOG) for the log of one
finished run of a bench, whose rows signoff leaves out of values.csv when the
same row failed at another corner. Both print an
RST list-table for pasting into the datasheet. A margin is the distance to
the nearer limit in the row's unit, negative where the row is missed.
"""

import csv
import math
import re
import sys
import tomllib

CONFIGS = ("signoff/quadclock.limits.toml", "signoff/quadclock.toml")


class TableError(RuntimeError):
    pass


def limits(paths=CONFIGS):
    """{row: (min, max, stretch, unit, corners or None)} over every [[spec]] row."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = (row.get("min"), row.get("max"), bool(row.get("stretch")), row.get("unit", ""),
                                     row.get("corners"))
    return rows


def margin(value, low, high):
    """Distance to the nearer limit, negative outside them."""
    sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
    if not sides:
        raise TableError("a row without a limit has no margin")
    return min(sides)


def read_values(path):
    """{(row, corner): [values]} from a signoff values.csv; a run's changes after the corner are dropped."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise TableError(f"{path}: not a signoff values.csv")
            for line in reader:
                try:
                    number = float(line["value"])
                except (TypeError, ValueError):
                    raise TableError(f"{path}: cannot read the value {line['value']!r} of row {line['row']}") from None
                if not math.isfinite(number) or not line["where"]:
                    raise TableError(f"{path}: cannot read the line {line!r}")
                corner = line["where"].split()[0]
                values.setdefault((line["row"], corner), []).append(number)
    except FileNotFoundError:
        raise TableError(f"{path}: no such file") from None
    if not values:
        raise TableError(f"{path}: no value")
    return values


def read_log(source, paths=CONFIGS):
    """{(row, corner): [values]} from the log of one run, named BENCH@CORNER:LOG or ROW@CORNER:LOG."""
    match = re.fullmatch(r"(\w+)@(\w+):(.+)", source)
    if not match:
        raise TableError(f"{source}: not BENCH@CORNER:LOG")
    chosen, corner, path = match.groups()
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError:
        raise TableError(f"{path}: no such file") from None
    figures = {}
    for config in paths:
        with open(config, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                figures[row["name"]] = row["figure"]
    values = {}
    for name, figure in figures.items():
        bench, _, quantity = figure.partition(".")
        if chosen not in (bench, name):
            continue
        found = re.findall(rf"(?m)^\s*{re.escape(quantity)}\s*=\s*(\S+)\s*$", text)
        numbers = []
        for word in found:
            try:
                numbers.append(float(word))
            except ValueError:
                raise TableError(f"{path}: cannot read {quantity} = {word}") from None
        if numbers:
            values[(name, corner)] = numbers
    if not values:
        raise TableError(f"{path}: no figure of {chosen}")
    return values


def read_runs(paths):
    """read_values over runs joined by commas; a row and corner may come from one run only."""
    values = {}
    for path in paths.split(","):
        for key, numbers in (read_log(path) if "@" in path else read_values(path)).items():
            if key in values:
                raise TableError(f"{path}: row {key[0]} at {key[1]} is in an earlier run too")
            values[key] = numbers
    return values


def worst(numbers, low, high):
    """The value of least margin."""
    return min(numbers, key=lambda value: margin(value, low, high))


def limit_text(low, high, unit=""):
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    else:
        text = f"≥ {low:g}" if low is not None else f"≤ {high:g}"
    return f"{text} {unit}".strip()


def figure(value, low, high):
    return f"{value:.4g} ({margin(value, low, high):+.3g})"


def list_table(title, header, lines):
    out = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for cells in [header] + lines:
        out.append(f"   * - {cells[0]}")
        out += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(out)


CORNERS = ("tt", "ss", "ff")


def doubled_rows(rows, base, doubled):
    """Table lines: row, limit, then figure (margin) as drawn and doubled at each corner the row names."""
    lines = []
    for name, (low, high, stretch, unit, corners) in rows.items():
        cells, found = [], False
        for corner in CORNERS:
            for values in (base, doubled):
                numbers = values.get((name, corner)) if corners is None or corner in corners else None
                found |= bool(numbers)
                cells.append(figure(worst(numbers, low, high), low, high) if numbers else "not run")
        if found:
            lines.append([name + " (stretch)" * stretch, limit_text(low, high, unit)] + cells)
    return lines


def crossing_rows(rows, crossings):
    """Table lines: row, limit, then figure (margin) at each crossing; rows no crossing ran are left out."""
    lines = []
    for name, (low, high, stretch, unit, _) in rows.items():
        cells = []
        for values in crossings.values():
            numbers = [number for (row, _), found in values.items() if row == name for number in found]
            cells.append(figure(worst(numbers, low, high), low, high) if numbers else "not run")
        if any(cell != "not run" for cell in cells):
            lines.append([name + " (stretch)" * stretch, limit_text(low, high, unit)] + cells)
    return lines


def main(argv):
    if len(argv) < 2 or argv[0] not in ("doubled", "crossings"):
        raise SystemExit(__doc__)
    rows = limits()
    if argv[0] == "doubled":
        if len(argv) != 3:
            raise SystemExit(__doc__)
        base, doubled = read_runs(argv[1]), read_runs(argv[2])
        header = ["Row", "Limit"] + [f"{corner} {load}" for corner in CORNERS for load in ("0.15 fF", "0.3 fF")]
        print(list_table("Every row with the wire loads as estimated and doubled: figure (margin)", header,
                         doubled_rows(rows, base, doubled)))
        return
    crossings = {}
    for word in argv[1:]:
        name, _, path = word.partition("=")
        if not name or not path:
            raise SystemExit(__doc__)
        crossings[name] = read_values(path)
    print(list_table("Every row at the crossings: figure (margin)", ["Row", "Limit"] + list(crossings),
                     crossing_rows(rows, crossings)))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except TableError as error:
        sys.exit(f"margin_table: {error}")
