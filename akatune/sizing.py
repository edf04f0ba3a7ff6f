"""Sizing of the oscillator"""

from __future__ import annotations

import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, fields
from functools import lru_cache
from numbers import Real
from pathlib import Path

import numpy as np

from . import rules
from .resistors import INJECTION, KitError, MIN_LENGTH, string_resistance

ROOT = Path(__file__).resolve().parent
SIZED = ROOT / "sized.toml"
LIMITS = ROOT.parent / "signoff" / "akatune.limits.toml"
BANK_LEF = ROOT.parent / "lef" / "capbank6.lef"
CORNERS = ("tt", "ss", "ff")
MODELS = Path("sky130A/libs.tech/combined/sky130.lib.spice")

# capacitor bank as built
BITS = 6
CODES = 2 ** BITS
MID_CODE = (CODES - 1) / 2
UNIT_SIDE = 1.5
SWITCH = (0.84, 0.15)

# Off-state load on one unit's bottom plate, as the capacitor bank's section
# "Figures" estimates it. It is 0.3 fF of drain junction and 20 um of metal1
# route at 60 aF/um.
JUNCTION_FF = 0.3
ROUTE_FF = 20 * 0.060
OFF_LOAD_FF = JUNCTION_FF + ROUTE_FF

# signed-off extraction at tt
EXTRACTED_C0_FF = 109.56
EXTRACTED_C63_FF = 391.19

# ring devices, W and L in um
INVERTER_PFET = (0.84, 0.15)
INVERTER_NFET = (0.42, 0.15)
PFET_UNIT = (1.0, 2.0)
NFET_UNIT = (0.5, 2.0)

# Shrunk MSB switch of the fault. It is 15 um long because the kit's ss
# models stop ngspice on a 0.42/20 nfet (Pclm is not positive).
FAULT_SWITCH = (0.42, 15.0)

# injection and reference strings
# Each string has few long segments, because the kit's res_xhigh_po model is a
# behavioural resistor that costs most of every Newton iteration: in a 5 us run
# of the extracted ilro, 20 segments took 3.8 s of the 5.2 s. Seven is the
# fewest injection segments whose string still fits beside the fixed loads, and
# three the fewest reference segments that keep the reference in its row.
INJECTION_WIDTH = 0.35
INJECTION_SEGMENTS = 7
CATALOGUE_INJECTION = (INJECTION["width"], INJECTION["segment_length"], INJECTION["segments"])
REFERENCE_WIDTH = 0.35
REFERENCE_SEGMENTS = 3
LONGEST_SEGMENT_UM = 100.0

# beta-multiplier reference
# Its pfet units are 2/4 um, four times the area of the ring's 1/2 um unit at
# the same W/L. The Vth mismatch of its diode and degenerated pfets sets most
# of the spread of the reference current, which is 2·ΔVth over the 137 mV
# across the string, and with 1/2 um units the free-running frequency of 40
# mismatch samples at tt spread by 9.5% (one sigma).
REFERENCE_PFET_UNIT = (2.0, 4.0)
REFERENCE_RATIO = 4
REFERENCE_CURRENT_UA = 1.0
STARTUP_NFET = (0.42, 4.0)

# Current allowances outside the ring, in uA. The buffer is not sized here,
# so it is given a fixed allowance. Each of the two bias branches of the ring
# may carry at most its allowance, which sets the starving multiplier.
BUFFER_ALLOWANCE_UA = 1.0
BRANCH_ALLOWANCE_UA = 0.75

# binary trim legs
TRIM_BITS = 3
TRIM_CODES = 2 ** TRIM_BITS

# Each trim leg reaches the legs' drain through one nfet switch. The largest leg
# carries 4/19 of the reference current, so a minimum device drops under a
# millivolt and leaves the leg in saturation beside the base.
TRIM_SWITCH = (0.42, 0.15)

# Output buffer. The first stage is starved by one unit on each side, so it
# draws at most about one bias branch while n3 slews. Its own output edges are
# then slow, so the second stage is built of long devices to keep its crowbar
# current within the buffer's allowance.
BUFFER_UNITS = 1
BUFFER_PFET = (0.42, 1.0)
BUFFER_NFET = (0.42, 1.0)

# characterisation
KICK_FRACTION = 0.02       # injected charge of one kick against C_n2 * VDD
KICKS = 48
KICK_SPACING = 3
LENGTH_GRID_UM = 0.005
PROBE_GRID_FF = 5.0

# A kick rises for 1 ns, holds 1 ns and falls for 1 ns, carrying the charge of 2 ns.
KICK_WIDTH = 2e-9


class SizingError(ValueError):
    """The specification cannot be sized, or a characterisation could not be read."""


# Locked limits

def check_number(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise SizingError(f"{name} must be a finite number, got {value!r}")
    return float(value)


def locked_limits() -> dict:
    if not LIMITS.is_file():
        raise SizingError(f"the locked limits {LIMITS} are missing")
    try:
        return tomllib.loads(LIMITS.read_text(encoding="utf-8"))
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizingError(f"cannot read the locked limits {LIMITS}: {error}") from None


def limit(name: str, bound: str, unit: str) -> float:
    """One bound of a row of the locked limits, which must state exactly this unit."""
    rows = locked_limits().get("spec", [])
    found = [row for row in rows if isinstance(row, dict) and row.get("name") == name] if isinstance(rows, list) else []
    if len(found) != 1:
        raise SizingError(f"the locked limits {LIMITS} hold {len(found)} rows named {name}, not one")
    row = found[0]
    if row.get("unit", "") != unit:
        raise SizingError(f"the row {name} of {LIMITS} is in {row.get('unit', '')!r}, not {unit!r}")
    if bound not in row:
        raise SizingError(f"the row {name} of {LIMITS} has no {bound}")
    return check_number(f"the {bound} of the row {name} of {LIMITS}", row[bound])


def locked_supply() -> float:
    """The supply of the corners tt, ss and ff of the locked limits, which must agree."""
    rows = locked_limits().get("corner", [])
    corners = {row.get("name"): row for row in rows if isinstance(row, dict)} if isinstance(rows, list) else {}
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise SizingError(f"the locked limits {LIMITS} have no corner {', '.join(missing)}")
    supplies = {check_number(f"the vdd of the corner {corner} of {LIMITS}", corners[corner].get("vdd"))
                for corner in CORNERS}
    if len(supplies) != 1:
        raise SizingError(f"the corners of {LIMITS} run at {sorted(supplies)} V, and the sizing needs one supply")
    return supplies.pop()


@dataclass(frozen=True)
class Specification:
    """Reference in MHz, supply in V, current in uA, span in degrees and area in mm2.

    Every field but the reference is read from the locked limits. They hold no
    row for the reference, so its frequency is stated here.
    """
    reference_mhz: float = 10.0
    supply_volts: float = field(default_factory=locked_supply)
    supply_limit_ua: float = field(default_factory=lambda: limit("supply_current", "max", "uA"))
    tuning_ratio: float = field(default_factory=lambda: limit("tuning_ratio", "min", ""))
    phase_span_degrees: float = field(default_factory=lambda: limit("phase_span", "min", "deg"))
    area_mm2: float = field(default_factory=lambda: limit("area", "max", "um2") / 1e6)


@dataclass(frozen=True)
class Targets:
    """The plan's margins over the specification."""
    tail_ua: float = 12.0
    elsewhere_ua: float = 5.0
    lock_fraction: float = 0.06
    tuning_ratio: float = 1.4
    doubled_supply_ua: float = 29.0


@dataclass(frozen=True)
class Quantity:
    value: float
    unit: str
    about: str = ""


@dataclass(frozen=True)
class Shortfall:
    name: str
    required: str
    achieved: float
    bound: float
    unit: str

    def __str__(self) -> str:
        return (f"{self.name}: {self.required} {self.bound:.4g} {self.unit}, sized {self.achieved:.4g} {self.unit}, "
                f"short by {abs(self.bound - self.achieved):.3g} {self.unit}")


@dataclass
class Sizing:
    specification: Specification
    targets: Targets
    blocks: dict = field(default_factory=dict)
    shortfalls: list = field(default_factory=list)

    def __getitem__(self, block: str) -> dict:
        return self.blocks[block]

    def value(self, block: str, name: str) -> float:
        return self.blocks[block][name].value

    def put(self, block: str, name: str, value, unit: str, about: str = "") -> float:
        self.blocks.setdefault(block, {})[name] = Quantity(float(value), unit, about)
        return float(value)


# Input checks

def check_specification(specification: Specification) -> None:
    """Refuse what no sizing can meet, before any simulation."""
    values = {item.name: check_number(item.name, getattr(specification, item.name))
              for item in fields(specification)}
    if values["reference_mhz"] <= 0:
        raise SizingError(f"the reference frequency must be above zero, got {values['reference_mhz']} MHz")
    if values["supply_volts"] <= 0:
        raise SizingError(f"the supply must be above zero, got {values['supply_volts']} V")
    if values["supply_limit_ua"] <= 0:
        raise SizingError(f"the supply current limit must be above zero, got {values['supply_limit_ua']} uA")
    if values["tuning_ratio"] <= 1:
        raise SizingError(f"the tuning ratio must be above 1, got {values['tuning_ratio']}: "
                          f"a ratio of 1 or less asks for no tuning")
    if not 0 < values["phase_span_degrees"] < 180:
        raise SizingError(f"the phase span must lie between 0 and 180 degrees, got "
                          f"{values['phase_span_degrees']}: an injection-locked oscillator moves its phase "
                          f"by less than 180 degrees across its lock window")
    if values["area_mm2"] <= 0:
        raise SizingError(f"the cell area must be above zero, got {values['area_mm2']} mm2")


def check_targets(targets: Targets) -> None:
    for item in fields(targets):
        if check_number(item.name, getattr(targets, item.name)) <= 0:
            raise SizingError(f"the target {item.name} must be above zero, got {getattr(targets, item.name)}")
    if targets.tuning_ratio <= 1:
        raise SizingError(f"the target tuning ratio must be above 1, got {targets.tuning_ratio}")


# Bank as built

def mim_ff(width: float, length: float) -> float:
    """Capacitance of one cap_mim_m3_1 plate in the kit's model."""
    return rules.MIM_FF_PER_UM2 * (width + rules.MIM_DW_UM) * (length + rules.MIM_DW_UM)


def mim_side(capacitance_ff: float) -> float:
    """Side of the square plate with this capacitance, in um, on the 5 nm grid."""
    side = math.sqrt(capacitance_ff / rules.MIM_FF_PER_UM2) - rules.MIM_DW_UM
    return round(side / LENGTH_GRID_UM) * LENGTH_GRID_UM


@dataclass(frozen=True)
class Bank:
    unit_ff: float
    off_ff: float
    step_ff: float
    c0_ff: float

    def at(self, code: float) -> float:
        return self.c0_ff + code * self.step_ff


def bank_as_built() -> Bank:
    unit = mim_ff(UNIT_SIDE, UNIT_SIDE)
    off = unit * OFF_LOAD_FF / (unit + OFF_LOAD_FF)
    return Bank(unit_ff=unit, off_ff=off, step_ff=unit - off, c0_ff=(CODES - 1) * off)


# Ring capacitance

SMALLEST_PLATE_FF = mim_ff(rules.CAPM_WIDTH / 1000, rules.CAPM_WIDTH / 1000)


def ratio_of(total_ff: float, bank: Bank) -> float:
    """Tuning ratio f(0)/f(63) of a ring whose ΣC at mid code is total_ff."""
    swing = MID_CODE * bank.step_ff
    return (total_ff + swing) / (total_ff - swing)


def total_for_ratio(ratio: float, bank: Bank) -> float:
    """Greatest ΣC at mid code that still gives this tuning ratio."""
    return MID_CODE * bank.step_ff * (ratio + 1) / (ratio - 1)


def choose_total(least: float, most: float, floor: float) -> float:
    """ΣC between the tail's least and the ratio's greatest, at their geometric mean when both hold."""
    if most < floor:
        return floor
    if least > most:
        return most
    return max(math.sqrt(least * most), floor)


# Probe ring, the first pass

@dataclass(frozen=True)
class Probe:
    supply: float           # V
    reference: float        # Hz
    node_ff: tuple          # plain MIM on n1, n2, n3, each the load of n1 at mid code
    branch: float           # A, ideal bias branch current
    multiplier: int         # starving devices in bias-diode units
    injection: tuple        # width, segment length, segments

    @property
    def kick(self) -> float:
        """Kick current in A, for a charge of KICK_FRACTION * C_n2 * VDD in a 2 ns pulse."""
        return KICK_FRACTION * self.node_ff[1] * 1e-15 * self.supply / KICK_WIDTH


def first_pass(specification: Specification, targets: Targets, bank: Bank) -> Probe:
    """Size the ring from the ideal equations, before any characterisation.

    Each node is rounded to PROBE_GRID_FF, so that sizings a little apart share
    one characterisation.
    """
    supply = specification.supply_volts
    reference = specification.reference_mhz * 1e6
    ratio = max(specification.tuning_ratio, targets.tuning_ratio)
    floor = 3 * bank.at(MID_CODE)
    total = choose_total(targets.tail_ua * 1e-6 / (supply * reference) * 1e15,
                         total_for_ratio(ratio, bank), floor)
    node = round(total / 3 / PROBE_GRID_FF) * PROBE_GRID_FF
    tail = 3 * node * 1e-15 * supply * reference
    multiplier = math.ceil(tail / (BRANCH_ALLOWANCE_UA * 1e-6))
    return Probe(supply=supply, reference=reference, node_ff=(node, node, node),
                 branch=float(f"{tail / multiplier:.6g}"), multiplier=multiplier, injection=CATALOGUE_INJECTION)


# Characterisation decks

def models_file() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SizingError("PDK_ROOT is not set, so the kit's models cannot be loaded")
    path = Path(root) / MODELS
    if not path.is_file():
        raise SizingError(f"the kit's model library {path} is missing")
    return path


def device(name: str, drain: str, gate: str, source: str, body: str, kind: str, size: tuple, count=1) -> str:
    return (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{kind}_01v8 "
            f"w={size[0]:g} l={size[1]:g} m={count}")


def ring_netlist(multiplier: int, loads: tuple) -> str:
    """The three starved stages, their bias diodes and the plain MIM loads of the probe ring."""
    lines = [
        "* ideal bias branch into the nfet diode, copied into the pfet diode",
        "ibranch vdd nb {branch}",
        device("xnb", "nb", "nb", "0", "0", "nfet", NFET_UNIT),
        device("xnp", "pb", "nb", "0", "0", "nfet", NFET_UNIT),
        device("xpb", "pb", "pb", "vdd", "vdd", "pfet", PFET_UNIT),
        ".subckt stage in out vdd nb pb",
        device("xps", "sp", "pb", "vdd", "vdd", "pfet", PFET_UNIT, multiplier),
        device("xpi", "out", "in", "sp", "vdd", "pfet", INVERTER_PFET),
        device("xni", "out", "in", "sn", "0", "nfet", INVERTER_NFET),
        device("xns", "sn", "nb", "0", "0", "nfet", NFET_UNIT, multiplier),
        ".ends",
        "x1 n1 n2 vdd nb pb stage",
        "x2 n2 n3 vdd nb pb stage",
        "x3 n3 n1 vdd nb pb stage",
    ]
    for index, capacitance in enumerate(loads, start=1):
        side = mim_side(capacitance)
        lines.append(f"xc{index} n{index} 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}")
    return "\n".join(lines)


def characterisation_deck(corner: str, probe: Probe | None, vdd: float) -> str:
    """One deck for one corner, of the device figures, the square law and, with a probe, the probe ring."""
    thresholds = {
        "vth_inverter_nfet": ("xtinvn", "nfet", INVERTER_NFET),
        "vth_inverter_pfet": ("xtinvp", "pfet", INVERTER_PFET),
        "vth_unit_nfet": ("xtunitn", "nfet", NFET_UNIT),
        "vth_unit_pfet": ("xtunitp", "pfet", PFET_UNIT),
        "vth_switch": ("xtswitch", "nfet", SWITCH),
    }
    lines = [
        f"* akatune sizing characterisation at {corner}",
        f".lib {models_file()} {corner}",
        f".param vdd={vdd:g}",
        ".option method=gear reltol=1e-3",
        "",
        "* thresholds at 0.9 V gate and 0.1 V drain",
        "vgn gn 0 0.9",
        "vdn dn 0 0.1",
        "vgp gp 0 -0.9",
        "vdp dp 0 -0.1",
    ]
    control = [".control", "set num_threads=1", "op"]
    for name, (instance, kind, size) in thresholds.items():
        drain, gate = ("dn", "gn") if kind == "nfet" else ("dp", "gp")
        lines.append(device(instance, drain, gate, "0", "0", kind, size))
        control += [f"let {name} = abs(@m.{instance}.msky130_fd_pr__{kind}_01v8[vth])",
                    f'echo "{name} = $&{name}"']

    # measure switch on-resistance at a full gate and 10 mV
    lines += ["vgs gs 0 {vdd}", "vmsb dmsb 0 0.01",
              device("xmsb", "dmsb", "gs", "0", "0", "nfet", SWITCH, 2 ** (BITS - 1))]
    control += ["let ron_msb = 0.01 / abs(i(vmsb))", 'echo "ron_msb = $&ron_msb"']

    # Measure the fault switch only in the deck without the ring. Any device
    # added beside the probe ring changes the ring's time steps and with them
    # Γ1 in its third digit.
    if probe is None:
        lines += ["vfault dfault 0 0.01", device("xfault", "dfault", "gs", "0", "0", "nfet", FAULT_SWITCH)]
        control += ["let ron_fault = 0.01 / abs(i(vfault))", 'echo "ron_fault = $&ron_fault"']

    # sweep the square law of the reference unit
    lines += ["vsq 0 gsq dc 1.2", "vsqs vsq 0 0",
              device("xsq", "gsq", "gsq", "vsq", "vsq", "pfet", REFERENCE_PFET_UNIT)]
    control += ["dc vsq 0.6 1.7 0.005", "wrdata square.txt i(vsqs)"]

    # run the probe ring at mid code
    if probe is not None:
        period = 1 / probe.reference
        first = 20 * period
        stop = first + (KICKS * (KICK_SPACING + 1 / KICKS) * 1.1 + 3) * period
        width, length, segments = probe.injection
        lines += [
            f".param branch={probe.branch:.6g} kick=0 every={KICK_SPACING * period:.6g}",
            "vdd vdd 0 {vdd}",
            ring_netlist(probe.multiplier, probe.node_ff),
            "* REF held at half the supply through the catalogue's injection resistor",
            "vref ref 0 {vdd/2}",
            f"xinj ref n2 0 sky130_fd_pr__res_xhigh_po_{str(width).replace('.', 'p')} l={length * segments:g}",
            f"ikick 0 n2 pulse(0 {{kick}} {first:.6g} 1n 1n 1n {{every}})",
            f".ic v(n1)=0 v(n2)={vdd:g} v(n3)=0",
        ]
        control += [
            f"tran {period / 250:.4g} {stop:.6g} uic",
            f"meas tran early when v(n2)={vdd / 2:g} rise=8",
            f"meas tran late when v(n2)={vdd / 2:g} rise=18",
            f"let every = {KICK_SPACING + 1 / KICKS:.8f} * (late - early) / 10",
            "wrdata free.txt v(n2) v(n1) i(vdd)",
            'echo "every = $&every"',
            "alterparam every = $&every",
            f"alterparam kick = {probe.kick:.6g}",
            "reset",
            f"tran {period / 250:.4g} {stop:.6g} uic",
            "wrdata kicked.txt v(n2) v(n1)",
        ]
    control += ["echo characterisation done", ".endc", ".end", ""]
    return "\n".join(lines + control)


def run_ngspice(deck: str, folder: Path, timeout: float = 240) -> str:
    if shutil.which("ngspice") is None:
        raise SizingError("ngspice is not on PATH, so the kit cannot be characterised")
    path = folder / "deck.sp"
    path.write_text(deck)
    try:
        run = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                             timeout=timeout, env=dict(os.environ, OMP_NUM_THREADS="1"))
    except subprocess.TimeoutExpired:
        raise SizingError(f"ngspice did not finish {path} within {timeout:.0f} s") from None
    if run.returncode != 0 or "characterisation done" not in run.stdout:
        raise SizingError(f"ngspice failed on the characterisation deck:\n{run.stdout[-1500:]}\n{run.stderr[-1500:]}")
    return run.stdout


def read_columns(path: Path, count: int) -> np.ndarray:
    if not path.is_file():
        raise SizingError(f"ngspice wrote no {path.name}")
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SizingError(f"cannot read {path.name}: {error}") from None
    if data.shape[1] < count or len(data) < 10:
        raise SizingError(f"{path.name} holds {data.shape} values, not the {count} columns expected")
    if not np.isfinite(data).all():
        raise SizingError(f"{path.name} holds values that are not finite numbers")
    return data


def rising(time: np.ndarray, voltage: np.ndarray, level: float) -> np.ndarray:
    """Times of the rising crossings of a level, interpolated."""
    above = voltage >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    return time[index] + (level - voltage[index]) * (time[index + 1] - time[index]) / (
        voltage[index + 1] - voltage[index])


def square_law(data: np.ndarray, ratio: int, current: float, size: tuple) -> tuple:
    """Return µCox and Vt, fitting sqrt(I) against Vsg over the currents that a reference unit carries."""
    if data.ndim != 2 or data.shape[1] < 2 or not np.isfinite(data[:, :2]).all():
        raise SizingError("the square-law sweep is not two columns of finite numbers")
    voltage, drain = data[:, 0], np.abs(data[:, 1])
    if not (np.diff(voltage) > 0).all():
        raise SizingError("the square-law sweep does not rise in Vsg from each point to the next")
    window = (drain >= current / ratio) & (drain <= current)
    if window.sum() < 5:
        raise SizingError(f"the square-law sweep holds {window.sum()} points between "
                          f"{current / ratio * 1e6:.2f} and {current * 1e6:.2f} uA")
    slope, intercept = np.polyfit(voltage[window], np.sqrt(drain[window]), 1)
    if not slope > 0:
        raise SizingError(f"the square-law fit has a slope of {slope:.4g}, so the current does not rise with Vsg")
    return 2 * slope ** 2 * size[1] / size[0], -intercept / slope


def impulse_sensitivity(free: np.ndarray, kicked: np.ndarray, probe: Probe, every: float) -> tuple:
    """Return Γ1, the first Fourier coefficient of the ISF of n2.

    Each kick's phase is taken from the last rising edge of n2 before it, and
    its phase shift from the edges of n1 in the kicked run against the run
    without kicks, averaged over the edges more than 1.5 periods after one kick
    and before the next, once the ring has forgotten the kick's amplitude.
    """
    level = probe.supply / 2
    reference = rising(free[:, 0], free[:, 2], level)
    edges = rising(kicked[:, 0], kicked[:, 2], level)
    injected = rising(kicked[:, 0], kicked[:, 1], level)
    count = min(len(reference), len(edges))
    if count < KICK_SPACING * KICKS:
        raise SizingError(f"the probe ring gave {count} edges, too few for {KICKS} kicks")
    reference, edges = reference[:count], edges[:count]
    shift = edges - reference
    period = np.mean(np.diff(reference[-20:]))
    moments = 20 / probe.reference + KICK_WIDTH * 0.75 + np.arange(KICKS + 1) * every
    charge = probe.kick * KICK_WIDTH
    maximum = probe.node_ff[1] * 1e-15 * probe.supply

    def settled(start, stop):
        inside = shift[(edges > start) & (edges < stop)]
        if len(inside) == 0:
            raise SizingError(f"no settled edge of the probe ring between {start:.4g} s and {stop:.4g} s")
        return inside.mean()

    phases, values = [], []
    before = settled(moments[0] - 2 * period, moments[0])
    for index in range(KICKS):
        after = settled(moments[index] + 1.5 * period, moments[index + 1])
        last = injected[injected < moments[index]]
        if len(last) == 0:
            raise SizingError(f"kick {index} of the probe ring comes before any edge of n2")
        phases.append(2 * math.pi * (((moments[index] - last[-1]) / period) % 1))
        values.append(-2 * math.pi * (after - before) / period * maximum / charge)
        before = after
    order = np.argsort(phases)
    phases, values = np.array(phases)[order], np.array(values)[order]
    closed = np.concatenate([phases, [phases[0] + 2 * math.pi]])
    wrapped = np.concatenate([values, [values[0]]])
    cosine = np.trapezoid(wrapped * np.cos(closed), closed) / math.pi
    sine = np.trapezoid(wrapped * np.sin(closed), closed) / math.pi
    return math.hypot(cosine, sine)


def parse_figures(output: str, expected: list, corner: str) -> dict:
    """Read each expected figure from its one `name = value` line of the deck's output."""
    figures = {}
    for name in expected:
        found = re.findall(rf"^{re.escape(name)} = (.*?)\s*$", output, flags=re.M)
        if len(found) != 1:
            raise SizingError(f"the {corner} characterisation printed {len(found)} lines of {name}, not one:\n"
                              f"{output[-1500:]}")
        try:
            value = float(found[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SizingError(f"the {corner} characterisation printed {name} = {found[0]!r}, not a finite number")
        figures[name] = value
    return figures


@lru_cache(maxsize=None)
def characterise(corner: str, probe: Probe | None, vdd: float) -> dict:
    """Run one corner's deck and return its figures."""
    with tempfile.TemporaryDirectory(prefix=f"akatune_sizing_{corner}_") as name:
        folder = Path(name)
        output = run_ngspice(characterisation_deck(corner, probe, vdd), folder)
        expected = ["vth_inverter_nfet", "vth_inverter_pfet", "vth_unit_nfet", "vth_unit_pfet", "vth_switch",
                    "ron_msb"] + (["every"] if probe else ["ron_fault"])
        figures = parse_figures(output, expected, corner)
        result = dict(figures)
        if probe is not None:
            result["ron_fault"] = characterise(corner, None, vdd)["ron_fault"]
        mobility, threshold = square_law(read_columns(folder / "square.txt", 2), REFERENCE_RATIO,
                                         REFERENCE_CURRENT_UA * 1e-6, REFERENCE_PFET_UNIT)
        result.update(mobility=mobility, vth_square_law=threshold)
        if probe is None:
            return result

        # measure frequency and supply current over whole periods
        free = read_columns(folder / "free.txt", 6)
        time, node, supply = free[:, 0], free[:, 1], -free[:, 5]
        edges = rising(time, node, probe.supply / 2)
        window = edges[(edges > 4 / probe.reference) & (edges < 19 / probe.reference)]
        if len(window) < 8:
            raise SizingError(f"the {corner} probe ring ran {len(window)} periods before its first kick, not 8")
        begin, end = window[0], window[-1]
        inside = (time >= begin) & (time <= end)
        current = np.trapezoid(supply[inside], time[inside]) / (time[inside][-1] - time[inside][0])
        result.update(frequency=(len(window) - 1) / (end - begin), supply_current=current)

        # measure the impulse sensitivity of n2
        kicked = read_columns(folder / "kicked.txt", 4)
        result["gamma1"] = impulse_sensitivity(free[:, [0, 1, 3]], kicked[:, [0, 1, 3]], probe, figures["every"])
        return result


def characterise_corners(probe: Probe | None, vdd: float) -> dict:
    """All corners at once, one ngspice each, as the machine allows three."""
    with ThreadPoolExecutor(max_workers=len(CORNERS)) as pool:
        runs = {corner: pool.submit(characterise, corner, probe, vdd) for corner in CORNERS}
        return {corner: run.result() for corner, run in runs.items()}


# Code grid

def worst_span(relative: np.ndarray, lock_fraction: float, half_step: float, points: int = 4001) -> tuple:
    """Worst phase span over the centring errors within half a trim step.

    relative holds each code's free-running frequency against the code that
    the trim centres, and a centring error e moves every code by 1 + e.
    A code locks when its offset from the reference is within ωL, and it then
    settles at ψ = arcsin(Δω/ωL). Returns the span in degrees, the sines of the
    outermost locked codes and the error that gives the worst span.
    """
    errors = np.linspace(-half_step, half_step, points)
    offsets = ((1 + errors[:, None]) * np.asarray(relative)[None, :] - 1) / lock_fraction
    locked = np.abs(offsets) < 1
    if not locked.any(axis=1).all():
        return 0.0, 0.0, 0.0, float(errors[np.argmin(locked.any(axis=1))])
    high = np.where(locked, offsets, -np.inf).max(axis=1)
    low = np.where(locked, offsets, np.inf).min(axis=1)
    spans = np.degrees(np.arcsin(high) - np.arcsin(low))
    worst = int(np.argmin(spans))
    return float(spans[worst]), float(high[worst]), float(low[worst]), float(errors[worst])


# Kit strings

def string_length(target: float, width: float, segments: int, below: bool) -> float:
    """Segment length on the 5 nm grid whose string is nearest the target, or the longest below it."""
    def ohms(length):
        return string_resistance(width, length, segments)

    low, high = round(MIN_LENGTH / LENGTH_GRID_UM), round(LONGEST_SEGMENT_UM / LENGTH_GRID_UM)
    if ohms(low * LENGTH_GRID_UM) > target:
        return MIN_LENGTH
    while high - low > 1:
        middle = (low + high) // 2
        if ohms(middle * LENGTH_GRID_UM) <= target:
            low = middle
        else:
            high = middle
    if below:
        return round(low * LENGTH_GRID_UM, 3)
    nearer = low if target - ohms(low * LENGTH_GRID_UM) <= ohms(high * LENGTH_GRID_UM) - target else high
    return round(nearer * LENGTH_GRID_UM, 3)


def lef_area(path: Path) -> float:
    """Area in um2 of the SIZE of a committed LEF of one macro."""
    if not path.is_file():
        raise SizingError(f"{path} is missing, so the area cannot be estimated")
    lines = [line.strip() for line in path.read_text().splitlines() if re.match(r"\s*SIZE\b", line)]
    if len(lines) != 1:
        raise SizingError(f"{path} holds {len(lines)} SIZE statements, not one")
    match = re.fullmatch(r"SIZE\s+(\d+(?:\.\d+)?)\s+BY\s+(\d+(?:\.\d+)?)\s*;", lines[0])
    if not match or float(match.group(1)) <= 0 or float(match.group(2)) <= 0:
        raise SizingError(f"{path} has a garbled SIZE statement: {lines[0]!r}")
    return float(match.group(1)) * float(match.group(2))


# Sizing

# Catalogue cells whose drawn density the area estimate borrows. The tail
# mirror holds 14 fingers of 1/2 um, and resinject 10 segments of 6.8 um.
MIRROR_LEF = ROOT.parent / "lef" / "nfet_mirror_tail.lef"
MIRROR_GATE_UM2 = 14 * 1.0 * 2.0
RESISTOR_LEF = ROOT.parent / "lef" / "resinject.lef"
RESISTOR_LENGTH_UM = 10 * 6.8


def thresholds() -> dict:
    """Thresholds of the ring's devices at each corner, at a bias that does not depend on the supply."""
    found = {}
    for corner, figures in characterise_corners(None, locked_supply()).items():
        for key, value in figures.items():
            if key.startswith("vth_") and key != "vth_square_law":
                found[(key[4:], corner)] = value
    return found


def check_supply(vdd: float, found: dict) -> tuple:
    """Refuse a supply at or below the greatest threshold, and return that device, its corner and threshold."""
    (device_name, where), highest = max(found.items(), key=lambda item: item[1])
    if vdd <= highest:
        raise SizingError(f"a supply of {vdd} V is below the threshold of the ring's devices: "
                          f"{device_name.replace('_', ' ')} has {highest:.3f} V at {where}")
    return device_name, where, highest


def put_inputs(sizing: Sizing) -> None:
    units = {"reference_mhz": "MHz", "supply_volts": "V", "supply_limit_ua": "uA", "tuning_ratio": "",
             "phase_span_degrees": "deg", "area_mm2": "mm2", "tail_ua": "uA", "elsewhere_ua": "uA",
             "lock_fraction": "", "doubled_supply_ua": "uA"}
    for block, inputs in (("specification", sizing.specification), ("targets", sizing.targets)):
        for item in fields(inputs):
            sizing.put(block, item.name, getattr(inputs, item.name), units[item.name])


def size_bank(sizing: Sizing) -> Bank:
    bank = bank_as_built()
    put = sizing.put
    put("bank", "unit_side", UNIT_SIDE, "um", "capbank6's cap_mim_m3_1 unit, W = L")
    put("bank", "switch_width", SWITCH[0], "um", "nfet_01v8 unit of every bit's switch")
    put("bank", "switch_length", SWITCH[1], "um")
    put("bank", "unit", bank.unit_ff, "fF", "one unit in the kit's model")
    put("bank", "off_load", OFF_LOAD_FF, "fF", "drain junction and route on an off unit's bottom plate")
    put("bank", "off_load_route", ROUTE_FF, "fF", "the route's part of it")
    put("bank", "off_unit", bank.off_ff, "fF", "an off unit, its MIM in series with the off load")
    put("bank", "step", bank.step_ff, "fF", "effective step, what one unit adds when it turns on")
    put("bank", "c0", bank.c0_ff, "fF", "code 0, 63 off units")
    put("bank", "c63", bank.at(CODES - 1), "fF", "code 63")
    put("bank", "mid_code", bank.at(MID_CODE), "fF", "code 31.5")
    extracted_step = (EXTRACTED_C63_FF - EXTRACTED_C0_FF) / (CODES - 1)
    put("bank", "extracted_c0", EXTRACTED_C0_FF, "fF", "signed-off extraction at tt")
    put("bank", "extracted_step", extracted_step, "fF", "signed-off extraction at tt")
    put("bank", "c0_against_extracted", 100 * (bank.c0_ff / EXTRACTED_C0_FF - 1), "%",
        "the hand figure leaves out the top-plate wiring")
    put("bank", "step_against_extracted", 100 * (bank.step_ff / extracted_step - 1), "%",
        "the hand figure leaves out the mesh coupling to the bottom plates")
    return bank


@dataclass(frozen=True)
class Corners:
    """Figures of the first pass, each a dict over the corners."""
    measured: dict
    gain: dict
    kappa: dict
    gamma: dict
    mobility: dict


def size_characterisation(sizing: Sizing, probe: Probe, measured: dict, greatest: tuple) -> Corners:
    vdd = sizing.specification.supply_volts
    nominal_branch = probe.multiplier * probe.branch
    ring_current = {corner: measured[corner]["supply_current"] - 2 * probe.branch for corner in CORNERS}
    corners = Corners(
        measured=measured,
        gain={corner: ring_current[corner] / nominal_branch for corner in CORNERS},
        kappa={corner: measured[corner]["frequency"] * vdd * sum(probe.node_ff) * 1e-15 / ring_current[corner]
               for corner in CORNERS},
        gamma={corner: measured[corner]["gamma1"] for corner in CORNERS},
        mobility={corner: measured[corner]["mobility"] for corner in CORNERS})

    put = sizing.put
    for corner in CORNERS:
        put("characterisation", f"mirror_gain_{corner}", corners.gain[corner], "",
            "ring supply current against the starving devices' nominal mirror current")
        put("characterisation", f"frequency_factor_{corner}", corners.kappa[corner], "", "f·V·ΣC/I of the probe ring")
        put("characterisation", f"gamma1_{corner}", corners.gamma[corner], "",
            "first Fourier coefficient of the ISF of n2")
        put("characterisation", f"mobility_{corner}", corners.mobility[corner] * 1e6, "uA/V2",
            "µCox of the pfet unit, square-law fit")
        put("characterisation", f"switch_threshold_{corner}", measured[corner]["vth_switch"], "V", "nfet 0.84/0.15")
        put("characterisation", f"msb_switch_on_{corner}", measured[corner]["ron_msb"], "ohm", "32 x 0.84/0.15 nfet")
    device_name, where, highest = greatest
    put("characterisation", "threshold_greatest", highest, "V", f"{device_name} at {where}")
    put("characterisation", "probe_node", probe.node_ff[1], "fF", "each node of the probe ring")
    put("characterisation", "probe_branch", probe.branch * 1e6, "uA", "ideal bias branch of the probe ring")
    put("characterisation", "probe_multiplier", probe.multiplier, "", "starving devices of the probe ring")
    catalogue = string_resistance(CATALOGUE_INJECTION[0], CATALOGUE_INJECTION[1] * CATALOGUE_INJECTION[2], 1)
    put("characterisation", "probe_injection", catalogue / 1e3, "kohm",
        "one device as long as resinject, from REF held at VDD/2 to n2")
    return corners


@dataclass(frozen=True)
class Reference:
    segment_length: float
    current: dict


def size_reference(sizing: Sizing, corners: Corners) -> Reference:
    """Size the beta-multiplier's resistor from the square law of the pfet unit at tt."""
    mobility = corners.mobility
    unit_ratio = REFERENCE_PFET_UNIT[0] / REFERENCE_PFET_UNIT[1]
    factor = (1 - 1 / math.sqrt(REFERENCE_RATIO)) ** 2
    design_current = REFERENCE_CURRENT_UA * 1e-6
    resistance = math.sqrt(2 * factor / (mobility["tt"] * unit_ratio * design_current))
    length = string_length(resistance, REFERENCE_WIDTH, REFERENCE_SEGMENTS, below=False)
    strings = {corner: string_resistance(REFERENCE_WIDTH, length, REFERENCE_SEGMENTS, corner) for corner in CORNERS}
    current = {corner: 2 * factor / (mobility[corner] * unit_ratio * strings[corner] ** 2) for corner in CORNERS}
    overdrive = math.sqrt(2 * design_current / (mobility["tt"] * unit_ratio))
    threshold = corners.measured["tt"]["vth_square_law"]

    put = sizing.put
    put("reference", "branch_current", REFERENCE_CURRENT_UA, "uA", "each of the two branches")
    put("reference", "ratio", REFERENCE_RATIO, "", "K, the degenerated pfet against the diode pfet")
    put("reference", "unit_width", REFERENCE_PFET_UNIT[0], "um", "pfet unit, W")
    put("reference", "unit_length", REFERENCE_PFET_UNIT[1], "um", "pfet unit, L")
    put("reference", "mobility", mobility["tt"] * 1e6, "uA/V2", "µCox at tt")
    put("reference", "threshold", threshold, "V", "pfet unit at tt, square-law fit")
    put("reference", "overdrive", overdrive, "V", "diode pfet at the branch current")
    put("reference", "gate_source", threshold + overdrive, "V", "diode pfet, |Vgs|")
    put("reference", "resistance_design", resistance / 1e3, "kohm", "from the square law")
    put("reference", "resistor_width", REFERENCE_WIDTH, "um", "res_xhigh_po")
    put("reference", "resistor_segments", REFERENCE_SEGMENTS, "")
    put("reference", "resistor_segment_length", length, "um")
    put("reference", "resistance", strings["tt"] / 1e3, "kohm", "the string at tt")
    for corner in CORNERS:
        put("reference", f"current_{corner}", current[corner] * 1e6, "uA", "square law at the corner")
    put("reference", "startup_width", STARTUP_NFET[0], "um", "start-up nfet diode from PG to NBIAS, W")
    put("reference", "startup_length", STARTUP_NFET[1], "um")
    return Reference(segment_length=length, current=current)


def trim_base(need: dict) -> int:
    """Units always on, so that the trim legs centre every corner.

    need holds each corner's legs for f0 up to a common factor. Its spread
    against tt does not depend on ΣC, so the base is set before ΣC. The trim
    also covers a reference current off its design value by as much as the
    stretch row reference_spread allows.
    """
    high = max(need.values()) / need["tt"] / (1 + limit("reference_spread", "min", "%") / 100)
    low = min(need.values()) / need["tt"] / (1 + limit("reference_spread", "max", "%") / 100)
    half = TRIM_CODES / 2 - 0.5
    base = math.floor(min((TRIM_CODES - 1.5 - half) / (high - 1), (half - 0.5) / (1 - low)) - half)
    return max(base, 1)


@dataclass(frozen=True)
class Ring:
    total: float            # fF, ΣC at mid code
    node: float             # fF, each node at mid code
    extra: float            # fF, fixed MIM on n1
    tail_need: dict         # A, tail that centres f0 at mid code
    ratio: float


def size_ring(sizing: Sizing, bank: Bank, probe: Probe, kappa: dict, half_step: float) -> Ring:
    """Set ΣC between the tail target and the tuning-ratio target, and the fixed MIMs."""
    specification, targets = sizing.specification, sizing.targets
    vdd, reference = specification.supply_volts, specification.reference_mhz * 1e6
    ratio_target = max(specification.tuning_ratio, targets.tuning_ratio)
    floor = 3 * bank.at(MID_CODE)
    least = targets.tail_ua * 1e-6 * max(kappa.values()) / (vdd * reference * (1 - half_step)) * 1e15
    most = total_for_ratio(ratio_target, bank)
    total = choose_total(least, most, floor)
    node = total / 3
    extra = node - bank.at(MID_CODE)
    tail_need = {corner: total * 1e-15 * vdd * reference / kappa[corner] for corner in CORNERS}
    power = total * 1e-15 * vdd ** 2 * reference
    ratio = ratio_of(total, bank)

    put = sizing.put
    put("ring", "sum_capacitance", total, "fF", "ΣC at mid code, the MIM of the three nodes")
    put("ring", "sum_least", least, "fF", "least ΣC for the tail target at every corner after trim")
    put("ring", "sum_most", most, "fF", "greatest ΣC for the tuning-ratio target")
    put("ring", "sum_floor", floor, "fF", "ΣC with no fixed MIM on n1")
    put("ring", "node", node, "fF", "load of each node at mid code")
    put("ring", "n1_fixed", extra, "fF", "fixed MIM on n1 beside the bank")
    put("ring", "n1_fixed_side", mim_side(extra) if extra >= SMALLEST_PLATE_FF else 0, "um",
        "square plate; none below the smallest plate")
    put("ring", "n2_n3_fixed", node, "fF", "fixed MIM on n2 and on n3, the load of n1 at mid code")
    put("ring", "n2_n3_fixed_side", mim_side(node), "um", "square plate")
    put("ring", "power", power * 1e6, "uW", "C·V²·f at mid code")
    put("ring", "tail_ideal", power / vdd * 1e6, "uA", "f = I/(V·ΣC) with κ = 1")
    for corner in CORNERS:
        put("ring", f"tail_needed_{corner}", tail_need[corner] * 1e6, "uA", "ring supply current for f0 at mid code")
    put("ring", "multiplier", probe.multiplier, "", "starving devices in bias-diode units, each stage")
    put("ring", "pfet_unit_width", PFET_UNIT[0], "um")
    put("ring", "pfet_unit_length", PFET_UNIT[1], "um")
    put("ring", "nfet_unit_width", NFET_UNIT[0], "um")
    put("ring", "nfet_unit_length", NFET_UNIT[1], "um")
    put("ring", "inverter_pfet_width", INVERTER_PFET[0], "um")
    put("ring", "inverter_pfet_length", INVERTER_PFET[1], "um")
    put("ring", "inverter_nfet_width", INVERTER_NFET[0], "um")
    put("ring", "inverter_nfet_length", INVERTER_NFET[1], "um")
    put("ring", "tuning_ratio", ratio, "", "f(0)/f(63) = ΣC(63)/ΣC(0)")
    put("ring", "tuning_ratio_extracted_bank", (total - bank.at(MID_CODE) + EXTRACTED_C63_FF) /
        (total - bank.at(MID_CODE) + EXTRACTED_C0_FF), "", "the same fixed MIMs on the extracted bank")
    return Ring(total=total, node=node, extra=extra, tail_need=tail_need, ratio=ratio)


@dataclass(frozen=True)
class Trim:
    reference_diode: int
    base: int
    code: dict
    branch: dict            # A, bias branch after trim
    tail: dict              # A, ring tail after trim


def size_trim(sizing: Sizing, tail_need: dict, gain: dict, multiplier: int, reference_current: dict,
              base: int) -> Trim:
    """Set the reference's diode so that tt sits at mid trim, and commit each corner's trim code."""
    half = TRIM_CODES / 2 - 0.5
    reference_diode = max(1, round((base + half) * gain["tt"] * multiplier * reference_current["tt"]
                                   / tail_need["tt"]))
    legs = {corner: tail_need[corner] * reference_diode / (gain[corner] * multiplier * reference_current[corner])
            for corner in CORNERS}
    code = {corner: min(max(round(legs[corner] - base), 0), TRIM_CODES - 1) for corner in CORNERS}
    branch = {corner: reference_current[corner] * (base + code[corner]) / reference_diode for corner in CORNERS}
    tail = {corner: gain[corner] * multiplier * branch[corner] for corner in CORNERS}
    centring = {corner: (base + code[corner]) / legs[corner] - 1 for corner in CORNERS}

    put = sizing.put
    put("tail", "reference_diode", reference_diode, "", "nfet units of the reference's diode, which the legs copy")
    put("tail", "unit_width", NFET_UNIT[0], "um", "nfet unit of the diode and the legs")
    put("tail", "unit_length", NFET_UNIT[1], "um")
    put("tail", "base_legs", base, "", "nfet units always on")
    for bit in range(TRIM_BITS):
        put("tail", f"leg{bit}", 2 ** bit, "", f"nfet units switched by TRIM{bit}")
    put("tail", "switch_width", TRIM_SWITCH[0], "um", "nfet_01v8 switch at the drain of each leg")
    put("tail", "switch_length", TRIM_SWITCH[1], "um")
    put("tail", "step", 100 / (base + half), "%", "one trim code at mid trim")
    put("tail", "range_low", 100 * (base / (base + half) - 1), "%", "trim 0 against mid trim")
    put("tail", "range_high", 100 * ((base + TRIM_CODES - 1) / (base + half) - 1), "%", "trim 7 against mid trim")
    for corner in CORNERS:
        put("tail", f"legs_needed_{corner}", legs[corner] - base, "", "trim code that centres f0, before rounding")
        put("tail", f"trim_{corner}", code[corner], "", "committed trim")
        put("tail", f"branch_{corner}", branch[corner] * 1e6, "uA", "bias branch after trim")
        put("tail", f"current_{corner}", tail[corner] * 1e6, "uA", "ring tail current after trim")
        put("tail", f"centring_{corner}", 100 * centring[corner], "%", "free-running error at mid code after trim")
    return Trim(reference_diode=reference_diode, base=base, code=code, branch=branch, tail=tail)


def code_sums(bank: Bank, total: float) -> np.ndarray:
    """ΣC of every code, in fF."""
    return total + (np.arange(CODES) - MID_CODE) * bank.step_ff


def predict_frequencies(sizing: Sizing, bank: Bank, total: float, kappa: float, tail: float) -> None:
    """Free-running frequencies at tt after trim."""
    frequency = kappa * tail / (sizing.specification.supply_volts * code_sums(bank, total) * 1e-15)
    put = sizing.put
    put("ring", "frequency_code0_tt", frequency[0] / 1e6, "MHz", "after trim, REF at half the supply")
    put("ring", "frequency_code32_tt", frequency[32] / 1e6, "MHz", "after trim")
    put("ring", "frequency_code63_tt", frequency[-1] / 1e6, "MHz", "after trim")


def size_lock(sizing: Sizing, node: float, gamma: dict) -> tuple:
    """Size the injection string for the lock target with the least Γ1.

    Returns ωL/ω0 at each corner and the segment length of the string.
    """
    vdd = sizing.specification.supply_volts
    omega = 2 * math.pi * sizing.specification.reference_mhz * 1e6
    charge = node * 1e-15 * vdd
    injected = 2 * sizing.targets.lock_fraction * omega * charge / min(gamma.values())
    ceiling = vdd / 2 / injected
    length = string_length(ceiling, INJECTION_WIDTH, INJECTION_SEGMENTS, below=True)
    injection = {corner: string_resistance(INJECTION_WIDTH, length, INJECTION_SEGMENTS, corner) for corner in CORNERS}
    lock = {corner: gamma[corner] * vdd / 2 / injection[corner] / (2 * charge * omega) for corner in CORNERS}

    put = sizing.put
    put("injection", "charge", charge * 1e15, "fC", "q_max = C_n2·VDD")
    put("injection", "gamma1_least", min(gamma.values()), "", "over the corners")
    put("injection", "current_needed", injected * 1e6, "uA", "Iinj for the lock target with the least Γ1")
    put("injection", "resistance_most", ceiling / 1e3, "kohm", "REF amplitude over that current")
    put("injection", "width", INJECTION_WIDTH, "um", "res_xhigh_po")
    put("injection", "segments", INJECTION_SEGMENTS, "")
    put("injection", "segment_length", length, "um")
    put("injection", "resistance", injection["tt"] / 1e3, "kohm", "the string at tt, the kit's model")
    put("injection", "current", vdd / 2 / injection["tt"] * 1e6, "uA", "amplitude through the string")
    for corner in CORNERS:
        put("injection", f"lock_fraction_{corner}", lock[corner], "", "ωL/ω0 = Γ1·Iinj/(2·q_max·ω0)")
    return lock, length


def size_switch(sizing: Sizing, bank: Bank, node: float, tail: float, measured: dict) -> None:
    """State the MSB switch resistance that hides the MSB at tt, against the drawn and the fault switch."""
    vdd = sizing.specification.supply_volts
    msb = 2 ** (BITS - 1) * bank.unit_ff
    displacement = tail * msb / node
    hiding = (vdd - measured["tt"]["vth_switch"]) / (2 * displacement)

    put = sizing.put
    put("msb_switch", "plates", msb, "fF", "the 32 MSB units")
    put("msb_switch", "slew", tail / (node * 1e-15) / 1e6, "V/us", "n1 edge, tail current over the node load")
    put("msb_switch", "displacement", displacement * 1e6, "uA", "MSB plates' current during an edge")
    put("msb_switch", "hiding_resistance", hiding / 1e3, "kohm",
        "on-resistance whose square-law saturation current (VDD - Vth)/(2·Ron) equals the displacement current")
    put("msb_switch", "drawn_resistance", measured["tt"]["ron_msb"], "ohm", "32 x 0.84/0.15 nfet at tt")
    put("msb_switch", "drawn_margin", hiding / measured["tt"]["ron_msb"], "", "hiding over drawn")
    put("msb_switch", "fault_width", FAULT_SWITCH[0], "um", "the shrunk switch of the planned fault")
    put("msb_switch", "fault_length", FAULT_SWITCH[1], "um")
    for corner in CORNERS:
        put("msb_switch", f"fault_resistance_{corner}", measured[corner]["ron_fault"] / 1e3, "kohm",
            "that switch at the corner")


def size_phase(sizing: Sizing, bank: Bank, total: float, lock: dict, base: int, code: dict) -> None:
    """Worst phase span of each corner on the code grid, within half a trim step of centring."""
    sums = code_sums(bank, total)
    relative = sums[32] / sums
    put = sizing.put
    for corner in CORNERS:
        half_trim = 0.5 / (base + code[corner])
        span, top, bottom, error = worst_span(relative, lock[corner], half_trim)
        put("phase", f"code_step_{corner}", bank.step_ff / total / lock[corner], "ωL", "one code at mid code")
        put("phase", f"half_trim_step_{corner}", 100 * half_trim, "%", "centring error allowed")
        put("phase", f"worst_span_{corner}", span, "deg", "outermost locked codes, worst centring")
        put("phase", f"sine_high_{corner}", top, "", "sin ψ of the upper outermost locked code")
        put("phase", f"sine_low_{corner}", bottom, "", "sin ψ of the lower outermost locked code")


def size_supply(sizing: Sizing, reference_current: dict, branch: dict, tail: dict) -> None:
    elsewhere = {corner: 2 * reference_current[corner] + 2 * branch[corner] + BUFFER_ALLOWANCE_UA * 1e-6
                 for corner in CORNERS}
    put = sizing.put
    put("supply", "buffer_allowance", BUFFER_ALLOWANCE_UA, "uA", "output buffer with its 20 fF load")
    for corner in CORNERS:
        put("supply", f"elsewhere_{corner}", elsewhere[corner] * 1e6, "uA", "reference, bias branches and buffer")
        put("supply", f"total_{corner}", (tail[corner] + elsewhere[corner]) * 1e6, "uA", "committed trim")
        put("supply", f"doubled_{corner}", (2 * tail[corner] + elsewhere[corner]) * 1e6, "uA",
            "tail mirror ratio doubled")


def size_buffer(sizing: Sizing) -> None:
    put = sizing.put
    put("buffer", "starving_units", BUFFER_UNITS, "", "first stage, bias-diode units on each side of a ring inverter")
    put("buffer", "output_pfet_width", BUFFER_PFET[0], "um", "second stage, a plain inverter driving OUT")
    put("buffer", "output_pfet_length", BUFFER_PFET[1], "um")
    put("buffer", "output_nfet_width", BUFFER_NFET[0], "um")
    put("buffer", "output_nfet_length", BUFFER_NFET[1], "um")


def parts_area(multiplier: int, reference_diode: int, base: int, loads: tuple, lengths: tuple) -> dict:
    """Area of the oscillator's parts in um2, before the wiring between them.

    Transistors take the area per gate area of the catalogue's tail mirror,
    strings the area per length of resinject, and each fixed MIM its plate
    with the metal3 enclosure and half the plate spacing round it.
    """
    pfet, nfet = PFET_UNIT[0] * PFET_UNIT[1], NFET_UNIT[0] * NFET_UNIT[1]
    gate = (3 * multiplier * (pfet + nfet)
            + 3 * (INVERTER_PFET[0] * INVERTER_PFET[1] + INVERTER_NFET[0] * INVERTER_NFET[1])
            + pfet + 2 * nfet
            + (1 + REFERENCE_RATIO) * pfet
            + (2 * reference_diode + base + TRIM_CODES - 1) * nfet)
    margin = 2 * (rules.M3_ENCLOSE_CAPM + rules.CAPM_SPACE / 2) / 1000
    plates = sum((mim_side(load) + margin) ** 2 for load in loads if load >= SMALLEST_PLATE_FF)
    strings = lef_area(RESISTOR_LEF) / RESISTOR_LENGTH_UM * sum(lengths)
    transistors = gate * lef_area(MIRROR_LEF) / MIRROR_GATE_UM2
    return {"bank": lef_area(BANK_LEF), "fixed_mim": plates, "transistors": transistors, "resistors": strings}


def size_area(sizing: Sizing, multiplier: int, trim: Trim, ring: Ring, injection_length: float,
              reference: Reference) -> None:
    parts = parts_area(multiplier, trim.reference_diode, trim.base, (ring.node, ring.node, ring.extra),
                       (INJECTION_SEGMENTS * injection_length, REFERENCE_SEGMENTS * reference.segment_length))
    for name, value in parts.items():
        sizing.put("area", name, value, "um2")
    sizing.put("area", "parts", sum(parts.values()), "um2", "parts only, before the wiring between them")


def judge(sizing: Sizing) -> list:
    """Shortfalls of the sized values against the specification and the targets, worst corner of each."""
    specification, targets = sizing.specification, sizing.targets
    found = []

    def short(name, required, achieved, bound, unit, holds):
        if not holds:
            found.append(Shortfall(name, required, achieved, bound, unit))

    def corners(block, name):
        return [sizing.value(block, f"{name}_{corner}") for corner in CORNERS]

    # hold the ratio to the greater of limit and target
    ratio = sizing.value("ring", "tuning_ratio")
    ratio_target = max(specification.tuning_ratio, targets.tuning_ratio)
    short("tuning_ratio", "at least", ratio, ratio_target, "", ratio >= ratio_target * (1 - 1e-9))

    # hold the currents at their worst corners
    least_tail = min(corners("tail", "current"))
    short("tail_current", "at every corner after trim at least", least_tail, targets.tail_ua, "uA",
          least_tail >= targets.tail_ua)
    most_elsewhere = max(corners("supply", "elsewhere"))
    short("elsewhere_current", "at most", most_elsewhere, targets.elsewhere_ua, "uA",
          most_elsewhere <= targets.elsewhere_ua)
    least_lock = min(corners("injection", "lock_fraction"))
    short("lock_fraction", "ωL/ω0 at least", least_lock, targets.lock_fraction, "",
          least_lock >= targets.lock_fraction)
    most_supply = max(corners("supply", "total"))
    short("supply_current", "at most", most_supply, specification.supply_limit_ua, "uA",
          most_supply <= specification.supply_limit_ua)
    least_doubled = min(corners("supply", "doubled"))
    short("doubled_supply", "at least", least_doubled, targets.doubled_supply_ua, "uA",
          least_doubled >= targets.doubled_supply_ua)
    short("doubled_over_limit", "above the supply limit", least_doubled, specification.supply_limit_ua, "uA",
          least_doubled > specification.supply_limit_ua)

    # hold the span, trim range and area
    least_span = min(corners("phase", "worst_span"))
    short("phase_span", "at least", least_span, specification.phase_span_degrees, "deg",
          least_span >= specification.phase_span_degrees)
    needed, committed = corners("tail", "legs_needed"), corners("tail", "trim")
    trimmed = all(abs(need - code) <= 0.5 for need, code in zip(needed, committed))
    half = TRIM_CODES / 2 - 0.5
    short("trim_range", "every corner centred within half a step, worst error",
          max(abs(error) for error in corners("tail", "centring")), 50 / (sizing.value("tail", "base_legs") + half),
          "%", trimmed)
    area = sizing.value("area", "parts")
    short("area", "at most", area, specification.area_mm2 * 1e6, "um2", area <= specification.area_mm2 * 1e6)
    return found


def size(specification: Specification | None = None, targets: Targets | None = None,
         report=lambda text: None) -> Sizing:
    """Size the ring, its bank loads, injection, switch, trim and reference from the specification."""
    specification = Specification() if specification is None else specification
    targets = Targets() if targets is None else targets
    check_specification(specification)
    check_targets(targets)
    vdd = specification.supply_volts
    report("reading the thresholds of the ring's devices at tt, ss and ff")
    greatest = check_supply(vdd, thresholds())

    # take the bank as built
    sizing = Sizing(specification, targets)
    put_inputs(sizing)
    bank = size_bank(sizing)

    # characterise the first pass
    probe = first_pass(specification, targets, bank)
    report(f"characterising the first pass at tt, ss and ff: {probe.node_ff[0]:g} fF on each node, "
           f"{probe.branch * 1e6:.3f} uA in each bias branch")
    corners = size_characterisation(sizing, probe, characterise_corners(probe, vdd), greatest)

    # size the reference
    reference = size_reference(sizing, corners)

    # set the trim base, then the ring
    need = {corner: 1 / (corners.kappa[corner] * corners.gain[corner] * reference.current[corner])
            for corner in CORNERS}
    base = trim_base(need)
    ring = size_ring(sizing, bank, probe, corners.kappa, 0.5 / base)

    # commit the trim
    trim = size_trim(sizing, ring.tail_need, corners.gain, probe.multiplier, reference.current, base)
    predict_frequencies(sizing, bank, ring.total, corners.kappa["tt"], trim.tail["tt"])

    # size the injection for lock
    lock, injection_length = size_lock(sizing, ring.node, corners.gamma)

    # state the MSB switch, phase span and supply
    size_switch(sizing, bank, ring.node, trim.tail["tt"], corners.measured)
    size_phase(sizing, bank, ring.total, lock, base, trim.code)
    size_supply(sizing, reference.current, trim.branch, trim.tail)
    size_buffer(sizing)

    # estimate the area
    size_area(sizing, probe.multiplier, trim, ring, injection_length, reference)

    sizing.shortfalls = judge(sizing)
    return sizing


# Parameter file

def number(value: float, unit: str) -> str:
    """A TOML number: whole counts as integers, lengths to the nm, the rest to four significant digits."""
    if unit == "" and value == round(value) and abs(value) < 1e6:
        return str(int(round(value)))
    if unit == "um":
        return repr(round(value, 3))
    text = repr(float(f"{value:.4g}"))
    return text if ("." in text or "e" in text or "inf" in text or "nan" in text) else text + ".0"


def render(sizing: Sizing) -> str:
    """The parameter file that the cell calls read."""
    lines = ["# Generated by `python -m akatune.sizing --write` from the specification; do not edit by hand.",
             "# Each value is { value, unit }; the comment after it says what it is.", ""]
    for block, quantities in sizing.blocks.items():
        lines.append(f"[{block}]")
        for name, quantity in quantities.items():
            entry = f'{name} = {{ value = {number(quantity.value, quantity.unit)}, unit = "{quantity.unit}" }}'
            lines.append(f"{entry}  # {quantity.about}" if quantity.about else entry)
        lines.append("")
    if not sizing.shortfalls:
        lines.append("# no shortfall")
    for shortfall in sizing.shortfalls:
        lines += ["[[shortfall]]", f'name = "{shortfall.name}"', f'required = "{shortfall.required}"',
                  f"bound = {number(shortfall.bound, 'x')}", f"achieved = {number(shortfall.achieved, 'x')}",
                  f'unit = "{shortfall.unit}"', ""]
    return "\n".join(lines).rstrip("\n") + "\n"


def summary(sizing: Sizing) -> str:
    """The headline figures and the shortfalls, for the terminal."""
    rows = [
        ("ΣC at mid code", "ring", "sum_capacitance"), ("fixed MIM on n1", "ring", "n1_fixed"),
        ("fixed MIM on n2 and n3", "ring", "n2_n3_fixed"), ("tuning ratio", "ring", "tuning_ratio"),
        ("tail current at tt after trim", "tail", "current_tt"), ("trim step", "tail", "step"),
        ("injection resistor", "injection", "resistance"), ("ωL/ω0 at tt", "injection", "lock_fraction_tt"),
        ("MSB hiding resistance", "msb_switch", "hiding_resistance"),
        ("drawn MSB switch", "msb_switch", "drawn_resistance"), ("reference resistor", "reference", "resistance"),
        ("worst phase span at tt", "phase", "worst_span_tt"), ("supply current at tt", "supply", "total_tt"),
        ("supply with the tail doubled at tt", "supply", "doubled_tt"), ("area of the parts", "area", "parts"),
    ]
    lines = []
    for label, block, name in rows:
        quantity = sizing[block][name]
        lines.append(f"{label:<36} {quantity.value:10.4g} {quantity.unit}")
    if sizing.shortfalls:
        lines += ["shortfalls:"] + [f"  {shortfall}" for shortfall in sizing.shortfalls]
    else:
        lines.append("no shortfall")
    return "\n".join(lines)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m akatune.sizing",
                                     description="size the oscillator from its specification")
    parser.add_argument("--write", action="store_true", help=f"write akatune/{SIZED.name}")
    args = parser.parse_args(argv)
    try:
        sizing = size(report=print)
    except (SizingError, KitError) as error:
        print(f"akatune.sizing: {error}", file=sys.stderr)
        return 2
    print(summary(sizing))
    if args.write:
        SIZED.write_text(render(sizing), encoding="utf-8")
        print(f"wrote {SIZED}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
