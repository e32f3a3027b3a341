CONFIG := signoff/milregmdll.toml
TT := tt_027C_1v80
SIGNOFF_OUT := build/signoff/milregmdll
VENV := $(abspath build/venv)
PACKAGES := numpy scipy matplotlib pytest cocotb

# every target runs the project's own python environment, so a fresh clone needs nothing else
export PATH := $(VENV)/bin:$(PATH)
export MPLBACKEND := Agg
export MPLCONFIGDIR := $(abspath build/mpl)

.PHONY: check test signoff lock tune venv loop-n crossings

# the test command: unit tests, then the whole sign-off run
check: test signoff

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	mkdir -p build/mpl
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	touch $@

test: venv
	python3 -m pytest -q

signoff: venv
	mkdir -p build
	signoff run $(CONFIG) | tee build/signoff.log
	python3 scripts/bench_cpu.py $(SIGNOFF_OUT)
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# main job: closed loop at the typical corner and its lock-transient plot
lock: venv
	signoff sim $(CONFIG) loop --corner $(TT)
	python3 scripts/plot_lock.py build/signoff/milregmdll.sim.loop/spec/loop/$(TT)/lock.csv doc/lock_transient.png

tune: venv
	signoff sim $(CONFIG) tune --corner $(TT)

# closed loop at n of 5 and 6 at every corner, outside the whole run; the table records misses too
loop-n: venv
	-signoff sim $(CONFIG) loop_n5 --corner tt_027C_1v80,ss_125C_1v71,ff_n40C_1v89 --out build/sweep/n5
	-signoff sim $(CONFIG) loop_n6 --corner tt_027C_1v80,ss_125C_1v71,ff_n40C_1v89 --out build/sweep/n6
	python3 scripts/loop_table.py build/sweep doc/loop_n5_n6.rst

# the command benches at the corner crossings (ss at -40 C, ff at 125 C, both at 1.71 V), outside
# the whole run; a bench that fails there is reported and the target fails
crossings: venv
	python3 scripts/crossing.py build/crossings tune selmargin loop
