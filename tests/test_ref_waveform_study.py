"""Reference waveform study script"""

import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "benches" / "studies" / "ref_waveform.py"


@pytest.fixture(scope="module")
def study():
    spec = importlib.util.spec_from_file_location("ref_waveform", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def phases_of(locked_codes, codes=range(10)):
    return {code: (100e-9, 0.0, 10.0 * code, code in locked_codes) for code in codes}


def square_trace(periods, hold=20e-6, step=0.5e-9):
    """Return a trace whose n3 is a square wave of one period per code, against a 10 MHz sine REF."""
    time = np.arange(0.0, hold * len(periods), step)
    index = np.minimum((time // hold).astype(int), len(periods) - 1)
    period = np.asarray(periods)[index]
    n3 = np.where((time / period) % 1.0 < 0.5, 1.8, 0.0)
    ref = 0.9 + 0.9 * np.sin(2 * np.pi * 10e6 * time)
    return {"time": time, "v(n3)": n3, "v(ref)": ref, "v(code)": index.astype(float)}


# lock test

def test_exact_period_locks_and_slow_period_does_not(study):
    phases = study.locked_phases(square_trace([100e-9, 101e-9]))
    for code, (period, drift, _, locked) in phases.items():
        print(f"code {code}: period {period * 1e9:.3f} ns, drift {drift:.2f} deg, locked {bool(locked)}")
    assert phases[0][3]
    assert not phases[1][3]


# locked run

def test_unlocked_centre_gives_no_run(study):
    codes, unwrapped = study.locked_run(phases_of({3, 4, 6, 7}), 5)
    assert codes == []
    assert len(unwrapped) == 0


def test_run_stops_at_the_first_unlocked_code_each_side(study):
    codes, unwrapped = study.locked_run(phases_of({1, 3, 4, 5, 6, 8}), 5)
    assert codes == [3, 4, 5, 6]
    assert list(unwrapped) == pytest.approx([30.0, 40.0, 50.0, 60.0])


def test_lone_locked_centre_is_a_run_of_one(study):
    codes, _ = study.locked_run(phases_of({5}), 5)
    assert codes == [5]


def test_missing_centre_fails(study):
    with pytest.raises(SystemExit, match="code 12 is missing"):
        study.locked_run(phases_of({5}), 12)


# raw files

def test_missing_raw_file_fails(study, tmp_path):
    with pytest.raises(FileNotFoundError):
        study.read_raw(tmp_path / "ref_free_0.raw")


def test_garbled_raw_file_fails(study, tmp_path):
    path = tmp_path / "ref_free_0.raw"
    path.write_bytes(b"Title: garbled\nNo. Variables: 3\nValues:\n0 0 0\n")
    with pytest.raises(ValueError):
        study.read_raw(path)
