"""Sel window of the analog top at N = 7, against the reference edge and the ring's own feedback edge.

The ring runs in the band and at the lock voltage of the corner's own tuning measurement, so the
windows fall where they do in lock at every corner and crossing:
- a band screen runs the analog top once with vctrl at VMID and the band bits stepping through all
  eight bands, and takes the band whose ring is nearest N f_ref there; with bands that slow down as
  the code rises, that is the band that the loop's band search leaves (top.band_search);
- top.Sweep sweeps that band's vctrl, and model.lock_point gives the lock voltage; if the
  band cannot reach N f_ref within 0.3 .. 1.2 V, its neighbour towards N f_ref is swept instead, as
  acquisition would move there (top.choose_band);
- if neither reaches it (a crossing beyond the tuning range), the end of the control range that
  comes nearest, printed as lock_in_range = 0, so that the launch still shows;
- the sel run holds vctrl at that voltage with the pump off, holds align over two reference cycles,
  and launches the ring with injection on.
Three ngspice runs one after another, four when the neighbour is swept.
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from milregmdll import measure, model, spice, top  # noqa: E402

N = 7
T_REF = top.T_REF
TARGET = N * top.F_REF
# the loop's band search reads each band at this control voltage
VMID = 0.75
ALIGN_CYCLES = 2
# reference edges at top.LAUNCH + k T_REF; the ring is held through ALIGN_CYCLES of them, align
# falls in the low half before the next one, and that edge launches the ring and the count
LAUNCH = top.LAUNCH + ALIGN_CYCLES * T_REF
RELEASE = LAUNCH - 3e-9
ALIGN_EDGE = 0.1e-9
WINDOWS = 4
# windows whose ring may still carry the launch's phase error; the rest must all be injected
SETTLING_WINDOWS = 1
# reference tap and feedback tap further apart than this: the ring was not injected in the window
INJECTED_SKEW = 50e-12
# parts of the aligned run that count: from this long after a reference edge to the next edge
ALIGN_SETTLE = 2e-9
MAX_STEP = 10e-12
# the counter's taps (clk ph0, early ph3, late ph7) and both sides of the two tap buffers that feed
# the detector, for their delays
NODES = ["refp", "refn", "reftap", "stage1", "fbp", "fbn", "sel", "fbwin", "ph0", "ph1", "ph3", "ph7"]


def nearest_band(hertz, target=TARGET):
    return int(np.argmin(np.abs(np.asarray(hertz) - target)))


def lock_voltage(ring):
    return model.lock_point(model.LoopParams(n=N, f_ref=top.F_REF, ring=ring))


def lock_setting(band, sweep, target=TARGET):
    """Band, vctrl, that band's ring table, and whether the ring runs at the target there: the lock
    point in the band, or in its neighbour towards the target when the band cannot reach it, as
    acquisition moves. When neither reaches it, the end of the control range that comes nearest,
    so that the run still shows the launch and the windows of a ring that cannot lock."""
    rings = {band: sweep(band)}
    try:
        return band, lock_voltage(rings[band]), rings[band], True
    except ValueError:
        pass
    neighbour = band + 1 if target < rings[band].hertz[-1] else band - 1
    if neighbour in top.BANDS:
        rings[neighbour] = sweep(neighbour)
        try:
            return neighbour, lock_voltage(rings[neighbour]), rings[neighbour], True
        except ValueError:
            pass
    ends = [(abs(ring.frequency(v) - target), b, v) for b, ring in rings.items() for v in (ring.volts[0], ring.volts[-1])]
    _, band, v = min(ends)
    return band, float(v), rings[band], False


def ring_sweep(corner, folder, screen):
    """A band's tuning curve from a counted sweep, its windows sized from its screen reading."""
    def sweep(band):
        ring, _ = top.swept(corner, top.Sweep(band, *top.expected_from_screen(screen[band])), folder, f"ring_band{band}")
        return ring
    return sweep


def stop_time(hertz):
    """End of the sel run: the last window, N ring periods apart, or the reference's if longer."""
    return LAUNCH + WINDOWS * max(T_REF, N / hertz) + 4e-9


def sel_deck(corner, band, v_lock, hertz=TARGET):
    controls = dict(
        align=[(0, 1), (RELEASE, 1), (RELEASE + ALIGN_EDGE, 0)],
        inj_en=1,
        cp_en=0,
    )
    extra = f"* vctrl held at the lock point, pump off\nvhold hold 0 {v_lock:.5f}\nrhold hold vctrl 100"
    return top.mdll_deck(
        corner, f"sel window, band {band}, vctrl {v_lock:.4f} V", band=band, n=N, trim=16, controls=controls,
        extra=extra, tran=f".tran {MAX_STEP:.1e} {stop_time(hertz):.4e} 0 {MAX_STEP:.1e}",
        saves=[f"v(xmdll.{node})" for node in NODES] + ["v(align)"],
    )


def edges(raw, node, half, edge="rise"):
    return measure.crossings(raw["time"], raw[f"v(xmdll.{node})"], half, edge)


def first_after(times, t, name):
    later = times[times > t]
    if len(later) == 0:
        raise ValueError(f"no {name} after {t * 1e9:.3f} ns")
    return later[0]


def nearest(times, t, name):
    if len(times) == 0:
        raise ValueError(f"no {name} at all")
    return times[np.argmin(np.abs(times - t))]


def aligned(raw, half):
    """ph0 rises while the ring is held, up to the launching edge, leaving out the ALIGN_SETTLE after
    each reference edge (the held ring copies the reference), and the ph0 swing in the last two halves."""
    t = raw["time"]
    start = first_after(edges(raw, "refp", half), RELEASE, "reference edge after align")
    ref = np.sort(np.concatenate([edges(raw, "refp", half, "rise"), edges(raw, "refp", half, "fall")]))
    ref = ref[ref < start]
    starts = np.concatenate(([0.0], ref)) + ALIGN_SETTLE
    ends = np.concatenate((ref, [start]))
    rises = edges(raw, "ph0", half)
    count = sum(int(np.count_nonzero((rises > a) & (rises < b))) for a, b in zip(starts, ends) if b > a)
    swings = []
    for a, b in list(zip(starts, ends))[-2:]:
        inside = (t > a) & (t < b)
        swings.append(float(np.ptp(raw["v(xmdll.ph0)"][inside])) if np.any(inside) else np.nan)
    return count, swings


def launch(raw, half):
    """The edge after align that restarts the ring, and how long sel stays open after it."""
    ref = first_after(edges(raw, "refp", half), RELEASE, "reference edge after align")
    stage1 = first_after(edges(raw, "stage1", half), ref - 0.1e-9, "stage one rise after the launch")
    close = first_after(edges(raw, "sel", half, "fall"), ref, "sel closing after the launch")
    fb_fall = first_after(edges(raw, "fbp", half, "fall"), ref, "feedback fall after the launch")
    ph0 = edges(raw, "ph0", half)
    ph0 = ph0[ph0 > ref]
    if len(ph0) < 6:
        raise ValueError(f"{len(ph0)} ph0 rises after the launch, the ring does not run")
    return {
        "launch_sel_close_ps": (close - ref) * 1e12,
        "launch_release_ps": (close - stage1) * 1e12,
        "launch_fb_fall_ps": (fb_fall - ref) * 1e12,
        "launch_margin_ps": (fb_fall - close) * 1e12,
        "restart_ph1_delay_ps": (first_after(edges(raw, "ph1", half), ref, "ph1 rise") - ref) * 1e12,
        "restart_ph0_delay_ps": (ph0[0] - ref) * 1e12,
        "free_period_ps": (ph0[5] - ph0[1]) / 4 * 1e12,
    }


def windows(raw, half, count=WINDOWS):
    """The first windows after the launch: sel against the reference edge at the mux and against the
    ring's own edge there, and the taps' skew in each."""
    launched = first_after(edges(raw, "refp", half), RELEASE, "reference edge after align")
    released = first_after(edges(raw, "sel", half, "fall"), launched, "sel closing after the launch")
    refp, reftap = edges(raw, "refp", half), edges(raw, "reftap", half)
    opens, closes = edges(raw, "sel", half), edges(raw, "sel", half, "fall")
    opens = opens[opens > released]
    if len(opens) < count:
        raise ValueError(f"{len(opens)} sel windows after the launch, {count} are needed")
    fb_rise, ph0 = edges(raw, "fbp", half), edges(raw, "ph0", half)
    fbwin_rise, fbwin_fall = edges(raw, "fbwin", half), edges(raw, "fbwin", half, "fall")
    rows, previous_open = [], None
    for k, opened in enumerate(opens[:count], 1):
        closed = first_after(closes, opened, f"sel closing in window {k}")
        ref = nearest(refp, (opened + closed) / 2, "reference edge")
        fb = nearest(fb_rise, (opened + closed) / 2, "feedback edge")
        tap = nearest(reftap, ref, "reference tap edge")
        ph0_edge = nearest(ph0, tap, "ph0 edge")
        period = np.median(np.diff(ph0[(ph0 > opened - 4e-9) & (ph0 < opened + 2e-9)]))
        row = {
            "sel_open_margin_ps": (ref - opened) * 1e12,
            "sel_close_margin_ps": (closed - ref) * 1e12,
            "sel_fb_open_margin_ps": (fb - opened) * 1e12,
            "sel_fb_close_margin_ps": (closed - fb) * 1e12,
            "sel_width_ps": (closed - opened) * 1e12,
            "half_period_ps": period / 2 * 1e12,
            "reftap_minus_ph0_ps": (tap - ph0_edge) * 1e12,
        }
        fbwin_on = first_after(fbwin_rise, opened - 1e-9, f"fbwin rise in window {k}")
        fbwin_off = first_after(fbwin_fall, fbwin_on, f"fbwin fall in window {k}")
        first, last = min(tap, ph0_edge), max(tap, ph0_edge)
        row["fbwin_before_first_edge_ps"] = (first - fbwin_on) * 1e12
        row["fbwin_after_last_edge_ps"] = (fbwin_off - last) * 1e12
        row["fbwin_before_next_ph0_ps"] = (first_after(ph0, ph0_edge, "next ph0 edge") - fbwin_off) * 1e12
        if previous_open is not None:
            row["window_count"] = int(np.count_nonzero((ph0 > previous_open) & (ph0 < opened)))
        rows.append(row)
        previous_open = opened
    return rows


def uninjected(rows, settling=SETTLING_WINDOWS, skew=INJECTED_SKEW):
    """Windows after the settling ones whose reference and feedback taps lie more than skew apart."""
    return sum(abs(row["reftap_minus_ph0_ps"]) > skew * 1e12 for row in rows[settling:])


def figures(raw, vring):
    half = vring / 2
    rises, swings = aligned(raw, half)
    found = {"aligned_ph0_rises": rises,
             "aligned_ph0_swing_mv": max(swings) * 1e3}
    found.update(launch(raw, half))
    rows = windows(raw, half)
    for k, row in enumerate(rows, 1):
        found.update({f"{name}_window{k}": value for name, value in row.items()})
    for name in ("sel_open_margin_ps", "sel_close_margin_ps", "sel_fb_open_margin_ps", "sel_fb_close_margin_ps",
                 "fbwin_before_first_edge_ps", "fbwin_after_last_edge_ps", "fbwin_before_next_ph0_ps"):
        found[name] = min(row[name] for row in rows)
    counts = [row["window_count"] for row in rows if "window_count" in row]
    found["window_count_min"], found["window_count_max"] = min(counts), max(counts)
    width = [row["sel_width_ps"] - row["half_period_ps"] for row in rows]
    found["sel_width_minus_half_period_ps"] = max(width, key=abs)
    found["uninjected_windows"] = uninjected(rows)
    return found


def report(found):
    for name, value in found.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is {value}")
        print(f"{name} = {value:.6g}")


def main():
    corner = top.Corner()
    folder = corner.folder / "blocks"
    try:
        screen = top.screen_table(spice.read_raw(spice.run(top.screen_deck(corner, N), folder, "band_screen")), corner.vring)
        print(f"band screen at {VMID:.2f} V: " + " ".join(f"{f / 1e6:.1f}" for f in screen) + " MHz")
        band, v_lock, ring, locks = lock_setting(nearest_band(screen), ring_sweep(corner, folder, screen))
        hertz = float(ring.frequency(v_lock))
        if not locks:
            print(f"no band reaches {TARGET / 1e6:.0f} MHz within {ring.volts[0]:g} .. {ring.volts[-1]:g} V:"
                  f" band {band} at {v_lock:g} V runs at {hertz / 1e6:.1f} MHz")
        deck = sel_deck(corner, band, v_lock, hertz)
        raw = spice.read_raw(spice.run(deck, corner.folder, "selmargin"))
        found = {"band": band, "vctrl_v": v_lock, "ring_mhz": hertz / 1e6, "lock_in_range": int(locks)}
        found.update(figures(raw, corner.vring))
        report(found)
    finally:
        spice.record_cpu(corner.folder)


if __name__ == "__main__":
    try:
        main()
    except (spice.SpiceError, ValueError) as error:
        raise SystemExit(f"selmargin: {error}")
