PYTHON ?= .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

.PHONY: all venv check-circuits test lane lane-edges ffe demux codes signoff pending ci plots clean

all: venv check-circuits

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

# circuits hold kit devices, wire estimates (cw) and subcircuit calls only
check-circuits:
	@bad=$$(grep -n -v -i -E '^[[:space:]]*($$|\*|\+|\.subckt|\.ends|x|cw)' circuits/*.sp || true); \
	if [ -n "$$bad" ]; then echo "$$bad"; echo "circuits: element that is not a kit device"; exit 1; fi; \
	echo "circuits: $$(ls circuits/*.sp | wc -l) files, kit devices only"

test: venv
	$(PYTHON) -m pytest -q tests

lane: venv
	signoff sim signoff/rx.toml lane --corner tt

# edge clock a quarter period early and late: e[n] must then follow d[n-1] and d[n]
lane-edges: venv
	$(PYTHON) benches/lane.py --edge-shift -12
	$(PYTHON) benches/lane.py --edge-shift 12

ffe: venv
	signoff sim signoff/rx.toml ffe --corner tt

demux: venv
	signoff sim signoff/rx.toml demux --corner tt

codes: venv
	$(PYTHON) benches/eye_scan.py

signoff: venv
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config || exit $$?; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

ci: all test signoff pending

plots: venv
	$(PYTHON) benches/channel_check.py --plot doc/img/channel_loss.png
	$(PYTHON) benches/plot_eye.py build/signoff/rx.sim.lane/spec/lane/tt doc/img/lane_eye_tt.png \
		--title "lane at tt, schematic, 256 bits, neighbours on"

clean:
	rm -rf build
