import importlib.util
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from milregmdll import measure, model, noise, spice  # noqa: E402

logic_spec = importlib.util.spec_from_file_location("logic_bench", Path(__file__).resolve().parent / "logic.py")
logic_bench = importlib.util.module_from_spec(logic_spec)
logic_spec.loader.exec_module(logic_bench)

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
# band screen: the analog top at VMID with the band code stepping, as the band search reads it
SCREEN_STEP = 8e-9
SCREEN_SETTLE = 2e-9
START_ERROR = -150e-12
SETTLED_ERROR = 2e-12
HOLD_CYCLES = 20
TRIM_CYCLES = 3
GAIN_SKEW = 40e-12
I_CP_PLAN = 90e-6
PUMP_DELAY_CYCLES = 4
VMID = 0.75
WINDOW_CYCLES = 64
LAUNCH = 10e-9
REGULATOR_EN = 0.1e-6
REGULATOR_STOP = 5e-6
REGULATOR_BAND = 2e-3
# large-signal parts of the loop bench's model: pump charge at these skews besides GAIN_SKEW, and
# decks with the pump off and vctrl held where the free ring runs these errors off per cycle
PUMP_SKEWS = (120e-12, 250e-12, 400e-12)
CARRY_ERRORS = (40e-12, abs(START_ERROR))
# a late error near half a ring period could be read against the wrong feedback edge
CARRY_CYCLES = 6
# ring, counter and taps as the regulator sees them
RING_LOAD = 2.5e-3
# logic power is not simulated yet: its budget stands in until the routed logic's power exists
LOGIC_BUDGET_W = 1.0e-3
# signoff gives each bench one core and runs eight side by side; more ngspice runs than cores
# tripled each run's cpu time in the whole run, so a bench runs one at a time unless told
WORKERS = int(os.environ.get("LOOP_WORKERS", "1"))
# the model bench starts after the others in the whole run and sets its end; by then cores are free
MODEL_WORKERS = int(os.environ.get("MODEL_WORKERS", "3"))


class Corner:
    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.vring = float(os.environ["SIGNOFF_VRING"])
            self.folder = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as missing:
            raise SystemExit(f"loop: ${missing.args[0]} is not set; run under signoff")


def logic(name, level):
    return f"v{name} {name}_drive 0 {level}\nr{name} {name}_drive {name} 1k\n"


def logic_pwl(name, points):
    text = " ".join(f"{t:.4e} {v:.4f}" for t, v in points)
    return f"v{name} {name}_drive 0 pwl({text})\nr{name} {name}_drive {name} 1k\n"


def bits(name, count, code):
    return [(f"{name}{bit}", (code >> bit) & 1) for bit in range(count)]


def mdll_deck(corner, title, *, band, n, trim, controls, extra, tran, saves):
    """Whole analog top at the corner; controls maps a logic input to a level or a pwl."""
    nsel0, nsel1 = NSEL[n]
    levels = dict(bits("b", 3, band) + bits("t", 5, trim))
    levels.update(nsel0=nsel0, nsel1=nsel1, en=1, acq_up=0, acq_dn=0, preset=0)
    levels.update(controls)
    lines = [title, spice.preamble(), f'.include "{ROOT / "blocks" / "ring.sp"}"',
             f'.include "{ROOT / "blocks" / "mdll.sp"}"']
    lines += [
        "* supplies, the ring rail with its regulator's output capacitance",
        "vdd vdd_pin 0 {vdd}",
        "rvdd vdd_pin vdd18 0.5",
        "vring vring_pin 0 {vring}",
        "rring vring_pin vreg 0.5",
        "cring vreg 0 200p",
        "* reference, real edges through a source impedance",
        f"vref ref_drive 0 pulse(0 {{vdd}} {LAUNCH:.4e} 100p 100p 4.9n {T_REF:.4e})",
        "rref ref_drive ref_in 50",
        "* logic outputs",
    ]
    for name, level in levels.items():
        if isinstance(level, list):
            lines.append(logic_pwl(name, [(t, v * corner.vdd) for t, v in level]))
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
    fits, every lock point, the div count); otherwise a band screen at VMID stands for the band
    search and only the band that the loop uses is swept."""

    def __init__(self, corner, n=N_LOOP, every_band=True):
        self.corner, self.n = corner, n
        folder = corner.folder / "blocks"
        workers = MODEL_WORKERS if every_band else WORKERS
        if every_band:
            jobs = [(ring_sweep_deck(corner, band), folder, f"ring_band{band}") for band in BANDS]
        else:
            jobs = [(screen_deck(corner, n), folder, "band_screen")]
        jobs += [(filter_deck(), folder, "filter"), (regulator_deck(RING_LOAD), folder, "regulator")]
        raws = spice.run_many(jobs, workers=workers)
        self.regulator_settle, self.vreg = regulator_settle(spice.read_raw(raws.pop()), corner.vring)
        charge = spice.read_raw(raws.pop())
        t, v = charge["time"], charge["v(vctrl)"]
        self.c = 10e-6 * 20e-9 / (np.interp(22e-9, t, v) - np.interp(1e-9, t, v))
        self.rings, self.div_error = {}, {}
        if every_band:
            for band, raw_path in zip(BANDS, raws):
                raw = spice.read_raw(raw_path)
                self.rings[band] = model.Ring(SWEEP_VOLTS, sweep_table(raw, corner.vring))
                self.div_error[band] = div_count_error(raw, corner.vring)
            self.band = choose_band(self.rings, n)
        else:
            screen = screen_table(spice.read_raw(raws.pop()), corner.vring)
            self.screen = screen

            def curve(band):
                if band not in self.rings:
                    raw = spice.run(ring_sweep_deck(corner, band), folder, f"ring_band{band}")
                    self.rings[band] = model.Ring(SWEEP_VOLTS, sweep_table(spice.read_raw(raw), corner.vring))
                return self.rings[band]

            self.band = choose_band({band: Screened(hertz) for band, hertz in zip(BANDS, screen)}, n, curve)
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

        # pump current as the loop sees it: charge per cycle against detector error
        late, early = (spice.read_raw(raw) for raw in spice.run_many([
            (trim_deck(corner, self.v_lock, self.trim, GAIN_SKEW), folder, "gain_late"),
            (trim_deck(corner, self.v_lock, self.trim, -GAIN_SKEW), folder, "gain_early"),
        ], workers=workers))
        self.gain_charges = {GAIN_SKEW: trim_charge(late), -GAIN_SKEW: trim_charge(early)}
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


def trim_search(charge, bits=5):
    """Successive approximation on the residual charge, which rises with the code; the code nearer zero of the last two."""
    code, measured = 0, {}

    def at(trial):
        if trial not in measured:
            measured[trial] = charge(trial)
            if not np.isfinite(measured[trial]):
                raise ValueError(f"trim code {trial} gives no charge reading")
        return measured[trial]

    for bit in reversed(range(bits)):
        if at(code + (1 << bit)) <= 0:
            code += 1 << bit
    top = (1 << bits) - 1
    if code < top and abs(at(code + 1)) < abs(at(code)):
        code += 1
    return code, at(code)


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


def lock_points(blocks):
    """Every (N, band, vctrl) the band search can leave: the band it chose and its neighbours, where they lock."""
    found = []
    for n in NSEL:
        chosen, _ = band_search(blocks.rings, n)
        for band in (chosen - 1, chosen, chosen + 1):
            if band not in blocks.rings:
                continue
            try:
                found.append((n, band, model.lock_point(blocks.params(n, band))))
            except ValueError:
                continue
    return found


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
        "power_mw": (analog + LOGIC_BUDGET_W) * 1e3,
        "power_analog_mw": analog * 1e3,
    }
    return figures, Trace(compared_edges, compared_errors, vctrl)


def step_agreement(corner, params, trace):
    """The model from the transistors' first compared error and vctrl, with their settled error as
    its offset: its largest difference from the transistors over their largest error."""
    fitted = replace(params, offset=trace.errors[-1])
    model_run = model.simulate(fitted, trace.vctrl[0], len(trace.errors), first_error=trace.errors[0])
    table = np.column_stack([np.arange(len(trace.errors)), trace.edges * 1e9, trace.errors * 1e12,
                             trace.vctrl, model_run.e * 1e12])
    np.savetxt(corner.folder / "lock.csv", table, delimiter=",", fmt="%.6g",
               header="cycle,t_ref_ns,error_ps,vctrl_v,model_error_ps", comments="")
    return np.max(np.abs(model_run.e - trace.errors)) / np.max(np.abs(trace.errors)) * 100


def pump_table(corner, blocks):
    """Pump charge against detector error at the lock point, up to large errors."""
    folder = corner.folder / "blocks"
    skews = [sign * skew for skew in PUMP_SKEWS for sign in (1, -1)]
    raws = spice.run_many([(trim_deck(corner, blocks.v_lock, blocks.trim, skew), folder,
                            f"pump_skew{round(skew * 1e12)}") for skew in skews], workers=WORKERS)
    charges = dict(zip(skews, (trim_charge(spice.read_raw(raw)) for raw in raws)))
    return charge_table(charges | blocks.gain_charges, blocks.trim_charge)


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
    controls = dict(align=[(0, 1), (LAUNCH - 3e-9, 1), (LAUNCH - 2.9e-9, 0)], inj_en=1, cp_en=0)
    stop = LAUNCH + (CARRY_CYCLES + 0.5) * T_REF
    return mdll_deck(corner, f"injection carry, vctrl {volts} V", band=blocks.band, n=blocks.n, trim=blocks.trim,
                     controls=controls, extra=f"vhold hold 0 {volts:.4f}\nrhold hold vctrl 100",
                     tran=f".tran {SWEEP_MAX_STEP:.1e} {stop:.4e} 0 {SWEEP_MAX_STEP:.1e}",
                     saves=["v(xmdll.reftap)", "v(xmdll.ph0)"])


def carry_errors(raw, vring, period):
    """Detector error at each reference edge after the launching one."""
    t = raw["time"]
    ref_edges = measure.crossings(t, raw["v(xmdll.reftap)"], vring / 2, "rise")
    fb_edges = measure.crossings(t, raw["v(xmdll.ph0)"], vring / 2, "rise")
    compared = ref_edges[ref_edges > LAUNCH + T_REF / 2]
    if len(compared) < 3:
        raise ValueError(f"{len(compared)} reference edges after the launch, too few")
    return measure.phase_errors(compared, fb_edges, period / 2)


def carry_table(runs, offset):
    """model.Table of the error that injection leaves into the next cycle, against the error, from
    pump-off runs [(errors, drift)]: each error less the free ring's drift of that cycle is what the
    one before it left."""
    before, left = [], []
    for errors, drift in runs:
        errors = np.asarray(errors) - offset
        before += list(errors[:-1])
        left += list(errors[1:] - drift)
    return model.Table(before, left)


def injection_carry(corner, blocks, offset):
    points = carry_points(blocks.rings[blocks.band], blocks.n)
    folder = corner.folder / "blocks"
    raws = spice.run_many([(carry_deck(corner, blocks, volts), folder, f"carry{index}")
                           for index, volts in enumerate(points)], workers=WORKERS)
    period = 1 / (blocks.n * F_REF)
    runs = [(carry_errors(spice.read_raw(raw), corner.vring, period), drift) for raw, drift in zip(raws, points.values())]
    return carry_table(runs, offset)


def model_figures(blocks, fit_path):
    points = lock_points(blocks)
    if not points:
        raise ValueError("no lock point at any N")
    bandwidths = [model.bandwidth_3db_hz(model.gain(blocks.params(n, band), v), F_REF) for n, band, v in points]
    figures = {"bw_min_mhz": min(bandwidths) / 1e6, "bw_max_mhz": max(bandwidths) / 1e6, "lock_points": len(points)}
    # cold start of the logic around the fitted model, worst over N; an N that does not lock
    # leaves lock_time_us unprinted, so that its row fails
    lock_times = {}
    for n in NSEL:
        try:
            lock_times[n] = logic_bench.lock_time_us(fit_path, n)
        except logic_bench.NoLock as missed:
            print(f"lock time: {missed}")
    if len(lock_times) == len(NSEL):
        figures["lock_time_us"] = max(lock_times.values())
    figures.update({f"lock_time_n{n}_us": value for n, value in lock_times.items()})
    return figures


def write_fit(blocks, path, **measured):
    """The corner's fitted model in the logic bench's fit format, for the lock-time run and the record."""
    fit = {
        "corner": blocks.corner.name,
        "bands": [{"vctrl": list(map(float, blocks.rings[band].volts)),
                   "frequency": list(map(float, blocks.rings[band].hertz))} for band in BANDS],
        "i_cp": float(blocks.i_cp),
        "c": float(blocks.c),
        "offset": float(blocks.offset),
        "settle": float(blocks.regulator_settle),
        "i_acq_up": float(blocks.i_acq_up),
        "i_acq_dn": float(blocks.i_acq_dn),
    }
    fit.update(measured)
    path.write_text(json.dumps(fit, indent=1) + "\n")


def noise_figures(corner, blocks):
    """Random jitter (an estimate from .noise and the impulse sensitivity through the model) and the rail sensitivity."""
    folder = corner.folder / "noise"
    hertz = blocks.n * F_REF
    # the supply sweep runs beside the two ISF runs
    workers = max(1, MODEL_WORKERS - 1)
    with ThreadPoolExecutor(1) as beside:
        supply = beside.submit(noise.supply_sensitivity, folder, band=blocks.band, vctrl=blocks.v_lock, hertz=hertz)
        ring = noise.isf(folder, band=blocks.band, vctrl=blocks.v_lock, hertz=hertz, workers=workers)
        sources = noise.noise_sources(folder, ring, band=blocks.band, vctrl=blocks.v_lock, trim=blocks.trim,
                                      workers=workers)
        supply = supply.result()
    estimate = noise.jitter_estimate(blocks.params(blocks.n, blocks.band), blocks.v_lock, ring, sources)
    figures = {
        "rj_rms_ps": estimate["rms_ps"],
        "rj_ring_white_ps": estimate["ring_white_ps"],
        "rj_ring_flicker_ps": estimate["ring_flicker_ps"],
        "rj_pump_ps": estimate["pump_ps"],
        "rj_accumulated_ps": estimate["accumulated_ps"],
        "isf_rms": estimate["gamma_rms"],
        "vreg_sensitivity_per_v": supply["per_volt"],
        "vreg_sensitivity_mhz_per_v": supply["hertz_per_volt"] / 1e6,
    }
    measured = {"jitter": estimate["accumulated_ps"] * 1e-12, "vreg_per_volt": supply["per_volt"]}
    return figures, measured


def report(figures):
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ValueError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def main(bench, n):
    corner = Corner()
    try:
        measure_corner(bench, corner, n)
    finally:
        spice.record_cpu(corner.folder)


def measure_corner(bench, corner, n):
    blocks = Characterisation(corner, n, every_band=bench == "model")
    fit_path = corner.folder / "fit.json"
    figures = {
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
    if bench == "model":
        figures["div_count_error"] = max(blocks.div_error.values())
        jitter, measured = noise_figures(corner, blocks)
        write_fit(blocks, fit_path, **measured)
        figures.update(jitter)
        figures.update(model_figures(blocks, fit_path))
    else:
        figures.update({f"screen_band{band}_mhz": hertz / 1e6 for band, hertz in enumerate(blocks.screen)})
        raw, params, g, compared = closed_loop(corner, blocks)
        figures.update(loop_gain=g, cycles=compared)
        transistors, trace = loop_figures(corner, raw, params, blocks.v_lock)
        figures.update(transistors)
        # the model of the step with the pump's large-signal charge and the carry that injection leaves
        params = replace(params, charge=pump_table(corner, blocks),
                         carry=injection_carry(corner, blocks, trace.errors[-1]))
        figures["step_error_pct"] = step_agreement(corner, params, trace)
    report(figures)


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3) or sys.argv[1] not in ("model", "loop") or sys.argv[2:] not in ([], ["5"], ["6"], ["7"]):
        raise SystemExit("usage: loop.py model|loop [5|6|7]")
    try:
        main(sys.argv[1], int(sys.argv[2]) if len(sys.argv) == 3 else N_LOOP)
    except (spice.SpiceError, logic_bench.BenchError, ValueError) as error:
        raise SystemExit(f"loop: {error}")
