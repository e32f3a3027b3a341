import re
import sys
from collections import defaultdict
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


def runs(bench):
    """Run folders of a bench: those with a recorded cpu time or a deck's log."""
    return sorted(path for path in bench.rglob("*")
                  if path.is_dir() and ((path / "run.log").exists() or (path / "cpu_seconds").exists()))


def collect(out):
    """{(bench, corner): seconds} of one signoff output folder, printing each run; the corner is a
    run folder's first part under its bench. A run with no time recorded counts as missing."""
    spec = Path(out) / "spec"
    if not spec.is_dir():
        raise SystemExit(f"{spec}: no bench runs")
    totals, missing = defaultdict(float), []
    print(f"bench time per run, {out}")
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in runs(bench):
            value, source = seconds(run)
            shown = f"{value / 60:6.1f} min" if value is not None else "     n/a"
            print(f"  {bench.name:10s} {run.relative_to(bench)!s:28s} {shown}  ({source})")
            corner = run.relative_to(bench).parts[0]
            if value is None:
                missing.append(f"{bench.name}/{run.relative_to(bench)}")
            else:
                totals[bench.name, corner] += value
    return totals, missing


def table(totals):
    """Markdown table of CPU minutes: a row a bench, a column a corner, totals of rows and of the run."""
    benches = sorted({bench for bench, _ in totals})
    corners = sorted({corner for _, corner in totals})
    lines = ["| Bench | " + " | ".join(corners) + " | Total |", "|---" * (len(corners) + 2) + "|"]
    for bench in benches:
        cells = [f"{totals[bench, corner] / 60:.1f}" if (bench, corner) in totals else "" for corner in corners]
        whole = sum(value for (name, _), value in totals.items() if name == bench)
        lines.append(f"| {bench} | " + " | ".join(cells) + f" | {whole / 60:.1f} |")
    columns = [sum(value for (_, corner), value in totals.items() if corner == column) for column in corners]
    lines.append("| all | " + " | ".join(f"{value / 60:.1f}" for value in columns)
                 + f" | {sum(totals.values()) / 60:.1f} |")
    return "\n".join(lines)


def main(outs):
    totals, missing = defaultdict(float), []
    for out in outs:
        found, lost = collect(out)
        for key, value in found.items():
            totals[key] += value
        missing += lost
    print("\nCPU minutes of ngspice per bench and corner, summed over samples")
    print(table(totals))
    print(f"\nwhole run: {sum(totals.values()) / 60:.1f} CPU minutes of ngspice")
    if missing:
        print(f"no time recorded for {len(missing)} runs, left out of the totals: {', '.join(missing)}")


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: bench_cpu.py SIGNOFF_OUT [SIGNOFF_OUT ...]")
    main(sys.argv[1:])
