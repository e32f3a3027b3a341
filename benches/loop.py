import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from milregmdll import measure, model, spice  # noqa: E402
from milregmdll.top import (  # noqa: E402
    F_REF, LAUNCH, N_LOOP, SWEEP_MAX_STEP, T_REF, WORKERS, Characterisation, block_figures, mdll_deck,
    report, run,
)

START_ERROR = -150e-12
SETTLED_ERROR = 2e-12
HOLD_CYCLES = 20
PUMP_DELAY_CYCLES = 4
# large-signal parts of the loop bench's model: pump charge at these skews besides GAIN_SKEW, and
# decks with the pump off and vctrl held where the free ring runs these errors off per cycle
PUMP_SKEWS = (120e-12, 250e-12, 400e-12)
CARRY_ERRORS = (40e-12, abs(START_ERROR))
# a late error near half a ring period could be read against the wrong feedback edge. The error
# of a run near a steady carry settles within three cycles, and later cycles add points at the
# same error.
CARRY_CYCLES = 4
# the carry runs launch the ring soon after the start: the blocks start from their operating point
CARRY_LAUNCH = 4e-9
# logic power is not simulated yet: its budget stands in until the routed logic's power exists
LOGIC_BUDGET_W = 1.0e-3


def start_point(ring, n):
    """vctrl that puts the first compared edge START_ERROR off, early where the band reaches it, else late."""
    for error in (START_ERROR, -START_ERROR):
        try:
            return ring.volts_at(n / (T_REF + error))
        except ValueError:
            continue
    raise ValueError(f"the band reaches neither start error of {abs(START_ERROR) * 1e12:.0f} ps at N = {n}")


def closed_loop(corner, blocks):
    n = blocks.n
    params = blocks.params(n, blocks.band)
    ring = params.ring
    v_start = start_point(ring, n)
    g = model.gain(params, blocks.v_lock)
    settle = model.cycles_to_settle(g, START_ERROR, SETTLED_ERROR)
    compared = settle + HOLD_CYCLES
    pump_on = LAUNCH + PUMP_DELAY_CYCLES * T_REF - T_REF / 2
    stop = LAUNCH + (PUMP_DELAY_CYCLES + compared) * T_REF + 2e-9
    # the ring sweep's step, so that the ring runs here at its table's frequency
    step = SWEEP_MAX_STEP
    controls = dict(
        align=[(0, 1), (LAUNCH - 3e-9, 1), (LAUNCH - 2.9e-9, 0)],
        inj_en=1,
        cp_en=[(0, 0), (pump_on, 0), (pump_on + 0.1e-9, 1)],
    )
    saves = ["v(xmdll.reftap)", "v(xmdll.ph0)", "v(vctrl)", "v(clk_out)", "i(vdd)", "i(vring)",
             "v(xmdll.sel)", "v(xmdll.fbwin)"]
    deck = mdll_deck(corner, f"closed loop, n of {n}", band=blocks.band, n=n, trim=blocks.trim, controls=controls,
                     extra=f".ic v(vctrl)={v_start:.5f}", tran=f".tran {step:.3e} {stop:.4e} 0 {step:.3e}",
                     saves=saves)
    raw = spice.read_raw(spice.run(deck, corner.folder, "loop"))
    return raw, params, g, compared


class Trace:
    """Compared reference edges of the closed loop, the detector error and vctrl at each."""

    def __init__(self, edges, errors, vctrl):
        self.edges, self.errors, self.vctrl = edges, errors, vctrl


def loop_figures(corner, raw, params, v_lock):
    t = raw["time"]
    half = corner.vring / 2
    ref_edges = measure.crossings(t, raw["v(xmdll.reftap)"], half, "rise")
    fb_edges = measure.crossings(t, raw["v(xmdll.ph0)"], half, "rise")
    period = 1 / params.ring.frequency(v_lock)
    first = int(np.searchsorted(ref_edges, LAUNCH + PUMP_DELAY_CYCLES * T_REF - T_REF / 4))
    compared_edges = ref_edges[first:]
    compared_errors = measure.phase_errors(compared_edges, fb_edges, period / 2)
    if len(compared_errors) < HOLD_CYCLES + 1:
        raise ValueError(f"{len(compared_errors)} compared reference edges, too few")

    vctrl_before = compared_edges - 2e-9
    vctrl = np.interp(vctrl_before, t, raw["v(vctrl)"])
    last_ten = compared_edges[-11:] - 2e-9
    hold_from = compared_edges[-HOLD_CYCLES - 1]
    out_edges = measure.crossings(t, raw["v(clk_out)"], corner.vdd / 2, "rise")
    supply = -(raw["i(vdd)"] + raw["i(vring)"])
    analog = measure.average_power(t, supply, corner.vdd, hold_from, compared_edges[-1])
    figures = {
        "lock_error_ps": np.max(np.abs(compared_errors[-10:])) * 1e12,
        "start_error_ps": abs(compared_errors[0]) * 1e12,
        "vctrl_drift_mv": measure.drift(t, raw["v(vctrl)"], last_ten) * 1e3,
        "period_spread_ps": measure.period_spread(out_edges, hold_from) * 1e12,
        # position counted from each compared reference edge, over the period spread's cycles
        "period_pattern_ps": measure.period_pattern(out_edges, hold_from, compared_edges, params.n) * 1e12,
        "power_mw": (analog + LOGIC_BUDGET_W) * 1e3,
        "power_analog_mw": analog * 1e3,
    }
    return figures, Trace(compared_edges, compared_errors, vctrl)


def step_agreement(corner, params, trace):
    """The model from the transistors' first compared error and vctrl, with the block benches' offset
    and carry: its largest difference from the transistors over their largest error. The model's error
    is the detector's, the taps' error plus the offset, so it starts from the first error plus the
    offset and gives the taps' error less it."""
    start = trace.errors[0] + params.offset
    model_run = model.simulate(params, trace.vctrl[0], len(trace.errors), first_error=start)
    predicted = model_run.e - params.offset
    table = np.column_stack([np.arange(len(trace.errors)), trace.edges * 1e9, trace.errors * 1e12,
                             trace.vctrl, predicted * 1e12])
    np.savetxt(corner.folder / "lock.csv", table, delimiter=",", fmt="%.6g",
               header="cycle,t_ref_ns,error_ps,vctrl_v,model_error_ps", comments="")
    return np.max(np.abs(predicted - trace.errors)) / np.max(np.abs(trace.errors)) * 100


def pump_table(blocks):
    """Pump charge against detector error at the lock point, up to large errors, from the
    characterisation's gain run with PUMP_SKEWS."""
    return charge_table(blocks.skew_charges, blocks.trim_charge)


def charge_table(charges, at_zero):
    """model.Table of the discharge of vctrl against detector error, from {skew: charge into vctrl}
    of the trimmed detector and pump, less the charge at no skew."""
    skews = np.array(sorted(charges))
    discharge = np.array([at_zero - charges[skew] for skew in skews])
    if np.any(discharge * skews <= 0):
        raise ValueError("pump charge does not oppose the detector error at every skew")
    return model.Table(skews, discharge)


def carry_points(ring, n):
    """{vctrl: error per cycle of the free ring} for the carry decks: where the ring runs each of
    CARRY_ERRORS late and early, or the end of the band towards it when the band stops short."""
    points = {}
    for error in CARRY_ERRORS:
        for drift in (error, -error):
            try:
                volts = ring.volts_at(n / (T_REF + drift))
            except ValueError:
                volts = ring.volts[-1] if drift > 0 else ring.volts[0]
            volts = round(float(volts), 4)
            points[volts] = n / ring.frequency(volts) - T_REF
    return points


def carry_deck(corner, blocks, volts):
    """The analog top launched with injection on, the pump off and vctrl held."""
    controls = dict(align=[(0, 1), (CARRY_LAUNCH - 3e-9, 1), (CARRY_LAUNCH - 2.9e-9, 0)], inj_en=1, cp_en=0)
    stop = CARRY_LAUNCH + (CARRY_CYCLES + 0.5) * T_REF
    return mdll_deck(corner, f"injection carry, vctrl {volts} V", band=blocks.band, n=blocks.n, trim=blocks.trim,
                     controls=controls, extra=f"vhold hold 0 {volts:.4f}\nrhold hold vctrl 100",
                     tran=f".tran {SWEEP_MAX_STEP:.1e} {stop:.4e} 0 {SWEEP_MAX_STEP:.1e}",
                     saves=["v(xmdll.reftap)", "v(xmdll.ph0)"], launch=CARRY_LAUNCH)


def carry_errors(raw, vring, period):
    """Detector error at each reference edge after the launching one, up to the first edge whose
    error has grown past half a ring period, where the edges no longer pair."""
    t = raw["time"]
    ref_edges = measure.crossings(t, raw["v(xmdll.reftap)"], vring / 2, "rise")
    fb_edges = measure.crossings(t, raw["v(xmdll.ph0)"], vring / 2, "rise")
    compared = ref_edges[ref_edges > CARRY_LAUNCH + T_REF / 2]
    if len(compared) < 3:
        raise ValueError(f"{len(compared)} reference edges after the launch, too few")
    errors = measure.phase_errors(compared, fb_edges, period / 2, allow_missing=True)
    # past half a period the nearest feedback edge is the next ring edge, and the error wraps
    wrapped = np.abs(np.diff(errors)) > period / 2
    lost = np.flatnonzero(np.isnan(errors) | np.concatenate(([False], wrapped)))
    kept = errors[:lost[0]] if len(lost) else errors
    if len(kept) < 2:
        raise ValueError(f"reference edges have no feedback edge within +-{period / 2:g} from edge {len(kept)}")
    return kept


def carry_table(runs, offset):
    """model.Table of the error that injection leaves into the next cycle, against the error, from
    pump-off runs [(detector errors, drift)] around offset: each error less the free ring's drift of
    that cycle is what the one before it left."""
    before, left = [], []
    for errors, drift in runs:
        errors = np.asarray(errors) - offset
        before += list(errors[:-1])
        left += list(errors[1:] - drift)
    return model.Table(before, left)


def injection_carry(corner, blocks, offset):
    """The carry table from the pump-off runs, the taps' errors taken as the detector sees them, with
    the offset of the trimmed pump added, and read around that offset."""
    points = carry_points(blocks.rings[blocks.band], blocks.n)
    folder = corner.folder / "blocks"
    raws = spice.run_many([(carry_deck(corner, blocks, volts), folder, f"carry{index}")
                           for index, volts in enumerate(points)], workers=WORKERS)
    period = 1 / (blocks.n * F_REF)
    runs = [(carry_errors(spice.read_raw(raw), corner.vring, period) + offset, drift)
            for raw, drift in zip(raws, points.values())]
    return carry_table(runs, offset)


def measure_corner(corner, n):
    blocks = Characterisation(corner, n, every_band=False,
                              skews=[sign * skew for skew in PUMP_SKEWS for sign in (1, -1)])
    figures = block_figures(blocks)
    figures.update({f"screen_band{band}_mhz": hertz / 1e6 for band, hertz in enumerate(blocks.screen)})
    raw, params, g, compared = closed_loop(corner, blocks)
    figures.update(loop_gain=g, cycles=compared)
    transistors, trace = loop_figures(corner, raw, params, blocks.v_lock)
    figures.update(transistors)
    # the model of the step from the block benches alone: the trimmed pump's residual as its offset,
    # the pump's large-signal charge and the carry that injection leaves
    params = replace(params, offset=blocks.offset, charge=pump_table(blocks),
                     carry=injection_carry(corner, blocks, blocks.offset))
    figures["step_error_pct"] = step_agreement(corner, params, trace)
    report(figures)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[1] != "loop" or sys.argv[2:] not in ([], ["5"], ["6"], ["7"]):
        raise SystemExit("usage: loop.py loop [5|6|7]")
    try:
        run("loop", measure_corner, int(sys.argv[2]) if len(sys.argv) == 3 else N_LOOP)
    except (spice.SpiceError, ValueError) as error:
        raise SystemExit(f"loop: {error}")
