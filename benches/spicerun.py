"""ngspice runs for the bench scripts, and the reader for their wrdata files."""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import runcache

REPO_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Matched with their case as ngspice prints them.
LOG_FAILURES = (
    "Error",
    "ERROR:",
    "error:",
    "Fatal",
    "Timestep too small",
    "simulation(s) aborted",
    "no such vector",
    "Unable to open",
    "Too few parameters",
    "Too many parameters",
)

SCALE_SUFFIXES = (
    ("meg", 1e6),
    ("mil", 25.4e-6),
    ("t", 1e12),
    ("g", 1e9),
    ("k", 1e3),
    ("m", 1e-3),
    ("u", 1e-6),
    ("n", 1e-9),
    ("p", 1e-12),
    ("f", 1e-15),
    ("a", 1e-18),
)

NUMBER_PATTERN = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([a-zA-Z]*)")
NAME_PATTERN = re.compile(r"[A-Za-z0-9_][A-Za-z0-9_.-]*")

# A run that ends this close to its stop time counts as complete. wrdata
# prints nine significant digits.
END_TOLERANCE = 1e-6


class SimulationError(RuntimeError):
    pass


class Waves:
    def __init__(self, time, columns, path=None):
        self.time = time
        self.names = list(columns)
        self.path = path
        self._columns = {}
        for name, values in columns.items():
            self._columns.setdefault(name.lower(), values)

    def __getitem__(self, name):
        try:
            return self._columns[name.lower()]
        except KeyError:
            raise SimulationError(f"{self.path or 'waves'}: no column {name!r} (have {', '.join(self.names)})") from None

    def __contains__(self, name):
        return name.lower() in self._columns

    def __repr__(self):
        return f"Waves({len(self.time)} points, {self.names})"


def parse_spice_number(text):
    match = NUMBER_PATTERN.fullmatch(str(text).strip())
    if not match or match.group(2).lower().startswith("e"):
        raise SimulationError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    suffix = match.group(2).lower()

    # Letters after the scale are a unit and are ignored, as in SPICE (20ns, 5v).
    for prefix, scale in SCALE_SUFFIXES:
        if suffix.startswith(prefix):
            value *= scale
            break
    if not math.isfinite(value):
        raise SimulationError(f"not a finite number: {text!r}")
    return value


def project_file(relative):
    path = os.path.join(REPO_ROOT, relative)
    if not os.path.isfile(path):
        raise SimulationError(f"project file missing: {path}")
    return path


def _environment(name):
    value = os.environ.get(name)
    if value is None or not value.strip():
        raise SimulationError(f"environment variable {name} is not set")
    return value.strip()


def process():
    return _environment("SIGNOFF_PROCESS")


def corner():
    values = {"name": _environment("SIGNOFF_CORNER")}
    for key in ("vdd", "temp", "res_factor", "cap_factor", "wire_cap"):
        variable = "SIGNOFF_" + key.upper()
        text = _environment(variable)
        try:
            values[key] = parse_spice_number(text)
        except SimulationError:
            raise SimulationError(f"environment variable {variable} is not a number: {text!r}") from None
    return values


def read_wrdata(path):
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise SimulationError(f"cannot read {path}: {error}") from None

    # header
    numbered = [(index + 1, line.split()) for index, line in enumerate(lines) if line.strip()]
    if not numbered:
        raise SimulationError(f"{path}: empty file")
    header_line, names = numbered[0]
    if len(names) < 2 or names[0].lower() != "time":
        raise SimulationError(f"{path}:{header_line}: expected a header starting with time: {lines[header_line - 1]!r}")
    rows = numbered[1:]
    if not rows:
        raise SimulationError(f"{path}: no data rows")

    # column counts
    for number, fields in rows:
        if len(fields) != len(names):
            raise SimulationError(
                f"{path}:{number}: {len(fields)} columns, expected {len(names)}: {lines[number - 1]!r}"
            )

    # values
    try:
        data = np.array([fields for _, fields in rows], dtype=float)
    except ValueError:
        for number, fields in rows:
            for field in fields:
                try:
                    float(field)
                except ValueError:
                    raise SimulationError(f"{path}:{number}: not a number {field!r}") from None
        raise SimulationError(f"{path}: unreadable data") from None
    bad = ~np.isfinite(data)
    if bad.any():
        row = int(np.argwhere(bad)[0][0])
        number = rows[row][0]
        raise SimulationError(f"{path}:{number}: not a finite number: {lines[number - 1]!r}")

    # At a breakpoint ngspice can take steps finer than the ten digits that
    # wrdata prints, so a time may repeat. Such rows are one instant and the
    # first is kept. Time going backwards is a garbled record.
    step = np.diff(data[:, 0])
    if np.any(step < 0):
        row = int(np.flatnonzero(step < 0)[0]) + 1
        number = rows[row][0]
        raise SimulationError(f"{path}:{number}: time goes backwards: {lines[number - 1]!r}")
    data = data[np.concatenate(([True], step > 0))]

    columns = {name: data[:, index] for index, name in enumerate(names[1:], start=1)}
    return Waves(data[:, 0], columns, path=path)


def check_log(text, source="ngspice log"):
    for number, line in enumerate(text.splitlines(), start=1):
        # The title is ours and may hold any word.
        if line.startswith("Circuit: "):
            continue
        for marker in LOG_FAILURES:
            if marker in line:
                raise SimulationError(f"{source}:{number}: {line.strip()}")


def _strip_comment(line):
    line = line.strip()
    if line.startswith("*"):
        return ""
    return re.split(r"\s[$;]|^[$;]", line, maxsplit=1)[0].strip()


def transient_stop(body, control=""):
    # A tran command in the control block makes the plot that wrdata writes.
    found = []
    for text, keyword in ((control, "tran"), (body, ".tran")):
        for line in text.splitlines():
            fields = _strip_comment(line).split()
            if fields and fields[0].lower() == keyword:
                if len(fields) < 3:
                    raise SimulationError(f"transient line without a stop time: {line.strip()!r}")
                try:
                    found.append(parse_spice_number(fields[2]))
                except SimulationError:
                    raise SimulationError(
                        f"cannot read the stop time of {line.strip()!r}; pass stop= to run()"
                    ) from None
        if found:
            break
    if len(found) > 1:
        raise SimulationError("more than one transient line; pass stop= to run()")
    return found[0] if found else None


def write_deck(path, name, body, probes, control="", header=None, netlist=None):
    header = header or _environment("SIGNOFF_HEADER")
    netlist = netlist or _environment("SIGNOFF_NETLIST")
    lines = [
        f"{name}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        body.rstrip("\n"),
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        control.rstrip("\n") if control.strip() else "run",
        f"wrdata {name}.dat {' '.join(probes)}",
        "quit",
        ".endc",
        ".end",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def _check_name(name):
    if not isinstance(name, str) or not NAME_PATTERN.fullmatch(name):
        raise SimulationError(f"run name must be a plain file name: {name!r}")


def run(name, body, probes, folder=None, control="", stop=None):
    _check_name(name)
    if isinstance(probes, str):
        probes = probes.split()
    probes = list(probes)
    if not probes:
        raise SimulationError(f"{name}: no probes")

    # wrdata headers are split on blanks, so a probe must be one word.
    for probe in probes:
        if not isinstance(probe, str) or not probe or len(probe.split()) != 1:
            raise SimulationError(f"{name}: probe {probe!r} must be one word, such as v(a)-v(b)")
    header = _environment("SIGNOFF_HEADER")
    netlist = _environment("SIGNOFF_NETLIST")
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError(f"{name}: no folder given and SIGNOFF_DIR is not set")
    if stop is None:
        stop = transient_stop(body, control)
    if stop is None:
        raise SimulationError(f"{name}: no .tran line to take the stop time from; pass stop=")

    # deck
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")
    data = os.path.join(folder, f"{name}.dat")
    if os.path.exists(data):
        os.remove(data)
    write_deck(deck, name, body, probes, control, header, netlist)

    # simulation
    simulator = shutil.which("ngspice")
    if simulator is None:
        raise SimulationError(f"{name}: ngspice is not on PATH")
    code = simulate(name, deck, folder, header, netlist, simulator)
    with open(log, errors="replace") as handle:
        text = handle.read()
    check_log(text, log)
    if code != 0:
        raise SimulationError(f"{log}: ngspice exited with code {code}")

    # data
    if not os.path.isfile(data) or os.path.getsize(data) == 0:
        raise SimulationError(f"{log}: no data written to {data}")
    waves = read_wrdata(data)
    for probe in probes:
        if probe not in waves:
            raise SimulationError(f"{data}: probe {probe!r} missing (have {', '.join(waves.names)})")

    # An aborted ASAP7 run can exit with code 0, so the end time is checked too.
    last = float(waves.time[-1])
    if last < stop * (1 - END_TOLERANCE):
        raise SimulationError(f"{log}: transient ended at {last:.6g} s, before its stop time {stop:.6g} s")
    return waves


def simulate(name, deck, folder, header, netlist, simulator):
    """ngspice's exit code for the deck, from the run cache where it holds the same run."""
    cache = runcache.folder()
    digest = None
    if cache:
        with open(deck) as handle:
            text = handle.read()
        try:
            digest = runcache.key(text, header, netlist, REPO_ROOT, os.path.abspath(folder),
                                  os.path.join(os.environ.get("SPICE_USERINIT_DIR", ""), ".spiceinit"), simulator)
        except runcache.Unresolved as error:
            progress(f"{name} not cached: {error}")
        if digest:
            code = runcache.fetch(cache, digest, folder)
            if code is not None:
                progress(f"{name} reused from the run cache (deck, cells, models and simulator unchanged)")
                return code

    started = time.time()
    progress(f"{name} started")
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        result = subprocess.run(
            nice_prefix() + [simulator, "-b", os.path.basename(deck)],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=handle,
            stderr=subprocess.STDOUT,
        )
    progress(f"{name} ended after {(time.time() - started) / 60:.1f} min")

    # Outputs are what the run wrote, the deck aside
    if digest:
        written = [entry.name for entry in os.scandir(folder) if entry.is_file() and entry.name != os.path.basename(deck)
                   and entry.stat().st_mtime >= started - 1]
        runcache.store(cache, digest, folder, written, result.returncode)
    return result.returncode


# Batch runs yield to the trim bench's interactive ngspice. That bench is one
# chain of runs that each wait for the last, and it ends the whole sign-off,
# while the batch runs are many and fill every core beside it.
BATCH_NICENESS = 5


def nice_prefix():
    """The command words that start a batch run at the batch niceness, or none where nice is missing."""
    nice = shutil.which("nice")
    return [nice, "-n", str(BATCH_NICENESS)] if nice else []


def progress(text):
    # On stderr, which signoff keeps in the bench's log, so a long bench shows how far it has got.
    print(f"{time.strftime('%H:%M:%S')} {text}", file=sys.stderr, flush=True)


def cpu_minutes():
    # This process and every child it has waited for: the simulators and workers.
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


def cores():
    return len(os.sched_getaffinity(0))


def worker_count(wanted):
    # Never more workers than the cores this process may run on.
    if wanted < 1:
        raise SimulationError(f"workers must be at least 1, got {wanted}")
    return max(1, min(wanted, cores()))


def run_many(jobs, workers=2):
    if workers < 1:
        raise SimulationError(f"workers must be at least 1, got {workers}")
    jobs = [dict(job) for job in jobs]
    names = [job.get("name") for job in jobs]
    for name in names:
        _check_name(name)
    if len(set(names)) != len(names):
        raise SimulationError(f"run names must be unique: {names}")

    # Each run gets its own subfolder.
    for job in jobs:
        base = job.get("folder") or os.environ.get("SIGNOFF_DIR")
        if not base:
            raise SimulationError(f"{job.get('name')}: no folder given and SIGNOFF_DIR is not set")
        job["folder"] = os.path.join(base, job["name"])

    with ThreadPoolExecutor(max_workers=worker_count(workers)) as pool:
        futures = [pool.submit(run, **job) for job in jobs]
        outcomes = []
        for future in futures:
            try:
                outcomes.append((future.result(), None))
            except Exception as error:
                outcomes.append((None, error))

    failures = [f"{job['name']}: {error}" for job, (_, error) in zip(jobs, outcomes) if error is not None]
    if failures:
        raise SimulationError(f"{len(failures)} of {len(jobs)} runs failed:\n" + "\n".join(failures))
    return [waves for waves, _ in outcomes]
