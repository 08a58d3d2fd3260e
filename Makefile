# gasket-biquad

SHELL := /bin/bash
PYTHON ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))
CONFIG := signoff/biquad.toml
BENCHES := function tune psrr noise thd stability startup stopband ota buffer power model fit
CONFIGS := biquad core dac buffer refbuf top crossings
JOBS ?= $(shell nproc)
CORNER ?= tt
CODE ?= 8

.PHONY: all setup results check test signoff pending margins plots curves large-signal model-sweeps crossings layout layout-png lef parasitics whole-extraction model clean

all: results

setup: build/.setup

build/.setup: requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

# every bench once at one corner, as figures, on the drawn blocks' extractions
# signoff sim exits 1 on a missed row too, so a row on signoff/pending does not stop this
# target; a bench that printed no figures, or any other exit status, does.
results: setup layout model
	@mkdir -p build
	@status=0; signoff sim $(CONFIG) $(BENCHES) --corner $(CORNER) --samples 0 -j $(JOBS) --out build/results \
	  | tee build/results.txt; status=$${PIPESTATUS[0]}; \
	for bench in $(BENCHES); do \
	  grep -Eq "^$$bench $(CORNER): [a-z_0-9]+=" build/results.txt \
	    || { echo "results: $$bench printed no figures at $(CORNER)" >&2; exit 1; }; \
	done; \
	[ $$status -le 1 ] || { echo "results: signoff sim exited with status $$status" >&2; exit $$status; }

test: setup model
	$(PYTHON) -m pytest -q tests

# every configuration whole, each with its wall and CPU time; a failing one does not stop the others
# The biquad configuration takes most of the time, so the others run beside it, one after another on
# two cores, and each one's output is printed once all have ended.
SMALL_CONFIGS := $(filter-out biquad,$(CONFIGS))
signoff: setup layout lef model
	@mkdir -p build/logs
	@status=0; \
	( TIMEFORMAT="signoff biquad: wall %R s, user %U s, system %S s"; \
	  time signoff run signoff/biquad.toml -j $(JOBS) ) > build/logs/biquad.log 2>&1 & biquad=$$!; \
	for config in $(SMALL_CONFIGS); do \
	  ( TIMEFORMAT="signoff $$config: wall %R s, user %U s, system %S s"; \
	    time signoff run signoff/$$config.toml -j 2 ) > build/logs/$$config.log 2>&1 || status=1; \
	done; \
	wait $$biquad || status=1; \
	for config in $(CONFIGS); do cat build/logs/$$config.log; done; exit $$status

pending:
	@echo "signoff/pending:"
	@grep -v '^\s*#' signoff/pending | grep -v '^\s*$$'

check: test signoff pending

# VDS - VDSAT of every transistor of the whole circuit at one corner and code
# It reads the run log that signoff writes in build/margins/run/spec/margins/CORNER_code_CODE.0.
MARGINS_LOG = build/margins/run/spec/margins/$(CORNER)_code_$(CODE).0/run.log
margins: setup
	$(PYTHON) meas/margins.py probe build/margins/probe.inc
	signoff sim benches/margins.toml margins --corner $(CORNER) --schematic --at code=$(CODE) --out build/margins/run > /dev/null
	@echo "reading $(MARGINS_LOG)"
	$(PYTHON) meas/margins.py report $(MARGINS_LOG)

# cutoff against code at every corner, from the tune runs of the last whole run
# It reads build/signoff/biquad/spec/tune/CORNER/run.log, which signoff run signoff/biquad.toml writes.
plots: setup
	@echo "reading build/signoff/biquad/spec/tune/*/run.log"
	$(PYTHON) doc/plot_cutoff.py build/signoff/biquad/spec doc/cutoff_vs_code.png

# magnitude at tt, supply rejection and output noise at every corner, from the last whole run
curves: setup
	@echo "reading build/signoff/biquad/spec"
	$(PYTHON) doc/plot_datasheet.py build/signoff/biquad/spec doc

# gain and THD of 100 mVpp tones at 1, 2, 4 and 8 MHz at tt, into doc/large_signal.rst
# It reads the records that signoff writes in build/large_signal/spec/large_signal/tt.
large-signal: setup
	mkdir -p build
	signoff sim benches/large_signal.toml large_signal --corner tt --samples 0 --out build/large_signal > build/large_signal.txt 2>&1; \
	status=$$?; $(PYTHON) meas/large_signal.py build/large_signal/spec/large_signal/tt doc/large_signal.rst \
	  --status $$status --log build/large_signal.txt --command "make large-signal"

# long sweeps on the fitted ota_ls model at the five corners, into doc/model_sweeps.rst and two plots
# Each corner leaves its output and exit status in build/sweeps/CORNER.txt and CORNER.status.
SWEEP_CORNERS := tt ss_hot ff_cold sf_cold fs_cold
model-sweeps: setup layout model
	mkdir -p build/sweeps
	cd build/sweeps && rm -rf $(SWEEP_CORNERS) $(SWEEP_CORNERS:=.status) $(SWEEP_CORNERS:=.txt)
	printf '%s\n' $(SWEEP_CORNERS) | xargs -P 3 -I {} sh -c \
	  'signoff sim benches/model_sweeps.toml model_sweeps --corner {} --samples 0 -j 1 --out build/sweeps/{} \
	  > build/sweeps/{}.txt 2>&1; echo $$? > build/sweeps/{}.status'
	$(PYTHON) meas/model_sweeps.py build/sweeps doc --command "make model-sweeps"

# each block's shortest bench at the crossings of the ranges, into doc/crossings.rst
crossings: setup
	benches/crossings.sh

# wiring capacitance of the whole extracted IP: the top cell's own wiring on the nets that
# benches/wire_loads.inc loads, and the couplings that the datasheet lists
LEAVES := biquad_core tune_dac miller_buffer ref_buffer
parasitics: setup layout
	signoff extract signoff/top.toml gasket_biquad
	signoff extract signoff/biquad.toml $(LEAVES)
	$(PYTHON) meas/parasitics.py loads build/extracted/gasket_biquad.spice $(LEAVES:%=build/extracted/%.spice)
	$(PYTHON) meas/parasitics.py coupling build/extracted/gasket_biquad.spice vin:vout vin:vref vin:vo vdd:vout vss:vout

# tune, noise and thd on the whole extracted IP at the five corners, into doc/whole_extraction.rst
whole-extraction: setup layout
	benches/whole_extraction.sh

# Verilog-A model of ota_ls, compiled for ngspice
model: build/model/ota_ls.osdi

build/model/ota_ls.osdi: model/ota_ls.va
	mkdir -p build/model
	openvaf $< -o $@

# every drawn block, by klayout.db, then the top cell around them; always redrawn, because a planted
# fault patches a cell file or a layout script
DRAWN := biquad_core tune_dac miller_buffer ref_buffer gasket_biquad
layout:
	mkdir -p build/layout
	$(LAYOUT_PYTHON) layout/biquad_core.py build/layout/biquad_core.gds
	$(LAYOUT_PYTHON) layout/tune_dac.py build/layout/tune_dac.gds
	$(LAYOUT_PYTHON) layout/buffers.py miller_buffer build/layout/miller_buffer.gds
	$(LAYOUT_PYTHON) layout/buffers.py ref_buffer build/layout/ref_buffer.gds
	$(LAYOUT_PYTHON) layout/gasket_biquad.py build/layout/gasket_biquad.gds

# LEF abstract of the whole IP, written by Magic from the top cell
MAGICRC ?= $(or $(PDK_ROOT),/opt/pdk)/sky130A/libs.tech/magic/sky130A.magicrc
lef: layout
	mkdir -p build/lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lef.tcl > build/lef/magic.log 2>&1 \
	  || { tail -n 20 build/lef/magic.log >&2; exit 1; }
	@echo "wrote build/lef/gasket_biquad.lef"

# pictures of the layouts for doc/
layout-png: layout
	for cell in $(DRAWN); do $(LAYOUT_PYTHON) layout/plot_layout.py build/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

clean:
	rm -rf build spec
