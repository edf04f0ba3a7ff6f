"""Frequency against code on waveforms made by hand"""

import math

import pytest

from akatune.measure import tune, waveform
from akatune.measure.bank import MeasureError
from akatune.measure.waveform import Hold

LEVEL = 0.9
POINTS = 64


def sine(holds: list, periods: dict) -> tuple:
    """A 0.9 V sine round 0.9 V whose period in each hold follows periods[code](time since the hold began)."""
    time, voltage, phase, moment = [], [], 0.0, 0.0
    for hold in holds:
        while moment < hold.end:
            period = periods[hold.code](moment - hold.begin)
            time.append(moment)
            voltage.append(LEVEL + LEVEL * math.sin(phase))
            step = period / POINTS
            moment += step
            phase += 2 * math.pi * step / period
    return time, voltage


def steady(frequencies: dict) -> dict:
    return {code: (lambda _, period=1 / value: period) for code, value in frequencies.items()}


def falling_codes(frequencies: dict, hold=1.4e-6, discard=0.5e-6) -> dict:
    """Settled frequencies of codes held one after another, the last code first as the bench steps them."""
    holds = tune.holds(sorted(frequencies, reverse=True), 2.4e-6, hold, discard, 1.4e-6)
    time, voltage = sine(holds, steady(frequencies))
    return tune.code_frequencies(time, voltage, holds, LEVEL)


def ramp(first: float, last: float, codes: int = 64, bends: dict = None) -> dict:
    """Frequencies falling evenly from code 0 to the last code, with the step into each code of bends off by that many mean steps."""
    mean = (last - first) / (codes - 1)
    bends = bends or {}
    assert sum(bends.values()) == pytest.approx(0, abs=1e-12), "the end points must stay where they are"
    values = [first]
    for code in range(1, codes):
        values.append(values[-1] + mean * (1 + bends.get(code, 0)))
    return dict(enumerate(values))


# frequency of each hold

def test_frequencies_of_stepped_codes_are_recovered():
    made = ramp(12.5e6, 8.7e6)
    found = falling_codes(made)
    print(f"code 0 {found[0] / 1e6:.6f} MHz, code 63 {found[63] / 1e6:.6f} MHz")
    assert set(found) == set(made)
    for code, value in made.items():
        assert found[code] == pytest.approx(value, rel=1e-5)


def drifting(change: float) -> float:
    """Frequency of one hold whose period steps by change halfway through its judging window."""
    hold = Hold(0, 0.0, 2.0e-6, 0.5e-6)
    middle = 1.25e-6
    periods = {0: lambda moment: 100e-9 * (1 + change) if moment > middle else 100e-9}
    time, voltage = sine([hold], periods)
    return waveform.settled_frequency(waveform.rising_edges(time, voltage, LEVEL), hold)


def test_period_just_inside_the_settle_criterion_passes():
    assert drifting(0.9 * waveform.SETTLE) == pytest.approx(10e6, rel=2 * waveform.SETTLE)


@pytest.mark.parametrize("sign", [1, -1])
def test_period_just_past_the_settle_criterion_fails(sign):
    with pytest.raises(MeasureError, match="code 0 has not settled"):
        drifting(sign * 1.1 * waveform.SETTLE)


def test_drift_before_the_judging_window_is_discarded():
    hold = Hold(5, 1e-6, 3e-6, 0.5e-6)
    periods = {5: lambda moment: 80e-9 if moment < 0.45e-6 else 100e-9}
    time, voltage = sine([Hold(5, 0.0, 3e-6, 0.0)], {5: lambda moment: periods[5](moment - 1e-6)})
    assert waveform.settled_frequency(waveform.rising_edges(time, voltage, LEVEL), hold) == pytest.approx(
        10e6, rel=1e-5)


def test_too_few_periods_fail():
    hold = Hold(7, 0.0, 1.0e-6, 0.35e-6)
    time, voltage = sine([hold], steady({7: 10e6}))
    with pytest.raises(MeasureError, match="code 7 shows 5 whole periods"):
        waveform.settled_frequency(waveform.rising_edges(time, voltage, LEVEL), Hold(7, 0.0, 1.0e-6, 0.35e-6))
    assert waveform.settled_frequency(waveform.rising_edges(time, voltage, LEVEL), Hold(7, 0.0, 1.0e-6, 0.25e-6))


def test_output_that_never_crosses_fails():
    hold = Hold(3, 0.0, 2e-6, 0.5e-6)
    time = [index * 1e-9 for index in range(2001)]
    with pytest.raises(MeasureError, match="code 3 shows 0 whole periods"):
        tune.code_frequencies(time, [1.8] * len(time), [hold], LEVEL)


def test_code_held_twice_fails():
    holds = [Hold(4, 0.0, 2e-6, 0.5e-6), Hold(4, 2e-6, 4e-6, 0.5e-6)]
    time, voltage = sine(holds, steady({4: 10e6}))
    with pytest.raises(MeasureError, match="code 4 is held twice"):
        tune.code_frequencies(time, voltage, holds, LEVEL)


def test_rising_edges_are_interpolated():
    edges = waveform.rising_edges([0.0, 1.0, 2.0, 3.0, 4.0], [0.0, 0.5, 1.5, 0.2, 1.0], 0.9)
    assert edges == pytest.approx([1.4, 3.875])


# tuning ratio round the limit

@pytest.mark.parametrize("ratio", [1.3001, 1.2999])
def test_ratio_round_the_limit_is_reported_exactly(ratio):
    found = falling_codes(ramp(8.7e6 * ratio, 8.7e6))
    figures = tune.figures(found)
    print(f"made {ratio}, measured {figures['fratio']:.6f}")
    assert figures["fratio"] == pytest.approx(ratio, rel=2e-5)
    assert (figures["fratio"] > 1.3) == (ratio > 1.3)


# greatest and least frequency in both orders

def test_highest_at_code_0_and_lowest_at_code_63():
    figures = tune.figures(ramp(12.5e6, 8.7e6))
    assert (figures["fmax_code"], figures["fmin_code"]) == (0, 63)
    assert figures["fmax_mhz"] == pytest.approx(12.5) and figures["fmin_mhz"] == pytest.approx(8.7)
    assert figures["fratio"] == pytest.approx(12.5 / 8.7)


def test_highest_at_code_63_and_lowest_at_code_0():
    figures = tune.figures(ramp(8.7e6, 12.5e6))
    assert (figures["fmax_code"], figures["fmin_code"]) == (63, 0)
    assert figures["fmax_mhz"] == pytest.approx(12.5) and figures["fmin_mhz"] == pytest.approx(8.7)
    assert figures["fratio"] == pytest.approx(12.5 / 8.7)


def test_extremes_away_from_the_ends_are_found():
    # a hidden MSB: code 32 runs near code 0 and code 31 near code 63
    frequencies = {code: 12.0e6 - 0.1e6 * (code % 32) for code in range(64)}
    frequencies[32] = 12.2e6
    frequencies[31] = 8.6e6
    figures = tune.figures(frequencies)
    assert (figures["fmax_code"], figures["fmin_code"]) == (32, 31)
    assert figures["fratio"] == pytest.approx(12.2 / 8.6)


# steps between adjacent codes in both orders

def test_greatest_step_low_least_step_high():
    figures = tune.figures(ramp(12.5e6, 8.7e6, bends={5: 0.4, 40: -0.1, 60: -0.3}))
    assert (figures["step_max_lsb"], figures["step_max_code"]) == (pytest.approx(1.4), 5)
    assert (figures["step_min_lsb"], figures["step_min_code"]) == (pytest.approx(0.7), 60)


def test_greatest_step_high_least_step_low():
    figures = tune.figures(ramp(12.5e6, 8.7e6, bends={5: -0.3, 40: -0.1, 60: 0.4}))
    assert (figures["step_max_lsb"], figures["step_max_code"]) == (pytest.approx(1.4), 60)
    assert (figures["step_min_lsb"], figures["step_min_code"]) == (pytest.approx(0.7), 5)


def test_step_against_the_trend_is_negative():
    # the frequency rises from code 31 to 32, against the falling trend
    figures = tune.figures(ramp(12.5e6, 8.7e6, bends={32: -1.5, 10: 0.75, 50: 0.75}))
    assert figures["step_min_code"] == 32
    assert figures["step_min_lsb"] == pytest.approx(-0.5)


def test_even_steps_are_one_lsb():
    figures = tune.figures(ramp(12.5e6, 8.7e6))
    assert figures["step_max_lsb"] == pytest.approx(1) and figures["step_min_lsb"] == pytest.approx(1)
    assert figures["step_mean_khz"] == pytest.approx(-3.8e3 / 63)


@pytest.mark.parametrize("frequencies, message", [
    ({0: 10e6, 1: 9e6, 3: 8e6}, "codes 0 and up"),
    ({0: 10e6}, "codes 0 and up"),
    ({}, "codes 0 and up"),
    ({0: 10e6, 1: 9e6, 2: 10e6}, "same"),
    ({0: 10e6, 1: float("nan"), 2: 9e6}, "not a positive number"),
    ({0: 10e6, 1: 0.0, 2: 9e6}, "not a positive number"),
])
def test_unusable_frequencies_fail(frequencies, message):
    with pytest.raises(MeasureError, match=message):
        tune.figures(frequencies)


# waveform files as wrdata writes them

def write_waveform(path, time, *columns, names=("v(out)",)):
    rows = [" time           " + "  ".join(f"{name:<16}" for name in names)]
    rows += ["  ".join(f"{value:.10e}" for value in values) for values in zip(time, *columns)]
    path.write_text("\n".join(rows) + "\n")


def test_waveform_file_round_trip(tmp_path):
    holds = tune.holds([1, 0], 2.4e-6, 1.4e-6, 0.5e-6, 1.4e-6)
    time, voltage = sine(holds, steady({0: 12e6, 1: 11.8e6}))
    write_waveform(tmp_path / "tune.txt", time, voltage)
    read = waveform.read_columns(tmp_path / "tune.txt", ["v(out)"])
    found = tune.code_frequencies(read["time"], read["v(out)"], holds, LEVEL)
    assert found == {1: pytest.approx(11.8e6, rel=1e-5), 0: pytest.approx(12e6, rel=1e-5)}


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        waveform.read_columns(tmp_path / "tune.txt", ["v(out)"])


def test_empty_waveform_fails(tmp_path):
    (tmp_path / "tune.txt").write_text("")
    with pytest.raises(MeasureError, match="is empty"):
        waveform.read_columns(tmp_path / "tune.txt", ["v(out)"])


@pytest.mark.parametrize("row, message", [
    ("1.0e-9", "expected 2 numbers"),
    ("1.0e-9 0.5 0.7", "expected 2 numbers"),
    ("1.0e-9 0,5", "expected 2 numbers"),
    ("Error: no such vector out", "expected 2 numbers"),
    ("1.0e-9 nan", "a value is not a finite number"),
    ("1.0e-9 inf", "a value is not a finite number"),
    ("0.0e+00 0.5", "time runs backwards"),
])
def test_garbled_row_fails(tmp_path, row, message):
    time = [index * 1e-9 for index in range(10)]
    write_waveform(tmp_path / "tune.txt", time, [0.9] * 10)
    lines = (tmp_path / "tune.txt").read_text().splitlines()
    lines[6] = row
    (tmp_path / "tune.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=f"tune.txt:7: {message}"):
        waveform.read_columns(tmp_path / "tune.txt", ["v(out)"])


@pytest.mark.parametrize("names", [("v(n3)",), ("v(out)", "i(vdd)"), ()])
def test_other_vectors_fail(tmp_path, names):
    time = [index * 1e-9 for index in range(10)]
    write_waveform(tmp_path / "tune.txt", time, *([[0.9] * 10] * len(names)), names=names)
    with pytest.raises(MeasureError, match="tune.txt:1: expected the vectors time v\\(out\\)"):
        waveform.read_columns(tmp_path / "tune.txt", ["v(out)"])


def test_single_point_fails(tmp_path):
    write_waveform(tmp_path / "tune.txt", [0.0], [0.9])
    with pytest.raises(MeasureError, match="holds 1 time points"):
        waveform.read_columns(tmp_path / "tune.txt", ["v(out)"])


# frequency file for the lock bench

def test_frequency_file_round_trip(tmp_path):
    made = ramp(12.5e6, 8.7e6)
    tune.write_frequencies(tmp_path / "frequencies.txt", made)
    assert tune.read_frequencies(tmp_path / "frequencies.txt", 64) == pytest.approx(made, rel=1e-9)


def test_missing_frequency_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        tune.read_frequencies(tmp_path / "frequencies.txt", 64)


@pytest.mark.parametrize("line, message", [
    ("12", "expected a code and a frequency"),
    ("twelve 1e7", "expected a code and a frequency"),
    ("12 1e7 3", "expected code 12 and a frequency"),
    ("13 1e7", "expected code 12 and a frequency"),
    ("12 nan", "the frequency of code 12 is nan"),
    ("12 -1e7", "the frequency of code 12 is -1e7"),
])
def test_garbled_frequency_file_fails(tmp_path, line, message):
    tune.write_frequencies(tmp_path / "frequencies.txt", ramp(12.5e6, 8.7e6))
    lines = (tmp_path / "frequencies.txt").read_text().splitlines()
    lines[12] = line
    (tmp_path / "frequencies.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=f"frequencies.txt:13: {message}"):
        tune.read_frequencies(tmp_path / "frequencies.txt", 64)


def test_short_frequency_file_fails(tmp_path):
    tune.write_frequencies(tmp_path / "frequencies.txt", ramp(12.5e6, 8.7e6, codes=63))
    with pytest.raises(MeasureError, match="expected 64 codes, got 63"):
        tune.read_frequencies(tmp_path / "frequencies.txt", 64)
