VENV   := build/venv
PYTHON := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: setup layout layout-plot sparam pytest signoff test crossings schematic datasheet touchstone decode model-records wiring kit-bins gm-temperature lock clean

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
CROSSINGS := ss_cold_hv ss_hot_res_low ff_cold_res_high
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
# Each bench runs its five corners in one call, because a call empties its
# folder and the datasheet reads every corner from it.
LOCKED_CORNERS := tt ss_cold ss_hot ff_cold ff_hot
comma := ,
space := $(subst ,, )

schematic: setup
	mkdir -p build/schematic
	for bench in $(CROSSING_BENCHES); do \
	    { signoff sim signoff/neeband.toml $$bench --corner $(subst $(space),$(comma),$(LOCKED_CORNERS)) \
	        --schematic --out build/schematic/$$bench; \
	    [ $$? -le 1 ] || echo "schematic run failed: $$bench"; } > build/schematic/$$bench.log 2>&1 & \
	done; wait
	grep -h '^row' build/schematic/*.log
	! grep -h 'not measured\|schematic run failed' build/schematic/*.log

# DATASHEET, OUTSIDE CI
# Tables and curves from the last make signoff, make schematic and make
# gm-temperature, with noise sweeps of its own. The datasheet names the commit
# of the working tree, so run those three on that commit first.
SIGNOFF_SPEC := build/signoff/neeband/spec
WORKING_COMMIT = $(shell git describe --always --dirty)
DATASHEET_RUN = `make signoff` on commit $(WORKING_COMMIT)

datasheet: setup layout
	test -d $(SIGNOFF_SPEC) || { echo "no $(SIGNOFF_SPEC): run make signoff first"; exit 1; }
	for corner in $(LOCKED_CORNERS); do \
	    signoff sim sweeps/datasheet.toml noise_sweep --corner $$corner --samples 0 \
	        --out build/datasheet/noise_$$corner > build/datasheet_noise_$$corner.log 2>&1 & \
	done; wait
	$(PYTHON) -m analysis.plot_datasheet $(SIGNOFF_SPEC) build/datasheet doc
	$(PYTHON) -m analysis.datasheet $(SIGNOFF_SPEC) doc/datasheet.in.md doc/datasheet.md --run '$(DATASHEET_RUN)' \
	    --schematic build/schematic '`make schematic` on commit $(WORKING_COMMIT)' \
	    --temperature $(GM_TEMPERATURE)/spec '`make gm-temperature` on commit $(WORKING_COMMIT)'

# TOUCHSTONE FILES FOR A RECEIVER BUDGET, OUTSIDE CI
touchstone: setup layout
	mkdir -p build/touchstone
	for corner in $(LOCKED_CORNERS); do \
	    signoff sim signoff/neeband.toml sparam --corner $$corner --samples 0 \
	        --out build/touchstone/run_$$corner > build/touchstone/$$corner.log 2>&1 \
	    && cp build/touchstone/run_$$corner/spec/sparam/$$corner/neeband.s2p \
	        build/touchstone/neeband_$$corner.s2p || exit 1; \
	done
	ls build/touchstone/*.s2p

# TEST DECODE FROM THE FLOW'S NETLIST
# Synthesis alone, then cells/test_decode.spice from its gate netlist. The
# flow bench of signoff runs the whole flow.
decode: setup
	mkdir -p build/flow
	$(MAKE) -C build/flow -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/flow/config.mk WORK_HOME=$(CURDIR)/build/flow synth
	$(PYTHON) flow/decode_spice.py build/flow/results/sky130hd/test_ctrl/base/1_2_yosys.v cells/test_decode.spice

# MODEL RECORDS AT TT, OUTSIDE CI
# The model bench fits the Verilog-A model at tt, then the records run on the
# model alone. doc/model_records.md lists every record, failed ones too, and
# the target fails when one failed.
MODEL_CONFIG ?= signoff/neeband.toml
MODEL_RECORDS ?= $(CURDIR)/build/model_records
MODEL_RECORDS_RUN = `make model-records` on commit $(WORKING_COMMIT)

model-records: setup layout
	rm -rf $(MODEL_RECORDS)
	mkdir -p $(MODEL_RECORDS)
	signoff sim $(MODEL_CONFIG) model --corner tt --samples 0 --out $(MODEL_RECORDS)/bench \
	    > $(MODEL_RECORDS)/bench.log 2>&1; \
	bench=$$?; \
	$(PYTHON) benches/model_records.py $(MODEL_RECORDS)/bench/spec/model/tt \
	    $(MODEL_RECORDS)/records doc/model_records.md --run '$(MODEL_RECORDS_RUN)' \
	    --bench-log $(MODEL_RECORDS)/bench.log --bench-status $$bench

# WIRING OF THE EXTRACTED CORE, OUTSIDE CI
wiring: setup layout
	signoff extract signoff/core.toml core
	$(PYTHON) -m analysis.wiring build/extracted/core.spice

# GM AGAINST TEMPERATURE AT TT, OUTSIDE CI
# The power bench at -40, 27 and 85 C on the extracted core; the datasheet
# reads its slice probes (op_gm1_ms and the like) from build/gm_temperature.
GM_TEMPERATURE := build/gm_temperature

gm-temperature: setup layout
	signoff sim signoff/neeband.toml power --corner tt --samples 0 --at temp=-40,27,85 \
	    --out $(GM_TEMPERATURE) > build/gm_temperature.log 2>&1
	! grep 'not measured' build/gm_temperature.log
	grep -o 'power tt temp=[-0-9.]*\|op_gm[12]_ms=[0-9.]*\|op_gds[12]_ms=[0-9.]*' build/gm_temperature.log

# MODEL BINS OF THE KIT, OUTSIDE CI
# gm and gds of 33 single devices across the L bin edges at the locked
# corners, for doc/kit_bins.md.
kit-bins: setup
	for corner in $(LOCKED_CORNERS); do \
	    signoff sim sweeps/kit_bins.toml kit_bins --corner $$corner --samples 0 \
	        --out build/kit/$$corner > build/kit_$$corner.log 2>&1 || exit 1; \
	    test `grep -c '^g[a-z]*_x[a-z0-9]*_us = ' build/kit/$$corner/spec/kit_bins/$$corner/run.log` -eq 66 \
	        || { cat build/kit_$$corner.log; exit 1; }; \
	done

# LOCKED LIMITS, COPIED FROM THE SHARED LOCK (NOT USED BY CI)
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
