import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")
ROWS = [
    ("lock_error_ps", "detector error, last 10 cycles", "ps", 50, "max"),
    ("start_error_ps", "error at the first compared edge", "ps", 100, "min"),
    ("vctrl_drift_mv", "vctrl drift, last 10 cycles", "mV", 5, "max"),
    ("period_spread_ps", "period spread, last 20 cycles", "ps", 30, "max"),
    ("step_error_pct", "model against transistors", "%", 20, "max"),
]


def figures(log):
    """The 'name = value' lines that a loop bench printed, and whether it ended in an error."""
    if not log.is_file():
        return None, f"no log ({log})"
    values, failure = {}, None
    for line in log.read_text(errors="replace").splitlines():
        found = FIGURE.match(line.strip())
        if found:
            try:
                values[found.group(1)] = float(found.group(2))
            except ValueError:
                raise ValueError(f"{log}: unreadable figure line {line!r}") from None
        elif line.startswith("loop:"):
            failure = line.removeprefix("loop:").strip()
    return values, failure


def cell(values, failure, name, limit, sense):
    if values is None or name not in values:
        return f"no value ({failure or 'not printed'})"
    value = values[name]
    met = value <= limit if sense == "max" else value >= limit
    return f"{value:.3g}" + ("" if met else " (missed)")


def table(runs, corners, ns, source="make loop-n", netlist="schematic"):
    lines = ["Closed loop at N = 5 and 6", "==========================", "",
             f"This file is written by scripts/loop_table.py from the runs of {source} ({netlist}, the"
             " loop bench's whole transistor deck at each N and corner). A missed figure is marked, and a run that"
             " ended without figures says why.", "", ".. list-table::", "   :header-rows: 1", "", "   * - N", "     - Corner", "     - Band",
             "     - vctrl (V)"]
    lines += [f"     - {label} ({unit}, limit {limit})" for _, label, unit, limit, _ in ROWS]
    for n in ns:
        for corner in corners:
            values, failure = figures(runs / f"n{n}" / "spec" / f"loop_n{n}" / corner / "command.log")
            band = f"{values['band']:.0f}" if values and "band" in values else "no value"
            vctrl = f"{values['vctrl_lock_v']:.3f}" if values and "vctrl_lock_v" in values else "no value"
            lines += [f"   * - {n}", f"     - {corner}", f"     - {band}", f"     - {vctrl}"]
            lines += [f"     - {cell(values, failure, name, limit, sense)}" for name, _, _, limit, sense in ROWS]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4, 5):
        raise SystemExit("usage: loop_table.py SIM_FOLDER_ROOT OUTPUT.rst [RUN [NETLIST]]")
    root, output = Path(sys.argv[1]), Path(sys.argv[2])
    corners = ["tt_027C_1v80", "ss_125C_1v71", "ff_n40C_1v89"]
    text = table(root, corners, (5, 6), *sys.argv[3:])
    Path(output).write_text(text)
    print(text)
