import re
import sys
from pathlib import Path

ELAPSED = re.compile(r"Total elapsed time \(seconds\) = ([0-9.eE+-]+)")


def seconds(run):
    recorded = run / "cpu_seconds"
    if recorded.is_file():
        return float(recorded.read_text()), "cpu of its ngspice runs"
    log, deck = run / "run.log", run / "run.sp"
    if log.is_file():
        found = ELAPSED.findall(log.read_text(errors="replace"))
        if found:
            return sum(map(float, found)), "ngspice elapsed, one thread"
        if deck.is_file():
            return log.stat().st_mtime - deck.stat().st_mtime, "deck to log file times, one thread"
    return None, "no time recorded"


def main(out):
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no bench runs")
    print("bench time per corner")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        total = 0.0
        for run in sorted(path for path in bench.rglob("*") if path.is_dir() and (path / "run.log").exists()
                          or (path / "cpu_seconds").exists()):
            value, source = seconds(run)
            shown = f"{value / 60:6.1f} min" if value is not None else "     n/a"
            print(f"  {bench.name:10s} {run.relative_to(bench)!s:28s} {shown}  ({source})")
            total += value or 0.0
        print(f"  {bench.name:10s} {'total':28s} {total / 60:6.1f} min")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: bench_cpu.py SIGNOFF_OUT")
    main(sys.argv[1])
