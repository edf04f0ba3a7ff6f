"""Integration method and step study of the lock bench"""

import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

from akatune.benches.ilro import BenchError
from akatune.measure import lock

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "studies" / "lock_step.py"
PORTS = "VDD VSS REF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2".split()


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("lock_step", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("method, step, locked", [("gear", 1e-9, True), ("trap", 2e-9, False)])
def test_deck_sets_the_method_and_the_step(study, method, step, locked):
    lines = study.deck([".include header.spice"], PORTS, method, step, locked, "run").splitlines()
    assert f".option reltol=1e-3 method={method} noopiter" in lines
    stop = study.holds()[-1][2] if locked else study.FREE_STOP
    assert f"tran {step:.3g} {stop:.6g}" in lines
    reference = next(line for line in lines if line.startswith("vref"))
    assert reference.startswith("vref ref 0 sin(" if locked else "vref ref 0 pwl(")


def test_holds_follow_each_other(study):
    steps = study.holds()
    assert steps[0][1] == study.START
    assert [begin for _, begin, _ in steps[1:]] == pytest.approx([end for _, _, end in steps[:-1]])


def trace_of(phase_deg, length: float = 8e-6) -> lock.Trace:
    """An output that leads a 10 MHz REF by phase_deg(time)."""
    time = np.arange(0.0, length, 0.05e-9)
    omega = 2 * math.pi * 10e6
    ref = 0.9 + 0.9 * np.sin(omega * time)
    out = 0.9 + 0.9 * np.clip(16 * np.cos(omega * time + np.radians(phase_deg(time))), -1.0, 1.0)
    return lock.Trace(time, ref, out, 0.9)


def test_wander_of_a_steady_phase_is_nil(study):
    drift, error = study.wander(trace_of(lambda time: np.full_like(time, 30.0)), 32, 0.0, 8e-6)
    assert drift < 0.001
    assert abs(error) < 1e-6


@pytest.mark.parametrize("rate", [0.3, 1.2])
def test_wander_of_a_drifting_phase_is_its_drift_over_a_window(study, rate):
    drift, _ = study.wander(trace_of(lambda time: rate * time / 1e-6), 32, 0.0, 8e-6)
    assert drift == pytest.approx(rate, rel=0.01)


def test_wander_takes_the_largest_window(study):
    def phase(time):
        return np.where(time < 4e-6, 0.5 * time / 1e-6, 2.0 + 0.1 * (time - 4e-6) / 1e-6)

    drift, _ = study.wander(trace_of(phase), 32, 0.0, 8e-6)
    assert drift == pytest.approx(0.5, rel=0.02)


def test_hold_too_short_for_the_windows_fails(study):
    with pytest.raises(lock.MeasureError, match=f"fewer than {study.WINDOWS} windows"):
        study.wander(trace_of(lambda time: 0.0 * time, length=5e-6), 32, 0.0, 5e-6)


def test_run_whose_ngspice_fails_fails(study, tmp_path, monkeypatch):
    monkeypatch.setattr(study, "OUT", tmp_path)
    with pytest.raises(BenchError, match="ngspice failed"):
        study.run([f".include {tmp_path / 'nokit.spice'}"], PORTS, ("trap", 2e-9, False))
