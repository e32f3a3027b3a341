CONFIG := signoff/milregmdll.toml
DLINE_CONFIG := signoff/dline.toml
TT := tt_027C_1v80
SIGNOFF_OUT := build/signoff/milregmdll
VENV := $(abspath build/venv)
PACKAGES := numpy scipy matplotlib pytest cocotb

# every target runs the project's own python environment, so a fresh clone needs nothing else
export PATH := $(VENV)/bin:$(PATH)
export MPLBACKEND := Agg
export MPLCONFIGDIR := $(abspath build/mpl)

.PHONY: check test signoff lock tune venv loop-n offset-n5 crossings layout layout-png

# the test command: unit tests, then the sign-off runs
check: test signoff

venv: $(VENV)/ready

$(VENV)/ready: pyproject.toml
	mkdir -p build/mpl
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --no-cache-dir --disable-pip-version-check $(PACKAGES)
	touch $@

test: venv
	python3 -m pytest -q

# both configurations: the drawn delay line, then the whole design on its extracted cells
signoff: venv layout
	mkdir -p build
	signoff run $(DLINE_CONFIG) | tee build/signoff_dline.log
	signoff run $(CONFIG) | tee build/signoff.log
	python3 scripts/bench_cpu.py $(SIGNOFF_OUT)
	tail -n 1 build/signoff_dline.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)( |$$)'

# main job: closed loop at the typical corner and its lock-transient plot
lock: venv layout
	signoff sim $(CONFIG) loop --corner $(TT)
	python3 scripts/plot_lock.py build/signoff/milregmdll.sim.loop/spec/loop/$(TT)/lock.csv doc/lock_transient.png

tune: venv layout
	signoff sim $(CONFIG) tune --corner $(TT)

# closed loop at n of 5 and 6 at every corner, outside the whole run; the table records misses too
loop-n: venv layout
	-signoff sim $(CONFIG) loop_n5 --corner tt_027C_1v80,ss_125C_1v71,ff_n40C_1v89 --out build/sweep/n5
	-signoff sim $(CONFIG) loop_n6 --corner tt_027C_1v80,ss_125C_1v71,ff_n40C_1v89 --out build/sweep/n6
	python3 scripts/loop_table.py build/sweep doc/loop_n5_n6.rst

# offset bench at the n of 5 lock point, outside the whole run; the bench has no row, so the
# samples are asked for
offset-n5: venv layout
	signoff sim $(CONFIG) offset_n5 --corner tt_027C_1v80,ss_125C_1v71,ff_n40C_1v89 --samples 12 --out build/sweep/offset_n5

# the benches at the corner crossings (ss at -40 C, ff at 125 C, both at 1.71 V) with signoff's own
# corner headers, outside the whole run; the ring rail stays the corner's, as the regulator holds it.
# signoff sim exits 1 on a missed row as on a failed run, so its status goes to a file, and the
# reader fails the target on a failed bench, a missing file or an exit other than 0 or 1
CROSSING_BENCHES := tune selmargin loop ldo ldo_pm ldo_rearm coldstart
CROSSING_OUT := build/crossings
crossings: venv layout
	mkdir -p $(CROSSING_OUT)
	rm -f $(CROSSING_OUT)/ss_n40C_1v71.exit $(CROSSING_OUT)/ff_125C_1v71.exit
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ss_125C_1v71 --at temp=-40 --out $(CROSSING_OUT)/ss_n40C_1v71; echo $$? > $(CROSSING_OUT)/ss_n40C_1v71.exit
	signoff sim $(CONFIG) $(CROSSING_BENCHES) --corner ff_n40C_1v89 --at temp=125 --at vdd=1.71 --out $(CROSSING_OUT)/ff_125C_1v71; echo $$? > $(CROSSING_OUT)/ff_125C_1v71.exit
	python3 scripts/crossing.py $(CROSSING_OUT)/ss_n40C_1v71 $(CROSSING_OUT)/ff_125C_1v71

# drawn cells of the delay line: batch Magic on the kit's device generators, GDS under build/layout
LAYOUT_CELLS := dcell injmux capbank
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# pictures of the drawn cells for doc/; the klayout module is in the kit's python
layout-png: layout
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) scripts/plot_layout.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

build/layout/%.gds: layout/%.tcl
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null > build/layout/$*.log 2>&1
	test -s $@
