"""ilro datasheet"""

from __future__ import annotations

import argparse
import csv
import io
import json
import math
import re
import shlex
import statistics
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import openitems
from .benches import ilro
from .measure import lock

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "akatune.limits.toml"
TRIMS = ROOT / "akatune" / "trims.toml"
PENDING = ROOT / "signoff" / "pending"
SAMPLES = 200

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
MC_COLUMNS = ("seed", "monotonic", "phase_span_deg", "locked_low", "locked_high", "locked_count")
STATUS = re.compile(r"(?P<word>met|missed|measured|not measured)(?P<schematic> on the schematic)?"
                    r"(?P<stretch> \(stretch\))?")
BAR = re.compile(r"at (?P<word>least|most) (?P<value>\S+)")
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
NETLISTS = {"layout": "extracted", "schematic": "schematic"}
PHASE_SPAN_FIGURE = "lock.phase_span_deg"

# The fit is printed to six digits and the phases to 0.01 deg, so the
# residual recomputed from them may differ from the printed one by a few
# thousandths of a degree, never by this much.
FIT_TOLERANCE_DEG = 0.05

# The trim away from 27 C, from runs outside sign-off on the merged extracted
# ilro at commit 8f21a75 (2026-12-20). The lock bench, its free-running scan
# widened to codes 63 to 0 and its header's temperature changed, held trim 5
# at tt: code 32 was unlocked at 0 C (codes 5 to 23 locked) and at 40 C
# (codes 34 to 63). The trim sweep of make trims at ss and 0 C put code 32
# at 9.199 MHz at trim 7. The words state those runs, so nothing in them is
# derived from the limits.
TRIM_AWAY_FROM_27C = ("The trim keeps code 32 locked only near the temperature at which it was chosen: with the trim "
                      "chosen at 27 °C and then held, code 32 fails to lock at 0 °C and at 40 °C, so choose the trim "
                      "again when the temperature changes. At ss and 0 °C no trim centres code 32: trim 7 leaves it "
                      "8.0% below 10 MHz (lock and trim runs outside sign-off at commit 8f21a75).")

FIGURE_SIZE = (6.0, 3.4)
DPI = 100
NOT_REQUIRED = "—"


class DatasheetError(Exception):
    pass


def read_text(path: Path, what: str) -> str:
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {what} {path}: {error}") from None


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a finite number")
    return value


def whole(text: str, where: str) -> int:
    value = number(text, where)
    if not value.is_integer():
        raise DatasheetError(f"{where}: {text!r} is not a whole number")
    return int(value)


# Limits file

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Row:
    name: str
    figure: str
    cell: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: list
    stretch: bool
    about: str
    reason: str
    samples: int
    statistic: str

    @property
    def label(self) -> str:
        return self.about or self.name

    @property
    def bars(self) -> list:
        return [bar for bar in (self.minimum, self.maximum) if bar is not None]


@dataclass
class Limits:
    path: Path
    corners: list
    rows: list

    @property
    def typical(self) -> Corner:
        return next((corner for corner in self.corners if corner.process == "tt"), self.corners[0])


def read_limits(path: Path) -> Limits:
    text = read_text(path, "the limits file")
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None

    # corners
    corners = []
    for entry in table.get("corner", []):
        try:
            corners.append(Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                                  float(entry["temp"])))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{path}: a corner lacks its name, process, vdd or temp: {entry!r}") from None
    if not corners:
        raise DatasheetError(f"{path} holds no corner")
    names = [corner.name for corner in corners]

    # spec rows
    rows = []
    for entry in table.get("spec", []):
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise DatasheetError(f"{path}: a [[spec]] row has no name: {entry!r}")
        bars = []
        for key in ("min", "max"):
            bar = entry.get(key)
            if bar is not None and (isinstance(bar, bool) or not isinstance(bar, (int, float))):
                raise DatasheetError(f"{path}: row {name} has {key} = {bar!r}, not a number")
            bars.append(None if bar is None else float(bar))
        row_corners = list(entry.get("corners", names))
        unknown = [corner for corner in row_corners if corner not in names]
        if unknown:
            raise DatasheetError(f"{path}: row {name} names the corners {unknown}, which the file does not define")
        rows.append(Row(name, str(entry.get("figure", "")), str(entry.get("cell", "")), *bars,
                        str(entry.get("unit", "")), row_corners, bool(entry.get("stretch", False)),
                        str(entry.get("about", "")), str(entry.get("reason", "")), int(entry.get("samples", 0)),
                        str(entry.get("statistic", "worst"))))
    if not rows:
        raise DatasheetError(f"{path} holds no [[spec]] row")
    labels = [row.label for row in rows]
    doubled = sorted({label for label in labels if labels.count(label) > 1})
    if doubled:
        raise DatasheetError(f"{path}: several rows are labelled {doubled}, so sign-off's table cannot tell them apart")
    return Limits(Path(path), corners, rows)


# Sign-off's spec table and values

@dataclass
class Judged:
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str
    word: str
    schematic: bool
    stretch: bool


def split_cells(line: str) -> list:
    cells = re.split(r"(?<!\\)\|", line.strip())
    if len(cells) < 2 or cells[0] or cells[-1]:
        return []
    return [cell.strip().replace(r"\|", "|") for cell in cells[1:-1]]


def read_table(path: Path) -> dict:
    """Sign-off's table.md, by the row's label (its about, else its name)."""
    lines = [line for line in read_text(path, "sign-off's spec table").splitlines() if line.strip()]
    if not lines or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: the first line is not sign-off's header | {' | '.join(TABLE_HEADER)} |")
    if len(lines) < 2 or split_cells(lines[1]) != ["---"] * len(TABLE_HEADER):
        raise DatasheetError(f"{path}: the second line is not the table's rule")
    rows = {}
    for line_number, line in enumerate(lines[2:], 3):
        cells = split_cells(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{line_number}: expected {len(TABLE_HEADER)} cells, got {line!r}")
        label, limit, worst, unit, where, least, greatest, status = cells
        match = STATUS.fullmatch(status)
        if not match:
            raise DatasheetError(f"{path}:{line_number}: unknown status {status!r}")
        if label in rows:
            raise DatasheetError(f"{path}:{line_number}: row {label!r} given twice")
        rows[label] = Judged(limit, worst, unit, where, least, greatest, status, match["word"],
                             bool(match["schematic"]), bool(match["stretch"]))
    if not rows:
        raise DatasheetError(f"{path}: the table has no rows")
    return rows


def parse_limit(text: str, where: str) -> tuple:
    """The (min, max) of a limit as sign-off writes it, such as 'at least -15, at most 15'."""
    if text == "no limit":
        return None, None
    bars = {}
    for part in text.split(", "):
        match = BAR.fullmatch(part)
        if not match or match["word"] in bars:
            raise DatasheetError(f"{where}: unreadable limit {text!r}")
        bars[match["word"]] = number(match["value"], where)
    return bars.get("least"), bars.get("most")


@dataclass
class Value:
    where: str
    value: float
    unit: str
    netlist: str


def read_values(path: Path) -> dict:
    """Sign-off's values.csv, by row name."""
    text = read_text(path, "sign-off's values")
    records = [fields for fields in csv.reader(io.StringIO(text)) if fields]
    if not records or [field.strip() for field in records[0]] != VALUES_HEADER:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    values = {}
    for line_number, fields in enumerate(records[1:], 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{line_number}: expected {len(VALUES_HEADER)} fields, got {fields}")
        name, where, value, unit, netlist = (field.strip() for field in fields)
        if not name or not where:
            raise DatasheetError(f"{path}:{line_number}: a value needs its row and where")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{path}:{line_number}: unknown netlist {netlist!r}; expected {', '.join(NETLISTS)}")
        values.setdefault(name, []).append(Value(where, number(value, f"{path}:{line_number}"), unit, netlist))
    return values


# Parameters

@dataclass
class Parameter:
    row: Row
    judged: Judged | None
    at: dict = field(default_factory=dict)
    other: list = field(default_factory=list)
    netlists: list = field(default_factory=list)

    @property
    def status(self) -> str:
        return self.judged.status if self.judged else "not in the run"


def where_of(where: str, corners: list) -> tuple:
    """The corner of a value and the rest of its where, or None for a value of no corner."""
    head, _, rest = where.partition(", ")
    return (head, rest) if head in corners else (None, where)


def parameters(limits: Limits, table: dict, values: dict, partial: bool = False) -> list:
    """Join every row of the limits file with its line of the table and its values."""
    names = [corner.name for corner in limits.corners]
    labels = {row.label: row for row in limits.rows}

    # every row of the run belongs to the limits file
    strange = [label for label in table if label not in labels]
    if strange:
        raise DatasheetError(f"the run's table has rows that the limits file lacks: {strange}")
    strange = [name for name in values if name not in {row.name for row in limits.rows}]
    if strange:
        raise DatasheetError(f"the run's values have rows that the limits file lacks: {strange}")

    missing = [row.name for row in limits.rows if row.label not in table]
    if missing and not partial:
        raise DatasheetError(f"rows of the limits file are missing from the run's table: {', '.join(missing)}")

    result = []
    for row in limits.rows:
        judged = table.get(row.label)
        found = values.get(row.name, [])
        if judged is None:
            if found:
                raise DatasheetError(f"row {row.name} has values but no line in the run's table")
            result.append(Parameter(row, None))
            continue

        # the table must have judged the row against this file's limits
        where = f"row {row.name} of the run's table"
        minimum, maximum = parse_limit(judged.limit, where)
        for ours, theirs in ((row.minimum, minimum), (row.maximum, maximum)):
            if (ours is None) != (theirs is None) or (ours is not None and not math.isclose(ours, theirs,
                                                                                              rel_tol=1e-6)):
                raise DatasheetError(f"{where} is judged {judged.limit!r}, but {limits.path} gives "
                                     f"min {row.minimum} and max {row.maximum}")
        if judged.unit != row.unit or any(value.unit != row.unit for value in found):
            raise DatasheetError(f"{where}: its unit differs from the limits file's {row.unit!r}")
        if judged.stretch != row.stretch:
            raise DatasheetError(f"{where}: status {judged.status!r}, but the limits file has stretch = {row.stretch}")
        if (judged.word == "not measured") != (not found):
            raise DatasheetError(f"{where}: status {judged.status!r} with {len(found)} values")

        parameter = Parameter(row, judged)
        for value in found:
            corner, rest = where_of(value.where, names)
            if corner is None:
                parameter.other.append((value.value, rest))
            else:
                parameter.at.setdefault(corner, []).append((value.value, rest))
            netlist = NETLISTS[value.netlist]
            if netlist not in parameter.netlists:
                parameter.netlists.append(netlist)
        result.append(parameter)
    return result


def same_side(rounded: float, value: float, bar: float) -> bool:
    return (rounded > bar) == (value > bar) and (rounded < bar) == (value < bar)


def shown(value: float, bars=()) -> str:
    """The value to 5 digits, or more where fewer would put it on the other side of a limit or on it."""
    for digits in range(5, 17):
        text = f"{value:.{digits}g}"
        if all(same_side(float(text), value, bar) for bar in bars):
            return text
    return repr(value)


def shown_values(found: list, bars) -> str:
    texts = []
    for value, rest in found:
        text = shown(value, bars)
        texts.append(f"{text} ({rest})" if rest else text)
    return ", ".join(dict.fromkeys(texts))


def corner_cell(parameter: Parameter, corner: str) -> str:
    if parameter.judged is None:
        return "not in the run"
    if corner in parameter.at:
        return shown_values(parameter.at[corner], parameter.row.bars)
    return "not measured" if corner in parameter.row.corners else NOT_REQUIRED


# Run folder

def folder_of(run: Path, *parts: str) -> Path:
    return Path(run, "spec", *parts)


def describe_run(run: Path) -> str:
    """What the run folder says of itself: sign-off's verdict for a whole run, else that it is a sim run."""
    report = Path(run) / "report.json"
    if not report.is_file():
        return "signoff sim"
    try:
        data = json.loads(report.read_text(encoding="utf-8"))
        return f"signoff {data['version']}, verdict {data['verdict']}"
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read sign-off's report {report}: {error!r}") from None


def read_frequencies(path: Path) -> dict:
    """Rows of code and frequency in Hz, as the tune bench writes them."""
    frequencies = {}
    for line_number, line in enumerate(read_text(path, "the tune bench's frequencies").splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise DatasheetError(f"{path}:{line_number}: expected a code and a frequency in Hz, got {line!r}")
        code, frequency = whole(fields[0], f"{path}:{line_number}"), number(fields[1], f"{path}:{line_number}")
        if not 0 <= code < ilro.CODES or frequency <= 0:
            raise DatasheetError(f"{path}:{line_number}: code {code} at {frequency} Hz")
        if code in frequencies:
            raise DatasheetError(f"{path}:{line_number}: code {code} given twice")
        frequencies[code] = frequency
    if len(frequencies) < 2:
        raise DatasheetError(f"{path}: fewer than 2 codes")
    return frequencies


def model_files(run: Path, corners: list) -> dict:
    """The kit's model folder and corner file that each corner's tune run included."""
    found = {}
    for corner in corners:
        path = folder_of(run, "tune", corner.name, "header.spice")
        includes = re.findall(r"^\.include\s+(\S+)", read_text(path, "the tune bench's model header"), flags=re.M)
        files = [include for include in includes if re.search(r"/libs\.tech/\w+/corners/\w+\.spice$", include)]
        if len(files) != 1:
            raise DatasheetError(f"{path} includes {len(files)} corner files of the kit, not one")
        found[corner.name] = files[0]
    return found


@dataclass
class LockScan:
    codes: list
    phases: list
    unlocked: list
    free: dict
    printed: dict
    model: list
    residual_deg: float


def printed_figures(text: str) -> dict:
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                continue
    return figures


def read_lock(run: Path, corner: str) -> LockScan:
    """The locked phases of one corner and the arcsine fit that the lock bench printed for them."""
    folder = folder_of(run, "lock", corner)
    log = folder / "command.log"
    try:
        holds = lock.read_table(log)
        free = lock.read_free(folder / "free.txt")
    except lock.MeasureError as error:
        raise DatasheetError(str(error)) from None
    printed = printed_figures(read_text(log, "the lock bench's log"))
    wanted = ("fit_lock_ratio_pct", "fit_centre_pct", "fit_psi0_deg", "fit_residual_deg")
    lacking = [name for name in wanted if name not in printed]
    if lacking:
        raise DatasheetError(f"{log} prints no {', '.join(lacking)}, so there is no fit to plot")
    codes = lock.locked_codes(holds)
    if len(codes) < lock.FIT_LEAST_CODES:
        raise DatasheetError(f"{log}: {len(codes)} codes locked, too few for a fit")
    missing = [code for code in codes if code not in free]
    if missing:
        raise DatasheetError(f"{folder / 'free.txt'} has no frequency for the locked codes {missing}")

    # psi = asin((f_free / f_ref - 1 - centre) / ratio) + psi0, as the bench fits it
    phases = lock.unwrap([holds[code].phase_deg for code in codes])
    offsets = [free[code] / lock.REFERENCE_HZ - 1 for code in codes]
    fit = (printed["fit_psi0_deg"], printed["fit_lock_ratio_pct"] / 100, printed["fit_centre_pct"] / 100)
    model = lock.arcsine(offsets, *fit)
    residual = float(max(abs(lock.wrap(phases - model))))
    if abs(residual - printed["fit_residual_deg"]) > FIT_TOLERANCE_DEG:
        mirrored = float(max(abs(lock.wrap(phases - (2 * fit[0] - lock.arcsine(offsets, *fit))))))
        raise DatasheetError(f"{log}: the printed fit leaves {residual:.3f} deg on the locked phases against the "
                             f"{printed['fit_residual_deg']:.3f} deg it prints ({mirrored:.3f} deg with the arcsine's "
                             f"sign reversed), so the fit does not belong to these phases")
    unlocked = sorted(code for code in holds if code not in codes)
    return LockScan(codes, list(phases), unlocked, free, printed, list(model), residual)


# Mismatch samples

@dataclass
class Sample:
    seed: int
    monotonic: int
    span_deg: float | None
    low: int | None
    high: int | None
    count: int


def read_mc(path: Path, samples: int = SAMPLES) -> list:
    """One sample a row: seed, monotonic, phase_span_deg, locked_low, locked_high, locked_count.

    A sample that locks no code leaves its window empty or nan, and its span too when its ring never ran.
    """
    text = read_text(path, "the mismatch report")
    # skip the generator's comment lines above the header
    lines = [line for line in text.splitlines() if not line.startswith("#")]
    records = [[field.strip() for field in fields] for fields in csv.reader(io.StringIO("\n".join(lines))) if fields]
    if not records:
        raise DatasheetError(f"{path} is empty")
    header = records[0]
    lacking = [column for column in MC_COLUMNS if column not in header]
    if lacking or len(set(header)) != len(header):
        raise DatasheetError(f"{path}: the header {header} must name each of {', '.join(MC_COLUMNS)} once")
    index = {column: header.index(column) for column in MC_COLUMNS}

    result, seeds = [], set()
    for line_number, fields in enumerate(records[1:], 2):
        where = f"{path}:{line_number}"
        if len(fields) != len(header):
            raise DatasheetError(f"{where}: expected {len(header)} fields, got {len(fields)}")
        cell = {column: fields[index[column]] for column in MC_COLUMNS}
        seed = whole(cell["seed"], where)
        monotonic = whole(cell["monotonic"], where)
        count = whole(cell["locked_count"], where)
        if monotonic not in (0, 1):
            raise DatasheetError(f"{where}: monotonic is {cell['monotonic']}, not 0 or 1")
        if count < 0:
            raise DatasheetError(f"{where}: locked_count is {count}")

        # a sample that locks no code may have no span and has no window
        empty = {column: cell[column].lower() in ("", "nan") for column in MC_COLUMNS}
        span = None if count == 0 and empty["phase_span_deg"] else number(cell["phase_span_deg"], where)
        if count == 0:
            if not (empty["locked_low"] and empty["locked_high"]) or monotonic or span:
                raise DatasheetError(f"{where}: a sample that locks no code has a window, a span or monotonic 1")
            low, high = None, None
        else:
            low, high = whole(cell["locked_low"], where), whole(cell["locked_high"], where)
            if span < 0 or not 0 <= low <= high < ilro.CODES or high - low + 1 < count:
                raise DatasheetError(f"{where}: span {span} deg over codes {low} to {high} with {count} locked")
        if seed in seeds:
            raise DatasheetError(f"{where}: seed {seed} given twice")
        seeds.add(seed)
        result.append(Sample(seed, monotonic, span, low, high, count))
    if len(result) != samples:
        raise DatasheetError(f"{path} holds {len(result)} samples, not {samples}")
    return result


@dataclass
class Spread:
    name: str
    unit: str
    count: int
    mean: float
    sigma: float | None
    least: float
    greatest: float


def spread(name: str, unit: str, values: list) -> Spread:
    sigma = statistics.stdev(values) if len(values) > 1 else None
    return Spread(name, unit, len(values), statistics.fmean(values), sigma, min(values), max(values))


def mc_spreads(samples: list) -> list:
    figures = [("monotonic", "", [sample.monotonic for sample in samples]),
               ("phase_span_deg", "deg", [sample.span_deg for sample in samples if sample.span_deg is not None]),
               ("locked_low", "", [sample.low for sample in samples if sample.low is not None]),
               ("locked_high", "", [sample.high for sample in samples if sample.high is not None]),
               ("locked_count", "", [sample.count for sample in samples])]
    return [spread(name, unit, values) for name, unit, values in figures if values]


# Plots

def figure_bytes(figure) -> bytes:
    stream = io.BytesIO()
    figure.savefig(stream, format="png", dpi=DPI, metadata={"Software": None})
    return stream.getvalue()


def new_figure(source: str):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE)
    figure.text(0.01, 0.01, source, fontsize=6, color="0.4")
    return figure, axes


def finish(figure) -> bytes:
    from matplotlib import pyplot

    figure.tight_layout(rect=(0, 0.04, 1, 1))
    data = figure_bytes(figure)
    pyplot.close(figure)
    return data


def frequency_plot(tunes: dict, trims: dict, source: str) -> bytes:
    figure, axes = new_figure(source)
    for corner, frequencies in tunes.items():
        codes = sorted(frequencies)
        axes.plot(codes, [frequencies[code] / 1e6 for code in codes], marker=".", markersize=3, linewidth=1,
                  label=f"{corner}, trim {trims[corner]}")
    axes.axhline(lock.REFERENCE_HZ / 1e6, color="0.6", linewidth=0.8, linestyle="--")
    axes.set_xlabel("code")
    axes.set_ylabel("free-running frequency (MHz)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8)
    return finish(figure)


def phase_plot(scan: LockScan, corner: str, source: str) -> bytes:
    figure, axes = new_figure(source)
    psi0, ratio, centre = (scan.printed["fit_psi0_deg"], scan.printed["fit_lock_ratio_pct"] / 100,
                           scan.printed["fit_centre_pct"] / 100)

    # draw the fit over every scanned code inside the window, on the branch of the measured phases
    shift = 360.0 * round(statistics.fmean(measured - modelled for measured, modelled in zip(scan.phases, scan.model))
                          / 360.0)
    offsets = {code: frequency / lock.REFERENCE_HZ - 1 for code, frequency in sorted(scan.free.items())}
    inside = [code for code, offset in offsets.items() if abs((offset - centre) / ratio) <= 1]
    curve = lock.arcsine([offsets[code] for code in inside], psi0, ratio, centre) + shift
    axes.plot(inside, curve, color="C1", linewidth=1.2, label="arcsine fit")
    axes.plot(scan.codes, scan.phases, linestyle="none", marker="o", markersize=3.5, color="C0",
              label=f"locked codes at {corner}")
    axes.set_xlabel("code")
    axes.set_ylabel("OUT's lead over REF (deg)")
    axes.grid(linewidth=0.3)
    axes.legend(fontsize=8)
    return finish(figure)


def span_plot(samples: list, limit: float | None, source: str) -> bytes:
    figure, axes = new_figure(source)
    spans = [sample.span_deg for sample in samples if sample.span_deg is not None]
    axes.hist(spans, bins=20, color="C0", edgecolor="white", linewidth=0.5)
    if limit is not None:
        axes.axvline(limit, color="C3", linewidth=1, linestyle="--", label=f"limit, at least {limit:g} deg")
        axes.legend(fontsize=8)
    axes.set_xlabel("locked phase span (deg)")
    axes.set_ylabel("samples")
    axes.grid(linewidth=0.3, axis="y")
    return finish(figure)


# Document

@dataclass
class Sources:
    run: Path
    run_label: str
    mc: Path
    mc_label: str
    limits: Path
    trims: Path
    command: str
    commit: str

    @property
    def run_name(self) -> str:
        return f"the run in `{shown_path(self.run)}` ({self.run_label})"

    @property
    def mc_name(self) -> str:
        return f"`{shown_path(self.mc)}` ({self.mc_label})"


def shown_path(path: Path) -> str:
    """A path inside the project relative to its root, any other as it is."""
    try:
        return Path(path).resolve().relative_to(ROOT).as_posix()
    except ValueError:
        return Path(path).as_posix()


def project_commit() -> str:
    try:
        run = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                             text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return "an unknown commit"
    return f"commit {run.stdout.strip()}" if run.returncode == 0 and run.stdout.strip() else "an unknown commit"


def pending_reasons(path: Path, row: Row) -> list:
    """Open-item reasons that bear on a row: its own spec items and its bench when unbuilt."""
    try:
        rows = openitems.read_rows(path)
    except openitems.OpenItemsError as error:
        raise DatasheetError(str(error)) from None
    bench = row.figure.split(".")[0]
    reasons = []
    for key, reason in rows:
        parts = key.split(":")
        if (len(parts) == 3 and parts[1] == "spec" and parts[2].split("/")[0] == row.name) or \
                key == f"unbuilt:bench:{bench}":
            reasons.append(reason)
    return reasons


def markdown_table(header: list, rows: list) -> list:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", r"\|") for cell in row) + " |" for row in rows]
    return lines


def trim_choice(limits: Limits) -> str:
    """How a die gets its trim."""
    supplies = sorted({corner.vdd for corner in limits.corners})
    return (f"On a chip, choose the trim once for each die: with REF held at {supplies[-1] / 2:g} V and code "
            f"{ilro.MID_CODE}, keep the trim that puts OUT nearest {lock.REFERENCE_HZ / 1e6:g} MHz. The committed "
            f"trims are that choice at the simulated corners.")


def pins_section(limits: Limits) -> list:
    supplies = sorted({corner.vdd for corner in limits.corners})
    vdd = f"{supplies[0]:g}" if len(supplies) == 1 else f"{supplies[0]:g} to {supplies[-1]:g}"
    high = f"{supplies[-1]:g}"
    reference = f"{lock.REFERENCE_HZ / 1e6:g} MHz"
    rows = [
        ["VDD", "power", "inout", vdd, vdd, f"supply, characterised at {vdd} V only"],
        ["VSS", "ground", "inout", "0", "0", "ground"],
        ["REF", "analog", "input", "0", high, f"the {reference} reference, a sine of {supplies[-1] / 2:g} V peak "
                                              f"on {supplies[-1] / 2:g} V DC; held at {supplies[-1] / 2:g} V, "
                                              f"the ilro runs free"],
        ["OUT", "digital", "output", "0", high, f"the buffer's output, characterised into {ilro.LOAD_FF:g} fF"],
        [f"CODE0 to CODE{ilro.CODE_BITS - 1}", "digital", "input", "0", high,
         "the bank code, CODE0 the least significant bit, 0 V or VDD; the frequency falls as the code rises"],
        [f"TRIM0 to TRIM{ilro.TRIM_BITS - 1}", "digital", "input", "0", high,
         "the trim, TRIM0 the least significant bit, 0 V or VDD; held at the committed trim of the corner in "
         f"every figure here. {trim_choice(limits)}"],
    ]
    return ["## Pins", "",
            *markdown_table(["Pin", "Type", "Direction", "Low (V)", "High (V)", "Drive"], rows), ""]


def conditions_section(limits: Limits, trims: dict, models: dict, sources: Sources) -> list:
    rows = []
    for corner in limits.corners:
        if corner.name not in trims:
            raise DatasheetError(f"{sources.trims} has no trim for corner {corner.name}")
        rows.append([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}", trims[corner.name],
                     f"`{models[corner.name]}`"])
    library = ilro.MODELS.as_posix()
    temperatures = sorted({corner.temp for corner in limits.corners})
    supplies = sorted({corner.vdd for corner in limits.corners})
    if len(temperatures) == 1 and len(supplies) == 1:
        holds = (f"Every figure holds at {temperatures[0]:g} °C and {supplies[0]:g} V, the only temperature and "
                 f"supply characterised.")
    else:
        holds = "Every figure holds at the temperature and supply of its corner, the only ones characterised."
    return ["## Conditions", "",
            f"{holds} {TRIM_AWAY_FROM_27C}", "",
            f"Every parameter is measured at the corners of the limits file, each with the trim committed for it in "
            f"the trim table. The benches drive REF with the {lock.REFERENCE_HZ / 1e6:g} MHz sine for the lock "
            f"figures and hold it at half the supply for the free-running ones, and load OUT with "
            f"{ilro.LOAD_FF:g} fF. The models are the kit's `{library}`, the section of each corner's process. The "
            f"last column gives the corner file that the tune bench of {sources.run_name} included.", "",
            *markdown_table(["Corner", "Process", "VDD (V)", "Temperature (°C)", "Trim", "Corner models"], rows), ""]


def parameters_section(found: list, limits: Limits, sources: Sources, pending: Path) -> list:
    typical = limits.typical.name
    names = [corner.name for corner in limits.corners]
    summary, corners, notes = [], [], []
    for parameter in found:
        row = parameter.row
        typ = corner_cell(parameter, typical)
        # a figure of no corner, such as the area, stands as the typical value
        if parameter.other and typical not in parameter.at:
            typ = shown_values(parameter.other, row.bars)
        description = row.about or f"{row.figure}" + (f" of {row.cell}" if row.cell else "")
        summary.append([f"`{row.name}`", description,
                        NOT_REQUIRED if row.minimum is None else f"{row.minimum:g}", typ,
                        NOT_REQUIRED if row.maximum is None else f"{row.maximum:g}", row.unit,
                        parameter.status, ", ".join(parameter.netlists) or NOT_REQUIRED])
        other = shown_values(parameter.other, row.bars) if parameter.other else ""
        worst = (f"{parameter.judged.worst} at {parameter.judged.where}"
                 if parameter.judged and parameter.judged.worst else NOT_REQUIRED)
        corners.append([f"`{row.name}`", *(corner_cell(parameter, name) for name in names),
                        *([other or NOT_REQUIRED] if any(item.other for item in found) else []), worst])

        # say why a row is short of a full measurement
        if row.corners != names and row.reason:
            notes.append(f"`{row.name}` is required at {', '.join(row.corners)} only, because {row.reason}.")
        if parameter.judged is None or parameter.judged.word in ("missed", "not measured"):
            for reason in pending_reasons(pending, row):
                notes.append(f"`{row.name}` is {parameter.status} and stands in the open items: {reason}.")
        if row.samples:
            notes.append(f"`{row.name}` is the {row.statistic} of {row.samples} mismatch samples.")

    lines = ["## Parameters", "",
             f"Each parameter is a row of the limits file, with sign-off's status from {sources.run_name}. "
             f"Typ is the value at {typical}, and Min and Max are the limits. The limits file sets no typical "
             f"value. A stretch row is printed and gates nothing. The netlist is the one that the values were "
             f"measured on, the extracted layout or the schematic.", "",
             *markdown_table(["Parameter", "Description", "Min", f"Typ ({typical})", "Max", "Unit", "Status",
                              "Netlist"], summary), "",
             "### Values at each corner", "",
             f"Every value that {sources.run_name} gave, under its corner. A dash marks a corner that the row does "
             f"not require. Worst is sign-off's worst value and where it lies.", "",
             *markdown_table(["Parameter", *names, *(["Other"] if any(item.other for item in found) else []),
                              "Worst"], corners), ""]
    if notes:
        lines += ["### Notes", "", *(f"- {note}" for note in notes), ""]
    return lines


def mc_section(samples: list, sources: Sources, span_png: str) -> list:
    spreads = mc_spreads(samples)
    seeds = sorted(sample.seed for sample in samples)
    monotonic = sum(sample.monotonic for sample in samples)
    unlocked = sum(1 for sample in samples if sample.count == 0)
    unspanned = sum(1 for sample in samples if sample.span_deg is None)

    def cell(value):
        return NOT_REQUIRED if value is None else f"{value:.4g}"

    rows = [[f"`{item.name}`", item.unit, item.count, cell(item.mean), cell(item.sigma), cell(item.least),
             cell(item.greatest)] for item in spreads]
    lines = ["## Mismatch samples", "",
             f"{len(samples)} mismatch samples with seeds {seeds[0]} to {seeds[-1]}, from {sources.mc_name}. "
             f"{monotonic} of {len(samples)} are monotonic, a mean of {monotonic / len(samples):.3f}. "
             f"Sigma is the sample standard deviation.", ""]
    if unlocked:
        lines += [f"Samples that locked no code: {unlocked}, of which {unspanned} never ran. They have no window, "
                  f"and those that never ran have no span, so those rows count fewer samples.", ""]
    lines += [*markdown_table(["Figure", "Unit", "Samples", "Mean", "Sigma", "Least", "Greatest"], rows), "",
              f"![locked phase span over the mismatch samples]({span_png})", "",
              f"The locked phase span of every sample that has one, in 20 bins, from {sources.mc_name}. The dashed "
              f"line is the limit of the row that holds {PHASE_SPAN_FIGURE}.", ""]
    return lines


def plots_section(scan: LockScan, corner: str, sources: Sources, frequency_png: str, phase_png: str) -> list:
    printed = scan.printed
    unlocked = ", ".join(map(str, scan.unlocked)) or "none"
    return ["## Tuning and lock", "",
            f"![free-running frequency against code]({frequency_png})", "",
            f"The free-running frequency of every code at each corner and its committed trim, with REF held at "
            f"half the supply, from the tune bench's frequencies in {sources.run_name}. The dashed line is the "
            f"{lock.REFERENCE_HZ / 1e6:g} MHz reference.", "",
            f"![phase against code with the arcsine fit]({phase_png})", "",
            f"OUT's lead over REF for each locked code at {corner}, the zero-crossing phase that the lock bench "
            f"printed in {sources.run_name}. The line is psi = asin((f_free / f_ref − 1 − centre) / ratio) + psi0 "
            f"with f_ref = {lock.REFERENCE_HZ / 1e6:g} MHz and the fit that the bench printed: ratio "
            f"{printed['fit_lock_ratio_pct']:.4g}%, centre {printed['fit_centre_pct']:+.4g}% and psi0 "
            f"{printed['fit_psi0_deg']:.4g} deg. f_free is each code's free-running frequency from the bench's "
            f"own scan, and the line is drawn over the scanned codes inside the window. With this sign the fit "
            f"leaves {scan.residual_deg:.3f} deg on the locked codes, against the {printed['fit_residual_deg']:.4g} "
            f"deg that the bench printed. The phase falls as the code rises, because the free-running frequency "
            f"falls. The codes that the bench held but that did not lock ({unlocked}) are left out.", ""]


def write_datasheet(arguments) -> dict:
    """Read every input and return the datasheet and its plots by path; nothing is written here."""
    run, mc, out = Path(arguments.run), Path(arguments.mc), Path(arguments.out)
    print(f"datasheet: reading the limits {arguments.limits} and the trims {arguments.trims}", flush=True)
    limits = read_limits(arguments.limits)
    try:
        trims = ilro.read_trims(arguments.trims)
    except ilro.BenchError as error:
        raise DatasheetError(str(error)) from None

    print(f"datasheet: reading the run {run}", flush=True)
    if not folder_of(run).is_dir():
        raise DatasheetError(f"{run} holds no spec folder, so it is not a sign-off run")
    judged_table = read_table(folder_of(run, "table.md"))
    values = read_values(folder_of(run, "values.csv"))
    found = parameters(limits, judged_table, values, arguments.partial)
    tunes = {corner.name: read_frequencies(folder_of(run, "tune", corner.name, "frequencies.txt"))
             for corner in limits.corners}
    models = model_files(run, limits.corners)
    typical = limits.typical.name
    scan = read_lock(run, typical)

    print(f"datasheet: reading the mismatch report {mc}", flush=True)
    samples = read_mc(mc, arguments.samples)

    sources = Sources(run, arguments.run_label or describe_run(run), mc, arguments.mc_label or "make mc",
                      Path(arguments.limits), Path(arguments.trims), arguments.command, project_commit())
    run_source = f"run: {run} ({sources.run_label})"
    mc_source = f"samples: {mc} ({sources.mc_label})"

    print("datasheet: drawing the plots", flush=True)
    stem = out.with_suffix("")
    pictures = {Path(f"{stem}_frequency.png"): frequency_plot(tunes, trims, run_source),
                Path(f"{stem}_phase.png"): phase_plot(scan, typical, run_source)}
    span_row = next((row for row in limits.rows if row.figure == PHASE_SPAN_FIGURE), None)
    pictures[Path(f"{stem}_span.png")] = span_plot(samples, span_row and span_row.minimum, mc_source)
    frequency_png, phase_png, span_png = (path.name for path in pictures)

    partial = [parameter.row.name for parameter in found if parameter.judged is None]
    lines = ["# ilro datasheet", "",
             f"Generated by `{sources.command}` at {sources.commit}, from {sources.run_name} and {sources.mc_name}; "
             f"do not edit by hand.", ""]
    if partial:
        lines += [f"This datasheet is partial: the run has no line for {', '.join(partial)}.", ""]
    lines += ["The ilro is a digitally tuned, injection-locked ring oscillator in SKY130. Its 6-bit code sets the "
              "free-running frequency through a switched MIM bank, and its 3-bit trim centres code 32 on the "
              f"reference at each corner. {trim_choice(limits)} Locked to the {lock.REFERENCE_HZ / 1e6:g} MHz "
              "reference on REF, the code sets the phase of OUT against REF.", "",
              *markdown_table(["Source", "Gives"], [
                  [sources.run_name, "the parameters, their status and the tuning and lock plots"],
                  [sources.mc_name, f"the statistics of {len(samples)} mismatch samples and the span histogram"],
                  [f"`{shown_path(sources.limits)}`", "the rows, limits, units and corners"],
                  [f"`{shown_path(sources.trims)}`", "the committed trim of each corner"]]), "",
              *pins_section(limits),
              *conditions_section(limits, trims, models, sources),
              *parameters_section(found, limits, sources, Path(arguments.pending)),
              *plots_section(scan, typical, sources, frequency_png, phase_png),
              *mc_section(samples, sources, span_png)]
    return {out: ("\n".join(lines).rstrip() + "\n").encode("utf-8"), **pictures}


def main(argv=None) -> int:
    argv = list(sys.argv[1:] if argv is None else argv)
    parser = argparse.ArgumentParser(prog="python -m akatune.datasheet",
                                     description="Write the ilro's datasheet and its plots from a sign-off run, the "
                                                 "mismatch report and the limits file.")
    parser.add_argument("--run", required=True, help="sign-off's run folder, such as build/signoff/akatune")
    parser.add_argument("--mc", required=True, help="the mismatch report of make mc, one row a sample")
    parser.add_argument("--out", required=True, help="the datasheet; its plots are written beside it")
    parser.add_argument("--run-label", default="", help="words naming the run, such as its commit")
    parser.add_argument("--mc-label", default="", help="words naming the mismatch run, such as its commit")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="the limits file")
    parser.add_argument("--trims", type=Path, default=TRIMS, help="the committed trims")
    parser.add_argument("--pending", type=Path, default=PENDING, help="the open items")
    parser.add_argument("--samples", type=int, default=SAMPLES, help=f"samples the report must hold ({SAMPLES})")
    parser.add_argument("--partial", action="store_true",
                        help="list the rows that the run lacks as not in the run, instead of failing")
    arguments = parser.parse_args(argv)
    arguments.command = shlex.join(["python", "-m", "akatune.datasheet", *argv])

    try:
        files = write_datasheet(arguments)
    except DatasheetError as error:
        print(f"datasheet FAIL: {error}", file=sys.stderr)
        return 1
    for path, data in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_bytes(data)
        print(f"datasheet: wrote {path} ({len(data) / 1000:.1f} kB)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
