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
    # the lock time is the row's to judge, so a late lock still writes its figure
    check_lock(bench, fit, n, failures, limit_us=None)
    dut._log.info(summary(bench, fit, n))
    for failure in failures:
        dut._log.error(failure)
    with open(os.environ["LOGIC_TRACE"], "w") as trace:
        trace.write("cycle,state,band,trim,vctrl_v,error_ps,lock\n")
        for r in bench.trace:
            error = "" if r.get("error") is None else f"{r['error'] * 1e12:.2f}"
            trace.write(f"{r['k']},{r['state']},{r['controls'].band},{r['controls'].trim},"
                        f"{r.get('vctrl', 0):.4f},{error},{r['lock']}\n")
    if bench.locked_at is not None:
        with open(os.environ["LOGIC_ANSWER"], "w") as answer:
            json.dump({"lock_time_us": round(lock_time_us(bench), 2), "n": n, "corner": fit.corner,
                       "failures": failures}, answer)
    assert not failures, "; ".join(failures)
