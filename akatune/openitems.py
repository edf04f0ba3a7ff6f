"""Open-item rows against the project"""

from __future__ import annotations

import re
import sys
import tomllib
from pathlib import Path

ROW = re.compile(r"^(?P<key>\S+)\s+(?P<reason>\S.*)$")
NAME = re.compile(r"^[A-Za-z0-9_-]+$")
TARGET = re.compile(r"^(?P<targets>[^\s:=#&][^:=#&]*?)\s*&?::?(?!=)")
KINDS = ("cell", "bench", "fault", "check", "view", "doc")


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


def make_targets(path) -> set:
    """Return the names of every explicit rule target in a Makefile."""
    path = Path(path)
    if not path.is_file():
        raise OpenItemsError(f"{path} is missing")
    targets = set()
    for line in path.read_text().splitlines():
        match = TARGET.match(line)

        # skip a function call whose text holds a colon, such as $(error ...: ...)
        if match and match["targets"].count("(") == match["targets"].count(")"):
            targets.update(match["targets"].split())
    return targets


class Project:
    """What the project holds of each kind of part.

    A cell, bench or fault is built when the sign-off configuration names it.
    A check is built when its module akatune/checks/NAME.py exists, a view
    when a folder NAME exists at the top of the project or the Makefile has a
    target NAME, and a document when doc/ holds a file NAME with any suffix.
    """

    def __init__(self, config, root):
        self.root = Path(root)
        if not self.root.is_dir():
            raise OpenItemsError(f"{self.root} is not a folder")
        self.have = configured(config)
        self.targets = make_targets(self.root / "Makefile")

    def folder(self, relative: str) -> Path:
        path = self.root / relative
        if not path.is_dir():
            raise OpenItemsError(f"{path} is missing")
        return path

    def built(self, kind: str, name: str) -> bool:
        if kind in self.have:
            return name in self.have[kind]
        if kind == "check":
            return (self.folder("akatune/checks") / f"{name}.py").is_file()
        if kind == "view":
            return (self.root / name).is_dir() or name in self.targets
        if kind == "doc":
            return any(path.is_file() for path in self.folder("doc").glob(f"{name}.*"))
        raise OpenItemsError(f"unbuilt row kind {kind!r} has no rule (known: {', '.join(KINDS)})")


def stale_rows(pending, config, root) -> list:
    """List the unbuilt rows that name a part the project already has."""
    project = Project(config, root)
    stale = []
    for key, _ in read_rows(pending):
        parts = key.split(":")
        if parts[0] != "unbuilt":
            continue
        if len(parts) != 3 or not NAME.match(parts[2]):
            raise OpenItemsError(f"unbuilt row {key!r} is not unbuilt:KIND:NAME")
        if project.built(parts[1], parts[2]):
            stale.append(key)
    return stale


def main(argv=None) -> int:
    args = argv if argv is not None else sys.argv[1:]
    pending, config, root = (args + ["signoff/pending", "signoff/akatune.toml", "."][len(args):])[:3]
    try:
        stale = stale_rows(pending, config, root)
    except OpenItemsError as error:
        print(f"open items FAIL: {error}")
        return 1
    for key in stale:
        print(f"open items FAIL: {key} names a part that the project already has")
    if stale:
        return 1
    print(f"open items PASS: no unbuilt row of {pending} names a part that the project has")
    return 0


if __name__ == "__main__":
    sys.exit(main())
