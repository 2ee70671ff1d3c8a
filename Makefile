# Over-temperature trip macro

SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp
PYTHON ?= python3

.PHONY: all setup logic logic-test netlist layout layout-png trim bench-tests check plots clean

all: logic netlist layout

# Debian's packages for what is missing; ngspice, Icarus, signoff and the kit come with the machine
setup:
	sh scripts/setup.sh

# cts_trim for d_cosim; ivlng loads it at run time
logic: build/rtl/cts_trim.vvp

build/rtl/cts_trim.vvp: rtl/cts_trim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

logic-test: rtl/cts_trim.sv rtl/tb/cts_trim_tb.sv rtl/tb/cts_trim_timing.svh
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -I rtl/tb -o build/rtl/cts_trim_tb.vvp rtl/cts_trim.sv rtl/tb/cts_trim_tb.sv
	$(VVP) -n build/rtl/cts_trim_tb.vvp

# the core netlist is typed out by its script; fail if the committed one differs
netlist:
	$(PYTHON) scripts/gen_core.py --check

# core layout from its netlist; the PNG is committed, the GDS never
KLAYOUT ?= klayout
PYTHON_KLAYOUT ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),$(PYTHON))

layout: build/layout/cts_core.gds

build/layout/cts_core.gds: layout/cts_core.py cells/cts_core.spice
	mkdir -p build/layout
	$(PYTHON_KLAYOUT) layout/cts_core.py $@

layout-png: build/layout/cts_core.gds
	$(KLAYOUT) -zz -rd gds=$< -rd png=doc/cts_core_layout.png -r layout/png.py

# main job: the trim search at tt, the code it chose and the trimmed trip
trim: setup logic
	$(SIGNOFF) sim signoff/cts.toml trip --corner tt --samples 0

bench-tests:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

# the tests: own checks, the open items, then the whole sign-off and each bench's cost
check: setup logic logic-test netlist layout layout-rules bench-tests
	@echo "== open items (signoff/pending)"
	@cat signoff/pending
	mkdir -p build
	@echo "== signoff run signoff/cts_core.toml"
	$(SIGNOFF) run signoff/cts_core.toml 2>&1 | tee build/signoff_core.log
	@echo "== signoff run signoff/cts.toml"
	$(SIGNOFF) run signoff/cts.toml 2>&1 | tee build/signoff.log
	@echo "== runs and CPU time of each bench"
	$(PYTHON) scripts/bench_cost.py build/signoff/cts
	tail -n 1 build/signoff_core.log | grep -Eq '^SIGNOFF (PASS|OPEN)'
	tail -n 1 build/signoff.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# the trim logic through the stock flow: violations and slack
.PHONY: flow
flow:
	$(PYTHON) flow/run.py

# LU.b and wide-line spacing of the core layout, by our own script
.PHONY: layout-rules
layout-rules: build/layout/cts_core.gds
	$(PYTHON_KLAYOUT) scripts/layout_rules.py build/layout/cts_core.gds cts_core

# corner crossings, by hand and outside CI (doc/notes/crossings.md)
# floor runs at its row's 105 C, and once more at the slow and cold crossing's -40 C
CROSSINGS_CONFIG = benches/crossings/crossings.toml
CROSSINGS = ss_cold_hv ff_hot_lv ss_bcs ff_wcs
CROSSINGS_OUT ?= /tmp/cross

.PHONY: crossings
crossings:
	mkdir -p $(CROSSINGS_OUT)
	for corner in $(CROSSINGS); do \
	  for bench in startup phases; do \
	    $(SIGNOFF) sim $(CROSSINGS_CONFIG) $$bench --corner $$corner --samples 0 --out $(CROSSINGS_OUT)/$${bench}_$$corner -j 1 || exit 1; \
	  done; \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) floor --corner $$corner --samples 0 --at temp=105 --out $(CROSSINGS_OUT)/floor105_$$corner -j 1 || exit 1; \
	done
	$(SIGNOFF) sim $(CROSSINGS_CONFIG) floor --corner ss_cold_hv --samples 0 --out $(CROSSINGS_OUT)/floor_ss_cold_hv -j 1
	for corner in ss_cold_hv ff_hot_lv; do \
	  $(SIGNOFF) sim $(CROSSINGS_CONFIG) trimsweep --corner $$corner --samples 0 --out $(CROSSINGS_OUT)/trimsweep_$$corner -j 1 || exit 1; \
	done

SWEEP_RUNS = $(foreach run,$(wildcard build/signoff/cts/spec/trimsweep/*/),$(if $(findstring _ends_,$(run)),,$(run)))

# the datasheet's plots from the runs of the last `make check` (build/signoff/cts) and of
# `make yield`; needs matplotlib. The trim sweep's corner runs give the model's trip and DC fold
# of every code and the transistors' trip of codes 0, 7, 8 and 15 (command.log), its samples the
# model at codes 0, 7, 8 and 15; its runs with ends=1 hold codes 0 and 15 alone.
plots:
	$(PYTHON) scripts/plot_trim_span.py doc/trim_span.png $(SWEEP_RUNS)
	$(PYTHON) scripts/plot_model.py bistability doc/bistability.png build/signoff/cts/spec/model/tt_vdd_1.2
	$(PYTHON) scripts/plot_model.py period doc/period.png build/signoff/cts/spec/model/tt_vdd_1.2
	$(PYTHON) scripts/plot_model.py yield doc/trim_yield.png $(YIELD_OUT)/*/spec/model/*/

# the trim-yield record, 1,000 model chips at each corner (doc/notes/model-yield.md)
YIELD_OUT ?= build/yield
YIELD_CORNERS = tt ss_cold ff_hot

.PHONY: yield $(addprefix yield-,$(YIELD_CORNERS))
yield: $(addprefix yield-,$(YIELD_CORNERS))

$(addprefix yield-,$(YIELD_CORNERS)): yield-%:
	MODEL_YIELD_CHIPS=1000 $(SIGNOFF) sim signoff/cts.toml model --corner $* --samples 0 --out $(YIELD_OUT)/$*

clean:
	rm -rf build
