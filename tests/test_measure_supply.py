"""Supply current over whole periods on waveforms made by hand"""

import math

import pytest

from akatune.measure import supply, tune, waveform
from akatune.measure.bank import MeasureError
from akatune.measure.waveform import Hold

LEVEL = 0.9
POINTS = 200


def ring(holds: list, frequencies: dict, currents: dict, pulse: float = 0.0) -> tuple:
    """A node swinging round 0.9 V and the supply source's current, a steady draw plus a pulse of
    pulse times the steady draw in the first tenth of every period."""
    time, voltage, current, phase, moment = [], [], [], 0.0, 0.0
    for hold in holds:
        period, drawn = 1 / frequencies[hold.code], currents[hold.code]
        while moment < hold.end:
            fraction = (phase / (2 * math.pi)) % 1
            time.append(moment)
            voltage.append(LEVEL + LEVEL * math.sin(phase))
            current.append(-drawn * (1 + (10 * pulse if fraction < 0.1 else 0.0)))
            moment += period / POINTS
            phase += 2 * math.pi / POINTS
    return time, voltage, current


def measure(frequencies: dict, currents: dict, pulse: float = 0.0) -> dict:
    holds = tune.holds(list(currents), 2.4e-6, 1.4e-6, 0.5e-6, 1.4e-6)
    return supply.code_currents(*ring(holds, frequencies, currents, pulse), holds, LEVEL)


# whole periods

def test_mean_over_whole_periods_holds_the_pulses_in_full():
    # A pulse of 10 times the draw over a tenth of each period doubles the mean.
    found = measure({63: 8.7e6, 32: 10.1e6, 0: 12.6e6}, {63: 18e-6, 32: 18.5e-6, 0: 19e-6}, pulse=1.0)
    print({code: f"{value * 1e6:.4f} uA" for code, value in found.items()})
    assert found == {63: pytest.approx(36e-6, rel=2e-3), 32: pytest.approx(37e-6, rel=2e-3),
                     0: pytest.approx(38e-6, rel=2e-3)}


def test_window_of_part_periods_would_differ():
    # The same pulses over a window that ends mid-period give another mean,
    # which is why the window is cut at rising edges.
    holds = [Hold(0, 0.0, 2.0e-6, 0.5e-6)]
    time, voltage, current = ring(holds, {0: 10e6}, {0: 20e-6}, pulse=1.0)
    edges = waveform.rising_edges(time, voltage, LEVEL)
    whole = supply.average_current(time, current, edges, holds[0])
    part = -waveform.integral(time, current, 0.5e-6, 1.91e-6) / 1.41e-6
    print(f"whole periods {whole * 1e6:.3f} uA, part periods {part * 1e6:.3f} uA")
    assert whole == pytest.approx(40e-6, rel=2e-3)
    assert abs(part / whole - 1) > 0.02


def test_integral_of_a_ramp_between_points():
    time, values = [0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 2.0, 4.0]
    assert waveform.integral(time, values, 0.5, 3.0) == pytest.approx((9 - 0.25) / 2)


@pytest.mark.parametrize("start, stop", [(-0.1, 1.0), (1.0, 4.1), (2.0, 2.0), (3.0, 1.0)])
def test_integral_outside_the_waveform_fails(start, stop):
    with pytest.raises(MeasureError, match="cannot integrate"):
        waveform.integral([0.0, 1.0, 2.0, 4.0], [0.0, 1.0, 2.0, 4.0], start, stop)


# greatest current in both orders

def test_greatest_at_code_0():
    figures = supply.figures({63: 18.2e-6, 32: 18.0e-6, 0: 19.5e-6})
    assert figures["idd_code"] == 0 and figures["idd_ua"] == pytest.approx(19.5)
    assert figures["idd_code63_ua"] == pytest.approx(18.2) and figures["idd_code32_ua"] == pytest.approx(18.0)


def test_greatest_at_code_63():
    figures = supply.figures({63: 19.5e-6, 32: 18.0e-6, 0: 18.2e-6})
    assert figures["idd_code"] == 63 and figures["idd_ua"] == pytest.approx(19.5)
    assert figures["idd_code0_ua"] == pytest.approx(18.2)


def test_greatest_in_the_middle():
    figures = supply.figures({63: 18.2e-6, 32: 19.5e-6, 0: 18.0e-6})
    assert figures["idd_code"] == 32 and figures["idd_ua"] == pytest.approx(19.5)


@pytest.mark.parametrize("microamps", [25.001, 24.999])
def test_current_round_the_limit_is_reported_exactly(microamps):
    found = measure({63: 8.7e6, 32: 10.1e6, 0: 12.6e6}, {63: 18e-6, 32: microamps * 1e-6, 0: 19e-6})
    figures = supply.figures(found)
    assert figures["idd_ua"] == pytest.approx(microamps, rel=1e-5)
    assert (figures["idd_ua"] > 25) == (microamps > 25)


# unusable runs

def test_period_just_past_the_settle_criterion_fails():
    hold = Hold(32, 0.0, 2.0e-6, 0.5e-6)
    time, voltage, current = ring([hold], {32: 10e6}, {32: 18e-6})
    stretched = [moment if moment < 1.25e-6 else 1.25e-6 + (moment - 1.25e-6) * (1 + 1.2 * waveform.SETTLE)
                 for moment in time]
    with pytest.raises(MeasureError, match="code 32 has not settled"):
        supply.code_currents(stretched, voltage, current, [hold], LEVEL)


def test_period_just_inside_the_settle_criterion_passes():
    hold = Hold(32, 0.0, 2.0e-6, 0.5e-6)
    time, voltage, current = ring([hold], {32: 10e6}, {32: 18e-6})
    stretched = [moment if moment < 1.25e-6 else 1.25e-6 + (moment - 1.25e-6) * (1 + 0.8 * waveform.SETTLE)
                 for moment in time]
    assert supply.code_currents(stretched, voltage, current, [hold], LEVEL)[32] == pytest.approx(18e-6, rel=1e-3)


def test_current_into_the_supply_fails():
    holds = [Hold(0, 0.0, 2.0e-6, 0.5e-6)]
    time, voltage, current = ring(holds, {0: 10e6}, {0: -1e-6})
    with pytest.raises(MeasureError, match="code 0 draws -1 uA"):
        supply.code_currents(time, voltage, current, holds, LEVEL)


def test_node_that_never_crosses_fails():
    holds = [Hold(63, 0.0, 2.0e-6, 0.5e-6)]
    time, _, current = ring(holds, {63: 10e6}, {63: 18e-6})
    with pytest.raises(MeasureError, match="code 63 shows 0 whole periods"):
        supply.code_currents(time, [0.2] * len(time), current, holds, LEVEL)


def test_no_code_fails():
    with pytest.raises(MeasureError, match="no code"):
        supply.figures({})


def test_current_that_is_not_finite_fails():
    with pytest.raises(MeasureError, match="not a finite number"):
        supply.figures({0: 18e-6, 32: float("nan")})


# waveform file as wrdata writes it

def test_waveform_file_round_trip(tmp_path):
    holds = tune.holds([63, 0], 2.4e-6, 1.4e-6, 0.5e-6, 1.4e-6)
    time, voltage, current = ring(holds, {63: 8.7e6, 0: 12.6e6}, {63: 18e-6, 0: 19e-6}, pulse=0.5)
    rows = [" time            v(xdut.n3)      i(vdd)"]
    rows += [f" {a:.10e}  {b:.10e}  {c:.10e}" for a, b, c in zip(time, voltage, current)]
    (tmp_path / "supply.txt").write_text("\n".join(rows) + "\n")
    read = waveform.read_columns(tmp_path / "supply.txt", ["v(xdut.n3)", "i(vdd)"])
    found = supply.code_currents(read["time"], read["v(xdut.n3)"], read["i(vdd)"], holds, LEVEL)
    assert found == {63: pytest.approx(27e-6, rel=2e-3), 0: pytest.approx(28.5e-6, rel=2e-3)}


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        waveform.read_columns(tmp_path / "supply.txt", ["v(xdut.n3)", "i(vdd)"])


def test_garbled_waveform_fails(tmp_path):
    rows = [" time            v(xdut.n3)      i(vdd)", " 0.0  0.9  -1.8e-05", " 1.0e-9  0.9  simulation interrupted"]
    (tmp_path / "supply.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="supply.txt:3: expected 3 numbers"):
        waveform.read_columns(tmp_path / "supply.txt", ["v(xdut.n3)", "i(vdd)"])


def test_waveform_without_the_current_fails(tmp_path):
    rows = [" time            v(xdut.n3)", " 0.0  0.9", " 1.0e-9  0.9"]
    (tmp_path / "supply.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="supply.txt:1: expected the vectors"):
        waveform.read_columns(tmp_path / "supply.txt", ["v(xdut.n3)", "i(vdd)"])
