VENV   := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup sparam pytest signoff test crossings lock clean

# PYTHON ENVIRONMENT
$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

setup: $(VENV)/.done

# MAIN JOB: S-PARAMETERS AT THE TYPICAL CORNER, WITH THE PLOT
sparam: setup
	signoff sim signoff/neeband.toml sparam --corner tt
	$(PYTHON) -m analysis.plot_sparam build/signoff/neeband.sim.sparam/spec/sparam/tt/neeband.s2p build/sparam_tt.png

# TESTS
pytest: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/neeband.toml

test: pytest signoff

# CROSSINGS OF THE RANGES, OUTSIDE CI
# One corner after another, since runs of one bench share a folder. signoff sim
# exits 0 when a figure is not measured, so the logs are searched for that.
CROSSINGS := ss_cold_hv ff_hot_lv ss_hot_res_low ff_cold_res_high
CROSSING_BENCHES := sparam noise compression testmode power func stability startup

crossings: setup
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do \
	    for corner in $(CROSSINGS); do \
	        signoff sim sweeps/crossings.toml $$bench --corner $$corner \
	            || echo "crossing run failed: $$bench at $$corner"; \
	    done > build/crossings/$$bench.log 2>&1 & \
	done; wait
	grep -h '^row' build/crossings/*.log | grep -v power_tt
	! grep -h 'not measured\|crossing run failed' build/crossings/*.log

# LOCKED LIMITS, COPIED FROM THE SHARED LOCK (NOT USED BY CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
