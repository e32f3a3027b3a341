import sys
from dataclasses import replace
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from milregmdll import model, plant  # noqa: E402
from milregmdll.plant import Controls, Plant  # noqa: E402

T_REF_PS = 10000
F_REF = 1e12 / T_REF_PS
# after each reference edge the bench answers this much later, well before any div edge
ANSWER_PS = 100
CASES = ROOT / "tests" / "cases"
FITS = {corner: CASES / f"logic_fit_{corner}.json" for corner in ("tt", "ss", "ff")}
WINDOW = 64
LOCK_LIMIT_US = 20.0
LOCK_BUDGET_US = 16.1

ADDRESS_N, ADDRESS_CONTROL, ADDRESS_STATUS, ADDRESS_BAND, ADDRESS_TRIM, ADDRESS_COUNT, ADDRESS_COUNT_HI, ADDRESS_VOTES, ADDRESS_RESTARTS, ADDRESS_WINDOWS = range(10)
STATES = {0: "start", 1: "band", 2: "acquire", 3: "align", 4: "settle", 5: "trim", 6: "check", 7: "lock",
          8: "stop", 9: "error", 10: "hold"}


def unsigned(handle):
    value = handle.value
    if hasattr(value, "to_unsigned"):
        return value.to_unsigned()
    return int(value)


def scaled(fit, factor):
    rings = tuple(model.Ring(r.volts, r.hertz * factor) for r in fit.rings)
    return replace(fit, rings=rings)


def vmid_counts(fit, n):
    return [WINDOW * ring.frequency(plant.VMID) / (n * F_REF) for ring in fit.rings]


CLOCK = {"task": None}


class Bench:
    def __init__(self, dut, plant_model=None, log=None):
        self.dut = dut
        self.plant = plant_model
        self.cycles = 0
        self.addr = ADDRESS_STATUS
        self.writes = []
        self.status = 0
        self.rdata = 0
        self.trace = []
        self.log = log or dut._log
        self.timing_faults = 0

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.div.value = 0
        dut.early.value = 0
        dut.addr.value = ADDRESS_STATUS
        dut.wdata.value = 0
        dut.we.value = 0
        # one reference clock a test, kept running across the cold starts within it
        if CLOCK["task"] is None or CLOCK["task"].done():
            CLOCK["task"] = Clock(dut.ref_clk, T_REF_PS, unit="ps").start(start_high=False)
        for _ in range(4):
            await RisingEdge(dut.ref_clk)
        await Timer(ANSWER_PS, unit="ps")
        dut.rst_n.value = 1

    def write(self, addr, data):
        self.writes.append((addr, data))

    def controls(self):
        dut = self.dut
        band, trim, nsel = unsigned(dut.band), unsigned(dut.trim), unsigned(dut.nsel)
        return Controls(
            en=unsigned(dut.en), band=band, trim=trim, nsel0=nsel & 1, nsel1=nsel >> 1,
            align=unsigned(dut.align), inj_en=unsigned(dut.inj_en), cp_en=unsigned(dut.cp_en),
            preset=unsigned(dut.preset), acq_up=unsigned(dut.acq_up), acq_dn=unsigned(dut.acq_dn),
        )

    async def pulse(self, delay_ps, width_ps):
        await Timer(delay_ps, unit="ps")
        self.dut.div.value = 1
        await Timer(width_ps, unit="ps")
        self.dut.div.value = 0

    async def cycle(self):
        dut = self.dut
        await RisingEdge(dut.ref_clk)
        await ReadOnly()
        controls = self.controls()
        self.rdata = unsigned(dut.rdata)
        read_addr = self.addr
        lock, band_err = unsigned(dut.lock), unsigned(dut.band_err)
        await Timer(ANSWER_PS, unit="ps")
        if read_addr == ADDRESS_STATUS:
            self.status = self.rdata
        if self.writes:
            addr, data = self.writes.pop(0)
            dut.addr.value, dut.wdata.value, dut.we.value = addr, data, 1
            self.addr = addr
        else:
            dut.we.value = 0
            dut.addr.value = self.addr = ADDRESS_STATUS if self.addr in (ADDRESS_N, ADDRESS_CONTROL) else self.addr
        record = dict(k=self.cycles, lock=lock, band_err=band_err, state=self.status >> 4, lost=(self.status >> 2) & 1,
                      slip=(self.status >> 3) & 1, controls=controls)
        if self.plant is not None:
            t_edge = self.plant.k / self.plant.f_ref
            out = self.plant.edge(controls)
            dut.early.value = out.early
            for t in out.div_edges:
                delay = round((t - t_edge) * 1e12) - ANSWER_PS
                if delay < 1:
                    self.timing_faults += 1
                    delay = 1
                cocotb.start_soon(self.pulse(delay, max(1, round(out.div_width * 1e12))))
            record.update(vctrl=self.plant.vctrl, error=out.error, injected=out.injected, running=self.plant.running)
        self.trace.append(record)
        self.cycles += 1
        return record

    async def run(self, cycles, until=None):
        for _ in range(cycles):
            record = await self.cycle()
            if until is not None and until(record):
                return record
        return None

    async def read(self, addr):
        self.addr = addr
        self.dut.addr.value = addr
        await self.cycle()
        await self.cycle()
        value = self.rdata
        self.addr = ADDRESS_STATUS
        self.dut.addr.value = ADDRESS_STATUS
        return value


async def cold_start(dut, fit, n, *, noise=False, seed=1, max_cycles=3000, **plant_options):
    bench = Bench(dut, Plant(fit, noise=noise, seed=seed, **plant_options))
    await bench.start()
    # the register block leaves reset two edges after rst_n
    await bench.run(3)
    bench.write(ADDRESS_N, n)
    bench.locked_at = None
    record = await bench.run(max_cycles, until=lambda r: r["lock"] == 1 or r["band_err"] == 1)
    if record is not None and record["lock"]:
        bench.locked_at = record["k"]
    return bench


def lock_time_us(bench):
    return None if bench.locked_at is None else bench.locked_at * T_REF_PS * 1e-6


def band_after_search(bench):
    """Band at the first cycle of acquisition, before any neighbour retry."""
    for record in bench.trace:
        if record["state"] == 2:
            return record["controls"].band
    return None


def check_lock(bench, fit, n, failures, limit_us=LOCK_LIMIT_US):
    """limit_us None leaves the lock time to be judged by its row."""
    p = bench.plant
    check_launched(bench, failures)
    if bench.locked_at is None:
        failures.append(f"no lock in {len(bench.trace)} cycles (state {STATES.get(bench.trace[-1]['state'])}, "
                        f"band_err {bench.trace[-1]['band_err']}, band {bench.trace[-1]['controls'].band})")
        return
    t_lock = lock_time_us(bench)
    if limit_us is not None and t_lock > limit_us:
        failures.append(f"lock after {t_lock:.2f} us, limit {limit_us} us")
    counts = vmid_counts(fit, n)
    searched, wanted = band_after_search(bench), plant.band_search(counts)
    if searched is None or abs(counts[searched] - WINDOW) > abs(counts[wanted] - WINDOW) + 1.5:
        failures.append(f"band search chose {searched}, the search rule gives {wanted} (vmid counts "
                        + ", ".join(f"{c:.1f}" for c in counts) + ")")
    band = bench.trace[-1]["controls"].band
    f = p.frequency(band)
    if abs(f / (n * F_REF) - 1) > 2e-3:
        failures.append(f"ring at {f / 1e6:.2f} MHz in lock, target {n * F_REF / 1e6:.0f} MHz")
    errors = [r["error"] for r in bench.trace[-32:]]
    if any(e is None for e in errors):
        failures.append("reference not injected in the last 32 cycles before lock")
    elif abs(sum(errors) / len(errors)) > plant.TRIM_STEP + 0.5e-12:
        failures.append(f"static phase error {sum(errors) / len(errors) * 1e12:.2f} ps at lock, more than a trim step")
    check_clean(bench, failures)


def check_launched(bench, failures):
    """The ring runs through every band-search cycle, as the status register shows the state."""
    stopped = [r["k"] for r in bench.trace if r["state"] == 1 and not r.get("running")]
    if stopped:
        failures.append(f"ring stopped in {len(stopped)} band-search cycles, the first at cycle {stopped[0]}")


def check_clean(bench, failures):
    p = bench.plant
    trace = bench.trace
    for before, after in zip(trace, trace[1:]):
        if before["controls"].align and not after["controls"].align and after["controls"].inj_en:
            pump = next((r["k"] for r in trace[after["k"]:] if r["controls"].cp_en), None)
            if pump is not None and pump - after["k"] != 4:
                failures.append(f"cp_en {pump - after['k']} cycles after the launch, not 4")
    if p.violations:
        failures.append(f"protocol violations {p.violations}")
    if p.dropped:
        failures.append(f"{p.dropped} reference edges outside sel with injection on")
    if bench.timing_faults:
        failures.append(f"{bench.timing_faults} div edges scheduled in the past")
    pumped_clamped = [r for r in bench.trace if r["controls"].cp_en and r.get("vctrl") in (0.3, 1.2)]
    if pumped_clamped:
        failures.append(f"vctrl at compliance with the pump on in {len(pumped_clamped)} cycles")


def summary(bench, fit, n):
    last = bench.trace[-1]
    text = (f"N {n} corner {fit.corner} ({'synthetic fit' if fit.synthetic else 'fit'}): "
            f"band {last['controls'].band} trim {last['controls'].trim} vctrl {bench.plant.vctrl:.3f} V")
    if bench.locked_at is not None:
        text += f", lock at {lock_time_us(bench):.2f} us"
    return text
