# giera build

CELLS := pad_esd term bias ctle cml_div ckbuf slicer thr_dac therm2gray tspc_div demux14 retime phase_interp
NETLISTS := $(CELLS:%=build/netlists/%.spice)
PYTHON ?= .venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells'

.PHONY: all netlists layout layout-plot venv check test signoff lane channel div-sizing rtl-check afe-cases digital-load plots clean flow flow-plot traces datasheet timing-scan

all: netlists layout

# Python environment
venv: .venv/.installed

.venv/.installed: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install --quiet -r requirements.txt
	touch $@

# Unit tests
test: venv netlists rtl-check
	$(PYTHON) -m pytest -q tests

# Lint and synthesise the logic
rtl-check:
	bash rtl/check.sh

# Every configuration in signoff/, whole and side by side
signoff: venv netlists layout
	bash tools/signoff_all.sh

# The unit tests run beside the sign-off, which takes far longer
check:
	$(MAKE) -j2 test signoff

# Netlist each leaf cell
netlists: $(NETLISTS)

build/netlists/%.spice: cells/%.sch cells/%.sym
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(CURDIR)/build/netlists -N $*.spice $(CURDIR)/$<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; rm -f $@; exit 1; }

# Cells netlisted with their subcells
build/netlists/cml_div.spice: cells/cml_latch.sch cells/cml_latch.sym
build/netlists/phase_interp.spice: cells/pi_slice.sch cells/pi_slice.sym

# Divider layout from its Magic script; Magic reports a script error in its log and still exits 0
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
layout: build/layout/cml_div.gds

build/layout/cml_div.gds: layout/cml_div.tcl
	rm -rf build/layout
	@mkdir -p build/logs
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cml_div.tcl </dev/null >build/logs/layout.log 2>&1
	@! grep -q '^Error' build/logs/layout.log || { grep '^Error' build/logs/layout.log; rm -f $@; exit 1; }
	@test -s $@ || { echo "$@ was not written"; exit 1; }

# Plots of the local build go to IMG; make datasheet draws the committed ones in doc/img from one CI run
IMG ?= build/img

# Picture of the divider layout
layout-plot: layout
	@mkdir -p $(IMG)
	$(PYTHON_EXE) layout/plot.py build/layout/cml_div.gds --out $(IMG)/cml_div_layout.png

# Logic through ORFS on sky130hd into build/flow, with the routed design's timing at slow and fast
FLOW_GDS := build/flow/results/sky130hd/giera_logic/base/6_final.gds
flow:
	NUM_CORES=6 bash flow/run.sh build/flow

# Picture of the routed logic, met2 to met5 only, because li1 and met1 hide everything under them
LOGIC_LAYERS := 69/20,70/20,71/20,72/20
flow-plot:
	@test -f $(FLOW_GDS) || $(MAKE) flow
	@mkdir -p $(IMG)
	$(PYTHON_EXE) layout/plot.py $(FLOW_GDS) --cell giera_logic --layers $(LOGIC_LAYERS) --no-text --out $(IMG)/logic_layout.png

clean:
	rm -rf build

# Lane at typical, with its eye
lane: venv netlists layout
	signoff sim signoff/giera.toml lane --corner tt
	@mkdir -p $(IMG)
	cp build/signoff/giera.sim.lane/spec/lane/tt/eye.png $(IMG)/eye_tt.png

# Logic bench parameters from the model bench at each corner, about 4 minutes a corner
AFE_CORNERS ?= tt ss ff
afe-cases: venv netlists layout
	@mkdir -p tests/cases
	@for corner in $(AFE_CORNERS); do \
	    signoff sim signoff/giera.toml model --corner $$corner --out build/afe-cases/$$corner || exit 1; \
	    $(PYTHON) -m model.afe --case build/afe-cases/$$corner/spec/model/$$corner/afe.json \
	        --out tests/cases/afe_$$corner.json || exit 1; \
	done

# Input loads of the digital cells that the lane and model benches' front-end decks stand in for, at every
# corner (benches/lane/lanedeck.py DIGITAL_LOADS), and ckbuf's load on ck_e and ck_o, about 9 minutes
digital-load: venv netlists
	$(PYTHON) benches/lane/digital_load.py

# Bathtub and statistical eye from the model bench, about 5 minutes a corner
PLOT_CORNERS ?= tt ss ff
plots: venv netlists layout
	@for corner in $(PLOT_CORNERS); do \
	    signoff sim signoff/giera.toml model --corner $$corner --out build/plots/$$corner || exit 1; \
	    $(PYTHON) -m model.plots build/plots/$$corner/spec/model/$$corner/budget.npz --out $(IMG) || exit 1; \
	done

# Training trace, vertical and timing margin scans of the RTL on the model, with their plots, about 40 s on one core
AFE ?= tests/cases/afe_tt.json
TRACE_SEED ?= 101
traces: venv
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) tb/trace.py $(AFE) --seed $(TRACE_SEED) --out build/traces
	$(PYTHON) -m tb.trace_plots build/traces/trace.csv build/traces/margin_scan.csv --params $(AFE) --out $(IMG)

# The transistor lane at tt at the trained code and at the model's two edge codes, run once, its results kept in
# doc/timing_scan.csv for the datasheet, about 20 minutes on 4 cores
timing-scan: venv netlists layout
	signoff sim benches/lane/timing_scan.toml timing_scan --corner tt -j 4 --out build/timing-scan
	{ echo "# Generated by make timing-scan on the sources of $$(git rev-parse --short HEAD)"; \
	  cat build/timing-scan/spec/timing_scan/tt/timing_scan.csv; } > doc/timing_scan.csv

# Datasheet tables and plots from one CI run: RUN is the clean checkout that .ci/run ran in, with its build/signoff.
# The channel's loss plot comes from the channel model, which no run changes.
RUN_SIGNOFF = $(RUN)/build/signoff/giera/spec
datasheet: venv
	@test -n "$(RUN)" || { echo "datasheet: give RUN, the checkout of the CI run"; exit 1; }
	$(PYTHON) tools/datasheet.py $(RUN)
	@for corner in tt ss ff; do \
	    cp $(RUN_SIGNOFF)/lane/$$corner/eye.png doc/img/eye_$$corner.png || exit 1; \
	    $(PYTHON) -m model.plots $(RUN_SIGNOFF)/model/$$corner/budget.npz --out doc/img || exit 1; \
	done
	$(PYTHON) -m benches.blocks.pi_plot $(RUN_SIGNOFF)/pi --out doc/img/pi_table.png
	$(MAKE) traces AFE=$(RUN_SIGNOFF)/model/tt/afe.json IMG=doc/img
	$(PYTHON) model/channel.py --plot doc/img/channel_loss.png
	$(PYTHON_EXE) layout/plot.py $(RUN)/build/layout/cml_div.gds --out doc/img/cml_div_layout.png
	$(PYTHON_EXE) layout/plot.py $(RUN_SIGNOFF)/flow/tt/results/sky130hd/giera_logic/base/6_final.gds --cell giera_logic \
	    --layers $(LOGIC_LAYERS) --no-text --out doc/img/logic_layout.png

# Channel model and its loss plot
channel: venv
	$(PYTHON) model/channel.py --write --plot doc/img/channel_loss.png

# Size the divider latch from Eq. (1) and confirm it by transient runs, about 25 minutes
div-sizing: venv build/netlists/cml_div.spice build/netlists/ckbuf.spice
	$(PYTHON) benches/divider_sweep/run_sweep.py --corner ss --out build/divider_sweep/ss.csv
	$(PYTHON) benches/divider_sweep/run_sweep.py --corner tt --sheet ss --freqs 1,1.5,2,2.6,3,4,5 --points 8:600,8:750,8:900,10:750,6:900 --out build/divider_sweep/tt.csv
	$(PYTHON) benches/divider_sweep/run_sweep.py --corner ff --sheet ss --freqs 1,1.5,2,2.6,3,4,5 --points 8:600,8:750,8:900,10:750,6:900 --out build/divider_sweep/ff.csv
	$(PYTHON) tools/div_sizing.py --jobs 3 --confirm build/divider_sweep/ss.csv build/divider_sweep/tt.csv build/divider_sweep/ff.csv

build/netlists/cml_div.spice: cells/cml_latch.sch cells/cml_latch.sym

