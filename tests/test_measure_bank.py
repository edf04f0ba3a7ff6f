"""Bank LSB and DNL on capacitance lists made by hand"""

import pytest

from akatune.measure import bank
from akatune.measure.bank import MeasureError

C0_FF = 100.0
LSB_FF = 4.0
CODES = 64


def ramp(dnl: dict) -> list:
    """Return 64 capacitances in steps of 4 fF from 100 fF, with the step into each code of dnl off by that many LSB."""
    assert sum(dnl.values()) == pytest.approx(0, abs=1e-12), "the end points must stay at 100 and 352 fF"
    caps = [C0_FF]
    for code in range(1, CODES):
        caps.append(caps[-1] + LSB_FF * (1 + dnl.get(code, 0)))
    return caps


def write_caps(path, caps: list) -> None:
    """Write the rows as the bench's wrdata does."""
    path.write_text("".join(f" {code:.10e}  {cap:.10e} \n" for code, cap in enumerate(caps)))


def check(caps: list, high: tuple, low: tuple) -> None:
    figures = bank.figures(caps)
    print(f"DNL {figures['dnl_max_lsb']:+.4f} LSB into code {figures['dnl_max_code']}, "
          f"{figures['dnl_min_lsb']:+.4f} LSB into code {figures['dnl_min_code']}")
    assert figures["cmin_ff"] == C0_FF
    assert figures["cmax_ff"] == pytest.approx(C0_FF + 63 * LSB_FF, abs=1e-9)
    assert figures["lsb_ff"] == pytest.approx(LSB_FF, abs=1e-12)
    assert (figures["dnl_max_lsb"], figures["dnl_max_code"]) == (pytest.approx(high[0], abs=1e-9), high[1])
    assert (figures["dnl_min_lsb"], figures["dnl_min_code"]) == (pytest.approx(low[0], abs=1e-9), low[1])


# single steps past the limits

def test_step_just_past_plus_half_lsb():
    check(ramp({20: 0.501, 41: -0.3, 42: -0.201}), high=(0.501, 20), low=(-0.3, 41))
    assert bank.figures(ramp({20: 0.501, 41: -0.3, 42: -0.201}))["dnl_max_lsb"] > 0.5


def test_step_just_past_minus_half_lsb():
    check(ramp({33: -0.501, 12: 0.3, 50: 0.201}), high=(0.3, 12), low=(-0.501, 33))
    assert bank.figures(ramp({33: -0.501, 12: 0.3, 50: 0.201}))["dnl_min_lsb"] < -0.5


def test_ideal_ramp_has_no_dnl():
    figures = bank.figures(ramp({}))
    assert figures["dnl_max_lsb"] == pytest.approx(0, abs=1e-12)
    assert figures["dnl_min_lsb"] == pytest.approx(0, abs=1e-12)


# greatest and least steps at swapped codes

def test_greatest_step_low_least_step_high():
    check(ramp({5: 0.4, 30: -0.1, 60: -0.3}), high=(0.4, 5), low=(-0.3, 60))


def test_greatest_step_high_least_step_low():
    check(ramp({5: -0.3, 30: -0.1, 60: 0.4}), high=(0.4, 60), low=(-0.3, 5))


def test_first_and_last_steps_are_measured():
    check(ramp({1: 0.45, 32: 0.05, 63: -0.5}), high=(0.45, 1), low=(-0.5, 63))


# unusable lists

def test_falling_capacitance_fails():
    with pytest.raises(MeasureError, match="falls"):
        bank.figures(list(reversed(ramp({}))))


def test_flat_capacitance_fails():
    with pytest.raises(MeasureError, match="falls"):
        bank.figures([C0_FF] * CODES)


def test_single_code_fails():
    with pytest.raises(MeasureError, match="two codes"):
        bank.figures([C0_FF])


# reading the bench's file

def test_file_round_trip(tmp_path):
    caps = ramp({20: 0.501, 41: -0.3, 42: -0.201})
    write_caps(tmp_path / "caps.txt", caps)
    assert bank.read_caps(tmp_path / "caps.txt", CODES) == pytest.approx(caps, abs=1e-7)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        bank.read_caps(tmp_path / "caps.txt", CODES)


@pytest.mark.parametrize("line", ["", " 1.0000000000e+01 ", " 1.0000000000e+01  1.4e+02  3.0 ",
                                  " 1.0000000000e+01  140,0 ", "Error: no such vector caps"])
def test_garbled_line_fails(tmp_path, line):
    write_caps(tmp_path / "caps.txt", ramp({}))
    rows = (tmp_path / "caps.txt").read_text().splitlines()
    rows[10] = line
    (tmp_path / "caps.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="caps.txt:11:"):
        bank.read_caps(tmp_path / "caps.txt", CODES)


@pytest.mark.parametrize("value", ["nan", "inf", "-inf"])
def test_capacitance_that_is_not_finite_fails(tmp_path, value):
    write_caps(tmp_path / "caps.txt", ramp({}))
    rows = (tmp_path / "caps.txt").read_text().splitlines()
    rows[7] = f" 7.0000000000e+00  {value} "
    (tmp_path / "caps.txt").write_text("\n".join(rows) + "\n")
    with pytest.raises(MeasureError, match="code 7 is"):
        bank.read_caps(tmp_path / "caps.txt", CODES)


def test_codes_out_of_order_fail(tmp_path):
    caps = ramp({})
    rows = [(code, cap) for code, cap in enumerate(caps)]
    rows[3], rows[4] = rows[4], rows[3]
    (tmp_path / "caps.txt").write_text("".join(f" {code:.10e}  {cap:.10e} \n" for code, cap in rows))
    with pytest.raises(MeasureError, match="expected code 3, got"):
        bank.read_caps(tmp_path / "caps.txt", CODES)


@pytest.mark.parametrize("count", [0, 1, 63, 65])
def test_wrong_number_of_codes_fails(tmp_path, count):
    write_caps(tmp_path / "caps.txt", [C0_FF + LSB_FF * code for code in range(count)])
    with pytest.raises(MeasureError, match=f"expected 64 codes, got {count}"):
        bank.read_caps(tmp_path / "caps.txt", CODES)


# command line as the post line runs it

def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    write_caps(tmp_path / "caps.txt", ramp({5: 0.4, 30: -0.1, 60: -0.3}))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank.main(["--bits", "6"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert set(printed) == {"cmin_ff", "cmax_ff", "lsb_ff", "dnl_max_lsb", "dnl_max_code", "dnl_min_lsb", "dnl_min_code"}
    assert float(printed["lsb_ff"]) == pytest.approx(LSB_FF, rel=1e-8)
    assert float(printed["dnl_max_lsb"]) == pytest.approx(0.4, rel=1e-8)
    assert float(printed["dnl_min_lsb"]) == pytest.approx(-0.3, rel=1e-8)
    assert (printed["dnl_max_code"], printed["dnl_min_code"]) == ("5", "60")


def test_command_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert bank.main(["--bits", "6"]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert "cannot read" in output.err


def test_command_fails_on_a_garbled_line(tmp_path, capsys):
    write_caps(tmp_path / "caps.txt", ramp({}))
    with (tmp_path / "caps.txt").open("a") as caps:
        caps.write("Error: simulation interrupted\n")
    assert bank.main(["--bits", "6", str(tmp_path / "caps.txt")]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert "caps.txt:65:" in output.err


def test_command_wants_a_file_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stopped:
        bank.main(["--bits", "6"])
    assert stopped.value.code != 0
