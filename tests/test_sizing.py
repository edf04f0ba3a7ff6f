"""Sizing of the oscillator against a simulation of the sized ring"""

import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import least_squares

from akatune import sizing
from akatune.resistors import string_resistance
from akatune.sizing import Specification, SizingError, Targets

# Tolerances of the predictions against the simulation. Each catches a
# prediction off by a factor of 2.
FREQUENCY_TOLERANCE = 0.15
RATIO_TOLERANCE = 0.15
CURRENT_TOLERANCE = 0.15
LOCK_TOLERANCE = 0.25

# The MSB counts as hidden when less than this fraction of its period step is
# left, and as shown when more than this fraction is left.
HIDDEN = 0.1
SHOWN = 0.5

# lock rule of the plan's lock bench
PERIOD_MATCH = 1e-3
DRIFT_DEGREES = 1.0
CYCLES = 20

# holds, in periods of the reference, and codes stepped past the predicted window
FIRST_HOLD = 60
LOCK_HOLD = 30
FREE_HOLD = 15
END_HOLD = 40
BEYOND = 6


# Parameter file

@pytest.fixture(scope="module")
def sized():
    path = sizing.SIZED
    if not path.is_file():
        pytest.fail(f"{path} is missing; run make sizing")
    with path.open("rb") as handle:
        table = tomllib.load(handle)
    return {block: {name: entry["value"] for name, entry in values.items()}
            for block, values in table.items() if isinstance(values, dict)}


@pytest.fixture(scope="module")
def fresh():
    started = time.time()
    print("\nsizing from the specification")
    result = sizing.size(report=print)
    print(f"sized in {time.time() - started:.0f} s")
    return result


def test_committed_file_is_a_fresh_one(fresh):
    committed = sizing.SIZED.read_text(encoding="utf-8")
    assert sizing.render(fresh) == committed, "akatune/sized.toml is stale; run make sizing"


def test_committed_file_says_it_is_generated():
    first = sizing.SIZED.read_text(encoding="utf-8").splitlines()[0]
    assert first.startswith("#") and "python -m akatune.sizing" in first and "do not edit by hand" in first


def test_fresh_sizing_has_no_shortfall(fresh):
    assert [str(shortfall) for shortfall in fresh.shortfalls] == []


# Test deck of the sized ring

def models() -> Path:
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing")
    return path


def single_length(ohms: float, width: float) -> float:
    """Length of one res_xhigh_po device with the string's resistance, on the 5 nm grid."""
    low, high = 102, 600000
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (middle, high) if string_resistance(width, middle * 0.005, 1) < ohms else (low, middle)
    return round(high * 0.005, 3)


def netlist(values: dict) -> str:
    """The sized ring with its fixed MIMs and a bank of kit devices, fed by an ideal tail."""
    ring, bank, tail = values["ring"], values["bank"], values["tail"]
    vdd = values["specification"]["supply_volts"]
    multiplier = int(ring["multiplier"])
    pfet = f"w={ring['pfet_unit_width']} l={ring['pfet_unit_length']}"
    nfet = f"w={ring['nfet_unit_width']} l={ring['nfet_unit_length']}"
    lines = [
        f"vdd vdd 0 {vdd}",
        "* ideal tail: the tt bias branch after trim, copied into the pfet diode",
        f"ibranch vdd nb {tail['branch_tt']}u",
        f"xnb nb nb 0 0 sky130_fd_pr__nfet_01v8 {nfet}",
        f"xnp pb nb 0 0 sky130_fd_pr__nfet_01v8 {nfet}",
        f"xpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 {pfet}",
        ".subckt stage in out vdd nb pb",
        f"xps sp pb vdd vdd sky130_fd_pr__pfet_01v8 {pfet} m={multiplier}",
        f"xpi out in sp vdd sky130_fd_pr__pfet_01v8 w={ring['inverter_pfet_width']} l={ring['inverter_pfet_length']}",
        f"xni out in sn 0 sky130_fd_pr__nfet_01v8 w={ring['inverter_nfet_width']} l={ring['inverter_nfet_length']}",
        f"xns sn nb 0 0 sky130_fd_pr__nfet_01v8 {nfet} m={multiplier}",
        ".ends",
        "x1 n1 n2 vdd nb pb stage",
        "x2 n2 n3 vdd nb pb stage",
        "x3 n3 n1 vdd nb pb stage",
        "* fixed MIMs",
    ]
    for node, side in ((1, ring["n1_fixed_side"]), (2, ring["n2_n3_fixed_side"]), (3, ring["n2_n3_fixed_side"])):
        if side > 0:
            lines.append(f"xf{node} n{node} 0 sky130_fd_pr__cap_mim_m3_1 w={side} l={side}")
    lines.append("* bank: bit k is 2^k units on one bottom plate with its route, and one switch of 2^k devices")
    for bit in range(sizing.BITS):
        count = 2 ** bit
        unit = f"w={bank['unit_side']} l={bank['unit_side']}"
        switch = ("w={msbw} l={msbl} m={msbm}" if bit == sizing.BITS - 1 else
                  f"w={bank['switch_width']} l={bank['switch_length']} m={count}")
        lines += [f"xc{bit} n1 b{bit} sky130_fd_pr__cap_mim_m3_1 {unit} m={count}",
                  f"xs{bit} b{bit} g{bit} 0 0 sky130_fd_pr__nfet_01v8 {switch}",
                  f"cr{bit} b{bit} 0 {count * bank['off_load_route']:.4g}f"]
    return "\n".join(lines)


def injection(values: dict) -> str:
    """One res_xhigh_po device of the sized string's resistance, from REF to n2."""
    inject = values["injection"]
    ohms = string_resistance(inject["width"], inject["segment_length"], int(inject["segments"]))
    suffix = f"{inject['width']:.2f}".replace(".", "p")
    return f"xinj ref n2 0 sky130_fd_pr__res_xhigh_po_{suffix} l={single_length(ohms, inject['width']):g}"


def steps(codes: list, holds: list) -> tuple:
    """PWL gate sources that hold each code for its own time, and the (code, start, end) of each hold."""
    segments, start = [], 0.0
    for code, hold in zip(codes, holds):
        segments.append((code, start, start + hold))
        start += hold
    sources = []
    for bit in range(sizing.BITS):
        points, previous = [], None
        for code, begin, _ in segments:
            level = 1.8 * ((code >> bit) & 1)
            if previous is None:
                points.append(f"0 {level:g}")
            else:
                points += [f"{begin:.9g} {previous:g}", f"{begin + 1e-9:.9g} {level:g}"]
            previous = level
        sources.append(f"vg{bit} g{bit} 0 pwl({' '.join(points)})")
    return "\n".join(sources), segments


def deck(title: str, values: dict, body: str, control: list) -> str:
    vdd = values["specification"]["supply_volts"]
    bank = values["bank"]
    return "\n".join([
        f"* sized ring at tt: {title}",
        f".lib {models()} tt",
        f".param msbw={bank['switch_width']} msbl={bank['switch_length']} msbm=32",
        ".option method=gear reltol=1e-3",
        netlist(values),
        body,
        f".ic v(n1)=0 v(n2)={vdd} v(n3)=0",
        ".control",
        "set num_threads=1",
        *control,
        "echo deck done",
        ".endc",
        ".end",
        "",
    ])


def run(folder: Path, name: str, text: str) -> tuple:
    """Run one deck in a folder of its own; return the folder and what ngspice printed."""
    place = folder / name
    place.mkdir()
    (place / "deck.sp").write_text(text)
    started = time.time()
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=place, capture_output=True, text=True, timeout=600,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    print(f"  {name} ran in {time.time() - started:.0f} s")
    if result.returncode != 0 or "deck done" not in result.stdout:
        pytest.fail(f"ngspice failed on {name}:\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    return place, result.stdout


def rising(moments, voltage, level):
    above = voltage >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return moments[index] + (level - voltage[index]) * (moments[index + 1] - moments[index]) / (
        voltage[index + 1] - voltage[index])


def load(path: Path, columns: int) -> np.ndarray:
    if not path.is_file():
        pytest.fail(f"ngspice wrote no {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < columns or len(data) < 100:
        pytest.fail(f"{path} holds {data.shape} values, not {columns} columns")
    return data


def whole_periods(edges: np.ndarray, start: float, stop: float) -> np.ndarray:
    window = edges[(edges > start) & (edges < stop)]
    if len(window) < 5:
        pytest.fail(f"only {len(window)} edges between {start:.3g} s and {stop:.3g} s")
    return window


def frequency(window: np.ndarray) -> float:
    return (len(window) - 1) / (window[-1] - window[0])


@pytest.fixture(scope="module")
def simulation(sized, tmp_path_factory):
    """Run the free and lock decks of the sized ring at tt, three at once, and return their figures."""
    folder = tmp_path_factory.mktemp("sized_ring")
    vdd = sized["specification"]["supply_volts"]
    reference = sized["specification"]["reference_mhz"] * 1e6
    period = 1 / reference
    ring, bank, switch = sized["ring"], sized["bank"], sized["msb_switch"]

    # codes round the predicted lock window
    codes = np.arange(sizing.CODES)
    sums = ring["sum_capacitance"] + (codes - sizing.MID_CODE) * bank["step"]
    predicted = ring["frequency_code32_tt"] * 1e6 * sums[32] / sums
    centre = int(np.argmin(np.abs(predicted - reference)))
    reach = math.ceil(sized["injection"]["lock_fraction_tt"] / (bank["step"] / ring["sum_capacitance"])) + BEYOND
    upward = list(range(centre, min(centre + reach, sizing.CODES - 1) + 1))
    downward = list(range(centre, max(centre - reach, 0) - 1, -1))
    swept = sorted(set(upward + downward))
    print(f"\nsimulating the sized ring at tt in {folder}: lock window predicted round code {centre}, "
          f"sweeping codes {swept[0]} to {swept[-1]}")

    # MSB switch at code 32: one 0.42 um device near twice and near half the hiding resistance
    hiding = switch["hiding_resistance"] * 1e3
    per_ohm = switch["fault_length"] / (switch["fault_resistance"] * 1e3)
    probes = {"twice": round(2 * hiding * per_ohm / 0.005) * 0.005, "half": round(hiding / 2 * per_ohm / 0.005) * 0.005}

    # free-running from code 32, then 0, 63 and every swept code, REF held at half the supply
    # The MSB probes rerun the first hold, code 32 from start-up, with the probe as MSB switch.
    held = f"vref ref 0 {vdd / 2}"
    gates, free_segments = steps([32, 0, 63] + swept, [END_HOLD * period] * 3 + [FREE_HOLD * period] * len(swept))
    control = [f"tran {period / 100:.4g} {free_segments[-1][2]:.6g} uic", "wrdata free.txt v(n3) i(vdd)"]
    for name, length in probes.items():
        control += [f"alterparam msbw = {switch['fault_width']}", f"alterparam msbl = {length:g}",
                    "alterparam msbm = 1", "reset", f"tran {period / 100:.4g} {END_HOLD * period:.6g} uic",
                    f"wrdata {name}.txt v(n3)", "op", "let ron = 0.01 / abs(i(vron))", f'echo "ron_{name} = $&ron"']
    probe = "vron dron 0 0.01\nxron dron vdd 0 0 sky130_fd_pr__nfet_01v8 w={msbw} l={msbl} m={msbm}"
    jobs = {"free": deck("free-running codes and MSB probes", sized, "\n".join([gates, held, injection(sized), probe]),
                         control)}

    # lock sweeps outward from the centre, REF a sine
    sine = f"vref ref 0 sin({vdd / 2} {vdd / 2} {reference:g})"
    sweeps = {}
    for name, sweep in (("lock_up", upward), ("lock_down", downward)):
        gates, sweeps[name] = steps(sweep, [FIRST_HOLD * period] + [LOCK_HOLD * period] * (len(sweep) - 1))
        jobs[name] = deck(f"lock sweep from code {sweep[0]} to {sweep[-1]}", sized,
                          "\n".join([gates, sine, injection(sized)]),
                          [f"tran {period / 100:.4g} {sweeps[name][-1][2]:.6g} uic", f"wrdata {name}.txt v(n3) v(ref)"])

    # three ngspice at once
    started = time.time()
    with ThreadPoolExecutor(max_workers=3) as pool:
        done = dict(zip(jobs, pool.map(lambda item: run(folder, *item), jobs.items())))
    print(f"  the three decks took {time.time() - started:.0f} s")

    # free-running frequencies over the later part of each hold
    data = load(done["free"][0] / "free.txt", 4)
    edges = rising(data[:, 0], data[:, 1], vdd / 2)
    free = {code: frequency(whole_periods(edges, end - 0.6 * (end - begin), end))
            for code, begin, end in free_segments}
    _, begin, end = free_segments[0]
    window = whole_periods(edges, end - 0.6 * (end - begin), end)
    inside = (data[:, 0] >= window[0]) & (data[:, 0] <= window[-1])
    supply = -np.trapezoid(data[inside, 3], data[inside, 0]) / (data[inside, 0][-1] - data[inside, 0][0])

    # locked codes by the lock bench's rule, with their phases
    locked = []
    for name, segments in sweeps.items():
        data = load(done[name][0] / f"{name}.txt", 4)
        edges = rising(data[:, 0], data[:, 1], vdd / 2)
        crossings = rising(data[:, 0], data[:, 3], vdd / 2)
        for code, begin, end in segments:
            last = whole_periods(edges, begin, end - period / 20)[-(CYCLES + 1):]
            phase = np.unwrap(2 * np.pi * (last - crossings[np.searchsorted(crossings, last) - 1]) / period)
            matched = abs(np.mean(np.diff(last)) / period - 1) < PERIOD_MATCH
            steady = np.degrees(phase.max() - phase.min()) < DRIFT_DEGREES
            locked.append((name, code, bool(matched and steady), float(phase[-1])))

    # MSB probes against codes 0 and 32 of the free run
    msb = {"code0": free[0], "code32": free[32]}
    for name in probes:
        data = load(done["free"][0] / f"{name}.txt", 2)
        _, begin, end = free_segments[0]
        msb[name] = frequency(whole_periods(rising(data[:, 0], data[:, 1], vdd / 2), end - 0.6 * (end - begin), end))
    resistance = {name: float(value) for name, value in re.findall(r"^ron_(\w+) = (\S+)", done["free"][1], re.M)}
    if set(resistance) != set(probes):
        pytest.fail(f"the free deck printed the on-resistance of {sorted(resistance)}, not of {sorted(probes)}")
    return dict(free=free, supply=supply, locked=locked, msb=msb, resistance=resistance, reference=reference)


# Predictions against the simulation

def test_frequency_at_code_32(sized, simulation):
    predicted = sized["ring"]["frequency_code32_tt"]
    measured = simulation["free"][32] / 1e6
    print(f"f(32): predicted {predicted:.3f} MHz, simulated {measured:.3f} MHz ({measured / predicted - 1:+.1%})")
    assert abs(measured / predicted - 1) < FREQUENCY_TOLERANCE


def test_tuning_ratio(sized, simulation):
    predicted = sized["ring"]["tuning_ratio"]
    measured = simulation["free"][0] / simulation["free"][63]
    print(f"tuning ratio: predicted {predicted:.3f}, simulated {measured:.3f} "
          f"(f(0) {simulation['free'][0] / 1e6:.3f} MHz, f(63) {simulation['free'][63] / 1e6:.3f} MHz)")
    assert abs(measured / predicted - 1) < RATIO_TOLERANCE


def test_supply_current(sized, simulation):
    tail, branch = sized["tail"]["current_tt"], sized["tail"]["branch_tt"]
    predicted = tail + 2 * branch
    measured = simulation["supply"] * 1e6
    print(f"supply current at code 32, ring and two bias branches: predicted {predicted:.2f} uA, "
          f"simulated {measured:.2f} uA ({measured / predicted - 1:+.1%})")
    assert abs(measured / predicted - 1) < CURRENT_TOLERANCE


def test_lock_window(sized, simulation):
    reference, free = simulation["reference"], simulation["free"]
    rows = [(name, code, locked, phase, free[code] / reference - 1) for name, code, locked, phase in
            simulation["locked"]]
    for name, code, locked, phase, offset in rows:
        print(f"  {name} code {code}: free-running offset {offset:+.2%}, {'locked' if locked else 'not locked'}")
    inside = [(offset, phase) for _, _, locked, phase, offset in rows if locked]
    assert len(inside) >= 5, "fewer than 5 codes locked"
    for name in ("lock_up", "lock_down"):
        states = [locked for sweep, _, locked, _, _ in rows if sweep == name]
        assert sum(states) >= 3 and not states[-1], f"{name} locks fewer than 3 codes or never leaves the window"

    # ψ = ψ0 - arcsin(Δf/(f·ωL/ω0)), fitted over the locked codes
    # The outermost codes locked within the holds only bound the window from
    # below, because the phase settles as 1/(ωL cos ψ) near the edges.
    offsets, phases = np.array([row[0] for row in inside]), np.array([row[1] for row in inside])
    widest = np.abs(offsets).max()
    fit = least_squares(lambda p: phases - (p[0] - np.arcsin(np.clip(offsets / p[1], -1, 1))),
                        [np.median(phases), 1.2 * widest], bounds=([-np.inf, widest * 1.0001], [np.inf, 1.0]))
    measured = fit.x[1]
    predicted = sized["injection"]["lock_fraction_tt"]
    span = np.degrees(phases[np.argmax(offsets)] - phases[np.argmin(offsets)])
    print(f"ωL/ω0: predicted {predicted:.4f}, arcsine fit {measured:.4f} ({measured / predicted - 1:+.1%}), "
          f"largest fit residual {np.degrees(np.abs(fit.fun).max()):.1f} deg; outermost locked offsets "
          f"{offsets.max():+.2%} and {offsets.min():+.2%}, {abs(span):.0f} deg apart")
    assert abs(measured / predicted - 1) < LOCK_TOLERANCE
    assert widest < predicted * (1 + LOCK_TOLERANCE)


def msb_left(simulation, name: str) -> float:
    """Fraction of the MSB's period step left with a probe switch."""
    msb = simulation["msb"]
    return (1 / msb[name] - 1 / msb["code0"]) / (1 / msb["code32"] - 1 / msb["code0"])


def test_msb_hidden_at_twice_the_hiding_resistance(sized, simulation):
    hiding = sized["msb_switch"]["hiding_resistance"]
    resistance = simulation["resistance"]["twice"] / 1e3
    left = msb_left(simulation, "twice")
    print(f"MSB switch of {resistance:.1f} kohm ({resistance / hiding:.2f} x the hiding {hiding:.1f} kohm): "
          f"{left:.0%} of the MSB step left")
    assert 1.5 < resistance / hiding < 2.5
    assert left < HIDDEN


def test_msb_shown_at_half_the_hiding_resistance(sized, simulation):
    hiding = sized["msb_switch"]["hiding_resistance"]
    resistance = simulation["resistance"]["half"] / 1e3
    left = msb_left(simulation, "half")
    print(f"MSB switch of {resistance:.1f} kohm ({resistance / hiding:.2f} x the hiding {hiding:.1f} kohm): "
          f"{left:.0%} of the MSB step left")
    assert 0.35 < resistance / hiding < 0.65
    assert left > SHOWN


def test_drawn_msb_switch_is_far_below_the_hiding_resistance(sized):
    switch = sized["msb_switch"]
    assert switch["drawn_resistance"] * 100 < switch["hiding_resistance"] * 1e3
    assert switch["fault_resistance"] > switch["hiding_resistance"]


# Code-grid arithmetic

def uniform_grid(step: float, lock: float) -> np.ndarray:
    """Codes a uniform step apart in units of ωL, with ωL so small that the trim's scaling is a plain shift."""
    return 1 + (np.arange(64) - 32) * step * lock


def test_plans_example_of_the_code_grid():
    # a step of 0.16 ωL, with the trim able to put the grid anywhere
    lock = 1e-5
    span, high, low, _ = sizing.worst_span(uniform_grid(0.16, lock), lock, half_step=0.16 * lock, points=8001)
    print(f"step 0.16 ωL: worst span {span:.1f} deg, sin ψ {high:+.3f} and {low:+.3f}")
    assert high == pytest.approx(0.88, abs=1e-3) and low == pytest.approx(-0.88, abs=1e-3)
    assert span == pytest.approx(2 * math.degrees(math.asin(0.88)), abs=0.1)


def test_five_percent_less_lock_loses_span():
    # the design review's case: with 5% less ωL the same grid gives about 115 deg
    lock = 1e-5
    span, high, _, _ = sizing.worst_span(uniform_grid(0.16, lock), lock * 0.95, half_step=0.16 * lock, points=8001)
    print(f"ωL 5% low: worst span {span:.1f} deg, sin ψ ±{high:.3f}")
    assert span == pytest.approx(114.7, abs=0.2)


def test_fine_trim_keeps_the_centred_grid():
    # with no centring error a centred grid keeps its code at 6 steps, sin ψ = 0.96
    lock = 1e-5
    span, high, low, _ = sizing.worst_span(uniform_grid(0.16, lock), lock, half_step=0.0, points=1)
    assert high == pytest.approx(0.96) and low == pytest.approx(-0.96)


def test_no_locked_code_gives_no_span():
    span, *_ = sizing.worst_span(1 + (np.arange(64) - 32) * 0.5, 0.01, half_step=0.0, points=11)
    assert span == 0


# Bad input

@pytest.mark.parametrize("change, message", [
    (dict(reference_mhz=0.0), "reference frequency must be above zero"),
    (dict(reference_mhz=-10.0), "reference frequency must be above zero"),
    (dict(tuning_ratio=1.0), "tuning ratio must be above 1"),
    (dict(tuning_ratio=0.8), "tuning ratio must be above 1"),
    (dict(phase_span_degrees=180.0), "between 0 and 180 degrees"),
    (dict(phase_span_degrees=200.0), "between 0 and 180 degrees"),
    (dict(reference_mhz=float("nan")), "finite number"),
    (dict(supply_volts="1.8"), "finite number"),
])
def test_bad_specification_is_refused(change, message):
    with pytest.raises(SizingError, match=message):
        sizing.size(Specification(**change))


def test_supply_below_threshold_is_refused(fresh):
    threshold = fresh.value("characterisation", "threshold_greatest")
    print(f"greatest threshold of the ring's devices: {threshold:.3f} V")
    with pytest.raises(SizingError, match="below the threshold"):
        sizing.size(Specification(supply_volts=round(threshold - 0.01, 3)))
    with pytest.raises(SizingError, match="below the threshold"):
        sizing.size(Specification(supply_volts=0.5))


# Margins, a case on each side of where each decides

def names(result) -> set:
    return {shortfall.name for shortfall in result.shortfalls}


def test_tuning_ratio_past_the_bank_is_short():
    # with no fixed MIM on n1, the ratio is the greatest the bank can give
    result = sizing.size(Specification(tuning_ratio=1.6))
    best = result.value("ring", "tuning_ratio")
    print(f"greatest tuning ratio with matched nodes: {best:.4f}")
    assert "tuning_ratio" in names(result)
    shortfall = next(item for item in result.shortfalls if item.name == "tuning_ratio")
    assert shortfall.bound == 1.6 and shortfall.achieved == pytest.approx(best)
    assert "tuning_ratio" in names(sizing.size(Specification(tuning_ratio=best + 0.002)))
    assert "tuning_ratio" not in names(sizing.size(Specification(tuning_ratio=best - 0.002)))


def test_tail_past_what_the_ratio_allows_is_short():
    # A ratio target of 1.447 puts the greatest ΣC on the default first pass, which is characterised already.
    result = sizing.size(targets=Targets(tail_ua=30.0, tuning_ratio=1.447))
    most = next(item for item in result.shortfalls if item.name == "tail_current").achieved
    print(f"greatest tail at every corner that a tuning-ratio target of 1.447 allows: {most:.3f} uA")
    assert "tail_current" in names(sizing.size(targets=Targets(tail_ua=most * 1.002, tuning_ratio=1.447)))
    assert "tail_current" not in names(sizing.size(targets=Targets(tail_ua=most * 0.998, tuning_ratio=1.447)))


def test_lock_past_the_shortest_string_is_short(fresh):
    # ωL/ω0 goes as 1/R, and the shortest string is 10 segments of the kit's least length
    inject = fresh["injection"]
    shortest = string_resistance(inject["width"].value, sizing.MIN_LENGTH, int(inject["segments"].value))
    least = min(fresh.value("injection", f"lock_fraction_{corner}") for corner in sizing.CORNERS)
    most = least * inject["resistance"].value * 1e3 / shortest
    print(f"greatest ωL/ω0 with the shortest string: {most:.3f}")
    assert "lock_fraction" in names(sizing.size(targets=Targets(lock_fraction=most * 1.01)))
    assert "lock_fraction" not in names(sizing.size(targets=Targets(lock_fraction=most * 0.99)))


def test_elsewhere_current_past_its_budget_is_short(fresh):
    most = max(fresh.value("supply", f"elsewhere_{corner}") for corner in sizing.CORNERS)
    assert "elsewhere_current" in names(sizing.size(targets=Targets(elsewhere_ua=most - 0.01)))
    assert "elsewhere_current" not in names(sizing.size(targets=Targets(elsewhere_ua=most + 0.01)))


def test_doubled_supply_past_its_target_is_short(fresh):
    least = min(fresh.value("supply", f"doubled_{corner}") for corner in sizing.CORNERS)
    assert "doubled_supply" in names(sizing.size(targets=Targets(doubled_supply_ua=least + 0.01)))
    assert "doubled_supply" not in names(sizing.size(targets=Targets(doubled_supply_ua=least - 0.01)))


def test_doubled_supply_must_exceed_the_limit(fresh):
    least = min(fresh.value("supply", f"doubled_{corner}") for corner in sizing.CORNERS)
    assert "doubled_over_limit" in names(sizing.size(Specification(supply_limit_ua=least + 0.01)))
    assert "doubled_over_limit" not in names(sizing.size(Specification(supply_limit_ua=least - 0.01)))


def test_supply_past_the_limit_is_short(fresh):
    most = max(fresh.value("supply", f"total_{corner}") for corner in sizing.CORNERS)
    assert "supply_current" in names(sizing.size(Specification(supply_limit_ua=most - 0.01)))
    assert "supply_current" not in names(sizing.size(Specification(supply_limit_ua=most + 0.01)))


def test_span_past_the_worst_is_short(fresh):
    worst = min(fresh.value("phase", f"worst_span_{corner}") for corner in sizing.CORNERS)
    assert "phase_span" in names(sizing.size(Specification(phase_span_degrees=worst + 0.1)))
    assert "phase_span" not in names(sizing.size(Specification(phase_span_degrees=worst - 0.1)))


def test_area_past_the_limit_is_short(fresh):
    parts = fresh.value("area", "parts") / 1e6
    assert "area" in names(sizing.size(Specification(area_mm2=parts * 0.999)))
    assert "area" not in names(sizing.size(Specification(area_mm2=parts * 1.001)))
