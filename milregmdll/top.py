import copy
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from milregmdll import measure, model, ringdeck, spice

ROOT = Path(__file__).resolve().parents[1]
F_REF = 100e6
T_REF = 1 / F_REF
N_LOOP = 7
NSEL = {5: (0, 0), 6: (1, 0), 7: (0, 1)}
BANDS = range(8)
SWEEP_VOLTS = np.round(np.arange(0.3, 1.201, 0.15), 2)
SWEEP_START = 12e-9
SWEEP_STEP = 15e-9
SWEEP_SETTLE = 4e-9
SWEEP_MAX_STEP = 20e-12
# counted sweeps. The counter's N-cycle pattern moves single periods by up to 0.6 %, so each step
# is read over N_LOOP cycles. The hold drives the loop capacitor through 10 ohm, so vctrl settles
# within the period after a step (through the 100 ohm of the other decks it takes two more).
# The ring is launched soon after the start: the blocks start from their operating point.
COUNT_CYCLES = N_LOOP
COUNT_SETTLE_EDGES = 1
COUNT_START_EDGES = 3
COUNT_HOLD_OHMS = 10
COUNT_LAUNCH = 4e-9
COUNT_START = COUNT_LAUNCH + 2e-9
# spread of the periods of a counted window, beyond the counter's pattern
COUNT_STEADY = 0.02
# the model's sweeps start at FIRST_BAND and go out to both ends from it. Its frequency at each of
# SWEEP_VOLTS lies above FIRST_SLOWEST_MHZ and below FIRST_FASTEST_HZ at any corner or crossing;
# they size its windows and its time step only
FIRST_BAND = 4
FIRST_SLOWEST_MHZ = (470, 420, 360, 300, 250, 210, 170)
FIRST_FASTEST_HZ = 1.36e9
# a band's frequency at each of SWEEP_VOLTS over its frequency at the lowest, at least
FIRST_SHAPE_LOW = (0.96, 0.86, 0.75, 0.64, 0.54, 0.47, 0.40)
# a band runs at no less than this share of the band before it at any vctrl
NEIGHBOUR_SHARE = 0.85
# a band's frequency at each of SWEEP_VOLTS over its frequency at VMID, at least and at most
SHAPE_LOW = (1.16, 1.10, 1.04, 0.96, 0.80, 0.66, 0.56)
SHAPE_HIGH = 1.5
# a ring faster than its time step allows runs again at its own frequency and this margin
STEP_MARGIN = 1.02
# band screen: the analog top at VMID with the band code stepping, as the band search reads it
SCREEN_STEP = 8e-9
SCREEN_SETTLE = 2e-9
# the detector and pump settle within the first cycle, which is dropped
TRIM_CYCLES = 2
# codes whose charges give the trim search its first code
TRIM_LINE = (8, 24)
GAIN_SKEW = 40e-12
I_CP_PLAN = 90e-6
VMID = 0.75
WINDOW_CYCLES = 64
LAUNCH = 10e-9
REGULATOR_EN = 0.1e-6
REGULATOR_STOP = 5e-6
REGULATOR_BAND = 2e-3
# ring, counter and taps as the regulator sees them
RING_LOAD = 2.5e-3
# signoff gives each bench one core and runs eight side by side; more ngspice runs than cores
# tripled each run's cpu time in the whole run, so a bench runs one at a time unless told
WORKERS = int(os.environ.get("LOOP_WORKERS", "1"))
# the model bench starts after the others in the whole run and sets its end; by then cores are free
MODEL_WORKERS = int(os.environ.get("MODEL_WORKERS", "3"))


class Corner:
    """The corner that signoff runs a bench at; bench names the bench in the message when it is not set."""

    def __init__(self, bench="loop"):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vring = float(os.environ["SIGNOFF_VRING"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"{bench}: ${missing.args[0]} is not set; run under signoff")


def logic(name, level):
    return f"v{name} {name}_drive 0 {level}\nr{name} {name}_drive {name} 1k\n"


def logic_pwl(name, points, digits=4):
    text = " ".join(f"{t:.{digits}e} {v:.4f}" for t, v in points)
    return f"v{name} {name}_drive 0 pwl({text})\nr{name} {name}_drive {name} 1k\n"


def supply(parameter, ramp=None):
    """A supply source's value: the corner's parameter, or a rise to it from 0 V over ramp."""
    return f"{{{parameter}}}" if ramp is None else f"pwl(0 0 {ramp:.6e} {{{parameter}}})"


def bits(name, count, code):
    return [(f"{name}{bit}", (code >> bit) & 1) for bit in range(count)]


def mdll_deck(corner, title, *, band, n, trim, controls, extra, tran, saves, launch=LAUNCH, ramp=None,
              pwl_digits=4):
    """Whole analog top at the corner; controls maps a logic input to a level or a pwl, whose times
    carry pwl_digits decimals. The first reference edge comes at launch. With ramp, vdd18 and the
    ring rail rise from 0 V over ramp."""
    nsel0, nsel1 = NSEL[n]
    levels = dict(bits("b", 3, band) + bits("t", 5, trim))
    levels.update(nsel0=nsel0, nsel1=nsel1, en=1, acq_up=0, acq_dn=0, preset=0)
    levels.update(controls)
    lines = [title, spice.preamble(), f'.include "{ROOT / "blocks" / "ring.sp"}"',
             f'.include "{ROOT / "blocks" / "mdll.sp"}"']
    lines += [
        "* supplies, the ring rail with its regulator's output capacitance",
        f"vdd vdd_pin 0 {supply('vdd', ramp)}",
        "rvdd vdd_pin vdd18 0.5",
        f"vring vring_pin 0 {supply('vring', ramp)}",
        "rring vring_pin vreg 0.5",
        "cring vreg 0 200p",
        "* reference, real edges through a source impedance",
        f"vref ref_drive 0 pulse(0 {{vdd}} {launch:.4e} 100p 100p 4.9n {T_REF:.4e})",
        "rref ref_drive ref_in 50",
        "* logic outputs",
    ]
    for name, level in levels.items():
        if isinstance(level, list):
            lines.append(logic_pwl(name, [(t, v * corner.vdd) for t, v in level], pwl_digits))
        else:
            lines.append(logic(name, level * corner.vdd))
    lines += [
        "xmdll ref_in clk_out early div b0 b1 b2 t0 t1 t2 t3 t4 nsel0 nsel1 align inj_en cp_en preset",
        "+ acq_up acq_dn en vctrl ibias_ldo vreg vdd18 0 mdll",
        "vibias ibias_ldo vdd18 0",
        "cload clk_out 0 300f",
        extra,
        ".options method=trap klu",
        f".save {' '.join(saves)}",
        tran,
        ".end",
    ]
    return "\n".join(lines) + "\n"


def ring_sweep_deck(corner, band):
    points = [(0, SWEEP_VOLTS[0])]
    for index, volts in enumerate(SWEEP_VOLTS):
        start = SWEEP_START + index * SWEEP_STEP
        points += [(start + 0.2e-9, volts), (start + SWEEP_STEP, volts)]
    held = " ".join(f"{t:.4e} {v:.3f}" for t, v in points)
    extra = f"vhold hold 0 pwl({held})\nrhold hold vctrl 100"
    stop = SWEEP_START + len(SWEEP_VOLTS) * SWEEP_STEP
    # align stops the ring and the first reference edge starts it; injection stays off
    return mdll_deck(
        corner, f"ring sweep band {band}", band=band, n=N_LOOP, trim=16,
        controls=dict(align=[(0, 1), (LAUNCH - 3e-9, 1), (LAUNCH - 2.9e-9, 0)], inj_en=0, cp_en=0), extra=extra,
        tran=f".tran {SWEEP_MAX_STEP:.1e} {stop:.4e} 0 {SWEEP_MAX_STEP:.1e}",
        saves=["v(xmdll.ph0)", "v(div)", "v(vctrl)"],
    )


class Sweep:
    """A sweep of one band over volts whose windows hold a count of ring cycles: each window
    holds, at the slowest frequency expected at its step, the edges skipped after the step
    (COUNT_START_EDGES after the launch), COUNT_CYCLES + 1 edges and the part period before the
    first; the time step gives the fastest expected STEPS_PER_PERIOD steps a cycle."""

    def __init__(self, band, slowest_hz, fastest_hz, length=1, volts=SWEEP_VOLTS):
        self.band, self.volts = band, tuple(float(v) for v in volts)
        self.windows = tuple(length * w for w in ringdeck.counted_windows(
            slowest_hz, COUNT_CYCLES, COUNT_SETTLE_EDGES, COUNT_START_EDGES))
        if len(self.windows) != len(self.volts):
            raise ValueError(f"a sweep needs {len(self.volts)} expected frequencies, not {len(self.windows)}")
        self.fastest_hz = float(fastest_hz)
        self.step = ringdeck.time_step(self.fastest_hz)
        self.bounds = COUNT_START + np.concatenate(([0.0], np.cumsum(self.windows)))

    def longer(self):
        """The same sweep with every window twice as long."""
        other = copy.copy(self)
        other.windows = tuple(2 * w for w in self.windows)
        other.bounds = COUNT_START + np.concatenate(([0.0], np.cumsum(other.windows)))
        return other

    def finer(self, fastest_hz):
        """The same windows at the time step of a faster ring."""
        other = copy.copy(self)
        other.fastest_hz = float(fastest_hz)
        other.step = ringdeck.time_step(other.fastest_hz)
        return other

    def deck(self, corner):
        points = [(0, self.volts[0])]
        for index, volts in enumerate(self.volts[1:], 1):
            points += [(self.bounds[index], self.volts[index - 1]), (self.bounds[index] + 0.2e-9, volts)]
        held = " ".join(f"{t:.4e} {v:.3f}" for t, v in points)
        stop = self.bounds[-1] + self.step
        return mdll_deck(
            corner, f"ring sweep band {self.band}, counted windows", band=self.band, n=N_LOOP, trim=16,
            controls=dict(align=[(0, 1), (COUNT_LAUNCH - 3e-9, 1), (COUNT_LAUNCH - 2.9e-9, 0)], inj_en=0, cp_en=0),
            extra=f"vhold hold 0 pwl({held})\nrhold hold vctrl {COUNT_HOLD_OHMS}",
            tran=f".tran {self.step:.4e} {stop:.4e} 0 {self.step:.4e}",
            saves=["v(xmdll.ph0)", "v(div)", "v(vctrl)"], launch=COUNT_LAUNCH,
        )

    def table(self, raw, vring):
        """Frequency at each step over its window's last COUNT_CYCLES cycles; a window short of edges
        or unsettled raises ringdeck.ShortRun."""
        edges = measure.crossings(raw["time"], raw["v(xmdll.ph0)"], vring / 2, "rise")
        hertz = []
        for index, volts in enumerate(self.volts):
            inside = edges[(edges > self.bounds[index]) & (edges <= self.bounds[index + 1])]
            skipped = COUNT_START_EDGES if index == 0 else COUNT_SETTLE_EDGES
            name = f"band {self.band} at {volts:.2f} V"
            if len(inside) < skipped + COUNT_CYCLES + 1:
                raise ringdeck.ShortRun(f"{name} made {len(inside)} rising edges in its window,"
                                        f" {skipped + COUNT_CYCLES + 1} are needed")
            periods = measure.periods(inside[-COUNT_CYCLES - 1:])
            if np.ptp(periods) > COUNT_STEADY * periods.mean():
                raise ringdeck.ShortRun(f"{name} has not settled, its last periods spread {np.ptp(periods) * 1e12:.2f} ps")
            hertz.append(1 / periods.mean())
        return np.array(hertz)


def swept(corner, sweep, folder, name, run=None):
    """model.Ring of a counted sweep and its raw plot."""
    hertz, raw = swept_hertz(corner, sweep, folder, name, run)
    return model.Ring(sweep.volts, hertz), raw


def swept_hertz(corner, sweep, folder, name, run=None):
    """Frequencies of a counted sweep and its raw plot. A short or unsettled sweep runs again twice
    as long; a ring faster than its step allows runs again at its own frequency."""
    run = run or spice.run
    retried = []
    while True:
        raw = spice.read_raw(run(sweep.deck(corner), folder, name + "".join(f"_{r}" for r in retried)))
        try:
            hertz = sweep.table(raw, corner.vring)
        except ringdeck.ShortRun:
            if "long" in retried:
                raise
            retried.append("long")
            sweep = sweep.longer()
            continue
        if hertz.max() > sweep.fastest_hz:
            if "step" in retried:
                raise ValueError(f"band {sweep.band} outran its time step twice")
            retried.append("step")
            sweep = sweep.finer(STEP_MARGIN * hertz.max())
            continue
        return hertz, raw


def expected_after(hertz):
    """Slowest and fastest frequencies expected of the band after one whose sweep gave hertz."""
    hertz = np.asarray(hertz, dtype=float)
    return hertz * NEIGHBOUR_SHARE, float(hertz.max())


def expected_before(hertz):
    """Slowest and fastest frequencies expected of the band before one whose sweep gave hertz."""
    hertz = np.asarray(hertz, dtype=float)
    return hertz, float(hertz.max()) / NEIGHBOUR_SHARE


def sweep_every_band(corner, folder, workers=1, run=None):
    """{band: (model.Ring, raw)} of every band. A short run of FIRST_BAND at the lowest vctrl, its
    fastest, sized from the prior, sizes FIRST_BAND's sweep; the bands above it are each swept from
    the band before, and those below each from the band after, the two chains side by side when
    workers allow."""
    anchor = Sweep(FIRST_BAND, np.array(FIRST_SLOWEST_MHZ[:1]) * 1e6, FIRST_FASTEST_HZ, volts=SWEEP_VOLTS[:1])
    fastest = float(swept_hertz(corner, anchor, folder, f"ring_band{FIRST_BAND}_anchor", run)[0][0])
    first = Sweep(FIRST_BAND, fastest * np.array(FIRST_SHAPE_LOW), STEP_MARGIN * fastest)
    found = {FIRST_BAND: swept(corner, first, folder, f"ring_band{FIRST_BAND}", run)}

    def chain(bands, expect):
        before = found[FIRST_BAND][0].hertz
        for band in bands:
            found[band] = swept(corner, Sweep(band, *expect(before)), folder, f"ring_band{band}", run)
            before = found[band][0].hertz

    chains = [(range(FIRST_BAND + 1, len(BANDS)), expected_after), (range(FIRST_BAND - 1, -1, -1), expected_before)]
    with ThreadPoolExecutor(max(1, min(workers, 2))) as pool:
        for future in [pool.submit(chain, *arguments) for arguments in chains]:
            future.result()
    return {band: found[band] for band in BANDS}


def expected_from_screen(hertz_at_vmid):
    """Slowest and fastest frequencies expected over a band's sweep from its screen reading."""
    return hertz_at_vmid * np.array(SHAPE_LOW), hertz_at_vmid * SHAPE_HIGH


def screen_deck(corner, n):
    """The analog top with vctrl at VMID, injection off, the band code stepping 0 to 7."""
    bits = {name: [(0, 0)] for name in ("b0", "b1", "b2")}
    for band in BANDS:
        at = SWEEP_START + band * SCREEN_STEP
        for bit, name in enumerate(("b0", "b1", "b2")):
            level, before = (band >> bit) & 1, bits[name][-1][1]
            if level != before:
                bits[name] += [(at, before), (at + 0.1e-9, level)]
    stop = SWEEP_START + len(BANDS) * SCREEN_STEP
    controls = dict(align=[(0, 1), (LAUNCH - 3e-9, 1), (LAUNCH - 2.9e-9, 0)], inj_en=0, cp_en=0, **bits)
    return mdll_deck(
        corner, "band screen", band=0, n=n, trim=16, controls=controls,
        extra=f"vhold hold 0 {VMID}\nrhold hold vctrl 100",
        tran=f".tran {SWEEP_MAX_STEP:.1e} {stop:.4e} 0 {SWEEP_MAX_STEP:.1e}",
        saves=["v(xmdll.ph0)"],
    )


def screen_table(raw, vring):
    """Ring frequency of each band at VMID. A band too slow for three edges in its step reads as the
    bound that its edges give, far below any band that can run at N f_ref."""
    edges = measure.crossings(raw["time"], raw["v(xmdll.ph0)"], vring / 2, "rise")
    hertz = []
    for band in BANDS:
        start = SWEEP_START + band * SCREEN_STEP
        inside = edges[(edges >= start + SCREEN_SETTLE) & (edges <= start + SCREEN_STEP)]
        if len(inside) < 3:
            hertz.append(len(inside) / (SCREEN_STEP - SCREEN_SETTLE))
        else:
            hertz.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(hertz)


class Screened:
    """A band read at VMID alone, as the band search reads it."""

    def __init__(self, hertz):
        self.hertz_at_vmid = float(hertz)

    def frequency(self, volts):
        if not np.isclose(volts, VMID):
            raise ValueError(f"a screened band is read at {VMID} V only, not {volts} V")
        return self.hertz_at_vmid


def sweep_table(raw, vring):
    t, ph0 = raw["time"], raw["v(xmdll.ph0)"]
    edges = measure.crossings(t, ph0, vring / 2, "rise")
    hertz = []
    for index, volts in enumerate(SWEEP_VOLTS):
        start = SWEEP_START + index * SWEEP_STEP
        inside = edges[(edges >= start + SWEEP_SETTLE) & (edges <= start + SWEEP_STEP)]
        if len(inside) < 3:
            raise ValueError(f"ring gave {len(inside)} edges at vctrl {volts} V")
        hertz.append((len(inside) - 1) / (inside[-1] - inside[0]))
    return np.array(hertz)


def trim_deck(corner, v_lock, code, skew=0.0):
    """Detector and pump with the feedback edge skew after the reference, vctrl held at the lock point."""
    fb_at = 2e-9 + skew
    lines = [
        f"pump and detector, trim {code}, skew {skew * 1e12:.0f} ps",
        spice.preamble(),
        "vdd vdd_pin 0 {vdd}",
        "rvdd vdd_pin vdd18 0.5",
        "vring vreg 0 {vring}",
        f"vin inp_drive 0 pulse(0 {{vring}} 2n 60p 60p 4.94n {T_REF:.4e})",
        f"vinb inn_drive 0 pulse({{vring}} 0 2n 60p 60p 4.94n {T_REF:.4e})",
        f"vfb fbp_drive 0 pulse(0 {{vring}} {fb_at:.4e} 60p 60p 4.94n {T_REF:.4e})",
        f"vfbb fbn_drive 0 pulse({{vring}} 0 {fb_at:.4e} 60p 60p 4.94n {T_REF:.4e})",
        "rrp inp_drive inp 100", "rrn inn_drive inn 100",
        "rfp fbp_drive fbp 100", "rfn fbn_drive fbn 100",
        "xtapref inp inn reftap vreg 0 tapbuf",
        "xtapfb fbp fbn fbtap vreg 0 tapbuf",
        "xpfd reftap fbtap en_v up upb dn dnb vreg 0 pfd",
        "xpump dn dnb up upb en t0 t1 t2 t3 t4 acq_up acq_dn ibias vctrl vdd18 0 cpump",
        "xbias en ibias ibias_ldo vmid vdd18 0 bias",
        "vibias ibias_ldo vdd18 0",
        "ven_v en_v 0 {vring}",
        f"vhold vctrl 0 {v_lock:.4f}",
    ]
    levels = dict(bits("t", 5, code), en=1, acq_up=0, acq_dn=0)
    for name, level in levels.items():
        lines.append(logic(name, level * corner.vdd))
    stop = TRIM_CYCLES * T_REF + 1e-9
    lines += [".options method=trap", ".save i(vhold)", f".tran 2p {stop:.4e} 0 5p", ".end"]
    return "\n".join(lines) + "\n"


def pump_dc_deck(corner, v_lock, direction, acquisition=False):
    on = (int(direction == "up"), int(direction == "dn"))
    (up, dn), (acq_up, acq_dn) = ((0, 0), on) if acquisition else (on, (0, 0))
    lines = [
        f"pump {direction} current",
        spice.preamble(),
        "vdd vdd18 0 {vdd}",
        f"vup up 0 {up * corner.vring}", f"vupb upb 0 {(1 - up) * corner.vring}",
        f"vdn dn 0 {dn * corner.vring}", f"vdnb dnb 0 {(1 - dn) * corner.vring}",
        "xpump up upb dn dnb en t0 t1 t2 t3 t4 acq_up acq_dn ibias vctrl vdd18 0 cpump",
        "xbias en ibias ibias_ldo vmid vdd18 0 bias",
        "vibias ibias_ldo vdd18 0",
        f"vhold vctrl 0 {v_lock:.4f}",
    ]
    levels = dict(bits("t", 5, 16), en=1, acq_up=acq_up, acq_dn=acq_dn)
    for name, level in levels.items():
        lines.append(logic(name, level * corner.vdd))
    lines += [".save i(vhold)", ".tran 0.1n 20n", ".end"]
    return "\n".join(lines) + "\n"


def regulator_deck(load_amps):
    """Regulator and bias from en, loaded as the ring loads it; vreg settling for the lock-time model."""
    return "\n".join([
        "regulator start-up",
        spice.preamble(),
        "vdd vdd_pin 0 {vdd}",
        "rvdd vdd_pin vdd18 0.5",
        f"ven en_drive 0 pwl(0 0 {REGULATOR_EN:.3e} 0 {REGULATOR_EN + 100e-12:.4e} {{vdd}})",
        "ren en_drive en 1k",
        "xbias en ibias_cp ibias_ldo vmid vdd18 0 bias",
        "vibias ibias_cp vdd18 0",
        "xldo en ibias_ldo vreg vdd18 0 ldo",
        f"rload vreg 0 {{vring / {load_amps:.4e}}}",
        ".options method=trap",
        ".save v(vreg)",
        f".tran 1n {REGULATOR_STOP:.3e} 0 2n",
        ".end",
    ]) + "\n"


def regulator_settle(raw, vring):
    """Time from en until vreg stays within REGULATOR_BAND of its final value, and that final value."""
    t, v = raw["time"], raw["v(vreg)"]
    final = float(np.mean(v[t >= REGULATOR_STOP - 0.5e-6]))
    if not abs(final - vring) < 0.05 * vring:
        raise ValueError(f"regulator settles at {final:.3f} V, not near {vring:.3f} V")
    outside = np.flatnonzero(np.abs(v - final) > REGULATOR_BAND)
    if len(outside) == 0 or t[outside[-1]] < REGULATOR_EN:
        raise ValueError("vreg never left its final value, so the regulator did not start from en")
    return t[outside[-1]] - REGULATOR_EN, final


def filter_deck():
    return "\n".join([
        "loop capacitor",
        spice.preamble(),
        "vdd vdd18 0 {vdd}",
        "vpreset preset 0 0",
        "vmid vmid 0 0.75",
        "icharge 0 vctrl pulse(0 10u 1n 10p 10p 20n 100n)",
        "xfilter vctrl preset vmid 0 lfilter",
        ".ic v(vctrl)=0.3",
        ".save v(vctrl)",
        ".tran 10p 25n",
        ".end",
    ]) + "\n"


class Characterisation:
    """The corner's blocks as the model needs them. every_band sweeps all eight bands (the model's
    fits, every lock point, the div count), each band's windows sized from its neighbour's sweep;
    otherwise a band screen at VMID stands for the band search and only the band that the loop
    uses is swept, its windows sized from its screen reading. skews adds detector errors to the
    gain run, for a pump table."""

    def __init__(self, corner, n=N_LOOP, every_band=True, skews=()):
        self.corner, self.n = corner, n
        folder = corner.folder / "blocks"
        workers = MODEL_WORKERS if every_band else WORKERS
        jobs = [(filter_deck(), folder, "filter"), (regulator_deck(RING_LOAD), folder, "regulator")]
        if not every_band:
            jobs.append((screen_deck(corner, n), folder, "band_screen"))
        raws = spice.run_many(jobs, workers=workers)
        charge = spice.read_raw(raws[0])
        t, v = charge["time"], charge["v(vctrl)"]
        self.c = 10e-6 * 20e-9 / (np.interp(22e-9, t, v) - np.interp(1e-9, t, v))
        self.regulator_settle, self.vreg = regulator_settle(spice.read_raw(raws[1]), corner.vring)
        self.rings, self.div_error = {}, {}
        if every_band:
            for band, (ring, raw) in sweep_every_band(corner, folder, workers).items():
                self.rings[band] = ring
                self.div_error[band] = div_count_error(raw, corner.vring)
            self.band = choose_band(self.rings, n)
        else:
            self.screen = screen_table(spice.read_raw(raws[2]), corner.vring)

            def curve(band):
                if band not in self.rings:
                    sweep = Sweep(band, *expected_from_screen(self.screen[band]))
                    self.rings[band], _ = swept(corner, sweep, folder, f"ring_band{band}")
                return self.rings[band]

            self.band = choose_band({band: Screened(hertz) for band, hertz in zip(BANDS, self.screen)}, n, curve)
        self.v_lock = model.lock_point(self.params(n, self.band, I_CP_PLAN))
        up, dn, acq_up, acq_dn = spice.run_many([
            (pump_dc_deck(corner, self.v_lock, "up"), folder, "pump_up"),
            (pump_dc_deck(corner, self.v_lock, "dn"), folder, "pump_dn"),
            (pump_dc_deck(corner, self.v_lock, "up", acquisition=True), folder, "acquire_up"),
            (pump_dc_deck(corner, self.v_lock, "dn", acquisition=True), folder, "acquire_dn"),
        ], workers=workers)
        self.i_up = steady(spice.read_raw(up), "i(vhold)")
        self.i_dn = -steady(spice.read_raw(dn), "i(vhold)")
        if not (self.i_up > 0 and self.i_dn > 0):
            raise ValueError(f"pump currents have the wrong sign, up {self.i_up:g} A, dn {self.i_dn:g} A")
        # acquisition moves vctrl up with acq_up; the pump's own up discharges it (negative ring gain)
        self.i_acq_up = steady(spice.read_raw(acq_up), "i(vhold)")
        self.i_acq_dn = -steady(spice.read_raw(acq_dn), "i(vhold)")
        if not (self.i_acq_up > 0 and self.i_acq_dn > 0):
            raise ValueError(f"acquisition currents have the wrong sign, up {self.i_acq_up:g} A, dn {self.i_acq_dn:g} A")

        def charge(code):
            return trim_charge(spice.read_raw(spice.run(trim_deck(corner, self.v_lock, code), folder, f"trim{code}")))

        self.trim, self.trim_charge = trim_search(charge)

        # pump current as the loop sees it: charge per cycle against detector error. Each skew has
        # a run of its own: with the skew changing from cycle to cycle the charges read 1 to 2 % larger.
        skews = [GAIN_SKEW, -GAIN_SKEW] + [float(skew) for skew in skews]
        raws = spice.run_many([(trim_deck(corner, self.v_lock, self.trim, skew), folder, f"gain_skew{round(skew * 1e12)}")
                               for skew in skews], workers=workers)
        self.skew_charges = {skew: trim_charge(spice.read_raw(raw)) for skew, raw in zip(skews, raws)}
        self.gain_charges = {GAIN_SKEW: self.skew_charges[GAIN_SKEW], -GAIN_SKEW: self.skew_charges[-GAIN_SKEW]}
        self.i_cp = (self.gain_charges[-GAIN_SKEW] - self.gain_charges[GAIN_SKEW]) / (2 * GAIN_SKEW)
        if not self.i_cp > 0:
            raise ValueError(f"detector and pump give charge of the wrong sign, {self.i_cp:g} A")
        # residual charge of the trimmed pump, as the detector error it stands for
        self.offset = -self.trim_charge / self.i_cp

    def params(self, n, band, i_cp=None):
        return model.LoopParams(n=n, f_ref=F_REF, i_cp=self.i_cp if i_cp is None else i_cp, c=self.c,
                                ring=self.rings[band])


def steady(raw, name):
    t, values = raw["time"], raw[name]
    late = t >= t[-1] / 2
    return float(np.mean(values[late]))


def div_count_error(raw, vring):
    """Ring cycles between div edges with injection off, largest distance from N."""
    t = raw["time"]
    ring_edges = measure.crossings(t, raw["v(xmdll.ph0)"], vring / 2, "rise")
    div_edges = measure.crossings(t, raw["v(div)"], vring / 2, "rise")
    div_edges = div_edges[div_edges > SWEEP_START + SWEEP_SETTLE]
    if len(div_edges) < 3:
        raise ValueError(f"{len(div_edges)} div edges with injection off, the counter does not count")
    counts = np.diff(np.searchsorted(ring_edges, div_edges))
    return int(np.max(np.abs(counts - N_LOOP)))


def trim_charge(raw):
    """Net pump charge per reference cycle, positive into vctrl, over the cycles after the first."""
    t, current = raw["time"], raw["i(vhold)"]
    start, stop = T_REF, TRIM_CYCLES * T_REF
    return measure.average_power(t, current, 1.0, start, stop) * T_REF


def trim_search(charge, bits=5, line=TRIM_LINE):
    """The code whose residual charge lies nearer zero of the two around its sign change; the charge
    rises with the code. The line through two codes gives a first code, and the search walks from
    there to the sign change, so a charge that is not quite linear costs a run or two more."""
    measured = {}
    top = (1 << bits) - 1

    def at(trial):
        if trial not in measured:
            measured[trial] = charge(trial)
            if not np.isfinite(measured[trial]):
                raise ValueError(f"trim code {trial} gives no charge reading")
        return measured[trial]

    low, high = line
    if not at(high) > at(low):
        raise ValueError(f"residual charge does not rise from trim code {low} to {high}")
    code = int(np.clip(np.rint(low - at(low) * (high - low) / (at(high) - at(low))), 0, top))
    for _ in range(top + 1):
        step = -1 if at(code) > 0 else 1
        other = code + step
        if not 0 <= other <= top:
            return code, at(code)
        if (at(other) > 0) != (at(code) > 0):
            below, above = sorted((code, other))
            chosen = above if abs(at(above)) < abs(at(below)) else below
            return chosen, at(chosen)
        code = other
    raise ValueError("trim search did not end")


def band_search(rings, n, vmid=VMID):
    """Band bits from the sign of the count error at vmid, then the final code against its slower neighbour."""
    def error(band):
        return WINDOW_CYCLES * rings[band].frequency(vmid) / (n * F_REF) - WINDOW_CYCLES

    code = 0
    for bit in (4, 2, 1):
        if error(code + bit) >= 0:
            code += bit
    measured = [code] if code == max(BANDS) else [code, code + 1]
    chosen = min(measured, key=lambda band: abs(error(band)))
    return chosen, measured


def choose_band(rings, n, curve=None):
    """The band the search leaves, or the neighbour that acquisition moves to when the control range
    runs out. curve(band) gives a band's whole tuning curve where rings holds only its VMID reading."""
    curve = curve or rings.__getitem__
    chosen, _ = band_search(rings, n)
    target = n * F_REF
    ring = curve(chosen)
    if ring.hertz[-1] <= target <= ring.hertz[0]:
        candidates = [chosen]
    else:
        candidates = [chosen + 1 if target < ring.hertz[-1] else chosen - 1]
    for band in candidates:
        if band in rings:
            try:
                model.lock_point(model.LoopParams(n=n, ring=curve(band)))
                return band
            except ValueError:
                pass
    raise ValueError(f"neither band {chosen} nor the neighbour that acquisition tries locks at"
                     f" {target / 1e6:.0f} MHz within 0.3 .. 1.2 V")


def block_figures(blocks):
    """The figures of the corner's blocks that the model and loop benches both print."""
    return {
        "band": blocks.band,
        "vctrl_lock_v": blocks.v_lock,
        "i_cp_ua": blocks.i_cp * 1e6,
        "pump_mismatch_pct": (blocks.i_up - blocks.i_dn) / (blocks.i_up + blocks.i_dn) * 200,
        "trim_code": blocks.trim,
        "filter_pf": blocks.c * 1e12,
        "static_offset_ps": blocks.offset * 1e12,
        "i_acq_up_ua": blocks.i_acq_up * 1e6,
        "i_acq_dn_ua": blocks.i_acq_dn * 1e6,
        "regulator_settle_us": blocks.regulator_settle * 1e6,
    }


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def run(bench, measure_corner, *arguments):
    """measure_corner(corner, *arguments) at signoff's corner, recording the cpu time of its runs."""
    corner = Corner(bench)
    try:
        measure_corner(corner, *arguments)
    finally:
        spice.record_cpu(corner.folder)
