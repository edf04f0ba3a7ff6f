"""Decks and runs of the ilro benches"""

import numpy as np
import pytest
from conftest import fake_ngspice

from akatune.benches import ilro, supply, tune
from akatune.benches.ilro import BenchError

PORTS = "VDD VSS REF OUT CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 TRIM0 TRIM1 TRIM2"


def netlist(tmp_path, text: str):
    path = tmp_path / "ilro.spice"
    path.write_text(text)
    return path


# the subcircuit's ports

def test_ports_are_read_in_order_across_continuation_lines(tmp_path):
    path = netlist(tmp_path, "* ilro\n.subckt ilro VDD VSS REF OUT CODE0 CODE1 CODE2\n+ CODE3 CODE4 CODE5\n"
                             "+ TRIM0 TRIM1 TRIM2\nX1 a b c sky130_fd_pr__nfet_01v8\n.ends\n")
    ports = ilro.subckt_ports(path)
    assert ports == PORTS.split()
    assert ilro.instance(ports) == "xdut vdd 0 ref out code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 ilro"


def test_ports_in_another_order_follow_the_netlist(tmp_path):
    order = PORTS.split()[::-1]
    ports = ilro.subckt_ports(netlist(tmp_path, f".SUBCKT ilro {' '.join(order)}\n.ends\n"))
    assert ilro.instance(ports).split()[1:-1] == [("0" if port == "VSS" else port.lower()) for port in order]


@pytest.mark.parametrize("text, message", [
    (f".subckt capbank6 {PORTS}\n.ends\n", "0 times"),
    (f".subckt ilro {PORTS}\n.ends\n.subckt ilro {PORTS}\n.ends\n", "2 times"),
    (f".subckt ilro {PORTS.replace('TRIM2', 'TRIM3')}\n.ends\n", "has the ports"),
    (f".subckt ilro {PORTS} EXTRA\n.ends\n", "has the ports"),
    (f".subckt ilro {PORTS.replace(' OUT', '')}\n.ends\n", "has the ports"),
])
def test_other_subcircuits_fail(tmp_path, text, message):
    with pytest.raises(BenchError, match=message):
        ilro.subckt_ports(netlist(tmp_path, text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(BenchError, match="cannot read the netlist"):
        ilro.subckt_ports(tmp_path / "ilro.spice")


# sources

def test_code_sources_change_only_where_a_bit_changes():
    sources = ilro.bit_sources("code", [(0.0, 63), (2e-6, 62), (3e-6, 32)], 1.8)
    assert len(sources) == 6
    assert sources[0] == "vcode0 code0 0 pwl(0 1.8 2e-06 1.8 2.001e-06 0)"
    assert sources[1] == "vcode1 code1 0 pwl(0 1.8 3e-06 1.8 3.001e-06 0)"
    assert sources[5] == "vcode5 code5 0 pwl(0 1.8)"


def test_trim_sources_hold_the_trim():
    assert ilro.bit_sources("trim", [(0.0, 6)], 1.8) == [
        "vtrim0 trim0 0 pwl(0 0)", "vtrim1 trim1 0 pwl(0 1.8)", "vtrim2 trim2 0 pwl(0 1.8)"]


def test_alters_give_each_bit_the_points_of_its_source():
    steps = [(0.0, 63), (2e-6, 62), (3e-6, 32)]
    alters = ilro.bit_alters("code", steps, 1.8)
    assert alters[0] == "alter @vcode0[pwl] = [ 0 1.8 2e-06 1.8 2.001e-06 0 ]"
    assert alters[5] == "alter @vcode5[pwl] = [ 0 1.8 ]"
    for alter, source in zip(alters, ilro.bit_sources("code", steps, 1.8)):
        assert alter.split("= [ ")[1].removesuffix(" ]") == source.split("pwl(")[1].removesuffix(")")


def bit_waveform(steps: list, vdd: float = 1.8) -> dict:
    """Bit vectors that hold each (start, end, code), as ngspice would write them."""
    time = np.linspace(0.0, steps[-1][1], 2001)
    waveform = {"time": time}
    for bit in range(ilro.CODE_BITS):
        levels = np.zeros_like(time)
        for start, end, code in steps:
            levels[(time >= start) & (time <= end)] = vdd * ((code >> bit) & 1)
        waveform[f"v(code{bit})"] = levels
    return waveform


def test_bits_held_as_planned_pass():
    steps = [(0.0, 1e-6, 63), (1e-6, 3e-6, 32), (3e-6, 5e-6, 31)]
    assert ilro.bits_held(bit_waveform(steps), "code", steps, 1.8) == []


@pytest.mark.parametrize("held", [30, 33])
def test_bit_held_other_than_planned_is_reported(held):
    planned = [(0.0, 1e-6, 63), (1e-6, 3e-6, 32), (3e-6, 5e-6, 31)]
    run = [(0.0, 1e-6, 63), (1e-6, 3e-6, held), (3e-6, 5e-6, 31)]
    assert ilro.bits_held(bit_waveform(run), "code", planned, 1.8) == [(1e-6, 3e-6, 32, held)]


def test_bits_without_their_vectors_fail():
    waveform = bit_waveform([(0.0, 1e-6, 63)])
    del waveform["v(code3)"]
    with pytest.raises(BenchError, match="lacks v\\(code3\\)"):
        ilro.bits_held(waveform, "code", [(0.0, 1e-6, 63)], 1.8)


def test_reference_is_held_at_half_the_supply_after_the_kick():
    vref = next(line for line in ilro.bench_sources(1.8) if line.startswith("vref"))
    assert vref.startswith("vref ref 0 pwl(0 0.9 ") and vref.endswith(" 0.9)")


def test_tune_deck_steps_every_code_down_from_63():
    holds = tune.plan(list(reversed(range(ilro.CODES))))
    assert [hold.code for hold in holds] == list(range(63, -1, -1))
    text = tune.bench_deck([".include header.spice"], PORTS.split(), 3, 1.8, holds, "tune at tt")
    assert text.startswith("* tune at tt\n.include header.spice\n")
    assert f"tran 2e-09 {holds[-1].end:.6g}" in text and "wrdata tune.txt v(out)" in text
    assert "set num_threads=1" in text


def test_supply_deck_counts_periods_on_n3():
    text = supply.bench_deck([], PORTS.split(), 2, 1.8, supply.plan(), "supply at tt")
    assert "wrdata supply.txt v(xdut.n3) i(vdd)" in text
    assert [hold.code for hold in supply.plan()] == [63, 32, 0]


# runs

def test_run_that_stops_on_an_error_fails(tmp_path):
    text = ilro.deck("broken", [], ["v1 a 0 1", "x1 a 0 nosuchcell"], ["op"])
    with pytest.raises(BenchError, match="ngspice failed"):
        ilro.run_ngspice(text, tmp_path, "broken", timeout=60)


def test_run_that_finishes_passes(tmp_path):
    text = ilro.deck("divider", [], ["v1 a 0 1", "r1 a b 1k", "r2 b 0 1k"], ["op", "print v(b)"])
    assert "v(b) = 5.000000e-01" in ilro.run_ngspice(text, tmp_path, "divider", timeout=60)
    assert (tmp_path / "divider.log").is_file()


@pytest.mark.parametrize("line, error", [
    ("Error: no such device or model name vnone", True),
    ("  error on line 12", True),
    ("doAnalyses: TRAN:  Timestep too small; time = 1e-06", True),
    ("bogus: no such command available in ngspice", True),
    ("simulation aborted", True),
    ("Note: No compatibility mode selected!", False),
    ("Warning: the errors of a model parameter were clamped", False),
])
def test_error_lines(line, error):
    assert ilro.errors_of(f"Circuit: * bench\n{line}\nNo. of Data Rows : 20") == ([line] if error else [])


# pipe mode

DIVIDER = "* divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\nc1 b 0 1n\n.end\n"


def test_pipe_runs_batches_on_one_load_and_alters_between_them(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    with ilro.Pipe(tmp_path, "pipe", timeout=60) as pipe:
        first = pipe.run(["source divider.sp", "op", "print v(b)"], "the first batch")
        second = pipe.run(["alter v1 = 3", "op", "print v(b)"], "the second batch")
        pipe.close()
    assert "v(b) = 5.000000e-01" in first
    assert "v(b) = 1.500000e+00" in second and "v(b) = 5.000000e-01" not in second
    assert "v(b) = 1.500000e+00" in (tmp_path / "pipe.log").read_text()


def test_pipe_error_fails(tmp_path):
    (tmp_path / "divider.sp").write_text(DIVIDER)
    with ilro.Pipe(tmp_path, "pipe", timeout=60) as pipe:
        pipe.run(["source divider.sp"], "the deck")
        with pytest.raises(BenchError, match="ngspice failed on the sweep"):
            pipe.run(["alter @vnone[pwl] = [ 0 1 ]", "op"], "the sweep")


def test_pipe_unknown_command_fails(tmp_path):
    with ilro.Pipe(tmp_path, "pipe", timeout=60) as pipe:
        with pytest.raises(BenchError, match="no such command"):
            pipe.run(["trann 1n 1u"], "the sweep")


def test_fake_pipe_that_behaves_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "behaves")
    with ilro.Pipe(tmp_path, "pipe", timeout=10) as pipe:
        pipe.run(["tran 1n 1u"], "the sweep")
        pipe.close()


def test_pipe_that_dies_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "dies")
    with ilro.Pipe(tmp_path, "pipe", timeout=10) as pipe:
        with pytest.raises(BenchError, match="ended \\(exit 139\\) before it finished the sweep"):
            pipe.run(["tran 1n 1u"], "the sweep")


def test_pipe_without_its_marker_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "garbles")
    with ilro.Pipe(tmp_path, "pipe", timeout=10) as pipe:
        with pytest.raises(BenchError, match="before it finished the sweep"):
            pipe.run(["tran 1n 1u", "quit"], "the sweep")


def test_pipe_past_its_time_out_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "hangs")
    with ilro.Pipe(tmp_path, "pipe", timeout=2) as pipe:
        with pytest.raises(BenchError, match="did not finish the sweep within 2 s"):
            pipe.run(["tran 1n 1u"], "the sweep")
        assert pipe.process.poll() is not None


def test_pipe_that_fails_at_quit_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "fails at quit")
    with ilro.Pipe(tmp_path, "pipe", timeout=10) as pipe:
        pipe.run(["tran 1n 1u"], "the sweep")
        with pytest.raises(BenchError, match="exit 1"):
            pipe.close()


def test_pipe_without_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="not on PATH"):
        ilro.Pipe(tmp_path, "pipe")


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert tune.main([]) == 1
    assert supply.main([]) == 1
    output = capsys.readouterr()
    assert " = " not in output.out
    assert "run this bench under signoff" in output.err


def test_corner_without_a_trim_fails(monkeypatch, tmp_path, capsys):
    for name, value in (("SIGNOFF_CORNER", "nokit"), ("SIGNOFF_HEADER", "h"), ("SIGNOFF_NETLIST", "n"),
                        ("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_VDD", "1.8")):
        monkeypatch.setenv(name, value)
    assert tune.main([]) == 1
    assert "no trim for corner 'nokit'" in capsys.readouterr().err


def test_locked_corners_are_read():
    corners = ilro.locked_corners()
    assert {"tt", "ss", "ff"} <= set(corners)
    assert corners["ss"][0] == "ss"
