"""Supply bench of the ilro"""

# Runtime on the merged extracted ilro: 5 to 6 s at each corner in a signoff
# sim of four runs at a time on four cores, most of it ngspice loading the
# models.

from __future__ import annotations

import argparse
import sys
import time

from ..measure import supply, tune
from ..measure.bank import MeasureError
from ..measure.waveform import read_columns, rising_edges, settled_frequency
from . import ilro
from .tune import DISCARD, FIRST_DISCARD, FIRST_HOLD, HOLD

CODES = (63, 32, 0)
WAVEFORM = "supply.txt"

# Whole periods are counted on n3, the ring node that drives the buffer, so
# that the current is still measured at a code whose output stage cannot
# follow the ring.
PERIOD_NODE = "v(xdut.n3)"


def plan(codes=CODES) -> list:
    return tune.holds(list(codes), FIRST_HOLD, HOLD, DISCARD, FIRST_DISCARD)


def bench_deck(includes: list, ports: list, trim: int, vdd: float, holds: list, title: str) -> str:
    return ilro.free_running_deck(includes, ports, trim, vdd, holds, title, WAVEFORM, f"{PERIOD_NODE} i(vdd)")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m akatune.benches.supply",
                                     description="Print the supply current of the free-running ilro under signoff "
                                                 f"at codes {', '.join(map(str, CODES))}.")
    parser.parse_args(argv)
    started = time.time()
    try:
        run = ilro.signoff_run()
        trim = ilro.committed_trim(run["corner"])
        ports = ilro.subckt_ports(run["netlist"])
        holds = plan()
        print(f"supply at {run['corner']}: trim {trim}, codes {', '.join(map(str, CODES))}, "
              f"{holds[-1].end * 1e6:.1f} us of transient", flush=True)
        includes = [f".include {run['header']}", f".include {run['netlist']}"]
        text = bench_deck(includes, ports, trim, run["vdd"], holds,
                          f"ilro supply bench at {run['corner']}, trim {trim}")
        ilro.run_ngspice(text, run["folder"], "supply")

        waveform = read_columns(run["folder"] / WAVEFORM, [PERIOD_NODE, "i(vdd)"])
        level = run["vdd"] / 2
        currents = supply.code_currents(waveform["time"], waveform[PERIOD_NODE], waveform["i(vdd)"], holds, level)
        for name, value in supply.figures(currents).items():
            print(f"{name} = {value:.9g}", flush=True)

        # report the frequency of each code for the sizing's second calculation
        edges = rising_edges(waveform["time"], waveform[PERIOD_NODE], level)
        for hold in holds:
            print(f"f_code{hold.code}_mhz = {settled_frequency(edges, hold) / 1e6:.9g}", flush=True)
    except (ilro.BenchError, MeasureError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1
    print(f"supply bench took {time.time() - started:.0f} s", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
