CONFIG := signoff/milregmdll.toml
TT := tt_027C_1v80
SIGNOFF_OUT := build/signoff/milregmdll

.PHONY: check test signoff lock tune

# the test command: unit tests, then the whole sign-off run
check: test signoff

test:
	python3 -m pytest -q

signoff:
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	python3 scripts/bench_cpu.py $(SIGNOFF_OUT)
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# main job: closed loop at the typical corner and its lock-transient plot
lock:
	signoff sim $(CONFIG) loop --corner $(TT)
	python3 scripts/plot_lock.py build/signoff/milregmdll.sim.loop/spec/loop/$(TT)/lock.csv doc/lock_transient.png

tune:
	signoff sim $(CONFIG) tune --corner $(TT)
