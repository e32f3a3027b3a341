"""Figures of the benches at the corner crossings, from the folders that signoff sim leaves: for each
OUT folder, the rows of OUT/spec/values.csv, and a failure when a file is missing or garbled, when
signoff sim ended other than by a missed row (OUT.exit holds its exit status), or when a row of
OUT/spec/table.md was not measured because its bench failed."""
import csv
import math
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
# signoff sim exits 1 when a run failed or a row missed its limit, and 2 when it could not run
ENDED = {0, 1}


class CrossingError(ValueError):
    pass


def values(path):
    """[(row, where, value, unit)] from a values.csv."""
    if not path.is_file():
        raise CrossingError(f"no {path}")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise CrossingError(f"{path} does not start with {','.join(HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER):
            raise CrossingError(f"{path} line {number} has {len(line)} fields, not {len(HEADER)}")
        row, where, text, unit, _ = line
        try:
            value = float(text)
        except ValueError:
            raise CrossingError(f"{path} line {number}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise CrossingError(f"{path} line {number}: {row} is {text}")
        found.append((row, where, value, unit))
    if not found:
        raise CrossingError(f"{path} holds no row")
    return found


def statuses(path):
    """Status of each row of a table.md, in its order."""
    if not path.is_file():
        raise CrossingError(f"no {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3 or lines[0] != TABLE_HEADER:
        raise CrossingError(f"{path} is not signoff's row table")
    found = []
    for line in lines[2:]:
        cells = line.split(" | ")
        if not line.startswith("| ") or not line.endswith(" |") or len(cells) < 8:
            raise CrossingError(f"{path} has an unparsed line: {line}")
        found.append(cells[-1].removesuffix(" |"))
    return found


def exit_status(path):
    if not path.is_file():
        raise CrossingError(f"no {path}: signoff sim did not end")
    try:
        return int(path.read_text().strip())
    except ValueError:
        raise CrossingError(f"{path} holds no exit status") from None


def crossing(out):
    """The lines to print for one out folder, and whether it failed."""
    lines, failed = [f"{out.name}:"], False
    try:
        status = exit_status(out.with_name(out.name + ".exit"))
        if status not in ENDED:
            raise CrossingError(f"signoff sim could not run (exit {status})")
        rows = values(out / "spec" / "values.csv")
        verdicts = statuses(out / "spec" / "table.md")
    except CrossingError as error:
        return lines + [f"  FAILED: {error}"], True
    for row, where, value, unit in rows:
        lines.append(f"  {row} = {value:.6g} {unit}".rstrip() + f"  ({where})")
    names = dict.fromkeys(row for row, *_ in rows)
    missing = max(sum(verdict == "not measured" for verdict in verdicts), len(verdicts) - len(names))
    if len(names) > len(verdicts):
        return lines + [f"  FAILED: values.csv has {len(names)} rows and table.md {len(verdicts)}"], True
    if missing:
        failed = True
        lines.append(f"  FAILED: {missing} of {len(verdicts)} rows have no value; their bench failed")
    counts = {verdict: verdicts.count(verdict) for verdict in dict.fromkeys(verdicts)}
    lines.append("  signoff's table: " + ", ".join(f"{count} {verdict}" for verdict, count in counts.items()))
    return lines, failed


def main(folders):
    failed = False
    for folder in folders:
        lines, missed = crossing(Path(folder))
        print("\n".join(lines))
        failed |= missed
    if failed:
        raise SystemExit(1)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        raise SystemExit("usage: crossing.py OUT [OUT ...]  (signoff sim's --out folders, each beside OUT.exit)")
    main(sys.argv[1:])
