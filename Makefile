PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all logic layout picture extract tables typ crossings test check clean

all: logic

logic: build/tm_ctrl.vvp

build/tm_ctrl.vvp: rtl/tm_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

layout: build/layout/ota1.gds build/layout/int1.gds

build/layout/ota1.gds build/layout/int1.gds &: layout/core.py $(wildcard cir/*.spice)
	$(PYTHON) layout/core.py

# doc/core.png, the committed picture of the drawn core
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/ota1.gds build/layout/int1.gds doc/core.png

extract: layout
	$(SIGNOFF) run $(RUNFLAGS) signoff/core.toml

tables:
	$(PYTHON) tools/tables.py
	$(PYTHON) tools/size.py

typ: logic
	$(SIGNOFF) sim signoff/long/typ.toml typ --corner tt

crossings: logic
	$(PYTHON) crossings/run.py

test:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed once all have ended
check: logic layout test
	@mkdir -p build/check; status=0; pids=""; \
	for config in $(CONFIGS); do \
		$(SIGNOFF) run $$config > build/check/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; echo; done; \
	exit $$status

clean:
	rm -rf build
