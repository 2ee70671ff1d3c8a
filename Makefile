# Over-temperature trip macro

SIGNOFF ?= signoff
IVERILOG ?= iverilog
VVP ?= vvp

.PHONY: all logic logic-test netlist trim bench-tests check clean

all: logic netlist

# cts_trim for d_cosim; ivlng loads it at run time
logic: build/rtl/cts_trim.vvp

build/rtl/cts_trim.vvp: rtl/cts_trim.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -o $@ $<

logic-test: rtl/cts_trim.sv rtl/tb/cts_trim_tb.sv
	mkdir -p build/rtl
	$(IVERILOG) -g2012 -Wall -o build/rtl/cts_trim_tb.vvp $^
	$(VVP) -n build/rtl/cts_trim_tb.vvp

# the core netlist is typed out by its script; fail if the committed one differs
netlist:
	python3 scripts/gen_core.py --check

# main job: the trim search at tt, the code it chose and the trimmed trip
trim: logic
	$(SIGNOFF) sim signoff/cts.toml trip --corner tt --samples 0

bench-tests:
	python3 -m unittest discover -s tests -p 'test_*.py'

check: logic logic-test netlist bench-tests
	$(SIGNOFF) run signoff/cts.toml

clean:
	rm -rf build
