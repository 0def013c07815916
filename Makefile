PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic tables typ crossings test check clean

all: logic

logic: build/tm_ctrl.vvp

build/tm_ctrl.vvp: rtl/tm_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

tables:
	$(PYTHON) tools/tables.py
	$(PYTHON) tools/size.py

typ: logic
	$(SIGNOFF) sim signoff/long/typ.toml typ --corner tt

crossings: logic
	$(PYTHON) crossings/run.py

test:
	$(PYTHON) -m pytest -q tests

check: logic test
	@status=0; for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config || status=1; \
	done; exit $$status

clean:
	rm -rf build
