"""Reference current and start-up time on waveforms made by hand"""

import pytest

from akatune.measure import bias
from akatune.measure.bias import MeasureError

DESIGN_UA = 1.0
LENGTH_US = 30.0
WINDOW_US = 5.0
STEP_US = 0.01


def waveform(points: list, length: float = LENGTH_US) -> list:
    """Sample a piecewise-linear current, given as (us, uA) corners, every 10 ns over the run."""
    samples = []
    for index in range(round(length / STEP_US) + 1):
        time = index * STEP_US
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= time <= t1:
                samples.append((time, v0 + (v1 - v0) * (time - t0) / (t1 - t0)))
                break
        else:
            samples.append((time, points[-1][1]))
    return samples


def entering_at(time: float, final: float = 1.0) -> list:
    """A current that rises from zero over 1 us and crosses 90% of its final value at time."""
    return [(0, 0), (time - 0.9, 0), (time + 0.1, final), (LENGTH_US, final)]


def write_run(path, current: list, load_ratio: float = 1.03, length: float = LENGTH_US) -> None:
    """Write a run as the deck's wrdata does, with the load current a fixed ratio of the branch current."""
    rows = [" time              iref              load             "]
    rows += [f" {time * 1e-6:.10e}  {value:.10e}  {value * load_ratio:.10e} "
             for time, value in waveform(current, length)]
    path.write_text("\n".join(rows) + "\n")


def measure(tmp_path, current: list, length: float = LENGTH_US) -> dict:
    write_run(tmp_path / "run.txt", current, length=length)
    run = bias.read_run(tmp_path / "run.txt")
    result = bias.startup(run, DESIGN_UA, WINDOW_US)
    print(f"settled {result['iref_ua']:.4f} uA, start-up {result['startup_us']:.3f} us")
    return result


# settling against the 20 us limit

def test_settle_just_past_20_us(tmp_path):
    result = measure(tmp_path, entering_at(20.02))
    assert result["started"]
    assert result["iref_ua"] == pytest.approx(1.0, rel=1e-9)
    assert result["startup_us"] == pytest.approx(20.02, abs=1e-6)
    assert result["startup_us"] > 20


def test_settle_just_inside_20_us(tmp_path):
    result = measure(tmp_path, entering_at(19.98))
    assert result["startup_us"] == pytest.approx(19.98, abs=1e-6)
    assert result["startup_us"] < 20


def test_band_follows_the_settled_value_not_the_design_value(tmp_path):
    # 90% of 1.2 uA is 1.08 uA, so the design current of 1 uA is not yet in the band
    result = measure(tmp_path, [(0, 0), (10, 1.2), (LENGTH_US, 1.2)])
    assert result["iref_ua"] == pytest.approx(1.2, rel=1e-9)
    assert result["startup_us"] == pytest.approx(9.0, abs=1e-6)


def test_current_in_band_from_the_start(tmp_path):
    assert measure(tmp_path, [(0, 1.05), (LENGTH_US, 1.05)])["startup_us"] == 0


# the floor at half the design current

def test_settled_below_half_the_design_value_is_no_start(tmp_path):
    result = measure(tmp_path, entering_at(5.0, final=0.49))
    assert not result["started"]
    assert result["iref_ua"] == pytest.approx(0.49, rel=1e-9)
    assert result["startup_us"] == LENGTH_US


def test_settled_just_above_half_the_design_value_starts(tmp_path):
    result = measure(tmp_path, entering_at(5.0, final=0.51))
    assert result["started"]
    assert result["startup_us"] == pytest.approx(5.0, abs=1e-6)


def test_dead_reference_is_no_start(tmp_path):
    # a few nA of leakage, which is well within 10% of itself after the ramp
    result = measure(tmp_path, [(0, 0), (10, 0.002), (LENGTH_US, 0.002)])
    assert not result["started"]
    assert result["startup_us"] == LENGTH_US


# overshoot and ringing

def test_overshoot_counts_from_the_return_into_the_band(tmp_path):
    # in the band first at 5.54 us, above 1.1 uA from 6.77 us, back in at 10 us
    result = measure(tmp_path, [(0, 0), (8, 1.3), (11, 1.0), (LENGTH_US, 1.0)])
    assert result["iref_ua"] == pytest.approx(1.0, rel=1e-9)
    assert result["startup_us"] == pytest.approx(10.0, abs=1e-6)


def test_dip_after_settling_counts(tmp_path):
    result = measure(tmp_path, [(0, 0), (5, 1.0), (21, 1.0), (21.5, 0.8), (22, 1.0), (LENGTH_US, 1.0)])
    assert result["startup_us"] == pytest.approx(21.75, abs=1e-6)


def test_current_still_out_of_band_at_the_end_takes_the_whole_run(tmp_path):
    # the mean over the last 5 us is 0.969 uA, and the last sample is 1.25 uA
    result = measure(tmp_path, [(0, 0), (5, 1.0), (27.5, 1.0), (28.75, 0.75), (LENGTH_US, 1.25)])
    assert result["started"]
    assert result["startup_us"] == LENGTH_US


# traces of the second review's third case, on a 30 us ramp of 0.06 V/us held for 20 us

def test_fast_reference_within_its_design_band_but_not_its_own_misses(tmp_path):
    # 0.9 of design at 1.10 V (18.33 us), 90% of its own 1.2 at 1.25 V (20.83 us)
    result = measure(tmp_path, [(0, 0), (18.33, 0.9), (20.83, 1.08), (25, 1.2), (50, 1.2)], length=50)
    assert result["iref_ua"] == pytest.approx(1.2, rel=1e-9)
    assert result["startup_us"] == pytest.approx(20.83, abs=1e-6)
    assert result["startup_us"] > 20


def test_slow_reference_below_90_percent_of_design_starts(tmp_path):
    result = measure(tmp_path, [(0, 0), (10, 0.88), (50, 0.88)], length=50)
    assert result["started"]
    assert result["startup_us"] == pytest.approx(9.0, abs=1e-6)


def test_reference_that_never_starts_takes_the_whole_run(tmp_path):
    result = measure(tmp_path, [(0, 0), (30, 0.003), (50, 0.003)], length=50)
    assert not result["started"]
    assert result["startup_us"] == 50


# the worse of the two runs

def test_worse_run_zero_state_later():
    runs = {"op": {"startup_us": 10.4}, "zero": {"startup_us": 12.5}}
    assert bias.worse(runs) == ("zero", 12.5)


def test_worse_run_operating_point_later():
    runs = {"op": {"startup_us": 12.5}, "zero": {"startup_us": 10.4}}
    assert bias.worse(runs) == ("op", 12.5)


@pytest.mark.parametrize("op_at, zero_at", [(19.98, 20.02), (20.02, 19.98)])
def test_bench_takes_the_later_run_in_either_order(tmp_path, op_at, zero_at):
    write_run(tmp_path / "bias_op.txt", entering_at(op_at))
    write_run(tmp_path / "bias_zero.txt", entering_at(zero_at))
    figures = bias.figures(tmp_path, DESIGN_UA, WINDOW_US, LENGTH_US)
    assert figures["startup_op_us"] == pytest.approx(op_at, abs=1e-6)
    assert figures["startup_zero_us"] == pytest.approx(zero_at, abs=1e-6)
    assert figures["startup_us"] == pytest.approx(20.02, abs=1e-6)


def test_bench_reports_a_zero_state_that_never_starts(tmp_path):
    write_run(tmp_path / "bias_op.txt", entering_at(10.4, final=1.03))
    write_run(tmp_path / "bias_zero.txt", [(0, 0), (LENGTH_US, 0.001)])
    figures = bias.figures(tmp_path, DESIGN_UA, WINDOW_US, LENGTH_US)
    assert figures["iref_ua"] == pytest.approx(1.03, rel=1e-9)
    assert figures["iref_dev_pct"] == pytest.approx(3.0, rel=1e-6)
    assert figures["load_ua"] == pytest.approx(1.03 * 1.03, rel=1e-9)
    assert figures["startup_us"] == LENGTH_US


# reading the bench's files

def test_file_round_trip(tmp_path):
    write_run(tmp_path / "run.txt", entering_at(10.0))
    run = bias.read_run(tmp_path / "run.txt")
    assert len(run["time"]) == round(LENGTH_US / STEP_US) + 1
    assert run["time"][-1] == pytest.approx(LENGTH_US, abs=1e-9)
    assert run["iref"][-1] == pytest.approx(1.0, abs=1e-9)


def test_missing_file_fails(tmp_path):
    write_run(tmp_path / "bias_op.txt", entering_at(10.0))
    with pytest.raises(MeasureError, match="cannot read .*bias_zero.txt"):
        bias.figures(tmp_path, DESIGN_UA, WINDOW_US, LENGTH_US)


@pytest.mark.parametrize("line", ["", " 1.0000000000e-05 ", " 1.0000000000e-05  1.0e-06  1.0e-06  1.0e-06 ",
                                  " 1.0000000000e-05  1,0e-06  1.0e-06 ", " 1.0000000000e-05  nan  1.0e-06 ",
                                  "Error: no such vector iref"])
def test_garbled_line_fails(tmp_path, line):
    write_run(tmp_path / "run.txt", entering_at(10.0))
    rows = (tmp_path / "run.txt").read_text().splitlines()
    rows[10] = line
    (tmp_path / "run.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="run.txt:11:"):
        bias.read_run(tmp_path / "run.txt")


@pytest.mark.parametrize("header", ["", " time iref ", " time load iref ", " 0.0000000000e+00  0.0  0.0 "])
def test_wrong_columns_fail(tmp_path, header):
    write_run(tmp_path / "run.txt", entering_at(10.0))
    rows = (tmp_path / "run.txt").read_text().splitlines()
    rows[0] = header
    (tmp_path / "run.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="run.txt:1: expected the columns"):
        bias.read_run(tmp_path / "run.txt")


def test_time_running_backwards_fails(tmp_path):
    write_run(tmp_path / "run.txt", entering_at(10.0))
    rows = (tmp_path / "run.txt").read_text().splitlines()
    rows[20], rows[21] = rows[21], rows[20]
    (tmp_path / "run.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="run.txt:22: time runs backwards"):
        bias.read_run(tmp_path / "run.txt")


def test_header_alone_fails(tmp_path):
    (tmp_path / "run.txt").write_text(" time              iref              load             \n")
    with pytest.raises(MeasureError, match="expected a waveform"):
        bias.read_run(tmp_path / "run.txt")


def test_run_that_ends_early_fails(tmp_path):
    # A dead reference would be given this shorter length, which could pass.
    write_run(tmp_path / "bias_op.txt", entering_at(10.0))
    write_run(tmp_path / "bias_zero.txt", entering_at(10.0))
    rows = (tmp_path / "bias_zero.txt").read_text().splitlines()
    (tmp_path / "bias_zero.txt").write_text("\n".join(rows[:1502]) + "\n")
    with pytest.raises(MeasureError, match="bias_zero.txt: the run lasts 15 us, expected 30 us"):
        bias.figures(tmp_path, DESIGN_UA, WINDOW_US, LENGTH_US)


def test_window_longer_than_the_run_fails(tmp_path):
    write_run(tmp_path / "run.txt", entering_at(10.0))
    with pytest.raises(MeasureError, match="does not fit"):
        bias.startup(bias.read_run(tmp_path / "run.txt"), DESIGN_UA, 31.0)


# the design value from the sizing

def test_design_current_from_the_committed_sizing():
    assert bias.design_current() == 1.0


@pytest.mark.parametrize("text", ["", "[reference]\nratio = { value = 4, unit = \"\" }\n", "[reference\n",
                                  "[reference]\nbranch_current = { value = 0, unit = \"uA\" }\n"])
def test_broken_sizing_fails(tmp_path, text):
    (tmp_path / "sized.toml").write_text(text)
    with pytest.raises(MeasureError, match="sized.toml"):
        bias.design_current(tmp_path / "sized.toml")


# command line as the post line runs it

def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "bias_op.txt", entering_at(10.4, final=1.03))
    write_run(tmp_path / "bias_zero.txt", entering_at(10.5, final=1.03))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias.main(["--length", "30", "--window", "5"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"iref_ua", "iref_dev_pct", "load_ua", "iref_zero_ua", "startup_op_us",
                            "startup_zero_us", "startup_us"}
    assert float(printed["iref_ua"]) == pytest.approx(1.03, rel=1e-5)
    assert float(printed["iref_dev_pct"]) == pytest.approx(3.0, rel=1e-4)
    assert float(printed["startup_us"]) == pytest.approx(10.5, rel=1e-5)


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    write_run(tmp_path / "bias_op.txt", entering_at(10.4))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bias.main(["--length", "30", "--window", "5"]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert "cannot read" in output.err


def test_command_fails_on_a_garbled_line(tmp_path, capsys):
    write_run(tmp_path / "bias_op.txt", entering_at(10.4))
    write_run(tmp_path / "bias_zero.txt", entering_at(10.4))
    with (tmp_path / "bias_zero.txt").open("a") as run:
        run.write("Error: simulation interrupted\n")
    assert bias.main(["--length", "30", "--window", "5", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert "bias_zero.txt:3003:" in output.err


def test_command_wants_a_folder_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stopped:
        bias.main(["--length", "30", "--window", "5"])
    assert stopped.value.code != 0


@pytest.mark.parametrize("window", ["0", "30", "-5"])
def test_command_refuses_a_window_outside_the_run(tmp_path, window):
    with pytest.raises(SystemExit) as stopped:
        bias.main(["--length", "30", "--window", window, str(tmp_path)])
    assert stopped.value.code != 0
