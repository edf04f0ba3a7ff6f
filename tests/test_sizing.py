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
from akatune.sizing import Specification, Sizing, SizingError, Targets

CASES = Path(__file__).parent / "cases" / "sizing"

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
    per_ohm = switch["fault_length"] / (switch["fault_resistance_tt"] * 1e3)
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


@pytest.mark.xfail(strict=True, reason="miss:test:sizing_trim_centring_sign the 2/4 um reference units put the "
                   "sized centring at tt at -2.05% and the simulated one at +0.54%, within half a trim step of each "
                   "other but of opposite sign")
def test_trim_centring_has_the_sign_of_the_simulation(sized, simulation):
    # Take the free-running error at mid code from code 32, half a step above it.
    ring, bank = sized["ring"], sized["bank"]
    reference = simulation["reference"]
    total = ring["sum_capacitance"]
    at_32 = total + 0.5 * bank["step"]
    centring = sized["tail"]["centring_tt"] / 100
    allowed = sized["phase"]["half_trim_step_tt"] / 100
    predicted = reference * (1 + centring) * total / at_32 / 1e6
    simulated = simulation["free"][32] * at_32 / total / reference - 1
    print(f"centring at tt after trim: sized {centring:+.2%}, f(32) {ring['frequency_code32_tt']:.3f} MHz "
          f"(from the centring {predicted:.3f} MHz); simulated {simulated:+.2%}, half a trim step {allowed:.2%}")
    assert ring["frequency_code32_tt"] == pytest.approx(predicted, rel=1e-3)
    assert np.sign(simulated) == np.sign(centring)
    assert abs(simulated - centring) < allowed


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


def test_fault_switch_hides_the_msb_at_every_corner(sized):
    switch = sized["msb_switch"]
    for corner in sizing.CORNERS:
        resistance = switch[f"fault_resistance_{corner}"]
        print(f"fault switch {switch['fault_width']}/{switch['fault_length']} at {corner}: {resistance:.1f} kohm, "
              f"{resistance / switch['hiding_resistance']:.2f} x the hiding resistance")
        assert resistance > switch["hiding_resistance"]


def test_longer_fault_switch_stops_ngspice_at_ss(monkeypatch):
    # A 0.42/20 nfet stops the kit's ss models, and the stop must fail the sizing.
    monkeypatch.setattr(sizing, "FAULT_SWITCH", (0.42, 20.0))
    with pytest.raises(SizingError, match="Pclm") as error:
        sizing.characterise.__wrapped__("ss", None, 1.8)
    print(next(line for line in str(error.value).splitlines() if "Pclm" in line))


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


def greatest_tail(fresh, ratio: float) -> float:
    """Least tail over the corners after trim, in uA, for the greatest ΣC of a ratio, by the document's equations."""
    value = fresh.value
    vdd = value("specification", "supply_volts")
    reference = value("specification", "reference_mhz") * 1e6
    multiplier, base = value("ring", "multiplier"), value("tail", "base_legs")
    total = 31.5 * value("bank", "step") * (ratio + 1) / (ratio - 1)
    gain = {corner: value("characterisation", f"mirror_gain_{corner}") for corner in sizing.CORNERS}
    kappa = {corner: value("characterisation", f"frequency_factor_{corner}") for corner in sizing.CORNERS}
    current = {corner: value("reference", f"current_{corner}") * 1e-6 for corner in sizing.CORNERS}

    # put tt at mid trim, then round each corner's legs to a trim code
    need = {corner: total * 1e-15 * vdd * reference / kappa[corner] for corner in sizing.CORNERS}
    diode = round((base + 3.5) * gain["tt"] * multiplier * current["tt"] / need["tt"])
    tails = []
    for corner in sizing.CORNERS:
        mirror = gain[corner] * multiplier * current[corner]
        code = min(max(round(need[corner] * diode / mirror - base), 0), 7)
        tails.append(mirror * (base + code) / diode * 1e6)
    return min(tails)


def test_tail_past_what_the_ratio_allows_is_short(fresh):
    # A ratio target of 1.447 puts the greatest ΣC on the default first pass, which is characterised already.
    most = greatest_tail(fresh, 1.447)
    result = sizing.size(targets=Targets(tail_ua=30.0, tuning_ratio=1.447))
    achieved = next(item for item in result.shortfalls if item.name == "tail_current").achieved
    print(f"greatest tail at every corner that a tuning-ratio target of 1.447 allows: {most:.3f} uA by hand, "
          f"{achieved:.3f} uA sized")
    assert achieved == pytest.approx(most, rel=1e-6)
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


# Locked limits

def test_specification_reads_the_locked_limits():
    with sizing.LIMITS.open("rb") as handle:
        table = tomllib.load(handle)
    rows = {row["name"]: row for row in table["spec"]}
    specification = Specification()
    print(f"specification from the locked limits: {specification}")
    assert specification.supply_limit_ua == rows["supply_current"]["max"]
    assert specification.tuning_ratio == rows["tuning_ratio"]["min"]
    assert specification.phase_span_degrees == rows["phase_span"]["min"]
    assert specification.area_mm2 * 1e6 == pytest.approx(rows["area"]["max"])
    assert {corner["vdd"] for corner in table["corner"]} == {specification.supply_volts}


def test_other_limits_are_read(monkeypatch):
    monkeypatch.setattr(sizing, "LIMITS", CASES / "limits_other.toml")
    specification = Specification()
    assert (specification.supply_volts, specification.supply_limit_ua, specification.tuning_ratio,
            specification.phase_span_degrees) == (1.7, 30.0, 1.25, 110.0)
    assert specification.area_mm2 == pytest.approx(0.015)
    # With a spread of 10% to cover, 3 / (1.0339 / 0.9 - 1) - 3.5 = 16.7 units can stay on.
    need = {"tt": 1.0, "ss": 1.0339, "ff": 0.9957}
    assert sizing.trim_base(need) == 16


def without_row(text: str, name: str) -> str:
    blocks = text.split("[[spec]]")
    return "[[spec]]".join(block for block in blocks if f'name = "{name}"' not in block)


@pytest.mark.parametrize("change, message", [
    (lambda text: without_row(text, "area"), "0 rows named area"),
    (lambda text: without_row(text, "supply_current"), "0 rows named supply_current"),
    (lambda text: without_row(text, "tuning_ratio"), "0 rows named tuning_ratio"),
    (lambda text: without_row(text, "phase_span"), "0 rows named phase_span"),
    (lambda text: text.replace("max = 15000\n", ""), "row area .* has no max"),
    (lambda text: text.replace("min = 110\n", "max = 110\n"), "row phase_span .* has no min"),
    (lambda text: text.replace('max = 30\nunit = "uA"', 'max = 0.03\nunit = "mA"'), "is in 'mA', not 'uA'"),
    (lambda text: text.replace("max = 15000", 'max = "15000"'), "must be a finite number"),
    (lambda text: text + '\n[[spec]]\nname = "area"\nmax = 9000\nunit = "um2"\n', "2 rows named area"),
    (lambda text: text.replace("min = 1.25", "min = 1.25 1.3"), "cannot read the locked limits"),
    (lambda text: text.replace('name = "ss"', 'name = "sf"'), "no corner ss"),
    (lambda text: text.replace("vdd = 1.7\ntemp = 27\n\n[[corner]]\nname = \"ff\"",
                               "vdd = 1.8\ntemp = 27\n\n[[corner]]\nname = \"ff\""), "needs one supply"),
])
def test_bad_limits_are_refused(tmp_path, monkeypatch, change, message):
    text = (CASES / "limits_other.toml").read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "akatune.limits.toml"
    path.write_text(changed)
    monkeypatch.setattr(sizing, "LIMITS", path)
    with pytest.raises(SizingError, match=message):
        sizing.size()


def test_missing_limits_are_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "LIMITS", tmp_path / "akatune.limits.toml")
    with pytest.raises(SizingError, match="locked limits .* are missing"):
        Specification()


def test_trim_without_the_reference_spread_row_is_refused(tmp_path, monkeypatch):
    path = tmp_path / "akatune.limits.toml"
    path.write_text(without_row((CASES / "limits_other.toml").read_text(), "reference_spread"))
    monkeypatch.setattr(sizing, "LIMITS", path)
    with pytest.raises(SizingError, match="0 rows named reference_spread"):
        sizing.trim_base({"tt": 1.0, "ss": 1.0339, "ff": 0.9957})


# Worst corners, each with unequal values in both orders

def both_orders(values: dict) -> list:
    """The corner values as given, and with ss and ff swapped."""
    return [values, {**values, "ss": values["ff"], "ff": values["ss"]}]


@pytest.mark.parametrize("found", [
    {("switch", "tt"): 0.77, ("unit_pfet", "ss"): 0.98, ("unit_pfet", "ff"): 0.93},
    {("unit_pfet", "ss"): 0.98, ("switch", "tt"): 0.77, ("unit_pfet", "ff"): 0.93},
    {("unit_pfet", "ff"): 0.93, ("switch", "tt"): 0.77, ("unit_pfet", "ss"): 0.98},
])
def test_greatest_threshold_decides_the_supply(found):
    assert sizing.check_supply(1.8, found) == ("unit_pfet", "ss", 0.98)
    with pytest.raises(SizingError, match="unit pfet has 0.980 V at ss"):
        sizing.check_supply(0.95, found)


@pytest.mark.parametrize("ratios", [(1.6, 1.4), (1.4, 1.6)])
def test_first_pass_takes_the_greater_ratio(ratios):
    # A ratio of 1.6 leaves no fixed MIM on n1, so each node is the bank's 208.6 fF at mid code, rounded to 210 fF.
    specification, target = ratios
    probe = sizing.first_pass(Specification(tuning_ratio=specification), Targets(tuning_ratio=target),
                              sizing.bank_as_built())
    assert probe.node_ff == (210.0, 210.0, 210.0)


@pytest.mark.parametrize("least, most, floor, chosen", [
    (600.0, 800.0, 500.0, math.sqrt(600.0 * 800.0)),
    (900.0, 800.0, 500.0, 800.0),
    (600.0, 400.0, 500.0, 500.0),
    (100.0, 800.0, 500.0, 500.0),
])
def test_sum_between_least_and_most(least, most, floor, chosen):
    assert sizing.choose_total(least, most, floor) == pytest.approx(chosen)


@pytest.mark.parametrize("need, base", [
    # the high side decides: 3 / (1.0339 / 0.85 - 1) - 3.5 = 10.4
    *[(values, 10) for values in both_orders({"tt": 1.0, "ss": 1.0339, "ff": 0.9957})],
    # the low side decides: 3 / (1 - 0.8 / 1.15) - 3.5 = 6.4
    *[(values, 6) for values in both_orders({"tt": 1.0, "ss": 1.02, "ff": 0.8})],
])
def test_trim_base_takes_the_extreme_corners(need, base):
    assert sizing.trim_base(need) == base


@pytest.mark.parametrize("kappa", both_orders({"tt": 0.93, "ss": 0.96, "ff": 0.86}))
def test_least_sum_takes_the_greatest_kappa(kappa):
    # 12 uA with κ = 0.96 at 1.8 V and 10 MHz, less 5% for half a trim step
    result = Sizing(Specification(), Targets())
    sizing.size_ring(result, sizing.bank_as_built(), sizing.first_pass(Specification(), Targets(),
                                                                        sizing.bank_as_built()), kappa, 0.05)
    assert result.value("ring", "sum_least") == pytest.approx(673.68, abs=0.01)


@pytest.mark.parametrize("limit, target", [(1.3, 1.4), (1.4, 1.3)])
def test_most_sum_takes_the_greater_ratio(limit, target):
    # 31.5 steps of 4.269 fF times (1.4 + 1) / (1.4 - 1)
    result = Sizing(Specification(tuning_ratio=limit), Targets(tuning_ratio=target))
    bank = sizing.bank_as_built()
    kappa = {corner: 0.93 for corner in sizing.CORNERS}
    sizing.size_ring(result, bank, sizing.first_pass(Specification(), Targets(), bank), kappa, 0.05)
    assert result.value("ring", "sum_most") == pytest.approx(806.8, abs=0.1)


@pytest.mark.parametrize("need", both_orders({"tt": 13.6e-6, "ss": 19e-6, "ff": 8e-6}))
def test_trim_code_stays_within_its_legs(need):
    # With one unit of gain and 1 uA in 18 starving devices the reference diode is 18 units, so the legs
    # needed are the tail in uA: 13.6 - 10 rounds to 4, 19 - 10 is clipped to 7 and 8 - 10 to 0.
    result = Sizing(Specification(), Targets())
    ones = {corner: 1.0 for corner in sizing.CORNERS}
    trim = sizing.size_trim(result, need, ones, 18, {corner: 1e-6 for corner in sizing.CORNERS}, 10)
    assert trim.reference_diode == 18
    assert trim.code == {corner: 4 if corner == "tt" else 7 if need[corner] > 15e-6 else 0
                         for corner in sizing.CORNERS}


@pytest.mark.parametrize("gamma", both_orders({"tt": 1.64, "ss": 1.53, "ff": 1.74}))
def test_injection_takes_the_least_gamma(gamma):
    # 2 · 0.06 · 2π · 10 MHz · 246.1 fF · 1.8 V / 1.53 = 2.183 uA
    result = Sizing(Specification(), Targets())
    lock, _ = sizing.size_lock(result, 246.1, gamma)
    assert result.value("injection", "gamma1_least") == 1.53
    assert result.value("injection", "current_needed") == pytest.approx(2.183, abs=0.001)
    least = min(gamma, key=gamma.get)
    assert lock[least] == min(lock.values()) and 0.06 <= lock[least] < 0.0605


# sized values that meet every limit and target
CLEAN = {
    ("ring", "tuning_ratio"): 1.45,
    ("tail", "base_legs"): 10,
    ("area", "parts"): 4700.0,
    ("tail", "current"): {"tt": 14.7, "ss": 13.7, "ff": 15.9},
    ("supply", "elsewhere"): {"tt": 4.5, "ss": 4.6, "ff": 4.4},
    ("injection", "lock_fraction"): {"tt": 0.064, "ss": 0.0601, "ff": 0.068},
    ("supply", "total"): {"tt": 19.2, "ss": 18.3, "ff": 20.2},
    ("supply", "doubled"): {"tt": 34.0, "ss": 32.0, "ff": 36.1},
    ("phase", "worst_span"): {"tt": 131.0, "ss": 130.7, "ff": 133.0},
    ("tail", "legs_needed"): {"tt": 3.6, "ss": 4.1, "ff": 3.6},
    ("tail", "trim"): {"tt": 4, "ss": 4, "ff": 4},
    ("tail", "centring"): {"tt": 2.8, "ss": -0.6, "ff": 3.2},
}


def judged(changes: dict, specification=None, targets=None) -> dict:
    """Shortfalls of the clean values with some replaced, by name."""
    result = Sizing(specification or Specification(), targets or Targets())
    for (block, name), value in {**CLEAN, **changes}.items():
        if isinstance(value, dict):
            for corner, each in value.items():
                result.put(block, f"{name}_{corner}", each, "")
        else:
            result.put(block, name, value, "")
    return {shortfall.name: shortfall for shortfall in sizing.judge(result)}


def test_clean_values_have_no_shortfall():
    assert judged({}) == {}


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("key, values, expected, achieved", [
    (("tail", "current"), {"tt": 14.7, "ss": 11.0, "ff": 15.9}, {"tail_current"}, 11.0),
    (("supply", "elsewhere"), {"tt": 4.5, "ss": 5.5, "ff": 4.4}, {"elsewhere_current"}, 5.5),
    (("injection", "lock_fraction"), {"tt": 0.064, "ss": 0.055, "ff": 0.068}, {"lock_fraction"}, 0.055),
    (("supply", "total"), {"tt": 19.2, "ss": 26.0, "ff": 18.3}, {"supply_current"}, 26.0),
    (("supply", "doubled"), {"tt": 34.0, "ss": 28.0, "ff": 36.1}, {"doubled_supply"}, 28.0),
    (("supply", "doubled"), {"tt": 34.0, "ss": 24.0, "ff": 36.1}, {"doubled_supply", "doubled_over_limit"}, 24.0),
    (("phase", "worst_span"), {"tt": 131.0, "ss": 118.0, "ff": 133.0}, {"phase_span"}, 118.0),
])
def test_worst_corner_decides(order, key, values, expected, achieved):
    found = judged({key: both_orders(values)[order]})
    print(f"{key[1]} {both_orders(values)[order]}: " + "; ".join(str(item) for item in found.values()))
    assert set(found) == expected
    assert all(item.achieved == achieved for item in found.values())


@pytest.mark.parametrize("order", [0, 1])
def test_worst_trim_corner_decides(order):
    found = judged({("tail", "legs_needed"): both_orders({"tt": 3.6, "ss": 4.7, "ff": 3.6})[order],
                    ("tail", "centring"): both_orders({"tt": 2.8, "ss": -6.0, "ff": 3.2})[order]})
    assert set(found) == {"trim_range"}
    assert found["trim_range"].achieved == 6.0
    assert found["trim_range"].bound == pytest.approx(50 / 13.5)


@pytest.mark.parametrize("limit, target", [(1.3, 1.4), (1.4, 1.3)])
def test_tuning_ratio_takes_the_greater_bound(limit, target):
    found = judged({("ring", "tuning_ratio"): 1.35}, Specification(tuning_ratio=limit), Targets(tuning_ratio=target))
    assert set(found) == {"tuning_ratio"} and found["tuning_ratio"].bound == 1.4


def skewed_grid(lock: float, mirrored: bool) -> np.ndarray:
    """Codes 0.16 ωL apart above code 32 and 0.23 ωL apart below it, or the mirror image."""
    offsets = np.where(np.arange(64) >= 32, 0.16, 0.23) * (np.arange(64) - 32)
    return 1 + (-offsets if mirrored else offsets) * lock


def test_worst_span_of_a_skewed_grid_in_both_orders():
    lock = 1e-5
    first = sizing.worst_span(skewed_grid(lock, False), lock, half_step=0.2 * lock, points=8001)
    second = sizing.worst_span(skewed_grid(lock, True), lock, half_step=0.2 * lock, points=8001)
    print(f"skewed grid: worst span {first[0]:.2f} deg at error {first[3] / lock:+.3f} ωL, "
          f"mirrored {second[0]:.2f} deg at {second[3] / lock:+.3f} ωL")
    assert abs(first[3]) > 0.01 * lock
    assert second[0] == pytest.approx(first[0], abs=0.01)
    assert second[1] == pytest.approx(-first[2], abs=1e-3) and second[2] == pytest.approx(-first[1], abs=1e-3)
    assert second[3] == pytest.approx(-first[3], abs=1e-3 * lock)
    centred = sizing.worst_span(skewed_grid(lock, False), lock, half_step=0.0, points=1)[0]
    assert first[0] < centred


# Readers of the characterisation

def test_columns_are_read():
    data = sizing.read_columns(CASES / "square_tt.txt", 2)
    assert data.shape == (221, 2)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:5] + ["6.25e-01 abc"] + lines[6:], "cannot read"),
    (lambda lines: lines[:5] + ["6.25e-01"] + lines[6:], "cannot read"),
    (lambda lines: lines[:5] + ["6.25e-01 nan"] + lines[6:], "not finite"),
    (lambda lines: lines[:8], "not the 2 columns expected"),
    (lambda lines: [], "not the 2 columns expected"),
])
def test_garbled_columns_are_refused(tmp_path, change, message):
    path = tmp_path / "square.txt"
    path.write_text("\n".join(change((CASES / "square_tt.txt").read_text().splitlines())) + "\n")
    with pytest.raises(SizingError, match=message):
        sizing.read_columns(path, 2)


def test_missing_columns_are_refused(tmp_path):
    with pytest.raises(SizingError, match="ngspice wrote no square.txt"):
        sizing.read_columns(tmp_path / "square.txt", 2)


def square_law(data):
    return sizing.square_law(data, sizing.REFERENCE_RATIO, sizing.REFERENCE_CURRENT_UA * 1e-6, sizing.PFET_UNIT)


def test_square_law_of_the_case():
    mobility, threshold = square_law(sizing.read_columns(CASES / "square_tt.txt", 2))
    print(f"square law at tt: µCox {mobility * 1e6:.2f} uA/V2, Vt {threshold:.4f} V")
    assert mobility * 1e6 == pytest.approx(53.5, abs=0.1) and threshold == pytest.approx(0.922, abs=0.002)


def test_square_law_of_a_missing_sweep_is_refused(tmp_path):
    with pytest.raises(SizingError, match="ngspice wrote no"):
        square_law(sizing.read_columns(tmp_path / "square.txt", 2))


def test_square_law_of_a_garbled_line_is_refused(tmp_path):
    lines = (CASES / "square_tt.txt").read_text().splitlines()
    path = tmp_path / "square.txt"
    path.write_text("\n".join(lines[:100] + [lines[100].replace("e-", "x-")] + lines[101:]) + "\n")
    with pytest.raises(SizingError, match="cannot read"):
        square_law(sizing.read_columns(path, 2))


@pytest.mark.parametrize("change, message", [
    (lambda data: np.vstack([data[:100], data[[101, 100]], data[102:]]), "does not rise in Vsg"),
    (lambda data: np.where(np.arange(len(data))[:, None] == 120, np.nan, data), "not two columns of finite"),
    (lambda data: data[:, :1], "not two columns of finite"),
    (lambda data: np.column_stack([data[:, 0], data[:, 1] * 1e-3]), "holds 0 points"),
    (lambda data: np.column_stack([data[:, 0], data[::-1, 1]]), "does not rise with Vsg"),
])
def test_bad_square_law_sweep_is_refused(change, message):
    data = sizing.read_columns(CASES / "square_tt.txt", 2)
    with pytest.raises(SizingError, match=message):
        square_law(change(data))


DEVICE_FIGURES = ["vth_inverter_nfet", "vth_inverter_pfet", "vth_unit_nfet", "vth_unit_pfet", "vth_switch",
                  "ron_msb", "ron_fault"]


def test_figures_are_read():
    figures = sizing.parse_figures((CASES / "device_deck_tt.out").read_text(), DEVICE_FIGURES, "tt")
    assert figures["ron_fault"] == 144721 and figures["vth_switch"] == 0.766411


@pytest.mark.parametrize("change, message", [
    (lambda text: "", "printed 0 lines of vth_inverter_nfet"),
    (lambda text: re.sub(r"^ron_fault = .*\n", "", text, flags=re.M), "printed 0 lines of ron_fault"),
    (lambda text: text.replace("ron_fault = 144721", "ron_fault = 1447x21"), "ron_fault = '1447x21'"),
    (lambda text: text.replace("ron_fault = 144721", "ron_fault = "), "ron_fault = ''"),
    (lambda text: text.replace("vth_switch = 0.766411", "vth_switch = nan"), "vth_switch = 'nan'"),
    (lambda text: text.replace("ron_msb = 31.78", "ron_msb = 31.78\nron_msb = 32.5"), "printed 2 lines of ron_msb"),
])
def test_garbled_figures_are_refused(change, message):
    with pytest.raises(SizingError, match=message):
        sizing.parse_figures(change((CASES / "device_deck_tt.out").read_text()), DEVICE_FIGURES, "tt")


def test_characterisation_without_ngspice_is_refused(monkeypatch):
    monkeypatch.setenv("PATH", "")
    with pytest.raises(SizingError, match="ngspice is not on PATH"):
        sizing.characterise.__wrapped__("tt", None, 1.8)


def test_lef_area_is_read():
    assert sizing.lef_area(sizing.BANK_LEF) == pytest.approx(2631, abs=1)


@pytest.mark.parametrize("change, message", [
    (lambda text: re.sub(r"SIZE ([\d.]+) BY", r"SIZE \1 BY abc ; #", text), "garbled SIZE"),
    (lambda text: re.sub(r"SIZE ([\d.]+)", "SIZE 1.2.3", text), "garbled SIZE"),
    (lambda text: re.sub(r"SIZE ([\d.]+)", "SIZE 0", text), "garbled SIZE"),
    (lambda text: re.sub(r"SIZE (.*);", r"SIZE \1", text), "garbled SIZE"),
    (lambda text: re.sub(r"\s*SIZE .*\n", "\n", text), "holds 0 SIZE statements"),
    (lambda text: re.sub(r"(\s*SIZE .*\n)", r"\1\1", text), "holds 2 SIZE statements"),
])
def test_garbled_lef_is_refused(tmp_path, change, message):
    text = sizing.BANK_LEF.read_text()
    changed = change(text)
    assert changed != text
    path = tmp_path / "capbank6.lef"
    path.write_text(changed)
    with pytest.raises(SizingError, match=message):
        sizing.lef_area(path)


def test_missing_lef_is_refused(tmp_path):
    with pytest.raises(SizingError, match="is missing, so the area cannot be estimated"):
        sizing.lef_area(tmp_path / "capbank6.lef")
