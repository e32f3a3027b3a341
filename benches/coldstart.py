import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from milregmdll import measure, spice, top  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("*.sv"))
TESTBENCH = ROOT / "benches" / "coldstart_tb.sv"
IVERILOG = os.environ.get("IVERILOG", "iverilog")
VVP = os.environ.get("VVP", "vvp")
T_REF = top.T_REF
# supplies rise from 0 V; rst_n rises 35 ns after the ramp, halfway between edges, as a power-on
# reset would
RAMP = 20e-9
RELEASE = 55e-9
# the logic's outputs move this long after their reference edge: sky130_fd_sc_hd__dfrtp_1 at
# tt_025C_1v80 gives 0.30 to 0.36 ns from CLK to Q for a 0.05 ns clock edge into 1.3 to 3.5 fF
CLOCK_TO_OUTPUT = 0.35e-9
LOGIC_EDGE = 0.1e-9
# the changes come some 2 us in, so their times need 6 decimals to keep a 100 ps edge
PWL_DIGITS = 6
COUNTED_CYCLES = 16
# the band window comes some 220 cycles after reset; the testbench gives up after this many
CYCLE_LIMIT = 1000
# outputs that the testbench records, with their widths
WIDTHS = {"en": 1, "band": 3, "trim": 5, "nsel": 2, "align": 1, "inj_en": 1, "cp_en": 1, "preset": 1,
          "acq_up": 1, "acq_dn": 1}
# logic inputs of the analog top, each a bit of an output
INPUTS = {
    **{f"b{bit}": ("band", bit) for bit in range(3)},
    **{f"t{bit}": ("trim", bit) for bit in range(5)},
    "nsel0": ("nsel", 0), "nsel1": ("nsel", 1),
    **{name: (name, 0) for name in ("en", "align", "inj_en", "cp_en", "preset", "acq_up", "acq_dn")},
}
N_OF_NSEL = {0: 5, 1: 6, 2: 7}
# while the ring runs, at least 20 steps a cycle of the fastest ring of any band and corner
FASTEST_HZ = 1.4e9
STEPS_PER_CYCLE = 20
MAX_STEP = 1 / (FASTEST_HZ * STEPS_PER_CYCLE)
# largest step while the ring is stopped; the truncation error sets the steps below it
STOPPED_STEP = T_REF / 10
# ngspice keeps one largest step for a whole run, so three sines 60 degrees apart, each across
# 1 pF, start where the ring can run: one of them is always near a zero crossing, and their
# truncation error holds every step near 0.78 / (2 pi PACE_HZ), 30 ps. The bench checks the steps.
PACE_HZ = 4.2e9
PACE_PHASES = (0, 60, 120)
# ring stage outputs and their names at the top: out1_p is stage1, out4_n and out4_p are fbp and fbn
STAGES = {"out1_p": "stage1", "out1_n": "xring.out1_n", "out2_p": "xring.out2_p", "out2_n": "xring.out2_n",
          "out3_p": "xring.out3_p", "out3_n": "xring.out3_n", "out4_p": "fbn", "out4_n": "fbp"}


class SequenceError(ValueError):
    """The testbench's output is missing, garbled or cut short."""


@dataclass(frozen=True)
class Sequence:
    """The logic from reset, in seconds: initial values, changes (time, output, value) in order, the
    reference edge that starts the first band window, and the end of the record."""
    initial: dict
    changes: tuple
    window: float
    end: float


RECORD = re.compile(r"^(initial|change) (\d+) (\w+) (\d+)$")
MARK = re.compile(r"^(window|end) (\d+)$")
STOPPED = re.compile(r"^error (.*)$")
FINISH = re.compile(r"^\S+:\d+: \$finish called at \d+ \(1ps\)$")


def parse_sequence(text, returncode=0, period=T_REF, counted=COUNTED_CYCLES):
    """The Sequence that the testbench printed; anything short of a whole record raises SequenceError."""
    if returncode != 0:
        raise SequenceError(f"vvp exited {returncode}")
    period_ps = round(period * 1e12)
    initial, changes, marks, finished = {}, [], {}, 0
    initial_at = None
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        if "end" in marks and not FINISH.match(line):
            raise SequenceError(f"line {number} follows the end: {line!r}")
        stopped = STOPPED.match(line)
        if stopped:
            raise SequenceError(f"the testbench stopped: {stopped.group(1)}")
        record, mark = RECORD.match(line), MARK.match(line)
        if FINISH.match(line):
            finished += 1
        elif mark:
            if mark.group(1) in marks:
                raise SequenceError(f"line {number} repeats {mark.group(1)}")
            marks[mark.group(1)] = int(mark.group(2))
        elif record:
            kind, at, name, value = record.group(1), int(record.group(2)), record.group(3), int(record.group(4))
            if name not in WIDTHS:
                raise SequenceError(f"line {number} names no recorded output: {line!r}")
            if value >= 1 << WIDTHS[name]:
                raise SequenceError(f"line {number}: {value} does not fit {name}'s {WIDTHS[name]} bits")
            if at % period_ps:
                raise SequenceError(f"line {number}: {at} ps is not a reference edge")
            if kind == "initial":
                if changes or name in initial or (initial_at is not None and at != initial_at):
                    raise SequenceError(f"line {number}: initial values must come first, once each, at one time")
                initial[name], initial_at = value, at
            else:
                if len(initial) != len(WIDTHS):
                    raise SequenceError(f"line {number}: a change before every initial value")
                last_at = changes[-1][0] if changes else initial_at
                current = [value for _, changed, value in changes if changed == name]
                current = current[-1] if current else initial[name]
                if at <= initial_at or at < last_at or value == current:
                    raise SequenceError(f"line {number} is out of order or changes nothing: {line!r}")
                changes.append((at, name, value))
        else:
            raise SequenceError(f"line {number} is garbled: {line!r}")
    if len(initial) != len(WIDTHS):
        raise SequenceError(f"initial values of {sorted(set(WIDTHS) - set(initial))} are missing")
    for name in ("window", "end"):
        if name not in marks:
            raise SequenceError(f"no {name} line")
    if finished != 1:
        raise SequenceError(f"{finished} finish lines, not 1")
    if marks["end"] != marks["window"] + counted * period_ps:
        raise SequenceError(f"the record ends at {marks['end']} ps, not {counted} cycles after the window")
    if marks["window"] <= initial_at:
        raise SequenceError("the window starts before the initial values")
    return Sequence(initial=initial, changes=tuple((at * 1e-12, name, value) for at, name, value in changes),
                    window=marks["window"] * 1e-12, end=marks["end"] * 1e-12)


def run_sequence(folder):
    """The shipped RTL from reset in Icarus, as the testbench records it."""
    if not RTL:
        raise SequenceError("no SystemVerilog under rtl/")
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "coldstart_tb.vvp"
    built = subprocess.run([IVERILOG, "-g2012", "-s", "coldstart_tb", "-o", str(image), *map(str, RTL), str(TESTBENCH)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise SequenceError(f"iverilog exited {built.returncode}: {built.stderr.strip()}")
    plusargs = [f"+period_ps={round(T_REF * 1e12)}", f"+release_ps={round(RELEASE * 1e12)}",
                f"+after={COUNTED_CYCLES}", f"+limit={CYCLE_LIMIT}"]
    ran = subprocess.run([VVP, "-n", str(image), *plusargs], capture_output=True, text=True)
    (folder / "coldstart_tb.log").write_text(ran.stdout + ran.stderr)
    return parse_sequence(ran.stdout, ran.returncode)


def logic_points(sequence, ramp=RAMP, delay=CLOCK_TO_OUTPUT, edge=LOGIC_EDGE):
    """{input: pwl points of levels 0 and 1}: each input rises with the supply to its value after
    reset and moves delay after the reference edge that changes it."""
    found = {}
    for name, (output, bit) in INPUTS.items():
        level = (sequence.initial[output] >> bit) & 1
        points = [(0.0, 0), (ramp, level)]
        for at, changed, value in sequence.changes:
            new = (value >> bit) & 1
            if changed != output or new == level:
                continue
            if at + delay <= ramp:
                raise SequenceError(f"{output} changes at {at * 1e9:.1f} ns, before the supplies are up")
            points += [(at + delay, level), (at + delay + edge, new)]
            level = new
        found[name] = points
    return found


def ring_start(sequence):
    """The edge of the first align fall, after which the ring runs, or the window when none comes
    before it."""
    released = [at for at, name, value in sequence.changes if name == "align" and value == 0]
    return min(released + [sequence.window])


def pacer(start, hertz=PACE_HZ, phases=PACE_PHASES):
    lines = ["* pacer, see PACE_HZ"]
    for phase in phases:
        lines += [f"vpace{phase} pace{phase} 0 sin(0 1 {hertz:.4e} {start:.6e} 0 {phase})",
                  f"cpace{phase} pace{phase} 0 1p"]
    return "\n".join(lines)


def coldstart_deck(corner, sequence):
    stop = sequence.window + COUNTED_CYCLES * T_REF
    initial = sequence.initial
    saves = ["v(xmdll.ph0)", "v(vreg)", "v(vdd18)", "v(vctrl)", "v(align)"]
    saves += [f"v(xmdll.{node})" for node in STAGES.values()]
    return top.mdll_deck(
        corner, "cold start from zero with the logic's sequence", band=initial["band"],
        n=N_OF_NSEL[initial["nsel"]], trim=initial["trim"], controls=logic_points(sequence),
        extra=pacer(ring_start(sequence)), tran=f".tran {MAX_STEP:.4e} {stop:.6e} 0 {STOPPED_STEP:.4e} uic",
        saves=saves, launch=0.0, ramp=RAMP, pwl_digits=PWL_DIGITS,
    )


def sparsest(t, start, stop, span=1 / FASTEST_HZ):
    """Fewest steps that any stretch of span from start to stop holds: the time points after one
    point up to span later."""
    t = measure.increasing("time", t, 2)
    if not (t[0] <= start and start + span <= stop <= t[-1] + 1e-12):
        raise ValueError(f"{start:g} .. {stop:g} does not hold a stretch of {span:g} inside the run"
                         f" {t[0]:g} .. {t[-1]:g}")
    inside = t[(t >= start) & (t <= stop)]
    firsts = np.flatnonzero(inside + span <= stop)
    counts = np.searchsorted(inside, inside[firsts] + span, "right") - firsts - 1
    return int(counts.min())


def window_edges(t, ph0, vring, window, cycles=COUNTED_CYCLES):
    """ph0 rises in the first cycles of the window, and the time of the first rise of the run (None
    when there is none)."""
    stop = window + cycles * T_REF
    t, ph0 = measure.waveform(t, ph0, "ph0")
    if not (t[0] <= window and t[-1] >= stop - 1e-12):
        raise ValueError(f"the run {t[0]:g} .. {t[-1]:g} does not hold the window {window:g} .. {stop:g}")
    rises = measure.crossings(t, ph0, vring / 2, "rise")
    inside = int(np.count_nonzero((rises >= window) & (rises < stop)))
    return inside, (float(rises[0]) if len(rises) else None)


def vector(raw, name):
    if name not in raw:
        raise ValueError(f"the run has no vector {name}")
    return raw[name]


def stage_levels(raw):
    """Each ring stage's two outputs at the end of the run."""
    return {stage: float(vector(raw, f"v(xmdll.{node})")[-1]) for stage, node in STAGES.items()}


def main():
    corner = top.Corner("coldstart")
    try:
        sequence = run_sequence(corner.folder / "logic")
        raw = spice.read_raw(spice.run(coldstart_deck(corner, sequence), corner.folder, "coldstart"))
        t = vector(raw, "time")
        fewest = sparsest(t, ring_start(sequence), sequence.end)
        if fewest < STEPS_PER_CYCLE:
            raise ValueError(f"the run took {fewest} steps in a cycle of a {FASTEST_HZ / 1e9:g} GHz ring"
                             f" where the ring can run, fewer than {STEPS_PER_CYCLE}")
        edges, first = window_edges(t, vector(raw, "v(xmdll.ph0)"), corner.vring, sequence.window)
        levels = stage_levels(raw)
    except (SequenceError, spice.SpiceError, OSError, subprocess.SubprocessError, ValueError) as error:
        print(f"coldstart: the bench could not run: {error}", file=sys.stderr)
        return 2
    finally:
        spice.record_cpu(corner.folder)
    for at, name, value in sequence.changes:
        print(f"logic at {at * 1e9:.2f} ns: {name} to {value}")
    print(f"time points: {len(t)}; fewest steps in a {FASTEST_HZ / 1e9:g} GHz cycle where the ring can run: {fewest}")
    print("stages at the end: " + ", ".join(f"{stage} {volts:.3f} V" for stage, volts in levels.items()))
    print(f"window_start_us = {sequence.window * 1e6:.6g}")
    print(f"window_edges = {edges}")
    if first is None:
        print("coldstart: ph0 never rose, so first_edge_us is not printed", file=sys.stderr)
    else:
        print(f"first_edge_us = {first * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
