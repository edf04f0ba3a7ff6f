"""Window prediction and hold sizing of the lock bench"""

import math
import re

import numpy as np
import pytest
from conftest import fake_ngspice

from akatune.benches import ilro
from akatune.benches import lock as bench
from akatune.measure.lock import MeasureError

RATIO = 0.064
REFERENCE = 10e6


def offsets_of(centre_code: float, step: float = 0.006) -> dict:
    """Free-running offsets that fall by step each code and cross the window centre at centre_code."""
    return {code: bench.CENTRE - step * (code - centre_code) for code in range(64)}


# mismatch samples

@pytest.mark.parametrize("seed, expected", [("", False), ("0", False), (" 0 ", False), ("1", True), ("40", True)])
def test_a_seed_other_than_0_is_a_sample(monkeypatch, seed, expected):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert bench.is_sample() is expected


def test_no_seed_is_not_a_sample(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert bench.is_sample() is False


# free-running prediction

def test_prediction_is_exact_at_scanned_codes_and_linear_in_period_between():
    frequencies = {16: 12e6, 32: 10e6, 48: 9e6}
    predicted = bench.predict_offsets(frequencies, REFERENCE)
    for code, frequency in frequencies.items():
        assert predicted[code] == pytest.approx(frequency / REFERENCE - 1)
    period = (1 / 10e6 + 1 / 9e6) / 2
    assert predicted[40] == pytest.approx(1 / (period * REFERENCE) - 1)


def test_prediction_extrapolates_beyond_the_scan_in_both_directions():
    predicted = bench.predict_offsets({24: 11e6, 40: 10e6}, REFERENCE)
    step = 1 / 10e6 - 1 / 11e6
    assert predicted[56] == pytest.approx(1 / ((1 / 10e6 + step) * REFERENCE) - 1)
    assert predicted[8] == pytest.approx(1 / ((1 / 11e6 - step) * REFERENCE) - 1)
    assert predicted[0] > predicted[8] > predicted[24] > predicted[40] > predicted[56] > predicted[63]


def test_prediction_from_one_code_fails():
    with pytest.raises(MeasureError, match="fewer than 2"):
        bench.predict_offsets({32: 10e6}, REFERENCE)


def test_scan_of_a_stopped_output_fails():
    time = np.linspace(0, 3e-6, 3001)
    with pytest.raises(MeasureError, match="rising crossings"):
        bench.scan_frequencies({"time": time, "v(out)": np.zeros_like(time)}, [(32, 0.3e-6, 2.5e-6, 0.5e-6)], 0.9)


def test_scan_of_a_running_output_gives_its_frequency():
    time = np.arange(0, 3e-6, 0.5e-9)
    out = 0.9 + 0.9 * np.sin(2 * math.pi * 9.5e6 * time)
    frequency = bench.scan_frequencies({"time": time, "v(out)": out}, [(32, 0.3e-6, 2.9e-6, 0.5e-6)], 0.9)
    assert frequency[32] == pytest.approx(9.5e6, rel=1e-4)


# the predicted window

def test_window_is_the_run_of_codes_inside_the_lock_ratio():
    # codes 22 to 42 lie within 0.064 of the centre at 32, so 0.066 from it is out
    centre, low, high = bench.window_of(offsets_of(32.0), RATIO)
    assert (centre, low, high) == (32, 22, 42)


def test_window_edge_just_inside_and_just_past_the_lock_ratio():
    offsets = offsets_of(32.0)
    offsets[43] = bench.CENTRE - RATIO * 0.999
    assert bench.window_of(offsets, RATIO)[2] == 43
    offsets[43] = bench.CENTRE - RATIO * 1.001
    assert bench.window_of(offsets, RATIO)[2] == 42


@pytest.mark.parametrize("centre_code, expected", [(31.6, 32), (31.4, 31)])
def test_centre_is_the_code_nearest_the_window_centre_from_either_side(centre_code, expected):
    assert bench.window_of(offsets_of(centre_code), RATIO)[0] == expected


def test_window_off_the_end_of_the_codes_stops_there():
    centre, low, high = bench.window_of(offsets_of(60.0), RATIO)
    assert (centre, high) == (60, 63)
    assert low == 50


def test_no_code_predicted_to_lock_leaves_the_nearest_code_alone():
    assert bench.window_of({code: 0.2 - 0.001 * code for code in range(64)}, RATIO) == (63, 63, 63)


def test_codes_step_outward_from_the_centre_with_two_more_each_side():
    assert bench.outward(32, 30, 34) == [32, 33, 34, 35, 36, 31, 30, 29, 28]


def test_codes_outward_stop_at_the_ends_of_the_bank():
    assert bench.outward(62, 60, 63) == [62, 63, 61, 60, 59, 58]
    assert bench.outward(1, 0, 3) == [1, 2, 3, 4, 5, 0]


# holds

def adler_phase(start: float, offset: float, time: float) -> float:
    """Adler's phase in degrees after time, from start, slowed as the bench slows it, by fixed steps."""
    omega = 2 * math.pi * REFERENCE / bench.SLOWER
    psi, step = math.radians(start), 1e-10
    for _ in range(round(time / step)):
        psi += step * omega * ((offset - bench.CENTRE) - RATIO * math.sin(psi))
    return math.degrees(psi)


def offset_at(phase: float) -> float:
    return bench.CENTRE + RATIO * math.sin(math.radians(phase))


@pytest.mark.parametrize("phase", [0.0, 30.0, 60.0, 70.0, 75.0])
def test_hold_ends_when_the_judging_window_drifts_less_than_the_target(phase):
    start = phase - 10.0
    length, end = bench.hold_length(start, offset_at(phase), RATIO, 6e-6)
    stop = length - bench.TAIL
    drift = abs(adler_phase(start, offset_at(phase), stop) - adler_phase(start, offset_at(phase), stop - bench.WINDOW))
    print(f"phase {phase} deg: hold {length * 1e6:.1f} us, judged drift {drift:.3f} deg, end {end:.3f} deg")
    assert drift <= bench.DRIFT_TARGET_DEG * 1.01
    assert end == pytest.approx(adler_phase(start, offset_at(phase), length), abs=0.01)
    if length > bench.LEAST_HOLD + bench.GRID / 2:
        shorter = stop - bench.GRID
        earlier = abs(adler_phase(start, offset_at(phase), shorter)
                      - adler_phase(start, offset_at(phase), shorter - bench.WINDOW))
        assert earlier > bench.DRIFT_TARGET_DEG


def test_hold_grows_towards_the_edges():
    lengths = [bench.hold_length(phase - 10.0, offset_at(phase), RATIO, 6e-6)[0] for phase in (0.0, 60.0, 70.0, 75.0)]
    assert lengths == sorted(lengths)
    assert lengths[-1] > lengths[0]


@pytest.mark.parametrize("phase", [-72.0, 72.0])
def test_hold_is_the_same_on_either_side(phase):
    assert bench.hold_length(phase - math.copysign(10.0, phase), offset_at(phase), RATIO, 6e-6)[0] == pytest.approx(
        bench.hold_length(-phase + math.copysign(10.0, phase), offset_at(-phase), RATIO, 6e-6)[0])


def test_hold_never_falls_below_two_windows():
    length, _ = bench.hold_length(0.0, offset_at(0.0), RATIO, 6e-6)
    assert length == pytest.approx(math.ceil(bench.LEAST_HOLD / bench.GRID - 1e-6) * bench.GRID)


@pytest.mark.parametrize("sine", [1.002, -1.002, 1.2])
def test_code_outside_the_window_is_held_for_the_cap(sine):
    length, _ = bench.hold_length(0.0, bench.CENTRE + RATIO * sine, RATIO, 5e-6)
    assert length == pytest.approx(5e-6)


def test_plan_holds_follow_each_other_and_acquire_at_the_centre():
    sweep = bench.plan(offsets_of(32.0), RATIO, sample=False)
    assert sweep.codes == bench.outward(32, 22, 42)
    starts = [begin for _, begin, _ in sweep.holds]
    ends = [end for _, _, end in sweep.holds]
    assert starts[0] == bench.START
    assert starts[1:] == pytest.approx(ends[:-1])
    length = {code: end - begin for code, begin, end in sweep.holds}
    assert length[32] > length[33]
    assert length[31] > length[30]
    assert length[42] > length[34]
    assert length[43] == pytest.approx(bench.NOMINAL_OUTSIDE_HOLD)
    assert length[44] == pytest.approx(bench.NOMINAL_OUTSIDE_HOLD)


def test_sample_holds_the_codes_outside_the_window_the_least():
    nominal = {code: end - begin for code, begin, end in bench.plan(offsets_of(32.0), RATIO, False).holds}
    sample = {code: end - begin for code, begin, end in bench.plan(offsets_of(32.0), RATIO, True).holds}
    least = math.ceil(bench.LEAST_HOLD / bench.GRID - 1e-6) * bench.GRID
    for code in (20, 21, 43, 44):
        assert sample[code] == pytest.approx(least)
        assert nominal[code] > sample[code]
    assert sample[42] == pytest.approx(min(nominal[42], bench.SAMPLE_CAP))
    assert sample[33] == pytest.approx(nominal[33])


def test_budget_leaves_holds_that_fit_alone():
    holds = [(32, 0.3e-6, 3.3e-6), (33, 3.3e-6, 6.0e-6)]
    assert bench.fit_budget(holds, 60e-6) == holds


def test_budget_shortens_the_long_holds_and_keeps_two_windows():
    holds, begin = [], 0.3e-6
    for code, length in ((32, 3e-6), (33, 2.3e-6), (34, 8e-6), (35, 6e-6)):
        holds.append((code, begin, begin + length))
        begin += length
    fitted = bench.fit_budget(holds, 15e-6)
    assert fitted[-1][2] <= 15e-6
    assert [code for code, _, _ in fitted] == [32, 33, 34, 35]
    lengths = [end - begin for _, begin, end in fitted]
    assert min(lengths) >= bench.LEAST_HOLD - 1e-12
    assert lengths[2] > lengths[0]


def test_budget_leaves_the_kept_codes_whole():
    holds, begin = [], 0.3e-6
    for code, length in ((32, 4e-6), (33, 2.3e-6), (34, 8e-6), (31, 4e-6), (30, 6e-6)):
        holds.append((code, begin, begin + length))
        begin += length
    fitted = {code: end - begin for code, begin, end in bench.fit_budget(holds, 18e-6, kept=(32, 31))}
    assert fitted[32] == pytest.approx(4e-6)
    assert fitted[31] == pytest.approx(4e-6)
    assert fitted[34] < 8e-6
    assert fitted[30] < 6e-6
    assert sum(fitted.values()) + 0.3e-6 <= 18e-6 + 1e-12


def test_budget_too_small_for_two_windows_each_holds_every_code_the_least(capsys):
    holds = [(code, 0.3e-6 + index * 3e-6, 0.3e-6 + (index + 1) * 3e-6) for index, code in enumerate(range(20, 44))]
    fitted = bench.fit_budget(holds, 40e-6)
    assert [code for code, _, _ in fitted] == list(range(20, 44))
    assert [end - begin for _, begin, end in fitted] == pytest.approx([bench.LEAST_HOLD] * 24)
    assert "runs past it" in capsys.readouterr().out


# deck and commands

def test_deck_runs_the_scan_on_the_signoff_files():
    steps = [(0.0, 63), (0.3e-6, 60), (2.3e-6, 48)]
    text = bench.bench_deck([".include header.spice", ".include ilro.spice"], PORTS, 5, 1.8, steps, 4e-6, "lock at tt")
    lines = text.splitlines()
    assert lines[:4] == ["* lock at tt", ".include header.spice", ".include ilro.spice", ilro.OPTIONS]
    assert next(line for line in lines if line.startswith("vref")).startswith("vref ref 0 pwl(0 0.9 ")
    assert f"tran {bench.STEP:.3g} 4e-06" in lines and "wrdata scan.txt v(out)" in lines
    assert "save out ref code0 code1 code2 code3 code4 code5" in lines
    assert lines[-2:] == [".endc", ".end"]


def test_sweep_commands_put_ref_on_the_sine_and_step_the_codes():
    steps = [(0.0, 63), (0.3e-6, 30), (4.3e-6, 31)]
    commands = bench.sweep_commands(1.8, steps, 6.6e-6)
    assert commands[0] == "alter @vref[sin] = [ 0.9 0.9 1e+07 ]"
    assert commands[1:7] == ilro.bit_alters("code", steps, 1.8)
    assert commands[7] == f"tran {bench.STEP:.3g} 6.6e-06"
    assert commands[8] == "wrdata lock.txt v(out) v(ref) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)"


# the command

PORTS = "VDD VSS REF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2".split()


def under_signoff(monkeypatch, tmp_path) -> None:
    netlist = tmp_path / "ilro.spice"
    netlist.write_text(f".subckt ilro {' '.join(PORTS)}\n.ends\n")
    (tmp_path / "header.spice").write_text("* tt\n")
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(netlist)), ("SIGNOFF_DIR", str(tmp_path / "run")),
                        ("SIGNOFF_VDD", "1.8"), ("SIGNOFF_SEED", "0")):
        monkeypatch.setenv(name, value)
    (tmp_path / "run").mkdir()


@pytest.mark.parametrize("behaviour, message", [
    ("dies", "ended \\(exit 139\\) before it finished the free-running scan"),
    ("behaves", "scan.txt"),
])
def test_bench_whose_ngspice_fails_exits_non_zero(monkeypatch, tmp_path, capsys, behaviour, message):
    under_signoff(monkeypatch, tmp_path)
    fake_ngspice(tmp_path, monkeypatch, behaviour)
    assert bench.main([]) == 1
    output = capsys.readouterr()
    print(output.err)
    assert re.search(message, output.err)
    assert " = " not in output.out


def test_bench_whose_ngspice_hangs_exits_non_zero(monkeypatch, tmp_path, capsys):
    under_signoff(monkeypatch, tmp_path)
    fake_ngspice(tmp_path, monkeypatch, "hangs")
    monkeypatch.setattr(bench, "TIMEOUT", 2)
    assert bench.main([]) == 1
    assert "did not finish the free-running scan within 2 s" in capsys.readouterr().err


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1
    assert "run this bench under signoff" in capsys.readouterr().err


# a sample whose ring never runs

def test_out_held_high_is_stuck():
    assert bench.stuck({"v(out)": [1.8] * 50}, 0.9)


def test_out_that_crosses_once_is_stuck():
    assert bench.stuck({"v(out)": [0.0] * 10 + [1.8] * 10}, 0.9)


def test_out_that_crosses_twice_runs():
    assert not bench.stuck({"v(out)": [0.0] * 10 + [1.8] * 10 + [0.0] * 10}, 0.9)


def test_scan_deck_starts_from_the_nominal_operating_point():
    text = bench.bench_deck([".include header.spice"], ["VDD", "VSS"], 5, 1.8, [(0.0, 63)], 1e-6, "title")
    assert ilro.NODESET in text.splitlines()
    assert ilro.NODESET.split()[1] == "v(xdut.ref_pg)=0.56"
