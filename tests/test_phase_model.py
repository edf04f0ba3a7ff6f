"""Phase model against the lock bench"""

import math
import re
import shutil
import subprocess

import numpy as np
import pytest
from conftest import run_copy, shared_run_copy

from akatune import phasemodel
from akatune.measure import lock
from akatune.phasemodel import PhaseModelError

ROOT = phasemodel.ROOT
RUN = shared_run_copy(ROOT / "tests" / "fixtures" / "signoff_nominal", "signoff_nominal")
BENCH_LOG = RUN / "spec" / "lock" / "tt" / "command.log"
FAULTS = ROOT / "tests" / "faults"

# The model settles on the fit's arcsine, whose largest residual at tt is
# 1.09 deg. A factor of 2 in wL moves the edge codes by tens of degrees.
PHASE_LIMIT_DEG = 3.0


def openvaf() -> str:
    path = shutil.which("openvaf")
    if path is None:
        pytest.fail("openvaf is not on PATH")
    return path


def compile_copy(tmp_path, fault: str):
    """Compile a copy of veriloga/ with a planted fault applied."""
    openvaf()
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    shutil.copytree(ROOT / "veriloga", tmp_path / "veriloga")
    subprocess.run(["patch", "-p1", "-i", str(FAULTS / f"{fault}.patch")], cwd=tmp_path, check=True,
                   capture_output=True)
    osdi = tmp_path / "ilro_phase.osdi"
    run = subprocess.run(["openvaf", "-E", "warnings", "-o", str(osdi), str(tmp_path / "veriloga" / "ilro_phase.va")],
                         capture_output=True, text=True, timeout=120)
    if run.returncode != 0:
        pytest.fail(f"openvaf failed on the copy with {fault}:\n{run.stdout}{run.stderr}")
    return osdi


def largest(differences: dict) -> float:
    """The largest phase difference, or infinity when no code locks in both."""
    return max((abs(value) for value in differences.values()), default=math.inf)


def report(model: dict, bench: dict, result: dict) -> None:
    print(" code    model    bench     diff")
    for code in sorted(bench):
        difference = result["differences"].get(code)
        model_phase = f"{model[code]['phase_deg']:8.2f}" if model[code]["locked"] else "slipping"
        bench_phase = f"{bench[code].phase_deg:8.2f}" if code in lock.locked_codes(bench) else "unlocked"
        print(f" {code:4d} {model_phase} {bench_phase} {'' if difference is None else f'{difference:8.2f}'}")
    values = np.abs(list(result["differences"].values()))
    if len(values):
        print(f"largest {values.max():.2f} deg, median {np.median(values):.2f} deg over {len(values)} codes; "
              f"judged differently: {result['disagree'] or 'none'}")


@pytest.fixture(scope="module")
def bench():
    return lock.read_table(BENCH_LOG)


@pytest.fixture(scope="module")
def model_tt(tmp_path_factory):
    openvaf()
    return phasemodel.simulate(phasemodel.OSDI, tmp_path_factory.mktemp("phase_tt"))


# the built model

def test_openvaf_and_the_built_model_are_there():
    print(f"openvaf at {openvaf()}")
    assert phasemodel.OSDI.is_file(), f"{phasemodel.OSDI} is missing: build it with make all"


def test_model_settles_on_the_arcsine_of_its_table(model_tt):
    fit = phasemodel.read_corner(RUN, "tt")
    for code, run in model_tt.items():
        sine = (fit["free_hz"][code] / lock.REFERENCE_HZ - 1 - fit["centre"]) / fit["lock_ratio"]
        assert run["locked"] == (abs(sine) < 1), f"code {code} at sin psi = {sine:.3f}"
        if run["locked"]:
            expected = lock.arcsine([fit["free_hz"][code] / lock.REFERENCE_HZ - 1], fit["psi0_deg"],
                                    fit["lock_ratio"], fit["centre"])[0]
            assert lock.wrap(run["phase_deg"] - expected) == pytest.approx(0.0, abs=0.001)


def test_slipping_codes_move_by_turns(model_tt):
    slipping = {code: run["moved_deg"] for code, run in model_tt.items() if not run["locked"]}
    print(f"least movement of a slipping code over the last {phasemodel.MOVE_WINDOW * 1e6:g} us: "
          f"{min(slipping.values()):.0f} deg")
    assert min(slipping.values()) > 360


# the model against the lock bench at tt

def test_locked_phases_agree_with_the_lock_bench_at_tt(model_tt, bench):
    result = phasemodel.compare(model_tt, bench)
    report(model_tt, bench, result)
    assert len(result["differences"]) >= 20
    assert largest(result["differences"]) <= PHASE_LIMIT_DEG


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason="miss:test:phase_model_unlocked_codes the model locks code 23 at tt, which the lock bench "
                          "judged unlocked with its phase still rising by 1.46 deg over the last 10 cycles of its "
                          "4.5 us hold")
def test_unlocked_codes_agree_with_the_lock_bench_at_tt(model_tt, bench):
    result = phasemodel.compare(model_tt, bench)
    report(model_tt, bench, result)
    assert result["disagree"] == []


@pytest.mark.parametrize("fault", ["phase_model_lock_doubled", "phase_model_sign_swapped"])
def test_fault_fails_the_phase_comparison(tmp_path, bench, fault):
    model = phasemodel.simulate(compile_copy(tmp_path, fault), tmp_path / "run")
    result = phasemodel.compare(model, bench)
    report(model, bench, result)
    assert largest(result["differences"]) > PHASE_LIMIT_DEG


# the comparison's limit

def held(phases: dict) -> dict:
    return {code: lock.Hold(code, phase, phase, 0.0, 0.001, 0.002, (0.0, 1e-6)) for code, phase in phases.items()}


def model_of(phases: dict, slipping=()) -> dict:
    return {code: {"phase_deg": phase, "moved_deg": 0.0, "locked": code not in slipping}
            for code, phase in phases.items()}


@pytest.mark.parametrize("offset, agrees", [(2.9, True), (-2.9, True), (3.1, False), (-3.1, False)])
def test_limit_on_either_side(offset, agrees):
    bench_phases = {30: -40.0, 31: -45.0, 32: -50.0}
    model_phases = {30: -40.0, 31: -45.0 + offset, 32: -50.0}
    result = phasemodel.compare(model_of(model_phases), held(bench_phases))
    assert (largest(result["differences"]) <= PHASE_LIMIT_DEG) == agrees


def test_difference_wraps_across_180():
    result = phasemodel.compare(model_of({30: 179.0, 31: 175.0, 32: 171.0}), held({30: -179.0, 31: 175.0, 32: 171.0}))
    assert result["differences"][30] == pytest.approx(-2.0)


def test_codes_judged_differently_either_way():
    bench = held({code: -10.0 * code for code in range(28, 35)})
    bench[28].drift_deg = bench[28].previous_drift_deg = 5.0
    model = model_of({code: -10.0 * code for code in range(27, 36)}, slipping=(29,))
    result = phasemodel.compare(model, bench)
    assert result["disagree"] == [28, 29]
    assert 27 not in result["differences"] and 35 not in result["differences"]


def test_no_code_locked_in_both_fails_the_limit():
    result = phasemodel.compare(model_of({30: 0.0}, slipping=(30,)), held({30: 0.0}))
    assert largest(result["differences"]) == math.inf


# the table writer

def test_committed_table_is_the_writers_output(tmp_path):
    committed = phasemodel.TABLE.read_text().splitlines()
    assert committed[0].startswith(f"// Generated by `{phasemodel.GENERATOR} ") and "do not edit" in committed[0]
    assert "after commit 37d1a2b" in committed[1]
    written = phasemodel.write_table(RUN, tmp_path / "table.vams", "the fixture").splitlines()
    body = [line for line in committed if not line.startswith("// Generated by") and not line.startswith("// Run:")]
    assert body == [line for line in written if not line.startswith("// Generated by")
                    and not line.startswith("// Run:")]


def test_table_takes_the_lock_scan_where_it_covers_the_code():
    fit = phasemodel.read_corner(RUN, "tt")
    scan = lock.read_free(RUN / "spec" / "lock" / "tt" / "free.txt")
    tune = phasemodel.read_tune(RUN / "spec" / "tune" / "tt" / "frequencies.txt")
    assert fit["free_hz"][32] == scan[32] != tune[32]
    assert fit["free_hz"][9] == tune[9] and fit["free_hz"][55] == tune[55]
    assert fit["lock_ratio"] == pytest.approx(0.0598805)


def copied_run(tmp_path):
    shutil.copytree(RUN / "spec", tmp_path / "run" / "spec")
    return tmp_path / "run"


def edit(path, change) -> None:
    path.write_text(change(path.read_text()))


TUNE = "spec/tune/ss/frequencies.txt"
SCAN = "spec/lock/ss/free.txt"
LOG = "spec/lock/ss/command.log"


@pytest.mark.parametrize("name, change, message", [
    (TUNE, None, "cannot read"),
    (TUNE, lambda text: text.replace("\n17 ", "\n17 x", 1), "expected a code and a frequency"),
    (TUNE, lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("17 ")),
     "no frequency for code 17"),
    (TUNE, lambda text: text + "17 1.0e7\n", "code 17 given twice"),
    (TUNE, lambda text: text + "64 1.0e7\n", "outside 0 to 63"),
    (TUNE, lambda text: text.replace("\n17 ", "\n17 -", 1), "runs at -"),
    (TUNE, lambda text: text.replace("\n17 ", "\n17 1 ", 1), "expected a code and a frequency"),
    (SCAN, None, "cannot read"),
    (SCAN, lambda text: text.replace("\n30 ", "\n30 nan ", 1), "expected a code and a frequency"),
    (LOG, None, "cannot read"),
    (LOG, lambda text: text.replace("lock at ss", "lock at ff", 1), "expected the lock bench at ss"),
    (LOG, lambda text: text.replace("fit_centre_pct = ", "fit_centre_pct = x"), "unreadable fit_centre_pct"),
    (LOG, lambda text: re.sub(r"fit_psi0_deg = \S+", "fit_psi0_deg = nan", text), "fit_psi0_deg is nan"),
    (LOG, lambda text: text.replace("fit_lock_ratio_pct", "note: fit_lock_ratio_pct has no value #"),
     "no fit_lock_ratio_pct"),
    (LOG, lambda text: text + "fit_centre_pct = 0.2\n", "fit_centre_pct given twice"),
    (LOG, lambda text: text.replace("fit_lock_ratio_pct = ", "fit_lock_ratio_pct = -"), "fit_lock_ratio_pct is -"),
])
def test_broken_run_fails(tmp_path, name, change, message):
    run = copied_run(tmp_path)
    if change is None:
        (run / name).unlink()
    else:
        edit(run / name, change)
    with pytest.raises(PhaseModelError, match=message):
        phasemodel.write_table(run, tmp_path / "table.vams", "a broken copy")
    assert not (tmp_path / "table.vams").exists()


def test_command_line_fails_on_a_missing_run(tmp_path, capsys):
    assert phasemodel.main([str(tmp_path / "nothing"), "--run-name", "none", "--out", str(tmp_path / "t.vams")]) == 1
    assert "holds no spec folder" in capsys.readouterr().err


def test_command_line_fails_on_an_unknown_corner(tmp_path, capsys):
    run = copied_run(tmp_path)
    arguments = [str(run), "--run-name", "copy", "--corner", "tt,nokit", "--out", str(tmp_path / "t.vams")]
    assert phasemodel.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err
