VENV   := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup layout layout-plot sparam pytest signoff test crossings schematic wiring lock clean

# PYTHON ENVIRONMENT
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done

# DRAWN CORE
# Magic draws stage1, stage2 and fbnet from the kit's generators and joins them
# into build/gds/core.gds; build/layout holds the cells on the way.
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

build/gds/core.gds: layout/common.tcl layout/stage1.tcl layout/stage2.tcl layout/fbnet.tcl layout/core.tcl
	rm -rf build/layout
	mkdir -p build
	$(MAGIC) layout/core.tcl > build/magic.log 2>&1 || { tail -20 build/magic.log; exit 1; }
	@if grep -q -i "^Error" build/magic.log; then grep -i "^Error" build/magic.log; exit 1; fi
	test -s $@

layout: build/gds/core.gds

# doc/layout.png, drawn by KLayout from the GDS with the kit's layer colours
layout-plot: layout
	LAYOUT_GDS=build/gds/core.gds LAYOUT_PNG=doc/layout.png LAYOUT_WIDTH=1400 $(PYTHON_EXE) layout/png.py

# MAIN JOB: S-PARAMETERS AT THE TYPICAL CORNER, WITH THE PLOT
sparam: setup layout
	signoff sim signoff/neeband.toml sparam --corner tt
	$(PYTHON) -m analysis.plot_sparam build/signoff/neeband.sim.sparam/spec/sparam/tt/neeband.s2p build/sparam_tt.png

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup layout
	status=0; \
	signoff run signoff/core.toml || status=1; \
	signoff run signoff/neeband.toml || status=1; \
	exit $$status

test: pytest signoff

# CROSSINGS OF THE RANGES, OUTSIDE CI
# One corner after another, since runs of one bench share a folder. signoff sim
# exits 0 when a figure is not measured, so the logs are searched for that. A
# missed row exits 1 and is printed with the others.
CROSSINGS := ss_cold_hv ff_hot_lv ss_hot_res_low ff_cold_res_high
CROSSING_BENCHES := sparam noise compression testmode power func stability startup

crossings: setup layout
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim sweeps/crossings.toml $$bench --corner $$corner; \
	        [ $$? -le 1 ] || echo "crossing run failed: $$bench at $$corner"; \
	    done > build/crossings/$$bench.log 2>&1 & \
	done; wait
	grep -h '^row' build/crossings/*.log | grep -v power_tt
	! grep -h 'not measured\|crossing run failed' build/crossings/*.log

# SCHEMATIC COLUMN, OUTSIDE CI
# Every bench at the locked corners on the schematic netlists, so that the
# cost of the layout can be read beside the extracted rows of signoff run.
LOCKED_CORNERS := tt ss_cold ss_hot ff_cold

schematic: setup
	mkdir -p build/schematic
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(LOCKED_CORNERS); do \
	        signoff sim signoff/neeband.toml $$bench --corner $$corner --schematic \
	            --out build/schematic/$$bench; \
	        [ $$? -le 1 ] || echo "schematic run failed: $$bench at $$corner"; \
	    done > build/schematic/$$bench.log 2>&1 & \
	done; wait
	grep -h '^row' build/schematic/*.log
	! grep -h 'not measured\|schematic run failed' build/schematic/*.log

# WIRING OF THE EXTRACTED CORE, OUTSIDE CI
wiring: setup layout
	signoff extract signoff/core.toml core
	$(PYTHON) -m analysis.wiring build/extracted/core.spice

# LOCKED LIMITS, COPIED FROM THE SHARED LOCK (NOT USED BY CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
