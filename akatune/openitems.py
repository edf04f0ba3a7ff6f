"""Open-item rows against the configuration"""

from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")
KINDS = ("cell", "bench", "fault")


class OpenItemsError(ValueError):
    pass


def read_rows(path) -> list:
    """Return (key, reason) of every row, refusing a row without a reason."""
    path = Path(path)
    if not path.is_file():
        raise OpenItemsError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = ROW.match(line)
        if not match:
            raise OpenItemsError(f"{path}:{number}: a row needs a key and a reason: {line!r}")
        rows.append((match["key"], match["reason"]))
    return rows


def configured(path) -> dict:
    """Return the cells, benches and faults that a sign-off configuration has."""
    path = Path(path)
    if not path.is_file():
        raise OpenItemsError(f"{path} is missing")
    try:
        config = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise OpenItemsError(f"{path}: {error}") from error
    cells = set(config.get("library", {}).get("cells", []))
    cells |= {cell["name"] for cell in config.get("cell", []) if "name" in cell}
    return {
        "cell": cells,
        "bench": {bench["name"] for bench in config.get("bench", [])},
        "fault": {fault["name"] for fault in config.get("fault", []) if "name" in fault},
    }


def stale_rows(pending, config) -> list:
    """List the unbuilt rows that name a cell, bench or fault the configuration already has."""
    have = configured(config)
    stale = []
    for key, _ in read_rows(pending):
        parts = key.split(":")
        if parts[0] != "unbuilt":
            continue
        if len(parts) != 3 or not parts[2]:
            raise OpenItemsError(f"unbuilt row {key!r} is not unbuilt:KIND:NAME")
        kind, name = parts[1], parts[2]
        if kind in KINDS and name in have[kind]:
            stale.append(key)
    return stale


def main(argv=None) -> int:
    args = argv if argv is not None else sys.argv[1:]
    pending, config = (args + ["signoff/pending", "signoff/akatune.toml"][len(args):])[:2]
    try:
        stale = stale_rows(pending, config)
    except OpenItemsError as error:
        print(f"open items FAIL: {error}")
        return 1
    for key in stale:
        print(f"open items FAIL: {key} names a part that {config} already has")
    if stale:
        return 1
    print(f"open items PASS: no unbuilt row of {pending} names a part of {config}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
