"""Lock window, phase and arcsine fit on synthetic waveforms of known phase"""

import importlib.util
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from akatune.measure import lock
from akatune.measure.lock import Hold, MeasureError

ROOT = Path(__file__).resolve().parents[1]
FAULT = ROOT / "tests" / "faults" / "phase_edge_swapped.patch"

REFERENCE_HZ = 10e6
OMEGA = 2 * math.pi * REFERENCE_HZ
LOCK_RATIO = 0.06
STEP = 0.05e-9
HOLD = 15e-6


def output(theta, duty: float) -> np.ndarray:
    """Return a 0 to 1.8 V output whose high half-cycle is centred on theta = 0, with edges of about 1 ns."""
    return 0.9 + 0.9 * np.clip((np.cos(theta) - math.cos(math.pi * duty)) * 16, -1.0, 1.0)


def trace_of(psi, duty: float = 0.5, length: float = HOLD, scale: float = 1.0) -> lock.Trace:
    """Build a trace whose output leads REF by psi(time) radians, at scale times the reference frequency."""
    time = np.arange(0.0, length, STEP)
    ref = 0.9 + 0.9 * np.sin(OMEGA * time)
    out = output(OMEGA * scale * time + psi(time), duty)
    return lock.Trace(time, ref, out, 0.9)


def steady(phase_deg: float, duty: float = 0.5) -> lock.Trace:
    return trace_of(lambda time: np.full_like(time, math.radians(phase_deg)), duty)


def drifting(centre_deg: float, drift_deg: float) -> lock.Trace:
    """A phase that moves by drift_deg every 10 reference cycles and passes centre_deg in the judging window."""
    rate = math.radians(drift_deg) / (10 / REFERENCE_HZ)
    middle = 14.4e-6
    return trace_of(lambda time: math.radians(centre_deg) + rate * (time - middle))


def adler(detuning: float, length: float = HOLD, start: float = 0.0) -> lock.Trace:
    """Integrate dpsi/dt = dw - wL sin psi from psi = start, with dw = detuning * wL and wL/w0 = 6%."""
    lock_omega = LOCK_RATIO * OMEGA
    solution = solve_ivp(lambda _, psi: detuning * lock_omega - lock_omega * np.sin(psi), (0.0, length), [start],
                         rtol=1e-10, atol=1e-12, dense_output=True)
    return trace_of(lambda time: solution.sol(time)[0], length=length)


def judged(trace: lock.Trace, code: int = 32, length: float = HOLD) -> Hold:
    hold = trace.hold(code, 0.0, length)
    print(f"code {code}: phase {hold.phase_deg:.4f}, fft {hold.fft_phase_deg:.4f}, gap {hold.gap_deg:.4f} deg, "
          f"period {100 * hold.period_error:+.5f}%, drift {hold.drift_deg:.4f} deg "
          f"(before {hold.previous_drift_deg:.4f}), steady {hold.steady}, settling {hold.settling}")
    return hold


def hold_of(code: int, phase: float, drift: float = 0.001, before: float = 0.002, period_error: float = 0.0) -> Hold:
    return Hold(code, phase, phase, period_error, drift, before, (0.0, 1e-6))


def holds_of(phases: dict, **changes) -> dict:
    """Settled holds of the given phases, with the holds named codeN changed as given."""
    holds = {code: hold_of(code, phase) for code, phase in phases.items()}
    for name, values in changes.items():
        code = int(name.removeprefix("code"))
        holds[code] = hold_of(code, phases[code], **values)
    return holds


# phase of one hold

@pytest.mark.parametrize("duty", [0.45, 0.55])
@pytest.mark.parametrize("phase", [37.0, -112.5])
def test_centre_of_the_high_half_cycle_matches_the_fundamental(duty, phase):
    hold = judged(steady(phase, duty))
    assert hold.phase_deg == pytest.approx(phase, abs=0.01)
    assert hold.fft_phase_deg == pytest.approx(phase, abs=0.01)
    assert abs(hold.gap_deg) < 0.01
    assert hold.steady and hold.settling


def test_rising_edge_alone_would_be_off_by_the_duty_cycle():
    trace = steady(37.0, 0.55)
    rises = lock.crossings(trace.time, trace.out, 0.9, True)
    lead = lock.wrap(360 * (np.round(rises * REFERENCE_HZ) / REFERENCE_HZ - rises) * REFERENCE_HZ)
    print(f"rising-edge lead {np.median(lead):.2f} deg")
    assert np.median(lead) == pytest.approx(37.0 + 0.55 * 180, abs=0.05)


@pytest.mark.parametrize("phase", [179.95, -179.95])
def test_steady_phase_next_to_180_keeps_its_sign_and_a_small_gap(phase):
    hold = judged(steady(phase, 0.55))
    assert hold.phase_deg == pytest.approx(phase, abs=0.01)
    assert abs(hold.gap_deg) < 0.01
    assert hold.steady


def test_phase_that_drifts_through_180_unwraps():
    hold = judged(drifting(180.0, 0.5))
    assert abs(lock.wrap(hold.phase_deg - 180.0)) < 0.05
    assert hold.drift_deg == pytest.approx(0.5, abs=0.005)
    assert abs(hold.gap_deg) < 0.05
    assert hold.steady


# drift and period limits

def test_drift_just_past_1_degree_is_not_steady():
    hold = judged(drifting(40.0, 1.01))
    assert hold.drift_deg == pytest.approx(1.01, abs=0.002)
    assert hold.period_ok
    assert not hold.steady


def test_drift_just_inside_1_degree_is_steady():
    hold = judged(drifting(40.0, 0.99))
    assert hold.drift_deg == pytest.approx(0.99, abs=0.002)
    assert hold.steady


@pytest.mark.parametrize("error", [0.0011, -0.0011])
def test_period_error_just_past_0_1_percent_fails(error):
    hold = judged(trace_of(lambda time: 0.0 * time, scale=1 / (1 + error)))
    assert hold.period_error == pytest.approx(error, rel=0.01)
    assert not hold.period_ok
    assert not hold.steady


def test_period_error_just_inside_0_1_percent_passes_the_period_test():
    hold = judged(trace_of(lambda time: 0.0 * time, scale=1 / 1.0009))
    assert hold.period_error == pytest.approx(0.0009, rel=0.01)
    assert hold.period_ok
    assert not hold.drift_ok


# Adler traces

def test_adler_just_outside_the_window_slips_slowly_and_is_not_locked():
    hold = judged(adler(1.002))
    assert hold.steady
    assert not hold.settling
    holds = {32: hold}
    assert lock.locked_codes(holds) == []
    figures = lock.figures(holds)
    print(figures)
    assert figures["phase_span_deg"] == 0 and figures["monotonic"] == 0
    assert "phase_gap_deg" not in figures


def test_adler_at_the_window_edge_settles_and_is_locked():
    hold = judged(adler(0.985))
    assert hold.phase_deg == pytest.approx(math.degrees(math.asin(0.985)), abs=0.05)
    assert hold.drift_deg < lock.SETTLED_FLOOR_DEG
    assert lock.locked_codes({32: hold}) == [32]


@pytest.mark.parametrize("length", [2.3e-6, 4e-6, 6e-6])
def test_adler_just_past_the_edge_from_its_neighbour_stays_over_the_floor(length):
    # 0.05% of wL past the edge, starting where the code one step of 0.088 wL inside locked
    hold = judged(adler(1.0005, length=length, start=math.asin(1.0005 - 0.088)), length=length)
    assert hold.drift_deg > lock.SETTLED_FLOOR_DEG
    assert lock.locked_codes({32: hold}) == []


def test_stepped_transient_with_a_slipping_outer_code():
    # codes 30 to 32 held 15 us each in one trace, the last one just outside the window
    lock_omega = LOCK_RATIO * OMEGA
    detunings = {30: 0.3, 31: 0.6, 32: 1.002}
    time = np.arange(0.0, 3 * HOLD, STEP)
    psi = np.empty_like(time)
    start = 0.0
    for index, detuning in enumerate(detunings.values()):
        part = (time >= index * HOLD) & (time < (index + 1) * HOLD)
        solution = solve_ivp(lambda _, value: (detuning - np.sin(value)) * lock_omega, (index * HOLD, (index + 1) * HOLD),
                             [start], rtol=1e-10, atol=1e-12, dense_output=True)
        psi[part] = solution.sol(time[part])[0]
        start = psi[part][-1]
    trace = lock.Trace(time, 0.9 + 0.9 * np.sin(OMEGA * time), output(OMEGA * time + psi, 0.55), 0.9)
    holds = lock.measure_holds(trace, [(code, index * HOLD, (index + 1) * HOLD) for index, code in enumerate(detunings)])
    lock.print_holds(holds)
    for code, detuning in list(detunings.items())[:2]:
        assert holds[code].phase_deg == pytest.approx(math.degrees(math.asin(detuning)), abs=0.05)
    assert lock.locked_codes(holds) == [30, 31]


# the outermost codes and the noise floor

def test_outermost_code_not_settling_is_dropped_and_the_next_one_judged():
    phases = {code: 10.0 - 5 * (code - 20) for code in range(20, 27)}
    holds = holds_of(phases, code26={"drift": 0.9, "before": 1.0}, code25={"drift": 0.8, "before": 0.9},
                     code20={"drift": 0.6, "before": 0.7})
    assert lock.locked_codes(holds) == [21, 22, 23, 24]


def test_code_not_settling_inside_the_window_stays_locked():
    phases = {code: 10.0 - 5 * (code - 20) for code in range(20, 25)}
    holds = holds_of(phases, code22={"drift": 0.6, "before": 0.6})
    assert lock.locked_codes(holds) == [20, 21, 22, 23, 24]


def test_drift_under_the_floor_counts_as_settled():
    phases = {code: 10.0 - 5 * (code - 20) for code in range(20, 25)}
    floor = lock.SETTLED_FLOOR_DEG
    holds = holds_of(phases, code24={"drift": floor - 0.001, "before": floor})
    assert lock.locked_codes(holds) == [20, 21, 22, 23, 24]


def test_drift_just_over_the_floor_must_halve():
    phases = {code: 10.0 - 5 * (code - 20) for code in range(20, 25)}
    floor = lock.SETTLED_FLOOR_DEG
    holds = holds_of(phases, code24={"drift": floor + 0.001, "before": 2 * floor})
    assert lock.locked_codes(holds) == [20, 21, 22, 23]
    holds = holds_of(phases, code24={"drift": floor + 0.001, "before": 2 * floor + 0.003})
    assert lock.locked_codes(holds) == [20, 21, 22, 23, 24]


def test_period_error_just_past_the_tolerance_unlocks_a_code():
    phases = {code: 10.0 - 5 * (code - 20) for code in range(20, 25)}
    assert lock.locked_codes(holds_of(phases, code24={"period_error": -0.00101})) == [20, 21, 22, 23]
    assert lock.locked_codes(holds_of(phases, code24={"period_error": 0.00099})) == [20, 21, 22, 23, 24]


# monotonic

def sizing_curve(codes) -> dict:
    """Phases falling about 5.5 deg a code near the window centre, as one LSB of about 0.1 wL gives."""
    return {code: math.degrees(math.asin(0.095 * (32 - code))) for code in codes}


def test_smooth_window_is_monotonic():
    holds = holds_of(sizing_curve(range(23, 42)))
    figures = lock.figures(holds)
    print(figures)
    assert figures["monotonic"] == 1
    assert figures["locked_low"] == 23 and figures["locked_high"] == 41


def test_reversal_at_code_31_to_32_is_not_monotonic():
    phases = sizing_curve(range(23, 42))
    back = 6.0 - (phases[32] - phases[31])
    phases.update({code: phases[code] + back for code in range(32, 42)})
    print(f"step from code 31 to 32: {phases[32] - phases[31]:+.2f} deg")
    assert phases[32] - phases[31] == pytest.approx(6.0)
    figures = lock.figures(holds_of(phases))
    print(figures)
    assert figures["monotonic"] == 0
    assert figures["locked_count"] == 19


def test_two_locked_runs_with_a_gap_are_not_monotonic():
    phases = sizing_curve(range(23, 42))
    holds = holds_of(phases, code30={"drift": 1.5, "before": 1.5})
    figures = lock.figures(holds)
    print(figures)
    assert lock.locked_codes(holds) == [code for code in range(23, 42) if code != 30]
    assert figures["monotonic"] == 0
    assert figures["phase_span_deg"] == pytest.approx(phases[23] - phases[41], abs=1e-9)


def test_stray_locked_code_outside_the_run_is_not_monotonic():
    phases = sizing_curve(range(24, 33))
    holds = holds_of(phases, code25={"drift": 1.5, "before": 1.5})
    assert lock.figures(holds)["monotonic"] == 0


@pytest.mark.parametrize("count, expected", [(2, 0), (3, 1)])
def test_run_needs_at_least_3_codes(count, expected):
    assert lock.monotonic(range(40, 40 + count), [10.0 * index for index in range(count)]) == expected


def test_zero_step_is_not_monotonic():
    assert lock.monotonic([5, 6, 7, 8], [10.0, 20.0, 20.0, 30.0]) == 0


def test_steps_through_180_stay_one_sign():
    codes = [10, 11, 12, 13, 14]
    phases = [160.0, 172.0, -176.0, -164.0, -152.0]
    assert lock.monotonic(codes, phases) == 1
    assert lock.span(phases) == pytest.approx(48.0)


def test_step_of_more_than_180_wraps_to_the_other_sign():
    assert lock.monotonic([1, 2, 3], [0.0, 100.0, 290.0]) == 0
    assert lock.monotonic([1, 2, 3], [0.0, 100.0, -150.0]) == 1


# span

@pytest.mark.parametrize("phases, expected", [
    ([10.0, 40.0, 95.0], 85.0),
    ([95.0, 40.0, 10.0], 85.0),
    ([40.0, 95.0, 10.0], 85.0),
    ([-60.0, 10.0, 70.0, 65.0], 130.0),
    ([65.0, 70.0, 10.0, -60.0], 130.0),
])
def test_span_takes_the_extremes_wherever_they_lie(phases, expected):
    assert lock.span(phases) == pytest.approx(expected)


def test_no_locked_code_gives_span_0_and_monotonic_0():
    holds = {code: hold_of(code, 5.0 * code, drift=3.0) for code in range(20, 30)}
    figures = lock.figures(holds)
    print(figures)
    assert figures == {"phase_span_deg": 0.0, "monotonic": 0, "locked_count": 0}


def test_one_locked_code_gives_span_0():
    holds = {code: hold_of(code, 5.0 * code, drift=0.0 if code == 25 else 3.0) for code in range(20, 30)}
    figures = lock.figures(holds)
    assert figures["phase_span_deg"] == 0.0 and figures["monotonic"] == 0
    assert figures["locked_low"] == figures["locked_high"] == 25


# phase gap

@pytest.mark.parametrize("gaps", [(0.5, -3.0), (-3.0, 0.5)])
def test_gap_is_the_largest_over_the_locked_codes(gaps):
    holds = {20: Hold(20, 50.0, 50.0 - gaps[0], 0.0, 0.001, 0.002, (0.0, 1e-6)),
             21: Hold(21, 40.0, 40.0, 0.0, 0.001, 0.002, (0.0, 1e-6)),
             22: Hold(22, 30.0, 30.0 - gaps[1], 0.0, 0.001, 0.002, (0.0, 1e-6)),
             23: Hold(23, 20.0, 60.0, 0.0, 5.0, 5.0, (0.0, 1e-6))}
    assert lock.figures(holds)["phase_gap_deg"] == pytest.approx(3.0)


def test_gap_across_180_wraps():
    hold = Hold(20, 179.0, -179.0, 0.0, 0.001, 0.002, (0.0, 1e-6))
    assert hold.gap_deg == pytest.approx(-2.0)


# holds

def test_hold_too_short_for_two_windows_fails():
    trace = steady(10.0)
    with pytest.raises(MeasureError, match="fewer than two windows"):
        lock.measure_holds(trace, [(5, 0.0, 2.0e-6)])


def test_code_held_twice_fails():
    trace = steady(10.0)
    with pytest.raises(MeasureError, match="held twice"):
        lock.measure_holds(trace, [(5, 0.0, 7e-6), (5, 7e-6, 14e-6)])


def test_stopped_output_is_not_locked():
    time = np.arange(0.0, HOLD, STEP)
    trace = lock.Trace(time, 0.9 + 0.9 * np.sin(OMEGA * time), np.full_like(time, 1.8), 0.9)
    assert not judged(trace).steady


# the arcsine fit

def window_offsets(count: int = 23) -> np.ndarray:
    return np.linspace(-0.058, 0.061, count)


@pytest.mark.parametrize("lock_ratio, psi0, centre", [(0.0645, 20.0, 0.005), (0.0645, -170.0, -0.003),
                                                      (-0.0645, 40.0, 0.0)])
def test_fit_recovers_a_known_arcsine(lock_ratio, psi0, centre):
    offsets = window_offsets()
    phases = lock.wrap(lock.arcsine(offsets, psi0, lock_ratio, centre))
    fit = lock.fit_arcsine(offsets, phases)
    print({name: value for name, value in fit.items() if name != "residuals_deg"})
    assert fit["lock_ratio"] == pytest.approx(lock_ratio, rel=1e-6)
    assert fit["psi0_deg"] == pytest.approx(psi0, abs=1e-6)
    assert fit["centre"] == pytest.approx(centre, abs=1e-8)
    assert fit["residual_deg"] < 1e-6


def test_fit_with_noise():
    offsets = window_offsets()
    noise = np.random.default_rng(15).normal(0.0, 0.5, len(offsets))
    fit = lock.fit_arcsine(offsets, lock.arcsine(offsets, 20.0, 0.0645, 0.005) + noise)
    print(lock.fit_figures(fit))
    assert fit["lock_ratio"] == pytest.approx(0.0645, rel=0.02)
    assert fit["psi0_deg"] == pytest.approx(20.0, abs=1.0)
    assert fit["centre"] == pytest.approx(0.005, abs=0.001)
    assert 0.5 < fit["residual_deg"] < 2.0


def test_fit_with_the_centre_held_leaves_an_offset_window_in_its_residual():
    offsets = window_offsets()
    phases = lock.arcsine(offsets, 20.0, 0.0645, 0.005)
    held = lock.fit_arcsine(offsets, phases, free_centre=False)
    freed = lock.fit_arcsine(offsets, phases)
    print(f"residual {held['residual_deg']:.2f} deg with the centre held, {freed['residual_deg']:.2e} freed")
    assert held["freed"] == ("psi0", "lock_ratio") and held["centre"] == 0.0
    assert held["residual_deg"] > 2.0 > 1e-6 > freed["residual_deg"]


def test_fit_of_too_few_codes_fails():
    with pytest.raises(MeasureError, match="at least 4"):
        lock.fit_arcsine([0.01, 0.0, -0.01], [10.0, 0.0, -10.0])


def test_fit_of_holds_needs_every_locked_code_free():
    holds = holds_of({code: 5.0 * code for code in range(20, 26)})
    with pytest.raises(MeasureError, match="locked code 25"):
        lock.fit_holds(holds, {code: 10e6 for code in range(20, 25)})


# reading the bench's files

def write_text(path: Path, trace: lock.Trace, every: int = 20) -> None:
    rows = [" time            v(ref)           v(out)          "]
    rows += [f" {time:.12e}  {ref:.12e}  {out:.12e} " for time, ref, out in
             zip(trace.time[::every], trace.ref[::every], trace.out[::every])]
    path.write_text("\n".join(rows) + "\n")


def write_raw(path: Path, trace: lock.Trace, names=("time", "v(ref)", "v(out)")) -> None:
    values = np.column_stack([trace.time, trace.ref, trace.out]).astype("<f8")
    header = ["Title: lock", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(values)}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + values.tobytes())


@pytest.mark.parametrize("writer", [write_text, write_raw])
def test_file_round_trip(tmp_path, writer):
    writer(tmp_path / "lock.out", steady(-20.0, 0.45))
    raw = lock.read_trace(tmp_path / "lock.out", ("v(ref)", "v(out)"))
    hold = judged(lock.Trace(raw["time"], raw["v(ref)"], raw["v(out)"], 0.9))
    assert hold.phase_deg == pytest.approx(-20.0, abs=0.05)
    assert abs(hold.gap_deg) < 0.05


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read .*lock.raw"):
        lock.read_trace(tmp_path / "lock.raw")


@pytest.mark.parametrize("line, message", [
    ("", "blank row"),
    (" 1.0e-06  0.9 ", "unreadable values"),
    (" 1.0e-06  0.9  0.9  0.9 ", "unreadable values"),
    (" 1.0e-06  0,9  0.9 ", "unreadable values"),
    (" 1.0e-06  nan  0.9 ", "not finite"),
    ("Error: no such vector v(out)", "unreadable values"),
    (" 1.0e-09  0.9  0.9 ", "time runs backwards"),
])
def test_garbled_text_fails(tmp_path, line, message):
    write_text(tmp_path / "lock.txt", steady(10.0), every=200)
    rows = (tmp_path / "lock.txt").read_text().splitlines()
    rows[100] = line
    (tmp_path / "lock.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match=message):
        lock.read_trace(tmp_path / "lock.txt")


@pytest.mark.parametrize("header", ["", "v(ref) v(out)", "time v(ref)"])
def test_text_without_its_header_fails(tmp_path, header):
    write_text(tmp_path / "lock.txt", steady(10.0), every=200)
    rows = (tmp_path / "lock.txt").read_text().splitlines()
    rows[0] = header
    (tmp_path / "lock.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError):
        lock.read_trace(tmp_path / "lock.txt", ("v(ref)", "v(out)"))


def test_raw_file_cut_short_fails(tmp_path):
    write_raw(tmp_path / "lock.raw", steady(10.0))
    data = (tmp_path / "lock.raw").read_bytes()
    (tmp_path / "lock.raw").write_bytes(data[:-8])
    with pytest.raises(MeasureError, match="bytes of values"):
        lock.read_trace(tmp_path / "lock.raw")


def test_raw_file_without_time_first_fails(tmp_path):
    write_raw(tmp_path / "lock.raw", steady(10.0), names=("v(ref)", "time", "v(out)"))
    with pytest.raises(MeasureError, match="expected time"):
        lock.read_trace(tmp_path / "lock.raw")


def test_raw_file_without_the_output_fails(tmp_path):
    write_raw(tmp_path / "lock.raw", steady(10.0), names=("time", "v(ref)", "v(n3)"))
    with pytest.raises(MeasureError, match="no vector v\\(out\\)"):
        lock.read_trace(tmp_path / "lock.raw", ("v(ref)", "v(out)"))


@pytest.mark.parametrize("text, message", [("20 0 15\n21 15 30\n", None), ("20 0\n", "expected a code"),
                                           ("20 15 0\n", "before it starts"), ("", "no holds")])
def test_hold_table(tmp_path, text, message):
    (tmp_path / "holds.txt").write_text(text)
    if message is None:
        holds = lock.read_holds(tmp_path / "holds.txt")
        assert [code for code, _, _ in holds] == [20, 21]
        assert np.allclose([times for _, *times in holds], [[0.0, 15e-6], [15e-6, 30e-6]], rtol=1e-12, atol=0)
    else:
        with pytest.raises(MeasureError, match=message):
            lock.read_holds(tmp_path / "holds.txt")


@pytest.mark.parametrize("text, message", [("20 10.01\n21 9.95\n", None), ("20 ten\n", "expected a code"),
                                           ("20 -1\n", "runs at"), ("20 10\n20 10\n", "given twice")])
def test_free_running_table(tmp_path, text, message):
    (tmp_path / "free.txt").write_text(text)
    if message is None:
        assert lock.read_free(tmp_path / "free.txt") == {20: pytest.approx(10.01e6), 21: pytest.approx(9.95e6)}
    else:
        with pytest.raises(MeasureError, match=message):
            lock.read_free(tmp_path / "free.txt")


def test_command_line(tmp_path, capsys):
    phases = {20 + index: value for index, value in enumerate([60.0, 45.0, 30.0, 15.0, 0.0])}
    time = np.arange(0.0, len(phases) * HOLD, STEP)
    index = np.minimum((time // HOLD).astype(int), len(phases) - 1)
    psi = np.radians(np.array(list(phases.values())))[index]
    trace = lock.Trace(time, 0.9 + 0.9 * np.sin(OMEGA * time), output(OMEGA * time + psi, 0.55), 0.9)
    write_raw(tmp_path / "lock.raw", trace)
    (tmp_path / "holds.txt").write_text("".join(f"{code} {15 * n} {15 * (n + 1)}\n" for n, code in enumerate(phases)))
    offsets = {code: 0.0645 * math.sin(math.radians(value - 30.0)) for code, value in phases.items()}
    (tmp_path / "free.txt").write_text("".join(f"{code} {10 * (1 + x):.9f}\n" for code, x in offsets.items()))
    status = lock.main([str(tmp_path / "lock.raw"), "--holds", str(tmp_path / "holds.txt"),
                        "--free", str(tmp_path / "free.txt")])
    printed = capsys.readouterr().out
    print(printed)
    assert status == 0
    figures = dict(line.split(" = ") for line in printed.splitlines() if " = " in line)
    assert float(figures["phase_span_deg"]) == pytest.approx(60.0, abs=0.05)
    assert figures["monotonic"] == "1"
    assert float(figures["phase_gap_deg"]) < 0.05
    assert float(figures["fit_lock_ratio_pct"]) == pytest.approx(6.45, rel=0.01)
    assert float(figures["fit_residual_deg"]) < 0.05


def test_command_line_fails_on_a_missing_trace(tmp_path, capsys):
    (tmp_path / "holds.txt").write_text("20 0 15\n")
    assert lock.main([str(tmp_path / "lock.raw"), "--holds", str(tmp_path / "holds.txt")]) == 1
    assert "cannot read" in capsys.readouterr().err


# the planted fault

def test_swapped_edge_fault_moves_the_zero_crossing_phase(tmp_path, monkeypatch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    copy = tmp_path / "akatune" / "measure"
    copy.mkdir(parents=True)
    shutil.copy(ROOT / "akatune" / "measure" / "lock.py", copy)
    subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=tmp_path, check=True, capture_output=True)
    spec = importlib.util.spec_from_file_location("faulty_lock", copy / "lock.py")
    faulty = importlib.util.module_from_spec(spec)
    monkeypatch.setitem(sys.modules, spec.name, faulty)
    spec.loader.exec_module(faulty)

    # judge a 55% output leading REF by 37 deg
    time = np.arange(0.0, HOLD, STEP)
    out = output(OMEGA * time + math.radians(37.0), 0.55)
    hold = faulty.Trace(time, 0.9 + 0.9 * np.sin(OMEGA * time), out, 0.9).hold(32, 0.0, HOLD)
    print(f"with the fault: zero-crossing {hold.phase_deg:.2f} deg, fft {hold.fft_phase_deg:.2f} deg, "
          f"gap {hold.gap_deg:.2f} deg")
    assert hold.fft_phase_deg == pytest.approx(37.0, abs=0.01)
    assert abs(hold.gap_deg) > 10
    assert faulty.figures({32: hold})["phase_gap_deg"] > 10


# Adler's equation as a second simulation of the phase curve

# A factor of sqrt(2) lies halfway, on a log scale, between agreement and a factor of 2.
SIZING_BOUND = math.sqrt(2)
ADLER_GAP_LIMIT_DEG = 10.0


def outward(centre: int, each_side: int) -> list:
    codes = [centre]
    for step in range(1, each_side + 1):
        codes += [centre + step, centre - step]
    return codes


def stepped(codes: list, hold: float = HOLD) -> list:
    return [(code, index * hold, (index + 1) * hold) for index, code in enumerate(codes)]


def bench_like(lock_ratio: float, sign: float = 1.0, bow_deg: float = 0.0) -> tuple:
    """Holds of a window like the sized ring's, 0.6% a code and centred 0.5% above code 32, and its offsets."""
    offsets = {code: 0.006 * (32 - code) + 0.005 for code in range(10, 55)}
    steps = stepped(outward(32, 13))
    fit = {"psi0_deg": 20.0, "lock_ratio": lock_ratio, "centre": 0.005}
    holds = lock.adler_holds(steps, offsets, fit)
    for code, hold in holds.items():
        bent = sign * hold.phase_deg + bow_deg * math.sin(math.pi * (code - 32) / 13)
        hold.phase_deg = hold.fft_phase_deg = lock.wrap(bent)
    return holds, steps, offsets


def second_simulation(holds: dict, steps: list, offsets: dict) -> dict:
    codes = lock.locked_codes(holds)
    fit = lock.fit_arcsine([offsets[code] for code in codes], [holds[code].phase_deg for code in codes])
    model = lock.adler_holds(steps, offsets, fit)
    result = lock.compare_adler(holds, model, fit, lock.sized_lock_ratio("tt"))
    print({**lock.fit_figures(fit), **result})
    return result


def agrees(result: dict) -> bool:
    return (1 / SIZING_BOUND < result["lock_ratio_to_sizing"] < SIZING_BOUND
            and result.get("adler_gap_deg", math.inf) < ADLER_GAP_LIMIT_DEG)


def test_sized_lock_ratio_at_tt():
    assert lock.sized_lock_ratio("tt") == pytest.approx(0.0645, abs=0.0005)


def test_sized_lock_ratio_of_an_unknown_corner_fails():
    with pytest.raises(MeasureError, match="lock_fraction_nokit"):
        lock.sized_lock_ratio("nokit")


def test_adler_holds_of_the_sized_window():
    holds, _, offsets = bench_like(0.0645)
    codes = lock.locked_codes(holds)
    print(f"codes {codes[0]} to {codes[-1]} locked")
    assert all(abs(offsets[code] - 0.005) < 0.0645 for code in codes)
    for code in codes:
        assert holds[code].phase_deg == pytest.approx(
            lock.arcsine([offsets[code]], 20.0, 0.0645, 0.005)[0], abs=0.05)


def test_curve_with_a_bow_agrees_with_adler():
    result = second_simulation(*bench_like(0.0645, bow_deg=2.5))
    assert agrees(result)
    assert result["adler_disagree_count"] <= 2


def test_half_the_lock_ratio_is_caught():
    result = second_simulation(*bench_like(0.0645 / 2))
    assert not agrees(result)
    assert result["lock_ratio_to_sizing"] == pytest.approx(0.5, rel=0.02)


def test_twice_the_lock_ratio_is_caught():
    result = second_simulation(*bench_like(0.0645 * 2))
    assert not agrees(result)


def test_phase_of_the_wrong_sign_is_caught():
    result = second_simulation(*bench_like(0.0645, sign=-1.0))
    assert not agrees(result)
    assert result["lock_ratio_to_sizing"] < 0


def test_adler_holds_must_follow_each_other():
    with pytest.raises(MeasureError, match="not where the one before ended"):
        lock.adler_holds([(32, 0.0, HOLD), (33, 2 * HOLD, 3 * HOLD)], {32: 0.0, 33: 0.0},
                         {"psi0_deg": 0.0, "lock_ratio": 0.06, "centre": 0.0})


# the table of holds in a bench log

def logged(capsys, holds: dict) -> str:
    print("lock at tt: trim 4")
    lock.print_holds(holds)
    print("phase_span_deg = 1")
    return capsys.readouterr().out


def logged_window(capsys, tmp_path) -> Path:
    phases = sizing_curve(range(26, 39))
    holds = holds_of(phases, code26={"drift": 0.6, "before": 0.6}, code38={"drift": 2.0, "before": 2.0})
    path = tmp_path / "run.log"
    path.write_text(logged(capsys, holds))
    return path


def test_table_round_trip(tmp_path, capsys):
    holds = lock.read_table(logged_window(capsys, tmp_path))
    assert sorted(holds) == list(range(26, 39))
    assert lock.locked_codes(holds) == list(range(27, 38))
    assert holds[30].phase_deg == pytest.approx(sizing_curve([30])[30], abs=0.005)


def test_table_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        lock.read_table(tmp_path / "run.log")


@pytest.mark.parametrize("change, message", [
    (lambda line: line.replace("locked", "unlocked"), "judged 'locked'"),
    (lambda line: line.replace("%", ""), "unreadable row"),
    (lambda line: line[:30], "unreadable row"),
    (lambda line: re.sub(r"[+-]0\.0000%", "+1.0000%", line), "judged 'unlocked'"),
    (lambda line: "  30" + line[4:], "given twice"),
])
def test_garbled_table_row_fails(tmp_path, capsys, change, message):
    path = logged_window(capsys, tmp_path)
    lines = path.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("  31 "))
    lines[row] = change(lines[row])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=message):
        lock.read_table(path)


def test_table_gap_that_is_not_the_difference_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("code    phase      fft    gap    period    drift   before  verdict\n"
                    "  31    20.00    19.00   0.50  +0.0000%   0.0010   0.0020  locked\n")
    with pytest.raises(MeasureError, match="not its phase less its FFT phase"):
        lock.read_table(path)


def test_log_without_a_table_fails(tmp_path):
    (tmp_path / "run.log").write_text("lock bench failed: ngspice stopped\n")
    with pytest.raises(MeasureError, match="no table of holds"):
        lock.read_table(tmp_path / "run.log")


# the tt run of the lock bench against Adler's equation

TT_RUN = ROOT / "tests" / "cases" / "lock_tt"


def tt_run() -> tuple:
    holds = lock.read_table(TT_RUN / "bench_output.txt")
    steps = lock.read_holds(TT_RUN / "holds.txt")
    free = lock.read_free(TT_RUN / "free.txt")
    offsets = {code: frequency / REFERENCE_HZ - 1 for code, frequency in free.items()}
    return holds, steps, offsets


def logged_figures() -> dict:
    lines = (TT_RUN / "bench_output.txt").read_text().splitlines()
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in lines) if value}


def test_tt_run_refits_to_its_printed_figures():
    holds, _, offsets = tt_run()
    codes = lock.locked_codes(holds)
    fit = lock.fit_arcsine([offsets[code] for code in codes], [holds[code].phase_deg for code in codes])
    printed = logged_figures()
    refit = {**lock.figures(holds), **lock.fit_figures(fit)}
    print({name: (round(refit[name], 4), printed[name]) for name in refit})
    assert refit["locked_low"] == printed["locked_low"] and refit["locked_high"] == printed["locked_high"]
    assert refit["phase_span_deg"] == pytest.approx(printed["phase_span_deg"], abs=0.01)
    assert refit["fit_residual_deg"] == pytest.approx(printed["fit_residual_deg"], abs=0.02)
    assert refit["fit_lock_ratio_pct"] == pytest.approx(printed["fit_lock_ratio_pct"], rel=0.005)


def test_tt_run_agrees_with_adler_and_the_sizing():
    result = second_simulation(*tt_run())
    assert agrees(result)
    assert result["adler_disagree_count"] <= 2


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_tt_run_with_its_detuning_scaled_by_2_is_caught(scale):
    holds, steps, offsets = tt_run()
    centre = np.mean([offsets[code] for code in lock.locked_codes(holds)])
    scaled = {code: centre + scale * (offset - centre) for code, offset in offsets.items()}
    assert not agrees(second_simulation(holds, steps, scaled))


def test_tt_run_with_its_phase_sign_turned_is_caught():
    holds, steps, offsets = tt_run()
    for hold in holds.values():
        hold.phase_deg, hold.fft_phase_deg = -hold.phase_deg, -hold.fft_phase_deg
    result = second_simulation(holds, steps, offsets)
    assert not agrees(result)
    assert result["lock_ratio_to_sizing"] < 0
