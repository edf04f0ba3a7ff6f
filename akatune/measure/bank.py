"""Bank capacitance and DNL"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

CAPS_FILE = "caps.txt"


class MeasureError(Exception):
    pass


def read_caps(path: Path, codes: int) -> list:
    """Read the capacitance of every code, in fF, from rows of code and capacitance."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from error

    caps = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            code, cap = (float(field) for field in fields)
        except ValueError:
            raise MeasureError(f"{path}:{number}: expected a code and a capacitance, got {line!r}") from None
        if code != len(caps):
            raise MeasureError(f"{path}:{number}: expected code {len(caps)}, got {fields[0]}")
        if not math.isfinite(cap):
            raise MeasureError(f"{path}:{number}: capacitance of code {len(caps)} is {fields[1]}")
        caps.append(cap)

    if len(caps) != codes:
        raise MeasureError(f"{path}: expected {codes} codes, got {len(caps)}")
    return caps


def figures(caps: list) -> dict:
    """Return the end points, the LSB and the greatest and least DNL of a list of capacitances."""
    if len(caps) < 2:
        raise MeasureError(f"DNL needs at least two codes, got {len(caps)}")

    # take the LSB from the end points
    cmin, cmax = caps[0], caps[-1]
    lsb = (cmax - cmin) / (len(caps) - 1)
    if not lsb > 0:
        raise MeasureError(f"the capacitance falls from {cmin} fF at code 0 to {cmax} fF at the last code")

    # find the DNL of each step
    dnl = [(high - low) / lsb - 1 for low, high in zip(caps, caps[1:])]
    highest = max(range(len(dnl)), key=dnl.__getitem__)
    lowest = min(range(len(dnl)), key=dnl.__getitem__)
    return {
        "cmin_ff": cmin,
        "cmax_ff": cmax,
        "lsb_ff": lsb,
        "dnl_max_lsb": dnl[highest],
        "dnl_max_code": highest + 1,
        "dnl_min_lsb": dnl[lowest],
        "dnl_min_code": lowest + 1,
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akatune.measure.bank",
                                     description="Print the LSB and DNL of a bank from its capacitance at every code.")
    parser.add_argument("--bits", type=int, required=True, help="the number of code bits of the bank")
    parser.add_argument("caps", nargs="?", type=Path,
                        help=f"rows of code and capacitance in fF (default: {CAPS_FILE} in $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)
    if arguments.bits < 1:
        parser.error(f"--bits must be at least 1, got {arguments.bits}")
    path = arguments.caps
    if path is None:
        if not os.environ.get("SIGNOFF_DIR"):
            parser.error("give the capacitance file, or run under signoff with SIGNOFF_DIR set")
        path = Path(os.environ["SIGNOFF_DIR"]) / CAPS_FILE

    try:
        caps = read_caps(path, 2 ** arguments.bits)
        print(f"read {len(caps)} codes from {path}", flush=True)
        for name, value in figures(caps).items():
            print(f"{name} = {value:.9g}", flush=True)
    except MeasureError as error:
        print(f"bank measurement failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
