"""Integration method and step of the lock bench"""

import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from akatune.benches import ilro  # noqa: E402
from akatune.measure import lock  # noqa: E402

OUT = ROOT / "build" / "studies" / "lock_step"
TRIM = 5
FREE_CODE = 32
FREE_STOP = 8e-6
FREE_FROM = 2e-6
START = 0.3e-6
HOLDS = ((32, 10e-6), (27, 8e-6), (24, 8e-6), (22, 10e-6), (21, 14e-6), (37, 10e-6), (40, 8e-6), (42, 10e-6),
         (43, 14e-6))
WINDOWS = 5
FREE_CASES = (("gear", 0.5e-9), ("gear", 1e-9), ("gear", 2e-9), ("trap", 1e-9), ("trap", 2e-9))
LOCKED_CASES = (("gear", 1e-9), ("gear", 2e-9), ("trap", 2e-9))


def holds() -> list:
    """The (code, begin, end) of each hold of the locked run, after a start at code 63."""
    result, begin = [], START
    for code, length in HOLDS:
        result.append((code, begin, begin + length))
        begin += length
    return result


def deck(includes: list, ports: list, method: str, step: float, locked: bool, name: str) -> str:
    """The ilro at tt, free-running at FREE_CODE or locked over HOLDS, writing v(out) and v(ref) to NAME.txt."""
    if locked:
        steps = [(0.0, ilro.CODES - 1)] + [(begin, code) for code, begin, _ in holds()]
        sources = ["vdd vdd 0 1.8", "vref ref 0 sin(0.9 0.9 10meg)", f"cload out 0 {ilro.LOAD_FF:g}f"]
        stop = holds()[-1][2]
    else:
        steps = [(0.0, ilro.CODES - 1), (START, FREE_CODE)]
        sources = ilro.bench_sources(1.8)
        stop = FREE_STOP
    body = [ilro.instance(ports), *sources, *ilro.bit_sources("code", steps, 1.8),
            *ilro.bit_sources("trim", [(0.0, TRIM)], 1.8)]
    text = ilro.deck(f"ilro at tt, {'locked' if locked else 'free-running'}, {method} at {step * 1e9:g} ns",
                     includes, body, ["save out ref", f"tran {step:.3g} {stop:.6g}", f"wrdata {name}.txt v(out) v(ref)"])
    return text.replace(ilro.OPTIONS, f".option reltol=1e-3 method={method} noopiter")


def wander(trace: lock.Trace, code: int, begin: float, end: float) -> tuple:
    """The largest drift over the last WINDOWS windows of a hold, and the period error of the last."""
    rises = trace.ref_rises[(trace.ref_rises > begin) & (trace.ref_rises < end - 0.05e-6)]
    if len(rises) < WINDOWS * lock.CYCLES + 1:
        raise lock.MeasureError(f"code {code}: {len(rises)} REF periods, fewer than {WINDOWS} windows")
    drifts, period_error = [], None
    for index in range(WINDOWS):
        stop = rises[len(rises) - 1 - index * lock.CYCLES]
        start = rises[len(rises) - 1 - (index + 1) * lock.CYCLES]
        _, drift, error = trace.zero_crossing(start, stop, lock.CYCLES, begin)
        drifts.append(drift)
        period_error = error if period_error is None else period_error
    return max(drifts), period_error


def run(includes: list, ports: list, case: tuple) -> str:
    method, step, locked = case
    name = f"{'locked' if locked else 'free'}_{method}_{step * 1e9:g}ns"
    started = time.time()
    ilro.run_ngspice(deck(includes, ports, method, step, locked, name), OUT, name, timeout=1200)
    waveform = lock.read_trace(OUT / f"{name}.txt", ("v(out)", "v(ref)"))
    points = len(waveform["time"])
    if not locked:
        frequency = lock.free_frequency(waveform["time"], waveform["v(out)"], FREE_FROM, FREE_STOP, 0.9)
        return f"free {method} {step * 1e9:g} ns: {frequency / 1e6:.5f} MHz, {points} points, {time.time() - started:.0f} s"
    trace = lock.Trace(waveform["time"], waveform["v(ref)"], waveform["v(out)"], 0.9)
    parts = []
    for code, begin, end in holds():
        drift, error = wander(trace, code, begin, end)
        parts.append(f"{code}:{drift:.3f}{'' if abs(error) < lock.PERIOD_TOLERANCE else '(slips)'}")
    return (f"locked {method} {step * 1e9:g} ns: largest drift over the last {WINDOWS} windows {' '.join(parts)}, "
            f"{points} points, {time.time() - started:.0f} s")


def main() -> int:
    netlist = ilro.MERGED
    try:
        includes = ilro.own_includes("tt", 1.8, 27, netlist)
        ports = ilro.subckt_ports(netlist)
    except ilro.BenchError as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1
    cases = [(method, step, False) for method, step in FREE_CASES]
    cases += [(method, step, True) for method, step in LOCKED_CASES]
    print(f"running {len(cases)} transients of {netlist} two at a time into {OUT}", flush=True)
    failed = False
    with ThreadPoolExecutor(2) as pool:
        for future in [pool.submit(run, includes, ports, case) for case in cases]:
            try:
                print(future.result(), flush=True)
            except (ilro.BenchError, lock.MeasureError) as error:
                print(f"study failed: {error}", file=sys.stderr)
                failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
