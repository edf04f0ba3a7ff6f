"""Device-deck output of the sizing at tt"""

from __future__ import annotations

import sys
import tempfile
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[2]))

from akatune import sizing  # noqa: E402


def main() -> int:
    # run the device deck at tt
    print("running the sizing's device deck at tt")
    with tempfile.TemporaryDirectory(prefix="akatune_sizing_cases_") as name:
        folder = Path(name)
        output = sizing.run_ngspice(sizing.characterisation_deck("tt", None, 1.8), folder)
        square = (folder / "square.txt").read_text()

    # keep the figure lines and the sweep, each under its generator line
    header = "# Written by tests/cases/sizing/make_sizing_cases.py from the sizing's device deck at tt.\n"
    (HERE / "device_deck_tt.out").write_text(header + output)
    (HERE / "square_tt.txt").write_text(header + square)
    print(f"wrote {HERE / 'device_deck_tt.out'} and {HERE / 'square_tt.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
