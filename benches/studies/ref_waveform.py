"""Reference waveform study results."""

import sys
from pathlib import Path

import numpy as np

THRESHOLD = 0.9
REFERENCE_PERIOD = 100e-9
CYCLES = 20
PERIOD_TOLERANCE = 1e-3
DRIFT_LIMIT = 1.0
WAVES = {0: "sine", 1: "clock"}


def read_raw(path):
    data = path.read_bytes()
    marker = b"Binary:\n"
    split = data.index(marker)
    header = data[:split].decode().splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables:")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points:")).split(":")[1])
    start = header.index("Variables:") + 1
    names = [header[start + i].split()[1] for i in range(count)]
    values = np.frombuffer(data[split + len(marker):], dtype=np.float64, count=count * points)
    values = values.reshape(points, count)
    return {name: values[:, i] for i, name in enumerate(names)}


def crossings(time, voltage, rising):
    above = voltage >= THRESHOLD
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (THRESHOLD - v0) * (t1 - t0) / (v1 - v0)


def code_segments(trace):
    # take each code from the middle of its hold, away from the gate edges
    time, code = trace["time"], np.rint(trace["v(code)"]).astype(int)
    change = np.nonzero(np.diff(code))[0]
    bounds = np.concatenate(([0], change + 1, [len(time)]))
    segments = []
    for begin, end in zip(bounds[:-1], bounds[1:]):
        if time[end - 1] - time[begin] > 1e-6:
            segments.append((code[(begin + end) // 2], time[begin], time[end - 1]))
    return segments


def free_frequencies(trace):
    rises = crossings(trace["time"], trace["v(n3)"], True)
    result = {}
    for code, begin, end in code_segments(trace):
        window = rises[(rises > end - 1e-6) & (rises <= end)]
        result[code] = (len(window) - 1) / (window[-1] - window[0])
    return result


def half_cycle_centres(time, voltage):
    rises = crossings(time, voltage, True)
    falls = crossings(time, voltage, False)
    pair = np.searchsorted(falls, rises)
    keep = pair < len(falls)
    return rises[keep], 0.5 * (rises[keep] + falls[pair[keep]])


def locked_phases(trace):
    time = trace["time"]
    rises, centres = half_cycle_centres(time, trace["v(n3)"])
    reference = crossings(time, trace["v(ref)"], True)
    result = {}
    for code, begin, end in code_segments(trace):
        last = np.nonzero(centres < end - 0.5 * REFERENCE_PERIOD)[0][-CYCLES:]
        period = np.mean(np.diff(rises[last]))
        previous = reference[np.searchsorted(reference, centres[last]) - 1]
        phase = np.unwrap(2 * np.pi * (centres[last] - previous) / REFERENCE_PERIOD)
        drift = np.degrees(phase.max() - phase.min())
        mean = np.degrees(np.angle(np.mean(np.exp(1j * phase)))) % 360
        locked = abs(period / REFERENCE_PERIOD - 1) < PERIOD_TOLERANCE and drift < DRIFT_LIMIT
        result[code] = (period, drift, mean, locked)
    return result


def locked_run(phases, centre):
    # keep the locked run around the centre code
    # The centre code must pass the same lock test as the others. When it fails,
    # the run is empty.
    if centre not in phases:
        raise SystemExit(f"code {centre} is missing from the locked sweeps")
    if not phases[centre][3]:
        return [], np.array([])
    low = high = centre
    while low - 1 in phases and phases[low - 1][3]:
        low -= 1
    while high + 1 in phases and phases[high + 1][3]:
        high += 1
    codes = list(range(low, high + 1))
    unwrapped = np.degrees(np.unwrap(np.radians([phases[code][2] for code in codes])))
    return codes, unwrapped


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path(".")

    # read the free-running sweeps, REF at 0.9 V and at 0 V
    free = {}
    for wave in WAVES:
        path = folder / f"ref_free_{wave}.raw"
        print("reading", path)
        free[wave] = free_frequencies(read_raw(path))

    # read the locked sweeps
    phases = {}
    for wave in WAVES:
        phases[wave] = {}
        for direction in ("up", "down"):
            path = folder / f"ref_lock_{wave}_{direction}.raw"
            print("reading", path)
            phases[wave].update(locked_phases(read_raw(path)))

    # print the table by code
    print()
    print(f"{'code':>4} {'free MHz':>9} {'REF 0 V':>8}", end="")
    for name in WAVES.values():
        print(f" | {name + ' period ns':>16} {'drift':>7} {'phase':>7} {'lock':>4}", end="")
    print()
    for code in sorted(free[0]):
        print(f"{code:4d} {free[0][code] / 1e6:9.4f} {free[1][code] / 1e6:8.4f}", end="")
        for wave in WAVES:
            period, drift, mean, locked = phases[wave][code]
            print(f" | {period * 1e9:16.4f} {drift:7.2f} {mean:7.1f} {'yes' if locked else 'no':>4}", end="")
        print()

    # summarize the DC level of REF
    print()
    offset = {code: free[0][code] * REFERENCE_PERIOD - 1 for code in free[0]}
    centre = min(offset, key=lambda code: abs(offset[code]))
    shift = free[1][centre] / free[0][centre] - 1
    print(f"free-running at code {centre}: {free[0][centre] / 1e6:.3f} MHz with REF at 0.9 V"
          f", {free[1][centre] / 1e6:.3f} MHz with REF at 0 V ({100 * shift:+.2f}%)")

    # summarize each waveform
    for wave, name in WAVES.items():
        codes, unwrapped = locked_run(phases[wave], centre)
        others = sorted(code for code, value in phases[wave].items() if value[3] and code not in codes)
        if not codes:
            print(f"{name}: centre code {centre} is not locked, so there is no locked run"
                  f", locked codes {others or 'none'}")
            continue
        steps = np.diff(unwrapped)
        widest = int(np.argmax(steps))
        bounds = [100 * offset[code] for code in (codes[0], codes[0] - 1, codes[-1], codes[-1] + 1)
                  if code in offset]
        print(f"{name}: locked codes {codes[0]} to {codes[-1]} ({len(codes)} codes)"
              f", other locked codes {others or 'none'}")
        print(f"{name}: free-running offset of the last locked and first unlocked codes "
              + ", ".join(f"{bound:+.2f}%" for bound in bounds))
        print(f"{name}: phase span {unwrapped.max() - unwrapped.min():.1f} deg"
              f", steps {steps.min():.2f} to {steps.max():.2f} deg"
              f", widest from code {codes[widest]} to {codes[widest + 1]}")


if __name__ == "__main__":
    main()
