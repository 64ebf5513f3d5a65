import os
import re
import sys
import threading

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import trim  # noqa: E402
from spicerun import SimulationError  # noqa: E402


class ScriptedSimulator(trim.Simulator):
    """Simulator whose ngspice stalls at the listed steps and otherwise writes a short ramp."""

    def __init__(self, folder, stalls=()):
        self.folder = str(folder)
        self.log_path = os.path.join(self.folder, "ngspice.log")
        self.stalls = set(stalls)
        self.tried = []

    def send(self, commands):
        match = re.search(r"^tran 1p (\S+) 0 (\S+) uic$", commands, re.MULTILINE)
        if not match:
            return ""
        stop, step = float(match.group(1)), match.group(2)
        self.tried.append(step)
        if step in self.stalls:
            return ("doAnalyses: TRAN:  Timestep too small; time = 5.5272e-10, timestep = 3.75e-24: "
                    "trouble with node \"ref_in\"\ntran simulation(s) aborted\n")
        name = re.search(r"^wrdata (\S+)\.dat", commands, re.MULTILINE).group(1)
        with open(os.path.join(self.folder, f"{name}.dat"), "w") as handle:
            handle.write("time " + " ".join(trim.PROBES) + "\n")
            for index in range(11):
                handle.write(" ".join([f"{stop * index / 10:.6e}"] + ["0.35"] * len(trim.PROBES)) + "\n")
        return ""


def test_transient_steps_start_fine_only_where_known_to_stall():
    both = (trim.LARGEST_STEP, trim.FINE_STEP)
    assert trim.transient_steps("characterise", "tt") == (trim.FINE_STEP,)
    assert trim.transient_steps("characterise", "ff") == (trim.FINE_STEP,)
    assert trim.transient_steps("characterise", "ss") == both
    assert trim.transient_steps("check", "tt") == (trim.FINE_STEP,)
    assert trim.transient_steps("check", "ss") == both
    assert trim.transient_steps("refit", "ff") == (trim.FINE_STEP,)
    assert trim.transient_steps("refit", "tt") == both
    assert trim.transient_steps("characterise", "tt", cells="* blocks with their mismatch") == both


def test_stalled_run_is_repeated_at_the_finer_step(tmp_path):
    simulator = ScriptedSimulator(tmp_path, stalls={trim.LARGEST_STEP})
    waves = simulator.transient("check", {"slot_1": 1e-9}, 2e-9)
    assert simulator.tried == [trim.LARGEST_STEP, trim.FINE_STEP]
    assert waves.time[-1] == pytest.approx(2e-9)


def test_fine_start_runs_once_at_the_finer_step(tmp_path):
    simulator = ScriptedSimulator(tmp_path)
    simulator.transient("characterise", {"slot_1": 1e-9}, 2e-9, steps=(trim.FINE_STEP,))
    assert simulator.tried == [trim.FINE_STEP]


@pytest.mark.parametrize("steps", [(trim.FINE_STEP,), (trim.LARGEST_STEP, trim.FINE_STEP)])
def test_stall_at_the_last_step_fails(tmp_path, steps):
    simulator = ScriptedSimulator(tmp_path, stalls={trim.LARGEST_STEP, trim.FINE_STEP})
    with pytest.raises(SimulationError, match="Timestep too small"):
        simulator.transient("characterise", {"slot_1": 1e-9}, 2e-9, steps=steps)
    assert simulator.tried == list(steps)


def test_cancelled_flip_runs_stop_before_simulating(tmp_path):
    cancel = threading.Event()
    cancel.set()
    with pytest.raises(trim.BenchError, match="cancelled"):
        trim.sensor_flip_points(str(tmp_path / "sensors"), 0.7, cancel=cancel)
    assert os.listdir(tmp_path / "sensors") == []


def test_failed_run_cancels_the_flip_runs_and_fails(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(name, str(tmp_path / f"{name.lower()}.spice"))
    seen = {}

    def waiting_flips(folder, vdd, cells=None, names=None, cancel=None):
        seen["cancelled"] = cancel.wait(timeout=10)
        raise trim.BenchError("sensor flip runs cancelled")

    class BrokenSimulator:
        def __init__(self, folder, deck):
            raise SimulationError("ngspice exited with code 1")

    monkeypatch.setattr(trim, "sensor_flip_points", waiting_flips)
    monkeypatch.setattr(trim, "Simulator", BrokenSimulator)
    with pytest.raises(SimulationError, match="exited"):
        trim.run_trim(str(tmp_path / "trim"), 0.7, corner="tt", parallel_flips=True)
    assert seen == {"cancelled": True}
