"""The README's results table, from the spec table of a whole sign-off run.

    python3 doc/results_table.py build/signoff/quadclock/spec/table.md

It prints the table with each row's name from the configuration in front, in
the order signoff gives, for pasting into the README.
"""

import re
import sys
import tomllib

# signoff escapes a | inside a cell
CELL = re.compile(r"(?<!\\)\|")


def row_names(paths=("signoff/quadclock.limits.toml", "signoff/quadclock.toml")):
    """{about text or name: name} over every [[spec]] row."""
    names = {}
    for path in paths:
        with open(path, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                names[row.get("about", row["name"])] = row["name"]
                names[row["name"]] = row["name"]
    return names


def cells_of(line):
    return [cell.strip().replace("\\|", "|") for cell in CELL.split(line.strip().strip("|"))]


def main():
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    names = row_names()
    lines = open(sys.argv[1]).read().splitlines()
    header = cells_of(lines[0])
    if header[:3] != ["Row", "Limit", "Worst"] or "Status" not in header:
        raise SystemExit(f"{sys.argv[1]}: not a signoff spec table")
    print("| Row | Limit | Worst | Unit | Where | Status |")
    print("|---|---|---|---|---|---|")
    for line in lines[2:]:
        cells = cells_of(line)
        if len(cells) != len(header):
            raise SystemExit(f"{sys.argv[1]}: cannot read the line {line!r}")
        entry = dict(zip(header, cells))
        if entry["Row"] not in names:
            raise SystemExit(f"{sys.argv[1]}: row {entry['Row']!r} is in no configuration")
        print(f"| {names[entry['Row']]} | {entry['Limit']} | {entry['Worst']} | {entry['Unit']} | {entry['Where']} | "
              f"{entry['Status']} |")


if __name__ == "__main__":
    main()
