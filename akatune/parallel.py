"""Parallel devices merged"""

from __future__ import annotations

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# terminals of each device of the kit that the extraction names
TERMINALS = {
    "sky130_fd_pr__nfet_01v8": 4,
    "sky130_fd_pr__pfet_01v8": 4,
    "sky130_fd_pr__nfet_01v8_lvt": 4,
    "sky130_fd_pr__pfet_01v8_lvt": 4,
    "sky130_fd_pr__pfet_01v8_hvt": 4,
    "sky130_fd_pr__cap_mim_m3_1": 2,
    "sky130_fd_pr__cap_mim_m3_2": 2,
    "sky130_fd_pr__res_xhigh_po_0p35": 3,
    "sky130_fd_pr__res_xhigh_po_0p69": 3,
    "sky130_fd_pr__res_xhigh_po_1p41": 3,
    "sky130_fd_pr__res_high_po_0p35": 3,
    "sky130_fd_pr__res_generic_po": 3,
}
MOS = {name for name, count in TERMINALS.items() if count == 4}

# junction terms, summed over a group rather than matched
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class ParallelError(ValueError):
    pass


@dataclass
class Group:
    model: str
    nets: tuple
    sizes: tuple
    count: float = 0.0
    junction: dict = field(default_factory=lambda: dict.fromkeys(JUNCTION, 0.0))


def number(text: str, line: int) -> float:
    if not NUMBER.match(text):
        raise ParallelError(f"line {line}: '{text}' is not a plain number")
    return float(text)


def parse_device(words: list, line: int):
    """Split an instance line into model, nets and parameters."""
    models = [index for index, word in enumerate(words) if word in TERMINALS]
    if len(models) != 1:
        raise ParallelError(f"line {line}: no known device model in '{' '.join(words)}'")
    at = models[0]
    nets = tuple(words[1:at])
    if len(nets) != TERMINALS[words[at]]:
        raise ParallelError(f"line {line}: {words[at]} needs {TERMINALS[words[at]]} nets, "
                            f"got {len(nets)}")
    params = {}
    for word in words[at + 1:]:
        if "=" not in word:
            raise ParallelError(f"line {line}: '{word}' is not a parameter")
        key, value = word.split("=", 1)
        if key in params:
            raise ParallelError(f"line {line}: parameter {key} given twice")
        params[key.lower()] = number(value, line)
    return words[at], nets, params


def merge(text: str) -> tuple[str, dict]:
    """Merge identical parallel devices of a flat extracted subcircuit."""
    lines = text.splitlines()
    if any(line.startswith("+") for line in lines):
        raise ParallelError("continuation lines are not read")
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise ParallelError("the netlist must hold exactly one .subckt and its .ends")

    groups: dict = {}
    kept = []
    devices = shorted = 0
    for index in range(starts[0] + 1, ends[0]):
        line = lines[index]
        words = line.split()
        if not words or words[0].startswith("*"):
            kept.append(line)
            continue
        if words[0][0] in "Cc":
            kept.append(line)
            continue
        if words[0][0] not in "Xx":
            raise ParallelError(f"line {index + 1}: unexpected element '{words[0]}'")
        model, nets, params = parse_device(words, index + 1)
        devices += 1

        # drop a device with every terminal on one net, which carries no current and no charge
        if len(set(nets)) == 1:
            shorted += 1
            continue
        count = params.pop("m", 1.0)
        if params.pop("mult", count) != count:
            raise ParallelError(f"line {index + 1}: m and mult differ")
        junction = {key: params.pop(key, 0.0) for key in JUNCTION}

        # drain and source in a fixed order, their junctions with them
        if model in MOS and nets[2] < nets[0]:
            nets = (nets[2], nets[1], nets[0], nets[3])
            junction = {SWAPPED[key]: value for key, value in junction.items()}

        key = (model, nets, tuple(sorted(params.items())))
        group = groups.get(key)
        if group is None:
            group = groups[key] = Group(model, nets, key[2])
            kept.append(key)
        group.count += count
        for name, value in junction.items():
            group.junction[name] += value * count

    if not groups:
        raise ParallelError("the netlist holds no device")
    out = lines[:starts[0] + 1]
    for item in kept:
        if isinstance(item, tuple):
            group = groups[item]
            out.append(device_line(len(out), group))
        else:
            out.append(item)
    out.extend(lines[ends[0]:])
    summary = {"devices": devices, "shorted": shorted, "instances": len(groups)}
    return "\n".join(out) + "\n", summary


def totals(text: str) -> dict:
    """Device count and total width of every group of a flat netlist, merged or not, shorted devices left out."""
    found: dict = {}
    for index, line in enumerate(text.splitlines()):
        words = line.split()
        if not words or words[0][0] not in "Xx":
            continue
        model, nets, params = parse_device(words, index + 1)
        if len(set(nets)) == 1:
            continue
        if model in MOS and nets[2] < nets[0]:
            nets = (nets[2], nets[1], nets[0], nets[3])
        count = params.get("m", 1.0)
        key = (model, nets, params.get("l"), params.get("w"))
        units, width = found.get(key, (0.0, 0.0))
        found[key] = (units + count, width + count * params.get("w", 0.0))
    return found


def device_line(index: int, group: Group) -> str:
    count = group.count
    words = [f"X{index}", *group.nets, group.model]
    words += [f"{key}={value:g}" for key, value in group.sizes]
    if group.model in MOS:
        words += [f"{key}={group.junction[key] / count:.6g}" for key in JUNCTION]
    multiple = f"{count:g}"
    words += [f"m={multiple}", f"mult={multiple}"]
    return " ".join(words)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="akatune.parallel",
        description="Merge identical parallel devices of a flat extracted netlist into one "
                    "instance with m and mult, keeping every net and capacitor.")
    parser.add_argument("netlist", type=Path, help="flat netlist from signoff extract")
    parser.add_argument("out", type=Path, help="merged netlist to write")
    args = parser.parse_args(argv)

    # read and merge
    try:
        text = args.netlist.read_text()
        merged, summary = merge(text)
    except (OSError, ParallelError) as error:
        print(f"akatune.parallel: {args.netlist}: {error}", file=sys.stderr)
        return 1

    # write with a header that names the generator
    header = f"* generated by python -m akatune.parallel from {args.netlist.name}\n"
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(header + merged)
    print(f"{args.netlist}: {summary['devices']} devices, {summary['shorted']} of them shorted and dropped, "
          f"the rest merged into {summary['instances']} instances in {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
