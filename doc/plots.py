"""Datasheet plots from the run folders that signoff leaves under build/signoff/.

    python3 doc/plots.py RUN_FOLDER [COMMIT [PLOT ...]]

RUN_FOLDER is the spec folder of a run, such as build/signoff/quadclock/spec. Each
plot's footer names the bench, the corner and the commit that made it, which is
COMMIT if given (a hash, or text such as "working tree of 1332f32"), else the
checkout that holds RUN_FOLDER, named as its working tree when it holds changes.
PLOT names some of tuning, lock and noise; all three are drawn by default.
"""

import csv
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import spicerun  # noqa: E402

T_REF_NS = 3.2


COMMIT = None


def commit():
    return COMMIT


def checkout_commit(folder):
    """'commit X' for a clean checkout, 'working tree of X' when it holds changes."""
    try:
        result = subprocess.run(["git", "log", "-1", "--format=%h"], cwd=folder, capture_output=True, text=True,
                                check=True)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=folder,
                                 capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise SystemExit(f"cannot name the commit of {folder}: {error}")
    head = result.stdout.strip()
    return f"working tree of {head}" if changes.stdout.strip() else f"commit {head}"


def stamp(figure, bench, corner, kind="schematic"):
    text = f"{bench} bench, {corner}, {commit()} ({kind}); drawn by doc/plots.py"
    figure.text(0.01, 0.005, text, fontsize=6, color="grey")


def tuning_curves(run, corner):
    path = os.path.join(run, "tuning", corner, "tuning.csv")
    rows = list(csv.DictReader(open(path)))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for band in sorted({int(row["band"]) for row in rows}):
        points = [(float(row["vctrl_v"]), float(row["frequency_ghz"])) for row in rows if int(row["band"]) == band]
        axes.plot(*zip(*points), color=plt.cm.viridis(band / 31), linewidth=0.8)
    axes.axhspan(3.75, 5.0, color="grey", alpha=0.15)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning, 32 bands, {corner}")
    stamp(figure, "tuning", corner)
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, f"tuning_{corner}.png"))


def lock_transient(run, corner):
    folder = os.path.join(run, "loop", corner)
    waves = spicerun.read_wrdata(os.path.join(folder, "settling", "settling.dat"))
    with open(os.path.join(folder, "agreement.csv")) as handle:
        rows = [row for row in csv.DictReader(handle) if row["run"] == "settling"]
    if not rows:
        raise SystemExit(f"{folder}/agreement.csv holds no settling rows")
    edge = np.array([int(row["edge"]) for row in rows])
    transistors = np.array([float(row["transistors_ps"]) for row in rows])
    model = np.array([float(row["model_ps"]) if row["model_ps"] else np.nan for row in rows])

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=100)
    top.plot(edge * T_REF_NS, transistors, ".-", markersize=3, label="settling run (schematic)")
    top.plot(edge * T_REF_NS, model, "--", linewidth=1.2, label="model")
    top.axhspan(-5, 5, color="green", alpha=0.15)
    top.set_xlabel("reference edge × 3.2 ns (ns)")
    top.set_ylabel("fb − ref (ps)")
    top.set_title(f"Lock from a 250 ps error, {corner}")
    top.legend(fontsize=8)
    bottom.plot(waves.time * 1e9, waves["v(vctrl)"] * 1e3, linewidth=0.6)
    bottom.set_ylabel("vctrl (mV)")
    bottom.set_xlabel("time (ns)")
    stamp(figure, "loop", corner, "settling run on the schematic, and the model")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, f"lock_{corner}.png"))


def phase_noise(run, corner):
    path = os.path.join(run, "model", corner, "phase_noise.csv")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    frequency = np.array([float(row["frequency_hz"]) for row in rows])
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for column in rows[0]:
        if column == "frequency_hz":
            continue
        name = column.replace("_estimate_dbc_hz", "")
        values = np.array([float(row[column]) for row in rows])
        axes.semilogx(frequency, values, linewidth=1.6 if name == "total" else 0.9,
                      color="black" if name == "total" else None, label=name)
    axes.axvspan(1e6, 100e6, color="grey", alpha=0.1)
    axes.set_ylim(-180, -60)
    axes.set_xlabel("offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(f"Phase noise by source at the worst N, {corner} (estimate)")
    axes.legend(fontsize=7, ncol=2)
    stamp(figure, "model", corner, "estimate from the model, .noise and the ISF")
    figure.tight_layout()
    figure.savefig(os.path.join(HERE, f"phase_noise_{corner}.png"))


def main():
    global COMMIT
    plots = {"tuning": tuning_curves, "lock": lock_transient, "noise": phase_noise}
    if len(sys.argv) < 2 or not os.path.isdir(sys.argv[1]):
        raise SystemExit(__doc__)
    run = sys.argv[1]
    if len(sys.argv) >= 3:
        COMMIT = sys.argv[2] if " " in sys.argv[2] else f"commit {sys.argv[2]}"
    else:
        COMMIT = checkout_commit(run)
    chosen = sys.argv[3:] or list(plots)
    if unknown := [name for name in chosen if name not in plots]:
        raise SystemExit(f"unknown plots {unknown}; choose from {list(plots)}")
    for name in chosen:
        plots[name](run, "tt")


if __name__ == "__main__":
    main()
