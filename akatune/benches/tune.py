"""Tune bench of the ilro"""

# Runtime at tt on the merged extracted ilro: 54 to 61 s at each corner in a
# signoff sim of four runs at a time on four cores, nearly all of it ngspice
# on 90.6 us of transient.

from __future__ import annotations

import argparse
import sys
import time

from ..measure import tune
from ..measure.bank import MeasureError
from ..measure.waveform import read_columns
from . import ilro

# Holds, in s. The codes are stepped down from 63, whose bottom plates are all
# held by their switches, because a plate left floating at the operating point
# takes microseconds to settle. A plate that a step lets go starts from ground
# and settles within a few periods.
FIRST_HOLD = 2.4e-6
FIRST_DISCARD = 1.4e-6
HOLD = 1.4e-6
DISCARD = 0.5e-6
WAVEFORM = "tune.txt"


def plan(codes: list) -> list:
    return tune.holds(codes, FIRST_HOLD, HOLD, DISCARD, FIRST_DISCARD)


def bench_deck(includes: list, ports: list, trim: int, vdd: float, holds: list, title: str) -> str:
    return ilro.free_running_deck(includes, ports, trim, vdd, holds, title, WAVEFORM, "v(out)")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akatune.benches.tune",
                                     description="Step every code of the free-running ilro under signoff and "
                                                 "print its tuning ratio and steps.")
    parser.parse_args(argv)
    started = time.time()
    try:
        run = ilro.signoff_run()
        trim = ilro.committed_trim(run["corner"])
        ports = ilro.subckt_ports(run["netlist"])
        holds = plan(list(reversed(range(ilro.CODES))))
        print(f"tune at {run['corner']}: trim {trim}, codes {ilro.CODES - 1} down to 0, "
              f"{holds[-1].end * 1e6:.1f} us of transient", flush=True)
        includes = [f".include {run['header']}", f".include {run['netlist']}"]
        text = bench_deck(includes, ports, trim, run["vdd"], holds,
                          f"ilro tune bench at {run['corner']}, trim {trim}")
        ilro.run_ngspice(text, run["folder"], "tune")

        waveform = read_columns(run["folder"] / WAVEFORM, ["v(out)"])
        frequencies = tune.code_frequencies(waveform["time"], waveform["v(out)"], holds, run["vdd"] / 2)
        tune.write_frequencies(run["folder"] / tune.FREQUENCIES_FILE, frequencies)
        print(f"wrote the frequency of every code to {run['folder'] / tune.FREQUENCIES_FILE}", flush=True)
        for name, value in tune.figures(frequencies).items():
            print(f"{name} = {value:.9g}", flush=True)
    except (ilro.BenchError, MeasureError) as error:
        print(f"tune bench failed: {error}", file=sys.stderr)
        return 1
    print(f"tune bench took {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
