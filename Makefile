PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
# the commit a run is made from, and whether the tree held changes
COMMIT = { git rev-parse --short HEAD; if [ -z "$$(git status --porcelain)" ]; then echo clean; else echo modified; fi; }

.PHONY: all logic layout netlists picture extract tables typ model sndr crossings test check datasheet clean

all: logic

logic: build/tm_ctrl.vvp

build/tm_ctrl.vvp: rtl/tm_ctrl.sv
	mkdir -p build
	iverilog -g2012 -o $@ $<

layout: build/layout/ota1.gds build/layout/int1.gds build/nowell/ota1.spice build/nowell/int1.spice

build/layout/ota1.gds build/layout/int1.gds &: layout/core.py $(wildcard cir/*.spice)
	$(PYTHON) layout/core.py

# the schematics less their well diodes, which stand for n-well junctions that Magic does not extract and
# are no drawn device; signoff/core.toml matches the drawing against these
build/nowell/ota1.spice build/nowell/int1.spice &: $(wildcard cir/*.spice)
	rm -rf build/nowell && mkdir -p build/nowell && cp cir/*.spice build/nowell/
	sed -i '/^x.* isolbox /d' build/nowell/*.spice

# Magic's netlists with each device's fingers merged and the well diodes added back, which the main
# configuration simulates
netlists: build/extracted/ota1.merged.spice build/extracted/int1.merged.spice

build/extracted/ota1.merged.spice build/extracted/int1.merged.spice &: build/layout/ota1.gds build/layout/int1.gds build/nowell/ota1.spice build/nowell/int1.spice layout/merge.py
	$(SIGNOFF) extract signoff/core.toml ota1 int1
	for cell in ota1 int1; do $(PYTHON) layout/merge.py build/extracted/$$cell.spice build/extracted/$$cell.merged.spice; done

# doc/core.png, the committed picture of the drawn core
picture: layout
	$(PYTHON_EXE) layout/picture.py build/layout/ota1.gds build/layout/int1.gds doc/core.png

extract: layout
	$(SIGNOFF) run $(RUNFLAGS) signoff/core.toml

tables:
	$(PYTHON) tools/tables.py
	$(PYTHON) tools/size.py

# the commit goes beside the run folder, which signoff empties when it starts
typ: logic netlists
	@mkdir -p build/typ; $(COMMIT) > build/typ/commit
	$(SIGNOFF) sim signoff/runreso.toml typ --corner tt

# the model's tests, then its bench at tt: block runs, parameters and the SNDR figures
model: netlists
	$(PYTHON) -m pytest -q tests/test_model.py
	$(SIGNOFF) sim signoff/runreso.toml model --corner tt

# the long record at every corner, from the parameters the model bench left in build/signoff
sndr:
	$(PYTHON) -m model.sweep

crossings: logic
	$(PYTHON) crossings/run.py

test:
	$(PYTHON) -m pytest -q tests

# the configurations run side by side, each into its own log, printed once all have ended
# the main configuration takes 6 of the 8 cores and the others 2 each, so typ, its longest run, keeps a core of its own
check: logic layout netlists test
	@mkdir -p build/check; $(COMMIT) > build/check/commit; status=0; pids=""; \
	for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); cores=2; [ $$name = runreso ] && cores=6; \
		$(SIGNOFF) run -j $$cores $$config > build/check/$$name.log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; echo; done; \
	exit $$status

# doc/datasheet.md and its plots, from the last make check, make typ and make sndr
datasheet:
	$(PYTHON) -m tools.plots
	$(PYTHON) -m tools.datasheet

clean:
	rm -rf build
