"""CPU and wall time of each bench run under a sign-off folder, sampled from /proc."""

import argparse
import json
import os
import signal
import sys
import time

# A process's run is the folder it was started for: SIGNOFF_DIR where the
# command bench set it, else its working folder (signoff starts deck runs there).
RUN_VARIABLE = b"SIGNOFF_DIR="


class UsageError(RuntimeError):
    pass


def read_stat(text):
    """(start tick, user + system ticks) from a /proc/PID/stat line."""
    try:
        fields = text[text.rindex(")") + 2:].split()
        return int(fields[19]), int(fields[11]) + int(fields[12])
    except (ValueError, IndexError):
        raise UsageError(f"unreadable stat line: {text!r}") from None


def run_key(path, root):
    """(part, bench, corner) of a run folder below root, or None for a folder outside it.

    The clean run's folders are spec/BENCH/CORNER; a planted fault reruns its
    row's bench in faults/NAME/run/spec/BENCH/CORNER.
    """
    root = os.path.normpath(root)
    path = os.path.normpath(path)
    if os.path.commonpath([root, path]) != root:
        return None
    parts = os.path.relpath(path, root).split(os.sep)
    if parts[0] == "spec" and len(parts) >= 3:
        return ("spec", parts[1], parts[2])
    if parts[0] == "faults" and len(parts) >= 6 and parts[2:4] == ["run", "spec"]:
        return (f"fault {parts[1]}", parts[4], parts[5])
    return None


def process_folder(pid, proc="/proc"):
    try:
        with open(f"{proc}/{pid}/environ", "rb") as handle:
            for entry in handle.read().split(b"\0"):
                if entry.startswith(RUN_VARIABLE):
                    return entry[len(RUN_VARIABLE):].decode(errors="replace")
        return os.readlink(f"{proc}/{pid}/cwd")
    except OSError:
        return None


class Sampler:
    def __init__(self, root, proc="/proc"):
        self.root = root
        self.proc = proc
        self.tick = os.sysconf("SC_CLK_TCK")
        self.keys = {}
        self.ticks = {}
        self.seen = {}

    def poll(self, now=None):
        now = time.time() if now is None else now
        for entry in os.listdir(self.proc):
            if not entry.isdigit():
                continue
            try:
                with open(f"{self.proc}/{entry}/stat") as handle:
                    start, ticks = read_stat(handle.read())
            except OSError:
                continue
            process = (entry, start)
            if process not in self.keys:
                folder = process_folder(entry, self.proc)
                self.keys[process] = run_key(folder, self.root) if folder else None
            key = self.keys[process]
            if key is None:
                continue
            self.ticks[process] = max(self.ticks.get(process, 0), ticks)
            first, _ = self.seen.get(key, (now, now))
            self.seen[key] = (first, now)

    def summary(self):
        runs = {}
        for process, ticks in self.ticks.items():
            key = self.keys[process]
            runs.setdefault(key, 0.0)
            runs[key] += ticks / self.tick / 60
        return [{"part": key[0], "bench": key[1], "corner": key[2], "cpu_min": minutes,
                 "wall_min": (self.seen[key][1] - self.seen[key][0]) / 60}
                for key, minutes in sorted(runs.items())]


def write(path, rows):
    temporary = path + ".new"
    with open(temporary, "w") as handle:
        json.dump(rows, handle, indent=1)
    os.replace(temporary, path)


def watch(root, path, interval=0.5, save_every=30.0):
    sampler = Sampler(root)
    stopping = []
    signal.signal(signal.SIGTERM, lambda *_: stopping.append(True))
    signal.signal(signal.SIGINT, lambda *_: stopping.append(True))
    saved = time.time()
    while not stopping:
        sampler.poll()
        if time.time() - saved > save_every:
            write(path, sampler.summary())
            saved = time.time()
        time.sleep(interval)
    write(path, sampler.summary())


def read_rows(path):
    try:
        with open(path) as handle:
            rows = json.load(handle)
    except (OSError, ValueError) as error:
        raise UsageError(f"cannot read {path}: {error}") from None
    if not isinstance(rows, list) or not rows:
        raise UsageError(f"{path}: no runs recorded")
    for row in rows:
        if not isinstance(row, dict) or set(row) != {"part", "bench", "corner", "cpu_min", "wall_min"}:
            raise UsageError(f"{path}: garbled row {row!r}")
    return rows


def table(rows):
    lines = ["| Part | Bench | Corner | CPU min | Wall min |", "|---|---|---|---|---|"]
    for row in sorted(rows, key=lambda row: (row["part"] != "spec", row["part"], row["bench"], row["corner"])):
        lines.append(f"| {row['part']} | {row['bench']} | {row['corner']} | {row['cpu_min']:.1f} | {row['wall_min']:.1f} |")
    parts = {}
    for row in rows:
        parts[row["part"]] = parts.get(row["part"], 0.0) + row["cpu_min"]
    lines.append("")
    for part, minutes in sorted(parts.items()):
        lines.append(f"{part}: {minutes:.1f} CPU minutes")
    lines.append(f"all bench runs: {sum(parts.values()):.1f} CPU minutes")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    watching = commands.add_parser("watch")
    watching.add_argument("root")
    watching.add_argument("output")
    reporting = commands.add_parser("report")
    reporting.add_argument("output")
    args = parser.parse_args(argv)
    if args.command == "watch":
        watch(args.root, args.output)
        return 0
    try:
        print(table(read_rows(args.output)))
    except UsageError as error:
        print(f"cpu_usage: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
