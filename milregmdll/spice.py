import os
import resource
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

THREADS = ".options num_threads=1"
VOIDING = re.compile(
    r"^[ \t]*error\b.*|.*timestep too small.*|.*simulation\(s\) aborted.*"
    r"|.*simulation interrupted.*|.*no \.measure possible.*",
    re.IGNORECASE | re.MULTILINE,
)
TAIL = 30


class SpiceError(RuntimeError):
    pass


class RawError(ValueError):
    pass


def preamble():
    lines = []
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(variable)
        if not value:
            raise SpiceError(f"${variable} is not set: run under signoff, which writes it for the corner")
        path = Path(value).resolve()
        if not path.is_file():
            raise SpiceError(f"${variable} names {path}, which is not a file")
        lines.append(f'.include "{path}"')
    return "\n".join(lines) + "\n"


def tail(text, lines=TAIL):
    return "\n".join(text.splitlines()[-lines:])


def run(deck, folder, name):
    if re.search(r"^\s*\.control\b", deck, re.IGNORECASE | re.MULTILINE):
        raise SpiceError(f"{name}: run() takes batch decks without a .control section")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist, raw, log = (folder / f"{name}{suffix}" for suffix in (".sp", ".raw", ".log"))
    raw.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    title, _, body = deck.partition("\n")
    # num_threads is read from .options as a front-end variable; ngspice otherwise starts 2 threads
    netlist.write_text(f"{title}\n{THREADS}\n{body}")
    result = subprocess.run(
        ["ngspice", "-b", "-r", str(raw), "-o", str(log), str(netlist)],
        stdout=subprocess.PIPE,
        stderr=subprocess.STDOUT,
        text=True,
        errors="replace",
    )
    text = log.read_text(errors="replace") if log.is_file() else ""
    report = f"log {log}:\n{tail(text)}\nngspice output:\n{tail(result.stdout, 10)}"
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exited with {result.returncode}\n{report}")
    voiding = VOIDING.findall(text) + VOIDING.findall(result.stdout)
    if voiding:
        raise SpiceError(f"{name}: run void, '{voiding[0].strip()}'\n{report}")
    try:
        plots = read_plots(raw)
    except RawError as error:
        raise SpiceError(f"{name}: {error}\n{report}") from error
    empty = [plot for plot, values in plots if all(len(vector) == 0 for vector in values.values())]
    if empty:
        raise SpiceError(f"{name}: no points in {', '.join(empty)}\n{report}")
    return raw


def run_many(jobs, workers=4):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run, *job) for job in jobs]
    failures = [error for error in (future.exception() for future in futures) if error]
    if failures:
        raise SpiceError(
            f"{len(failures)} of {len(futures)} runs failed\n\n" + "\n\n".join(map(str, failures))
        )
    return [future.result() for future in futures]


def header_fields(text, path, at):
    fields, variables = {}, []
    lines = text.splitlines()
    for number, line in enumerate(lines):
        key, _, value = line.partition(":")
        if key.strip().lower() == "variables":
            variables = [entry.split() for entry in lines[number + 1:] if entry.strip()]
            break
        fields[key.strip().lower()] = value.strip()
    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in fields:
            raise RawError(f"{path}: plot header at byte {at} has no '{key}' line")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except ValueError as error:
        raise RawError(f"{path}: plot header at byte {at} has a garbled count ({error})") from None
    names, kinds = [], []
    for index, entry in enumerate(variables):
        if len(entry) < 3 or entry[0] != str(index):
            raise RawError(f"{path}: garbled variable line {' '.join(entry)!r} at byte {at}")
        names.append(entry[1].lower())
        kinds.append(entry[2].lower())
    if len(names) != count or count < 1:
        raise RawError(f"{path}: plot at byte {at} lists {len(names)} variables but says {count}")
    if len(set(names)) != len(names):
        raise RawError(f"{path}: plot at byte {at} repeats a variable name")
    return fields["plotname"], fields["flags"].lower().split(), names, kinds, points


def read_plots(path):
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: no raw file")
    data = path.read_bytes()
    if not data:
        raise RawError(f"{path}: empty raw file")
    plots, at = [], 0
    while at < len(data):
        if not data.startswith(b"Title:", at):
            raise RawError(f"{path}: no plot header at byte {at} (garbled or not an ngspice raw file)")
        end = data.find(b"Binary:\n", at)
        if end < 0:
            kind = "an ascii raw file, not binary" if b"Values:" in data[at:] else "truncated"
            raise RawError(f"{path}: plot header at byte {at} has no 'Binary:' line ({kind})")
        plotname, flags, names, kinds, points = header_fields(data[at:end].decode("ascii", "replace"), path, at)
        if "complex" in flags:
            dtype = np.dtype("<c16")
        elif "real" in flags:
            dtype = np.dtype("<f8")
        else:
            raise RawError(f"{path}: plot {plotname!r} has flags {flags}, neither real nor complex")
        start = end + len(b"Binary:\n")
        size = points * len(names) * dtype.itemsize
        if start + size > len(data):
            raise RawError(
                f"{path}: plot {plotname!r} is truncated: {points} points need {size} bytes,"
                f" {len(data) - start} remain"
            )
        values = np.frombuffer(data, dtype=dtype, count=points * len(names), offset=start)
        values = values.reshape(points, len(names))
        plot = {name: values[:, index].copy() for index, name in enumerate(names)}
        if dtype.kind == "c":
            # ngspice leaves the imaginary part of the frequency scale unset
            for name, kind in zip(names, kinds):
                if kind == "frequency":
                    plot[name] = plot[name].real.copy()
        plots.append((plotname, plot))
        at = start + size
    return plots


def read_raw(path, plot=None):
    plots = read_plots(path)
    if plot is None:
        if len(plots) > 1:
            names = ", ".join(repr(name) for name, _ in plots)
            raise RawError(f"{path} holds {len(plots)} plots ({names}): name one with plot=")
        return plots[0][1]
    chosen = [values for name, values in plots if name.lower() == plot.lower()]
    if len(chosen) != 1:
        raise RawError(f"{path} holds {len(chosen)} plots named {plot!r}, not one")
    return chosen[0]


def record_cpu(folder):
    """CPU time of every finished ngspice child, for the CI's bench-time report."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    (Path(folder) / "cpu_seconds").write_text(f"{usage.ru_utime + usage.ru_stime:.1f}\n")
