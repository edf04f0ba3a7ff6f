"""Mismatch report of the lock bench"""

from __future__ import annotations

import argparse
import csv
import math
import re
import statistics
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNER = "tt"
BENCH = "lock"
ROW = "phase_monotonic"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "akatune.limits.toml"
CODES = 64
CI_CORES = 2
FIGURE = re.compile(r"^(\w+) = (.*)$")
SEED = re.compile(r"^\.option\s+seed\s*=\s*(\S+)\s*$", re.I | re.M)
FOLDER = re.compile(rf"^{CORNER}_sample_(\d+)$")
EXIT = re.compile(r"^Command exited with non-zero status (\d+)$")
STUCK_NOTE = "note: OUT never crosses half the supply"
COLUMNS = ("seed", "monotonic", "phase_span_deg", "locked_low", "locked_high", "locked_count")
RUN_KEYS = ("command", "commit", "jobs", "cores", "started", "wall_s", "user_s", "system_s")
ALWAYS = ("monotonic", "locked_count", "scan_us")
RUNNING = ("phase_span_deg", "sweep_us")
CODE_FIGURES = ("locked_low", "locked_high")


class ReportError(Exception):
    pass


@dataclass
class Sample:
    number: int
    seed: int
    figures: dict

    @property
    def runs(self) -> bool:
        """A sample whose ring never runs prints no phase span."""
        return "phase_span_deg" in self.figures


def number(text: str, where: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text!r} is not finite")
    return value


def read_text(path: Path) -> str:
    try:
        return path.read_text()
    except FileNotFoundError:
        raise ReportError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"cannot read {path}: {error}") from None


# one sample

def read_figures(path: Path) -> tuple[dict, str]:
    """Return the figures that a sample's log prints as 'name = value', and the log's text."""
    text = read_text(path)
    figures = {}
    for count, line in enumerate(text.splitlines(), start=1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name = match[1]
        if name in figures:
            raise ReportError(f"{path}:{count}: {name} is printed twice")
        figures[name] = number(match[2].strip(), f"{path}:{count}")
    return figures, text


def check_figures(figures: dict, text: str, path: Path) -> None:
    """Refuse a log whose figures are missing or impossible."""
    missing = [name for name in ALWAYS if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)} printed")
    if figures["monotonic"] not in (0, 1):
        raise ReportError(f"{path}: monotonic is {figures['monotonic']:g}, not 0 or 1")
    count = figures["locked_count"]
    if count != int(count) or not 0 <= count <= CODES:
        raise ReportError(f"{path}: locked_count is {count:g}, not a count of codes")

    # a ring that never runs must say so and lock nothing
    if "phase_span_deg" not in figures:
        if STUCK_NOTE not in text:
            raise ReportError(f"{path}: no phase_span_deg printed, and no note that the ring never runs")
        if figures["monotonic"] or count:
            raise ReportError(f"{path}: the ring never runs, yet monotonic or locked_count is not 0")
        return

    missing = [name for name in RUNNING if name not in figures]
    if count:
        missing += [name for name in CODE_FIGURES if name not in figures]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)} printed")
    for name in CODE_FIGURES:
        if name in figures and (figures[name] != int(figures[name]) or not 0 <= figures[name] < CODES):
            raise ReportError(f"{path}: {name} is {figures[name]:g}, not a code")
    if count and figures["locked_low"] > figures["locked_high"]:
        raise ReportError(f"{path}: locked_low is above locked_high")
    if figures["phase_span_deg"] < 0:
        raise ReportError(f"{path}: phase_span_deg is negative")


def read_seed(path: Path) -> int:
    seeds = SEED.findall(read_text(path))
    if len(seeds) != 1:
        raise ReportError(f"{path}: expected one '.option seed=N', found {len(seeds)}")
    seed = number(seeds[0], str(path))
    if seed != int(seed):
        raise ReportError(f"{path}: seed {seeds[0]} is not an integer")
    return int(seed)


def read_sample(folder: Path, sample: int) -> Sample:
    log = folder / "command.log"
    figures, text = read_figures(log)
    check_figures(figures, text, log)
    return Sample(sample, read_seed(folder / "header.spice"), figures)


def read_samples(run: Path, expected: int) -> list:
    """Read samples 1 to expected of the run, refusing a missing or extra one."""
    bench = run / "spec" / BENCH
    if not bench.is_dir():
        raise ReportError(f"{bench} is missing")
    found = {int(match[1]): path for path in bench.iterdir() if (match := FOLDER.match(path.name))}
    missing = sorted(set(range(1, expected + 1)) - set(found))
    extra = sorted(set(found) - set(range(1, expected + 1)))
    if missing:
        raise ReportError(f"{bench}: samples {shorten(missing)} of 1 to {expected} are missing")
    if extra:
        raise ReportError(f"{bench}: samples {shorten(extra)} lie outside 1 to {expected}")
    samples = [read_sample(found[sample], sample) for sample in range(1, expected + 1)]
    seeds = [sample.seed for sample in samples]
    doubled = sorted({seed for seed in seeds if seeds.count(seed) > 1})
    if doubled:
        raise ReportError(f"{bench}: seeds {shorten(doubled)} are used by more than one sample")
    return samples


# sign-off's figure and the limit

def read_mean(run: Path, expected: int) -> float:
    """Return sign-off's mean of the monotonic figure over the samples, from its values file."""
    path = run / "spec" / "values.csv"
    text = read_text(path)
    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise ReportError(f"{path}: expected the columns row, where and value")
    found = [row for row in rows if row["row"] == ROW]
    if len(found) != 1:
        raise ReportError(f"{path}: expected one {ROW} row, found {len(found)}")
    where = found[0]["where"] or ""
    if f"mean of {expected} samples" not in where:
        raise ReportError(f"{path}: {ROW} is taken at {where!r}, not as the mean of {expected} samples")
    mean = number(found[0]["value"] or "", f"{path}: {ROW}")
    if not 0 <= mean <= 1:
        raise ReportError(f"{path}: {ROW} is {mean:g}, not a mean of 0 and 1")
    return mean


def read_limit(path: Path = LIMITS) -> float:
    try:
        spec = tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: {error}") from None
    rows = [row for row in spec.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or not isinstance(rows[0].get("min"), (int, float)):
        raise ReportError(f"{path}: expected one {ROW} row with a min")
    return float(rows[0]["min"])


def read_run(run: Path) -> dict:
    """Return the run's command, commit, cores and times, and sign-off's exit status."""
    path = run / "run.txt"
    values = {"status": 0}
    for line in read_text(path).splitlines():
        if not line.strip():
            continue
        if match := EXIT.match(line.strip()):
            values["status"] = int(match[1])
            continue
        match = FIGURE.match(line.strip())
        if not match:
            raise ReportError(f"{path}: unread line {line!r}")
        values[match[1]] = match[2].strip()
    missing = [key for key in RUN_KEYS if key not in values]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    for key in ("wall_s", "user_s", "system_s", "jobs", "cores"):
        values[key] = number(values[key], f"{path}: {key}")
    return values


# statistics

@dataclass
class Spread:
    count: int
    mean: float
    sigma: float
    least: float
    least_seeds: list
    greatest: float
    greatest_seeds: list


def spread(samples: list, name: str) -> Spread | None:
    """Mean, sample standard deviation and extremes of one figure over the samples that print it."""
    pairs = [(sample.figures[name], sample.seed) for sample in samples if name in sample.figures]
    if not pairs:
        return None
    values = [value for value, _ in pairs]
    least, greatest = min(values), max(values)
    return Spread(
        count=len(values),
        mean=statistics.fmean(values),
        sigma=statistics.stdev(values) if len(values) > 1 else math.nan,
        least=least,
        least_seeds=sorted(seed for value, seed in pairs if value == least),
        greatest=greatest,
        greatest_seeds=sorted(seed for value, seed in pairs if value == greatest),
    )


def shorten(numbers: list, most: int = 3) -> str:
    words = [str(value) for value in numbers[:most]]
    if len(numbers) > most:
        words.append(f"{len(numbers) - most} more")
    return ", ".join(words[:-1]) + " and " + words[-1] if len(words) > 1 else words[0]


def count_of(seeds: list) -> str:
    """Name a number of samples and their seeds, as in 'one sample (seed 3)'."""
    plural = len(seeds) > 1
    return (f"{len(seeds) if plural else 'one'} sample{'s' * plural} "
            f"(seed{'s' * plural} {shorten(sorted(seeds), 8)})")


def seed_range(seeds: list) -> str:
    ordered = sorted(seeds)
    if ordered == list(range(ordered[0], ordered[-1] + 1)):
        return f"{ordered[0]} to {ordered[-1]}"
    return f"{len(ordered)} seeds from {ordered[0]} to {ordered[-1]}, not contiguous"


def duration(seconds: float) -> str:
    minutes, rest = divmod(round(seconds), 60)
    hours, minutes = divmod(minutes, 60)
    if hours:
        return f"{hours} h {minutes} min"
    return f"{minutes} min {rest} s" if minutes else f"{rest} s"


# report

@dataclass
class Report:
    samples: list
    mean: float
    limit: float
    run: dict
    nominal: bool

    @property
    def monotonic(self) -> int:
        return sum(int(sample.figures["monotonic"]) for sample in self.samples)

    @property
    def stuck(self) -> list:
        return [sample.seed for sample in self.samples if not sample.runs]

    @property
    def unlocked(self) -> list:
        """Seeds of the samples whose ring runs but locks no code."""
        return [sample.seed for sample in self.samples if sample.runs and not sample.figures["locked_count"]]

    @property
    def clipped(self) -> list:
        """Seeds of the samples whose locked window reaches the first or last code."""
        return [sample.seed for sample in self.samples
                if sample.figures.get("locked_low") == 0 or sample.figures.get("locked_high") == CODES - 1]

    @property
    def met(self) -> bool:
        return self.mean >= self.limit

    def spreads(self) -> list:
        running = [sample for sample in self.samples if sample.runs]
        return [
            ("Phase span (deg)", spread(running, "phase_span_deg"), 1, 1),
            ("Locked codes", spread(self.samples, "locked_count"), 2, 0),
            ("Lowest locked code", spread(self.samples, "locked_low"), 2, 0),
            ("Highest locked code", spread(self.samples, "locked_high"), 2, 0),
        ]


def build(run: Path, expected: int, limits: Path = LIMITS) -> Report:
    samples = read_samples(run, expected)
    mean = read_mean(run, expected)
    count = sum(int(sample.figures["monotonic"]) for sample in samples)

    # The logs and the values file must come from one run.
    if abs(mean - count / expected) > 1e-9:
        raise ReportError(f"{run}: the logs hold {count} monotonic samples of {expected}, "
                          f"but values.csv gives a mean of {mean:g}, so they are not of one run")
    nominal = (run / "spec" / BENCH / CORNER).is_dir()
    return Report(samples, mean, read_limit(limits), read_run(run), nominal)


def cell(value: float, places: int) -> str:
    return "" if math.isnan(value) else f"{value:.{places}f}"


def extreme(value: float, seeds: list, places: int) -> str:
    return f"{value:.{places}f} (seed{'s' * (len(seeds) > 1)} {shorten(seeds)})"


def markdown(report: Report, command: str) -> str:
    run = report.run
    samples = len(report.samples)
    stuck = report.stuck
    cpu = run["user_s"] + run["system_s"]
    cores = int(run["cores"])
    verdict = "met" if report.met else "missed"

    lines = [
        f"<!-- Generated by {command}; edit the generator, not this file. -->",
        "# ilro lock window under mismatch",
        "",
        f"The lock bench was run on {samples} mismatch samples of the merged extracted ilro at {CORNER}, "
        f"with seeds {seed_range([sample.seed for sample in report.samples])}, each at the committed trim of "
        f"the corner. This page and `ilro_mc.csv`, which lists the figures of every sample, are generated by "
        f"`{command}` from that run. You can run both again with `make mc`.",
        "",
        "## Monotonic phase",
        "",
        f"Of the {samples} samples, {report.monotonic} are monotonic, a mean of {report.mean:.3f} against the "
        f"{report.limit:g} that {ROW} needs, so the row is {verdict} by this run.",
    ]
    if stuck:
        lines.append("")
        lines.append(
            f"The ring of {count_of(stuck)} never runs in the free-running scan, so "
            f"{'they lock' if len(stuck) > 1 else 'it locks'} no code and count{'' if len(stuck) > 1 else 's'} "
            f"as not monotonic. The bench prints no phase span for such a sample, so the span statistics "
            f"leave {'them' if len(stuck) > 1 else 'it'} out, while the locked codes count {'them' if len(stuck) > 1 else 'it'} as 0.")
    lines += [
        "",
        "## Phase span and lock window",
        "",
        "Each figure is taken over the samples that print it. The lowest and highest locked codes are "
        "printed only by a sample that locks at least one code. Sigma is the sample standard deviation.",
    ]
    unlocked, clipped = report.unlocked, report.clipped
    if unlocked or clipped:
        lines.append("")
    if unlocked:
        lines.append(f"The ring of {count_of(unlocked)} runs but locks no code at the committed trim, so "
                     f"{'their span is' if len(unlocked) > 1 else 'its span is'} 0.")
    if clipped:
        lines.append(f"The locked window of {count_of(clipped)} reaches code 0 or code {CODES - 1}, the end of "
                     f"the code range, so {'their windows' if len(clipped) > 1 else 'its window'} may reach "
                     f"further than the figures show.")
    lines += [
        "",
        "| Figure | Samples | Mean | Sigma | Least | Greatest |",
        "|---|---|---|---|---|---|",
    ]
    for name, found, places, extreme_places in report.spreads():
        if found is None:
            lines.append(f"| {name} | 0 | | | | |")
            continue
        lines.append(f"| {name} | {found.count} | {found.mean:.{places}f} | {cell(found.sigma, places)} | "
                     f"{extreme(found.least, found.least_seeds, extreme_places)} | "
                     f"{extreme(found.greatest, found.greatest_seeds, extreme_places)} |")
    lines += [
        "",
        "## Run",
        "",
        f"The samples come from `{run['command']}` at commit {run['commit']}, started {run['started']}, with one "
        f"ngspice thread for each run.",
    ]
    if run["status"]:
        lines.append(f"Sign-off exited with status {run['status']}. Its own table of the rows is "
                     f"`spec/table.md` in the run's folder.")
    if report.nominal:
        lines.append(f"The run also simulated the nominal {CORNER} corner once, for the lock rows that take no "
                     f"samples, and its time is included below.")
    lines += [
        "",
        "| Time | Value |",
        "|---|---|",
        f"| Wall time on {cores} cores, {int(run['jobs'])} jobs | {duration(run['wall_s'])} (measured) |",
        f"| Processor time, user and system | {duration(cpu)} (measured) |",
    ]
    if cores != CI_CORES:
        lines += [
            f"| Wall time on {CI_CORES} cores, {CI_CORES} jobs | about {duration(cpu / CI_CORES)} (estimated) |",
            "",
            f"The time on {CI_CORES} cores was not measured. It is the processor time divided by {CI_CORES}, "
            f"which assumes that both cores stay busy to the end and that the machine's other jobs slow each "
            f"run no more than they did here.",
        ]
    lines.append("")
    return "\n".join(lines)


def table_rows(report: Report) -> list:
    rows = []
    for sample in report.samples:
        row = [str(sample.seed)]
        for name in COLUMNS[1:]:
            value = sample.figures.get(name)
            row.append("" if value is None else f"{value:g}")
        rows.append(row)
    return rows


def write(report: Report, doc: Path, command: str) -> tuple[Path, Path]:
    doc.mkdir(parents=True, exist_ok=True)
    page = doc / "ilro_mc.md"
    table = doc / "ilro_mc.csv"
    page.write_text(markdown(report, command))
    with open(table, "w", newline="") as stream:
        stream.write(f"# Generated by {command}; an empty cell is a figure that the sample did not print.\n")
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(table_rows(report))
    return page, table


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m akatune.mcreport",
                                     description="Report the lock bench's mismatch samples of a signoff sim run.")
    parser.add_argument("run", type=Path, help="the run's --out folder, holding run.txt and spec/")
    parser.add_argument("--samples", type=int, default=200, help="samples the run must hold, numbered from 1")
    parser.add_argument("--doc", type=Path, default=Path("doc"), help="folder of ilro_mc.md and ilro_mc.csv")
    args = parser.parse_args(argv)
    command = f"python -m akatune.mcreport {args.run}" + f" --samples {args.samples}" * (args.samples != 200)

    print(f"mc report: reading {args.samples} samples of {args.run}", flush=True)
    try:
        report = build(args.run, args.samples)
    except ReportError as error:
        print(f"mc report FAIL: {error}", flush=True)
        return 1
    page, table = write(report, args.doc, command)
    print(f"mc report: {report.monotonic} of {args.samples} monotonic, mean {report.mean:.3f} against "
          f"{report.limit:g}; wrote {page} and {table}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
