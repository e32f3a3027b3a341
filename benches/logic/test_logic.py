import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

from harness import (
    ADDRESS_CONTROL, ADDRESS_COUNT, ADDRESS_N, ADDRESS_RESTARTS, ADDRESS_WINDOWS, FITS, STATES, T_REF_PS, WINDOW, Bench, band_after_search,
    check_clean, check_launched, check_lock, cold_start, model, plant, scaled, summary,
)

HALF_STEP_OFFSET = 5.5 * plant.TRIM_STEP
HOLD_CYCLES = 10_000
# 3.75 ps a microsecond: the trim follows for a while, then runs out of reach
DRIFT = plant.TRIM_STEP / 1e-6
# a trim that moves every other window moves about 150 times in 10,000 cycles
TRIM_MOVES_LIMIT = 8
HOLD_SETTLE = 3000
# the rule's wait: a held move is tried again after 4096 held windows of 32 cycles
HOLD_WAIT_CYCLES = 4096 * 32
# the nearer-code cases: null between codes 21 and 22, share of cycles in lock at the nearer code
NEARER_BASE = 21
NEARER_CYCLES = 3000
NEARER_SHARE = 0.9
# noise seeds of the slow drift after a hold, taken in order
DRIFT_SEEDS = range(1, 7)


def fit(corner):
    return plant.load_fit(FITS[corner])


def trim_moves(records):
    trims = [r["controls"].trim for r in records]
    return sum(1 for a, b in zip(trims, trims[1:]) if a != b)


def null_code(p, t):
    """Trim code, as a real number, at which the pump's offset is zero at time t."""
    return plant.TRIM_NOMINAL + p.offset(t, plant.TRIM_NOMINAL) / plant.TRIM_STEP


def write_figure(name, value):
    path = os.environ.get("LOGIC_FIGURES")
    if not path:
        return
    path = Path(path)
    figures = json.loads(path.read_text()) if path.is_file() else {}
    figures[name] = value
    path.write_text(json.dumps(figures))


def fail_on(failures, dut):
    for failure in failures:
        dut._log.error(failure)
    assert not failures, "; ".join(failures)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss", "ff"], n=[5, 6, 7])
async def lock(dut, corner, n):
    """cold start to lock at each N with each corner's fit"""
    chosen = fit(corner)
    bench = await cold_start(dut, chosen, n)
    failures = []
    check_lock(bench, chosen, n, failures)
    if bench.locked_at is not None:
        await bench.run(300)
        if any(r["lock"] == 0 for r in bench.trace[bench.locked_at + 1:]):
            failures.append("lock dropped within 300 cycles")
        check_clean(bench, failures)
    dut._log.info(summary(bench, chosen, n))
    fail_on(failures, dut)


@cocotb.test()
async def band_unreachable(dut):
    """no band reaches the target: band_err, injection and pump never on"""
    failures = []
    for factor, n in [(0.3, 5), (3.0, 7)]:
        chosen = scaled(fit("tt"), factor)
        bench = await cold_start(dut, chosen, n, max_cycles=4000)
        last = bench.trace[-1]
        dut._log.info(f"ring x{factor} at N {n}: band_err {last['band_err']} band {last['controls'].band} "
                      f"state {STATES.get(last['state'])} after {len(bench.trace)} cycles")
        if not last["band_err"]:
            failures.append(f"ring x{factor} at N {n}: band_err not set in {len(bench.trace)} cycles")
        if any(r["controls"].inj_en or r["controls"].cp_en or r["lock"] for r in bench.trace):
            failures.append(f"ring x{factor} at N {n}: injection, pump or lock turned on")
        reach = [r["vctrl"] for r in bench.trace if not r["controls"].preset]
        if not reach or (min(reach) > 0.301 and max(reach) < 1.199):
            failures.append(f"ring x{factor} at N {n}: acquisition never reached the compliance")
        await bench.run(500)
        if any(r["controls"].inj_en or r["controls"].cp_en for r in bench.trace) or not bench.trace[-1]["band_err"]:
            failures.append(f"ring x{factor} at N {n}: band_err not held with injection off")
        check_clean(bench, failures)
    fail_on(failures, dut)


@cocotb.test()
async def acquisition_neighbour(dut):
    """the chosen band cannot reach the target within 0.3 to 1.2 V: the adjacent band is tried and locks"""
    from dataclasses import replace

    base = fit("tt")
    # band 3 stays nearest to 600 MHz at vmid but never comes within two counts of it
    narrow = model.Ring([0.3, 0.75, 1.2], [645e6, 635e6, 625e6])
    chosen = replace(base, rings=base.rings[:3] + (narrow,) + base.rings[4:])
    bench = await cold_start(dut, chosen, 6, max_cycles=4000)
    failures = []
    check_lock(bench, chosen, 6, failures)
    searched, final = band_after_search(bench), bench.trace[-1]["controls"].band
    dut._log.info(f"band search kept {searched}, locked in {final}; " + summary(bench, chosen, 6))
    if (searched, final) != (3, 4):
        failures.append(f"band search kept {searched} and lock came in {final}, want 3 then 4")
    fail_on(failures, dut)


@cocotb.test()
async def start_phases(dut):
    """injection enabled at 16 ring phases: realignment makes every start clean"""
    failures, phases = [], []
    chosen = fit("tt")
    for index in range(16):
        bench = await cold_start(dut, chosen, 6, phase_at_align=index / 16)
        phases.append(round(float(bench.plant.align_phases[0]), 3) if bench.plant.align_phases else None)
        case = []
        check_lock(bench, chosen, 6, case)
        failures += [f"start phase {index}/16: {failure}" for failure in case]
    dut._log.info(f"16 start phases; ring phase at align, in div periods: {phases}")
    if None in phases or any(abs(phase - index / 16) > 1e-3 for index, phase in enumerate(phases)):
        failures.append(f"the 16 runs did not reach align at 16 ring phases: {phases}")
    fail_on(failures, dut)


async def div_clock(dut, period_ps, phase_ps, stop):
    await RisingEdge(dut.ref_clk)
    start = get_sim_time("ps") + phase_ps
    edge = 0
    while not stop:
        rise = round(start + edge * period_ps)
        now = get_sim_time("ps")
        if rise > now:
            await Timer(rise - now, unit="ps")
        dut.div.value = 1
        await Timer(round(period_ps / 2), unit="ps")
        dut.div.value = 0
        edge += 1


async def window_counts(dut, period_ps, phase_ps, windows=4):
    """hold mode: div from a clock, count windows read back through the registers"""
    bench = Bench(dut)
    await bench.start()
    await bench.run(3)
    bench.write(ADDRESS_CONTROL, 1)
    await bench.run(260)
    stop = []
    cocotb.start_soon(div_clock(dut, period_ps, phase_ps, stop))
    # the div counter leaves reset on the second div edge, so the first window after div starts is short
    await bench.run(3 * WINDOW)
    counts, seen = [], None
    while len(counts) < windows:
        before = await bench.read(ADDRESS_WINDOWS)
        count = await bench.read(ADDRESS_COUNT)
        after = await bench.read(ADDRESS_WINDOWS)
        if before == after and before != seen:
            seen = before
            counts.append(count)
    stop.append(1)
    await Timer(round(2 * period_ps), unit="ps")
    state = STATES.get(bench.status >> 4)
    return counts, state


@cocotb.test()
async def div_at_reference(dut):
    """div phase-locked to the reference at 16 phases counts 64 every window"""
    failures = []
    for index in range(16):
        counts, state = await window_counts(dut, T_REF_PS, index * T_REF_PS // 16)
        dut._log.info(f"div at f_ref, phase {index}/16: counts {counts} ({state})")
        if state != "hold" or any(c != WINDOW for c in counts):
            failures.append(f"phase {index}/16: counts {counts} in state {state}, want {WINDOW}")
    fail_on(failures, dut)


@cocotb.test()
@cocotb.parametrize(mhz=[84, 116, 300])
async def div_off_reference(dut, mhz):
    """div at 84 and 116 MHz and at three times the reference"""
    failures = []
    expected = WINDOW * mhz / 100
    counts, state = await window_counts(dut, 1e6 / mhz, 1234, windows=6)
    dut._log.info(f"div at {mhz} MHz: counts {counts}, expected {expected:.2f} a window")
    if state != "hold" or any(abs(c - expected) >= 1 for c in counts):
        failures.append(f"{mhz} MHz: counts {counts}, want {expected:.2f} within 1")
    if abs(sum(counts) - expected * len(counts)) > 1:
        failures.append(f"{mhz} MHz: {sum(counts)} edges over {len(counts)} windows, want {expected * len(counts):.1f}")
    fail_on(failures, dut)


@cocotb.test()
@cocotb.parametrize(corner=["ss", "ff"])
async def lock_held_with_noise(dut, corner):
    """10,000 cycles in lock with jitter and a half-step trim residual"""
    from dataclasses import replace

    chosen = replace(fit(corner), offset=HALF_STEP_OFFSET)
    bench = await cold_start(dut, chosen, 7, noise=True, seed=11)
    failures = []
    check_lock(bench, chosen, 7, failures)
    if bench.locked_at is not None:
        start = len(bench.trace)
        await bench.run(HOLD_CYCLES)
        held = bench.trace[start:]
        trims = [r["controls"].trim for r in held]
        moves = sum(1 for a, b in zip(trims, trims[1:]) if a != b)
        dut._log.info(f"{corner}: {HOLD_CYCLES} cycles held, trim {min(trims)} .. {max(trims)}, {moves} moves")
        unlocked = sum(1 for r in held if not r["lock"])
        if unlocked:
            failures.append(f"lock low in {unlocked} of {HOLD_CYCLES} cycles")
        if any(r["lost"] or r["slip"] for r in held):
            failures.append("loss of lock or slip flagged with a half-step residual")
        check_clean(bench, failures)
    dut._log.info(summary(bench, chosen, 7))
    fail_on(failures, dut)


@cocotb.test()
async def trim_hold(dut):
    """ss fit with jitter, null halfway between two codes: the trim settles on one code in 10,000 cycles"""
    from dataclasses import replace

    chosen = replace(fit("ss"), offset=HALF_STEP_OFFSET)
    bench = await cold_start(dut, chosen, 7, noise=True, seed=11)
    failures = []
    check_lock(bench, chosen, 7, failures)
    moves = None
    try:
        if bench.locked_at is not None:
            start = len(bench.trace)
            await bench.run(HOLD_CYCLES)
            held = bench.trace[start - 1:]
            moves = trim_moves(held)
            trims = [r["controls"].trim for r in held]
            dut._log.info(f"ss, null at code {null_code(bench.plant, 0.0):.2f}: {moves} trim moves in {HOLD_CYCLES} "
                          f"cycles, trim {min(trims)} .. {max(trims)}, {trims[-1]} at the end")
            if moves > TRIM_MOVES_LIMIT:
                failures.append(f"{moves} trim moves in {HOLD_CYCLES} cycles, at most {TRIM_MOVES_LIMIT}")
            if any(not r["lock"] or r["lost"] or r["slip"] for r in held[1:]):
                failures.append("lock low, lost or slip while the trim was held")
            check_clean(bench, failures)
    finally:
        write_figure("trim_moves", moves)
    fail_on(failures, dut)


@cocotb.test()
async def hold_retry_after_wait(dut):
    """ss fit with jitter, null halfway: a held move is tried again once the long wait has run out"""
    from dataclasses import replace

    chosen = replace(fit("ss"), offset=HALF_STEP_OFFSET)
    bench = await cold_start(dut, chosen, 7, noise=True, seed=11)
    failures = []
    check_lock(bench, chosen, 7, failures)
    if bench.locked_at is not None:
        start = len(bench.trace)
        await bench.run(HOLD_WAIT_CYCLES + 20_000)
        held = bench.trace[start - 1:]
        moves = [(b["k"], a["controls"].trim, b["controls"].trim) for a, b in zip(held, held[1:])
                 if a["controls"].trim != b["controls"].trim]
        gaps = [(m2[0] - m1[0], m1, m2) for m1, m2 in zip(moves, moves[1:])]
        long_gaps = [g for g in gaps if g[0] > HOLD_WAIT_CYCLES // 2]
        dut._log.info(f"{len(moves)} trim moves in {len(held) - 1} cycles; gaps over {HOLD_WAIT_CYCLES // 2} cycles: "
                      + ", ".join(f"{g} cycles from {m1[1]}->{m1[2]} to {m2[1]}->{m2[2]}" for g, m1, m2 in long_gaps))
        if len(long_gaps) != 1:
            failures.append(f"{len(long_gaps)} holds longer than {HOLD_WAIT_CYCLES // 2} cycles, want one")
        else:
            gap, before, after = long_gaps[0]
            if not HOLD_WAIT_CYCLES <= gap <= HOLD_WAIT_CYCLES + 4 * 32:
                failures.append(f"held move tried again after {gap} cycles, want 4096 to 4100 windows")
            if after[1:] != before[1:][::-1]:
                failures.append(f"the move after the wait is {after[1]}->{after[2]}, not the held move {before[2]}->{before[1]}")
        if any(not r["lock"] or r["lost"] or r["slip"] for r in held[1:]):
            failures.append("lock low, lost or slip while the trim was held")
        check_clean(bench, failures)
    fail_on(failures, dut)


async def hold_then_drift(dut, rate, seed):
    """ss fit with jitter, null halfway: 3000 cycles in lock, then a drift toward the held move; the failures"""
    from dataclasses import replace

    chosen = replace(fit("ss"), offset=HALF_STEP_OFFSET)
    bench = await cold_start(dut, chosen, 7, noise=True, seed=seed)
    failures = []
    check_lock(bench, chosen, 7, failures)
    if bench.locked_at is not None:
        await bench.run(HOLD_SETTLE)
        p = bench.plant
        settled = bench.trace[-HOLD_SETTLE // 2:]
        code = settled[-1]["controls"].trim
        if trim_moves(settled):
            failures.append(f"trim not held in the last {HOLD_SETTLE // 2} cycles before the drift")
        # toward the neighbour that the hold bars
        sign = 1 if null_code(p, 0.0) > code else -1
        p.drift_start = p.k / p.f_ref
        p.offset_drift = sign * rate * DRIFT
        start = len(bench.trace)
        lag = 0.0
        for _ in range(round(3000 / rate)):
            record = await bench.cycle()
            if not record["lock"]:
                break
            null = null_code(p, (p.k - 1) / p.f_ref)
            if 0.0 <= null <= 31.0:
                lag = max(lag, sign * (null - record["controls"].trim))
        else:
            record = None
        held = bench.trace[start:]
        reach = max(r["controls"].trim for r in held) if sign > 0 else min(r["controls"].trim for r in held)
        if record is None:
            failures.append("lock held through the drift")
        else:
            await bench.run(10)
            last = bench.trace[-1]
            dut._log.info(f"seed {seed}: held at {code}, drift {sign * rate:+.2f} codes a microsecond: lock dropped "
                          f"{record['k'] - held[0]['k']} cycles after the drift began, trim reached {reach}, largest lag "
                          f"{lag:.2f} codes, lost {last['lost']} slip {last['slip']}, state {STATES.get(last['state'])}")
            if reach != (31 if sign > 0 else 0):
                failures.append(f"trim reached only {reach} before the loss")
            if lag > 2.0:
                failures.append(f"trim {lag:.2f} codes behind the null, more than 2")
            if not last["lost"] or last["slip"]:
                failures.append(f"lost {last['lost']} and slip {last['slip']}, want loss of lock at the end of reach")
            if last["state"] not in (1, 8):
                failures.append(f"no restart at band search (state {STATES.get(last['state'])})")
        check_clean(bench, failures)
    return failures


@cocotb.test()
@cocotb.parametrize(rate=[0.25, 1.0])
async def drift_after_hold(dut, rate):
    """ss fit with jitter, null halfway: once the trim is held, a drift toward the held move is followed to the end of reach"""
    fail_on(await hold_then_drift(dut, rate, 11), dut)


@cocotb.test()
async def drift_after_hold_seeds(dut):
    """the slow drift after a hold at six noise seeds: the hold stands before the drift and the drift is followed"""
    failures = []
    for seed in DRIFT_SEEDS:
        failures += [f"seed {seed}: {failure}" for failure in await hold_then_drift(dut, 0.25, seed)]
    fail_on(failures, dut)


@cocotb.test()
async def drift_loses_lock(dut):
    """a slow offset drift: trim follows to the end of its reach, then loss of lock"""
    chosen = fit("tt")
    bench = await cold_start(dut, chosen, 7)
    failures = []
    check_lock(bench, chosen, 7, failures)
    if bench.locked_at is not None:
        bench.plant.drift_start = bench.plant.k / bench.plant.f_ref
        bench.plant.offset_drift = DRIFT
        start = len(bench.trace)
        record = await bench.run(4000, until=lambda r: r["lock"] == 0)
        held = bench.trace[start:]
        top = max(r["controls"].trim for r in held)
        if record is None:
            failures.append("lock held through 4000 cycles of drift")
        else:
            await bench.run(10)
            dut._log.info(f"lock lost {record['k'] - bench.locked_at} cycles after the drift began, trim reached {top}, "
                          f"lost {bench.trace[-1]['lost']}, state {STATES.get(bench.trace[-1]['state'])}")
            if top != 31:
                failures.append(f"trim reached only {top} before the loss")
            if not bench.trace[-1]["lost"]:
                failures.append("lock dropped without the lost flag")
            if bench.trace[-1]["state"] not in (1, 8):
                failures.append(f"no restart at band search (state {STATES.get(bench.trace[-1]['state'])})")
        check_clean(bench, failures)
    fail_on(failures, dut)


@cocotb.test()
async def frequency_step_loses_lock(dut):
    """the ring steps 10 % fast in lock: injection is lost, the count flags loss of lock and the loop relocks"""
    chosen = fit("tt")
    bench = await cold_start(dut, chosen, 7)
    failures = []
    check_lock(bench, chosen, 7, failures)
    if bench.locked_at is not None:
        bench.plant.drift_start = (bench.plant.k + 1) / bench.plant.f_ref
        bench.plant.frequency_step = 0.1
        dropped = bench.plant.dropped
        start = len(bench.trace)
        record = await bench.run(1000, until=lambda r: r["lock"] == 0)
        await bench.run(10)
        last = bench.trace[-1]
        if record is None:
            failures.append("lock held through 1000 cycles after the step")
        else:
            dut._log.info(f"lock dropped {record['k'] - bench.trace[start]['k']} cycles after the step, "
                          f"lost {last['lost']} slip {last['slip']}, state {STATES.get(last['state'])}")
            if not last["lost"] or last["slip"]:
                failures.append(f"lost {last['lost']} and slip {last['slip']}, want loss of lock from the count")
            if last["state"] not in (1, 8):
                failures.append(f"no restart at band search (state {STATES.get(last['state'])})")
        # the dropped reference edges are the point of this case; every other check stands
        bench.plant.dropped = dropped
        relock = await bench.run(3000, until=lambda r: r["lock"] == 1) if record is not None else None
        if relock is None:
            failures.append("no relock after the step")
        else:
            f = bench.plant.frequency(relock["controls"].band)
            dut._log.info(f"relock in band {relock['controls'].band} after {(relock['k'] - record['k']) * T_REF_PS / 1e6:.2f} us, "
                          f"ring {f / 1e6:.1f} MHz")
            if abs(f / 700e6 - 1) > 2e-3:
                failures.append(f"ring at {f / 1e6:.1f} MHz after relock")
        check_clean(bench, failures)
    fail_on(failures, dut)


@cocotb.test()
async def fast_drift_restarts(dut):
    """an offset drift faster than one trim code a window: successive one-sided windows restart the search"""
    chosen = fit("tt")
    bench = await cold_start(dut, chosen, 7)
    failures = []
    check_lock(bench, chosen, 7, failures)
    if bench.locked_at is not None:
        bench.plant.drift_start = bench.plant.k / bench.plant.f_ref
        bench.plant.offset_drift = 10 * DRIFT
        start = len(bench.trace)
        restarts = await bench.read(ADDRESS_RESTARTS)
        record = await bench.run(2000, until=lambda r: r["lock"] == 0)
        await bench.run(10)
        last = bench.trace[-1]
        top = max(r["controls"].trim for r in bench.trace[start:])
        if record is None:
            failures.append("lock held through 2000 cycles of fast drift")
        else:
            dut._log.info(f"lock dropped {record['k'] - bench.locked_at} cycles after the drift began, trim reached {top}, "
                          f"slip {last['slip']} lost {last['lost']}, state {STATES.get(last['state'])}")
            if await bench.read(ADDRESS_RESTARTS) != restarts + 1:
                failures.append("restart count did not move by one")
            if not last["slip"] or last["lost"]:
                failures.append(f"slip {last['slip']} and lost {last['lost']}, want a slip restart before the trim ran out")
            if top >= 31:
                failures.append("trim reached 31: the restart came from the trim's end, not from the one-sided run")
            if last["state"] not in (1, 8):
                failures.append(f"no restart at band search (state {STATES.get(last['state'])})")
        check_clean(bench, failures)
    fail_on(failures, dut)


@cocotb.test()
async def n_change_restarts(dut):
    """N written while locked: restart at band search and lock again at the new N"""
    chosen = fit("tt")
    bench = await cold_start(dut, chosen, 6)
    failures = []
    check_lock(bench, chosen, 6, failures)
    if bench.locked_at is not None:
        restarts = await bench.read(ADDRESS_RESTARTS)
        bench.write(ADDRESS_N, 7)
        start = len(bench.trace)
        record = await bench.run(3000, until=lambda r: r["lock"] == 1 and r["controls"].nsel1 == 1)
        after = bench.trace[start:]
        states = [r["state"] for r in after]
        if 1 not in states:
            failures.append("no band search after the change of N")
        elif states.index(1) > 10:
            failures.append(f"band search began {states.index(1)} cycles after the change of N")
        if record is None:
            failures.append("no lock at N 7 after the change")
        else:
            relock = record["k"] - after[0]["k"]
            f = bench.plant.frequency(record["controls"].band)
            dut._log.info(f"relock at N 7 after {relock * T_REF_PS / 1e6:.2f} us, ring {f / 1e6:.1f} MHz")
            if abs(f / 700e6 - 1) > 2e-3:
                failures.append(f"ring at {f / 1e6:.1f} MHz after relock")
        if await bench.read(ADDRESS_RESTARTS) != restarts + 1:
            failures.append("restart count did not move by one")
        check_clean(bench, failures)
    fail_on(failures, dut)


@cocotb.test()
async def reset_relaunches(dut):
    """reset in lock: en falls and the ring stops, and the next start launches it before the band search"""
    chosen = fit("tt")
    bench = await cold_start(dut, chosen, 7)
    failures = []
    check_lock(bench, chosen, 7, failures)
    if bench.locked_at is not None:
        await bench.run(50)
        dut.rst_n.value = 0
        await bench.run(4)
        dut.rst_n.value = 1
        start = len(bench.trace)
        await bench.run(3)
        bench.write(ADDRESS_N, 7)
        record = await bench.run(3000, until=lambda r: r["lock"] == 1 or r["band_err"] == 1)
        after = bench.trace[start:]
        if any(r["running"] for r in after[:200]):
            failures.append("the ring ran through the reset's start wait, so the case shows no relaunch")
        if record is None or not record["lock"]:
            failures.append(f"no lock after the reset (band_err {after[-1]['band_err']}, band {after[-1]['controls'].band})")
        else:
            relock = record["k"] - after[0]["k"]
            dut._log.info(f"relock at N 7 after {relock * T_REF_PS / 1e6:.2f} us from the reset's release")
        check_launched(bench, failures)
        check_clean(bench, failures)
    fail_on(failures, dut)


@cocotb.test()
@cocotb.parametrize(corner=["tt", "ss"], thirds=[1, 2])
async def nearer_code(dut, corner, thirds):
    """the fit's jitter, null a third or two thirds of a step above code 21: the search and the lock keep the nearer code"""
    from dataclasses import replace

    null = NEARER_BASE + thirds / 3
    nearer = round(null)
    chosen = replace(fit(corner), offset=(null - plant.TRIM_NOMINAL) * plant.TRIM_STEP)
    bench = await cold_start(dut, chosen, 7, noise=True, seed=11)
    failures = []
    check_lock(bench, chosen, 7, failures)
    if bench.locked_at is not None:
        searched = bench.trace[bench.locked_at]["controls"].trim
        start = len(bench.trace)
        await bench.run(NEARER_CYCLES)
        held = bench.trace[start:]
        trims = [r["controls"].trim for r in held]
        kept = max(set(trims), key=trims.count)
        share = trims.count(nearer) / len(trims)
        dut._log.info(f"{corner}, null at code {null:.2f}: search ended on {searched}, in lock {kept} for "
                      f"{trims.count(kept)} of {len(trims)} cycles, {trim_moves(held)} moves, {trims[-1]} at the end")
        if searched != nearer:
            failures.append(f"search ended on {searched}, the nearer code is {nearer}")
        if share < NEARER_SHARE:
            failures.append(f"trim at {nearer} for {share:.0%} of {len(trims)} cycles in lock, want {NEARER_SHARE:.0%}")
        if any(not r["lock"] or r["lost"] or r["slip"] for r in held):
            failures.append("lock low, lost or slip in lock")
        check_clean(bench, failures)
    fail_on(failures, dut)
