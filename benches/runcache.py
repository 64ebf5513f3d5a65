"""Reuse of ngspice runs whose deck, cells, models and simulator are unchanged."""

import hashlib
import os
import re
import shutil
import tempfile

VARIABLE = "QUADCLOCK_RUN_CACHE"
FORMAT = "quadclock run cache 1"

PATH_PATTERN = re.compile(r"""(?<![\w.])(/[^\s'"(),]+)""")


class Unresolved(ValueError):
    """The deck instantiates a subcircuit that no file given defines, so it is not cached."""


def folder():
    path = os.environ.get(VARIABLE, "").strip()
    return os.path.abspath(path) if path else None


def logical_lines(text):
    """SPICE lines with '+' continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def definitions(text):
    """({name: subcircuit text}, top-level lines) of a netlist."""
    found, top, current = {}, [], None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise Unresolved(f"a .subckt line without a name: {line!r}")
            current = words[1].lower()
            found[current] = [line]
        elif head == ".ends":
            if current is None:
                raise Unresolved(f".ends outside a subcircuit: {line!r}")
            found[current].append(line)
            current = None
        elif current is not None:
            found[current].append(line)
        else:
            top.append(line)
    if current is not None:
        raise Unresolved(f"subcircuit {current} has no .ends")
    return {name: "\n".join(lines) for name, lines in found.items()}, top


def instantiated(lines):
    """Subcircuit names of the X lines among lines."""
    names = set()
    for line in lines:
        if line[0] in "xX":
            words = [word for word in line.split() if "=" not in word]
            if len(words) < 2:
                raise Unresolved(f"an instance without a subcircuit: {line!r}")
            names.add(words[-1].lower())
    return names


def reachable(start, known):
    """{name: text} of every subcircuit reached from the names in start."""
    reached, waiting = {}, list(start)
    while waiting:
        name = waiting.pop()
        if name in reached:
            continue
        if name not in known:
            raise Unresolved(f"subcircuit {name} is defined nowhere the key can see")
        reached[name] = known[name]
        waiting.extend(instantiated(known[name].splitlines()[1:-1]))
    return reached


def named_files(text):
    """Existing files that the text names by absolute path."""
    return sorted({path for path in PATH_PATTERN.findall(text) if os.path.isfile(path)})


def key(deck, header, netlist, root, run_folder, spiceinit=None, simulator=None):
    """Hex digest of what decides a run's result, or raises Unresolved.

    That is the deck text, the corner's header, every subcircuit that the deck
    reaches in the cell netlist, every file that the deck or header names, the
    .spiceinit and the simulator binary. Paths into the project and the run
    folder are taken out, so that a patched copy of the project (a planted
    fault) reuses each run that its patch does not reach and simulates the rest.
    """
    def plain(text):
        return text.replace(run_folder, "@folder@").replace(root, "@root@")

    with open(header, errors="replace") as handle:
        header_text = handle.read()
    with open(netlist, errors="replace") as handle:
        known, netlist_top = definitions(handle.read())

    body = [line for line in deck.splitlines() if os.path.abspath(header) not in line
            and os.path.abspath(netlist) not in line]
    own = {}
    files = {}
    for path in named_files("\n".join(body) + "\n" + header_text):
        with open(path, "rb") as handle:
            content = handle.read()
        files[plain(path)] = hashlib.sha256(content).hexdigest()
        if path.endswith((".sp", ".spice", ".cir", ".inc")):
            own |= definitions(content.decode(errors="replace"))[0]
    deck_definitions, deck_top = definitions("\n".join(body))
    own |= deck_definitions

    start = instantiated(deck_top) | instantiated(netlist_top)
    cells = reachable(start, known | own)

    digest = hashlib.sha256(FORMAT.encode())
    parts = [("deck", plain("\n".join(body))), ("header", plain(header_text)), ("netlist top", "\n".join(netlist_top))]
    parts += [(f"cell {name}", text) for name, text in sorted(cells.items())]
    parts += [(f"file {path}", content) for path, content in sorted(files.items())]
    if spiceinit and os.path.isfile(spiceinit):
        with open(spiceinit, errors="replace") as handle:
            text = handle.read()
        parts.append(("spiceinit", plain(text)))
        for path in named_files(text):
            with open(path, "rb") as handle:
                parts.append((f"spiceinit file {path}", hashlib.sha256(handle.read()).hexdigest()))
    if simulator:
        status = os.stat(simulator)
        parts.append(("simulator", f"{os.path.realpath(simulator)} {status.st_size} {status.st_mtime_ns}"))
    for label, text in parts:
        digest.update(f"\0{label}\0{len(text)}\0".encode())
        digest.update(text.encode())
    return digest.hexdigest()


def fetch(cache, digest, run_folder):
    """Copy a filed run's outputs into run_folder; its exit code, or None if none is filed."""
    entry = os.path.join(cache, digest[:2], digest)
    code_file = os.path.join(entry, "exit_code")
    if not os.path.isfile(code_file):
        return None
    with open(code_file) as handle:
        code = int(handle.read().strip())
    for name in os.listdir(os.path.join(entry, "files")):
        shutil.copyfile(os.path.join(entry, "files", name), os.path.join(run_folder, name))
    return code


def store(cache, digest, run_folder, names, code):
    """File the named outputs of run_folder with the exit code; a concurrent filing of the same run is kept."""
    entry = os.path.join(cache, digest[:2], digest)
    if os.path.isdir(entry):
        return
    os.makedirs(os.path.dirname(entry), exist_ok=True)
    staging = tempfile.mkdtemp(prefix=".filing-", dir=os.path.dirname(entry))
    os.makedirs(os.path.join(staging, "files"))
    for name in names:
        shutil.copyfile(os.path.join(run_folder, name), os.path.join(staging, "files", name))
    with open(os.path.join(staging, "exit_code"), "w") as handle:
        handle.write(f"{code}\n")
    try:
        os.rename(staging, entry)
    except OSError:
        shutil.rmtree(staging, ignore_errors=True)
