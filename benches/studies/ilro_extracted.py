"""ilro schematic against extracted netlist at tt"""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
NETLISTS = {"schematic": ROOT / "build" / "spice" / "ilro.spice",
            "extracted": ROOT / "build" / "extracted" / "ilro.spice"}
CODES = (0, 32, 63)
TRIM = 4
FIGURES = ("f_mhz", "idd_ua")
OUT = ROOT / "build" / "studies" / "ilro_extracted"


def deck(netlist: Path, code: int, trim: int = TRIM) -> str:
    """A free-running transient of one ilro netlist at tt, one code and one trim, REF held at 0.9 V."""
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    sources = [f"vc{bit} code{bit} 0 {1.8 if code >> bit & 1 else 0}" for bit in range(6)]
    sources += [f"vt{bit} trim{bit} 0 {1.8 if trim >> bit & 1 else 0}" for bit in range(3)]
    return "\n".join([
        f"* ilro at tt, code {code}, trim {trim}",
        f".lib {library} tt",
        f".include {netlist}",
        ".option method=gear reltol=1e-4",
        "vdd vdd 0 1.8",
        "vref ref 0 0.9",
        *sources,
        "cload out 0 20f",
        "x1 vdd 0 ref out code0 code1 code2 code3 code4 code5 trim0 trim1 trim2 ilro",
        ".save v(out) i(vdd)",
        ".control",
        "set num_threads=1",
        "tran 0.5n 10u",
        "* 30 whole periods of OUT after 4 us",
        "meas tran t1 when v(out)=0.9 rise=1 td=4u",
        "meas tran t2 when v(out)=0.9 rise=31 td=4u",
        "meas tran idd avg i(vdd) from=t1 to=t2",
        "let f_mhz = 30 / (t2 - t1) / 1e6",
        "let idd_ua = -idd * 1e6",
        'echo "result: f_mhz=$&f_mhz idd_ua=$&idd_ua"',
        ".endc",
        ".end",
        "",
    ])


def parse(text: str) -> dict:
    """The figures of one run's result line; a missing or unreadable one raises ValueError."""
    lines = [line for line in text.splitlines() if line.startswith("result:")]
    if len(lines) != 1:
        raise ValueError(f"expected one result line, found {len(lines)}")
    found = dict(re.findall(r"(\w+)=(\S+)", lines[0]))
    values = {}
    for name in FIGURES:
        try:
            values[name] = float(found[name])
        except (KeyError, ValueError):
            raise ValueError(f"no number for {name} in {lines[0]!r}") from None
    return values


def run(kind: str, code: int) -> dict:
    OUT.mkdir(parents=True, exist_ok=True)
    path = OUT / f"{kind}_code{code}.sp"
    path.write_text(deck(NETLISTS[kind], code))
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, timeout=900,
                          stdin=subprocess.DEVNULL)
    (OUT / f"{kind}_code{code}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path} (exit {done.returncode})")
    values = parse(done.stdout)
    print(f"{kind} code {code}: {values['f_mhz']:.4f} MHz, {values['idd_ua']:.3f} uA", flush=True)
    return values


def main() -> int:
    missing = [str(path) for path in NETLISTS.values() if not path.is_file()]
    if missing:
        print(f"missing {', '.join(missing)}; run make all extracted", file=sys.stderr)
        return 2
    jobs = [(kind, code) for kind in NETLISTS for code in CODES]
    print(f"running {len(jobs)} transients, two at a time", flush=True)
    try:
        with ThreadPoolExecutor(2) as pool:
            results = dict(zip(jobs, pool.map(lambda job: run(*job), jobs)))
    except (RuntimeError, ValueError) as error:
        print(f"study failed: {error}", file=sys.stderr)
        return 1

    # table at tt
    print("| Netlist | f code 0 (MHz) | f code 32 (MHz) | f code 63 (MHz) | fratio | idd code 32 (uA) |")
    print("|---|---|---|---|---|---|")
    for kind in NETLISTS:
        f = [results[kind, code]["f_mhz"] for code in CODES]
        print(f"| {kind} | {f[0]:.3f} | {f[1]:.3f} | {f[2]:.3f} | {f[0] / f[2]:.4f} | "
              f"{results[kind, 32]['idd_ua']:.3f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
