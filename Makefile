PYTHON ?= .venv/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml signoff/dev_%,$(CONFIGS))

# the link model's small products gain nothing from BLAS threads, which only burn CPU
export OPENBLAS_NUM_THREADS = 1

# benches that sign-off runs at once, one for each core. An ngspice run takes more CPU time the
# more runs share the machine, so CI's CPU budget is judged on two cores
JOBS ?= $(shell nproc)

.PHONY: all venv training layout extract check-circuits test lane lane-edges model logic ffe frontend demux slicer pi flow \
	link-params signoff pending ci plots clean

all: venv check-circuits training layout

venv: .venv/bin/python

.venv/bin/python: requirements.txt
	python3 -m venv .venv
	.venv/bin/pip install -q -r requirements.txt
	touch $@

training: build/training/librxtrain.so

build/training/librxtrain.so: training/rx_train.c training/rx_train.h
	mkdir -p $(@D)
	gcc -std=c11 -O2 -Wall -Wextra -fPIC -shared -o $@ training/rx_train.c

# front-end cells drawn from the PDK's layers, as build/layout/CELL.gds
layout: venv
	$(PYTHON) layout/frontend.py

# their extracted netlists, as build/extracted/CELL.spice, for runs outside sign-off
extract: layout
	signoff extract signoff/rx.toml accap tia tia_dummy

# circuits hold kit devices, wire estimates (cw) and subcircuit calls only
check-circuits:
	@bad=$$(grep -n -v -i -E '^[[:space:]]*($$|\*|\+|\.subckt|\.ends|x|cw)' circuits/*.sp || true); \
	if [ -n "$$bad" ]; then echo "$$bad"; echo "circuits: element that is not a kit device"; exit 1; fi; \
	echo "circuits: $$(ls circuits/*.sp | wc -l) files, kit devices only"

test: venv training
	$(PYTHON) -m pytest -q tests

lane model ffe frontend demux slicer pi: venv
	signoff sim signoff/rx.toml $@ --corner tt

logic: venv
	signoff sim signoff/rx.toml logic

# rx_logic through the kit's OpenROAD flow into build/flow, and the picture of the routed block
flow: venv
	flow/run.sh build/flow
	$(PYTHON) flow/image.py build/flow doc/img/logic_routed.png

# edge clock a quarter period early and late at tt: e[n] must then follow d[n-1] and d[n]
lane-edges: venv extract
	$(PYTHON) benches/link.py lane --edge-shift -12
	$(PYTHON) benches/link.py lane --edge-shift 12

# the logic bench's typical link parameters, made from the present circuits
link-params: venv extract
	$(PYTHON) -m model.measure --standalone-tt --write tests/cases/link_tt.json

signoff: venv
	@for config in $(CONFIGS); do echo "== $$config"; signoff run $$config -j $(JOBS) || exit $$?; done

pending:
	@echo "== signoff/pending"; cat signoff/pending

ci: all test signoff pending

# the eye plots read the waves of lane runs at tt and ss, such as signoff sim signoff/rx.toml lane leaves
LANE_RUN ?= build/signoff/rx.sim.lane/spec/lane/tt
LANE_RUN_SS ?= build/signoff/rx.sim.lane/spec/lane/ss

plots: venv layout
	$(PYTHON) benches/channel_check.py --plot doc/img/channel_loss.png
	$(PYTHON) layout/render.py
	$(PYTHON) training/plot_trace.py
	$(PYTHON) benches/plot_eye.py $(LANE_RUN) doc/img/lane_eye_tt.png \
		--title "lane at tt, front end extracted, 256 bits, neighbours on"
	$(PYTHON) benches/plot_eye.py $(LANE_RUN_SS) doc/img/lane_eye_ss.png --vdd 1.71 \
		--title "lane at ss, front end extracted, 256 bits, neighbours on"

clean:
	rm -rf build
