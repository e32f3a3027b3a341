import json
import os

import cocotb

from harness import check_lock, cold_start, lock_time_us, plant, summary


@cocotb.test()
async def cold_start_lock(dut):
    """cold start with a given fit and N; writes the lock time"""
    fit = plant.load_fit(os.environ["LOGIC_FIT"])
    n = int(os.environ["LOGIC_N"])
    bench = await cold_start(dut, fit, n)
    failures = []
    check_lock(bench, fit, n, failures)
    dut._log.info(summary(bench, fit, n))
    for failure in failures:
        dut._log.error(failure)
    assert not failures, "; ".join(failures)
    with open(os.environ["LOGIC_ANSWER"], "w") as answer:
        json.dump({"lock_time_us": round(lock_time_us(bench), 2), "n": n, "corner": fit.corner}, answer)
