# Vintre receive lane
SHELL := /bin/bash
VENV := build/venv
PYTHON := $(VENV)/bin/python
CORNER ?= tt
CHANNEL ?= long
WIRES_JOBS ?= 4

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(SCHEMATICS:cells/%.sch=build/cells/%.spice)
SYMBOLS := $(wildcard cells/*.sym cells/sym/*.sym)

.PHONY: all venv netlist corners channels test lane sleep phase-steps step headroom eq-search offset term ctle model stateye logic floorplan flow train snapshot wires fringe ctle-ac record datasheet signoff clean

all: venv netlist corners channels

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch $(SYMBOLS) cells/xschemrc tools/netlist.py
	python3 tools/netlist.py $< $@

# the interpolator's netlist holds its unit cell
build/cells/pi.spice: cells/pi_unit.sch

corners: build/corners/tt.spice

build/corners/tt.spice: signoff/vintre.limits.toml tools/corners.py
	python3 tools/corners.py build/corners

channels: build/channels/long.spice

build/channels/long.spice: vintre/channel.py tools/make_channels.py | venv
	$(PYTHON) tools/make_channels.py build/channels

test: all
	$(PYTHON) -m pytest -q tests

# the model bench, then the transistor lane at its codes: bits, errors, eye, energy and the model's agreement
# (BITS=254 compares every PRBS7 position on both slicers)
lane: all
	$(PYTHON) -m vintre.bench lane --corner $(CORNER) --channel $(CHANNEL) $(if $(BITS),--bits $(BITS))

# block runs, the statistical model and training on it: short-channel PRBS31 errors and the long channel's margin
model: all
	$(PYTHON) -m vintre.bench model --corner $(CORNER)

# the equaliser's AC response from the pads at one code, printed and drawn to build/ctle_ac_CORNER_codeCODE.png
ctle-ac: all
	$(if $(CODE),,$(error give the equaliser code, e.g. make ctle-ac CODE=12 CORNER=tt))
	$(PYTHON) -m vintre.ctle_ac --code $(CODE) --corner $(CORNER) --plot build/ctle_ac_$(CORNER)_code$(CODE).png

# the statistical eye and bathtub at the trained codes, drawn to build/stateye_CORNER_CHANNEL.png
stateye: all
	$(PYTHON) -m vintre.bench stateye --corner $(CORNER) --channel $(CHANNEL) --plot build/stateye_$(CORNER)_$(CHANNEL).png

# the RTL in Icarus: its own cases and the cases around the lane model at tt
logic: all
	$(PYTHON) -m vintre.logic_bench

# the stock ORFS asap7 flow up to its floorplan, into build/floorplan: utilisation and pin checks
floorplan: all
	$(PYTHON) -m vintre.floorplan_bench --out build/floorplan

# the logic through the stock ORFS asap7 flow into build/flow, with its violations and the slack at both corners
flow: all
	$(PYTHON) -m vintre.flow_bench --out build/flow

# cold training and wake of the RTL around the lane model, with the trace drawn to build/train_CORNER_CHANNEL.png
train: all
	$(PYTHON) -m vintre.training --corner $(CORNER) --channel $(CHANNEL) --plot build/train_$(CORNER)_$(CHANNEL).png

# the front end at tt that the logic bench takes instead of running ngspice
snapshot: all
	$(PYTHON) tools/front_end_snapshot.py tests/cases/front_end_tt.json --corner tt

# pd raised on the running lane: rx_clk1g must keep toggling and the LA and DAC current must fall
sleep: all
	$(PYTHON) -m vintre.lane_bench --corner $(CORNER) --sleep

# pi_code walked one code at a time across a quadrant boundary and back while PRBS7 runs:
# rx_clk1g's shortest and longest periods and halves, short cycles and bit errors
phase-steps: all
	$(PYTHON) -m vintre.phase_steps --corner $(CORNER) --channel $(CHANNEL)

# one-code phase steps across a quadrant boundary and within it through the clock path and dividers, the
# corner's own boundary and register clock delay (ALL_WALKS=1: every boundary at its own delay, SPACING=4:
# four words between steps): lost edges, period error, unit tails and common mode; then clk180's spacing from
# clk0 over fixed threshold draws
step: all
	$(PYTHON) -m vintre.step_bench --corner $(CORNER) $(if $(ALL_WALKS),--all-walks) $(if $(SPACING),--spacing $(SPACING))

# every CML tail's VDS, load drop, next tail and DAC source at full DAC code in both signs
headroom: all
	$(PYTHON) -m vintre.headroom --corner $(CORNER)

# the offset trim of one phase over 16 fixed mismatch seeds, before and after, with the DAC's LSB and range;
# TRANSFER=1 adds every seed's DAC transfer for its DNL (about 6 CPU minutes more)
offset: all
	$(PYTHON) -m vintre.offset_bench --corner $(CORNER) $(if $(TRANSFER),--transfer)

# the equaliser code whose pulse response through the channel gives the widest eye
eq-search: all
	$(PYTHON) -m vintre.eq_search --corner $(CORNER) --channel $(CHANNEL)

# one plain deck at one corner, e.g. make deck DECK=benches/term.sp CORNER=ss_hot
deck: netlist corners
	python3 tools/run_deck.py $(DECK) --corner $(CORNER) --out build/runs/$(basename $(notdir $(DECK)))/$(CORNER)

term ctle: netlist corners
	python3 tools/run_deck.py benches/$@.sp --corner $(CORNER) --out build/runs/$@/$(CORNER)

# every transistor row with cwire doubled, beside the last sign-off's figures: build/wires/table.md;
# WIRES_BENCHES and WIRES_CORNERS pick a part of it, e.g. WIRES_BENCHES="term ctle"
wires: all
	$(PYTHON) -m vintre.wires --jobs $(WIRES_JOBS) $(if $(WIRES_BENCHES),--benches $(WIRES_BENCHES)) \
		$(if $(WIRES_CORNERS),--corners $(WIRES_CORNERS))

# the same rows with the outer gate fringe that the cards leave out, sized on the Liberty view's INVx1:
# build/wires/fringe_table.md, with the same WIRES_ settings, then the interpolator's phase sweep with the
# fringe at FRINGE_PHASE_CORNERS (both slow corners unless given) into build/wires/fringe/clock_phase/
FRINGE_PHASE_CORNERS ?= ss_hot ss_cold
fringe: all
	$(PYTHON) -m vintre.wires --fringe --jobs $(WIRES_JOBS) $(if $(WIRES_BENCHES),--benches $(WIRES_BENCHES)) \
		$(if $(WIRES_CORNERS),--corners $(WIRES_CORNERS)) $(if $(WIRES_VALUES),--values $(WIRES_VALUES))
	@set -o pipefail; for corner in $(FRINGE_PHASE_CORNERS); do \
		python3 tools/run_deck.py benches/blocks/clock_phase.sp --corner $$corner \
			--header build/wires/fringe/headers/$$corner.spice --out build/wires/fringe/clock_phase/$$corner \
			| grep -E '^(edges_|period_|dnl_|inl_worst|monotonic|units_moved)' | sed "s/^/clock_phase $$corner: /" \
			|| exit 1; \
	done

# the datasheet's figures from a clean clone after its CI run (e.g. make record RUN=../ci6) into doc/records/,
# and the five plots drawn from that run. WIRES_RUN names the clean clone of the doubled-wire table when RUN has none
record: venv
	@test -n "$(RUN)" || { echo "make record needs RUN=<a clean clone's root after its CI run>"; exit 1; }
	$(PYTHON) tools/datasheet.py record $(RUN) $(if $(WIRES_RUN),--wires $(WIRES_RUN))
	$(PYTHON) -m vintre.plots $(RUN)/build/signoff/vintre/spec/lane/tt/lane doc/img/eye_tt_long.png
	$(PYTHON) -m vintre.plots --at la $(RUN)/build/signoff/vintre/spec/lane/tt/lane doc/img/la_eye_tt_long.png
	$(PYTHON) -m vintre.plots $(RUN)/build/signoff/vintre/spec/lane/ss_cold/lane doc/img/eye_ss_cold_long.png
	$(PYTHON) -m vintre.plots --offset $(RUN)/build/signoff/vintre/spec/offset/tt/offset.json doc/img/offset_trim_tt.png
	$(PYTHON) tools/routed_plot.py $(RUN)/build/signoff/vintre/spec/flow/tt doc/img/routed_logic.png
	$(MAKE) -C $(RUN) stateye train CORNER=tt CHANNEL=long
	cp $(RUN)/build/stateye_tt_long.png doc/img/stateye_tt_long.png
	cp $(RUN)/build/train_tt_long.png doc/img/training_trace.png

# doc/datasheet.md from the committed records alone
datasheet:
	python3 tools/datasheet.py write doc/datasheet.md

signoff: all
	signoff run signoff/vintre.toml

clean:
	rm -rf build/cells build/corners build/channels build/runs build/signoff build/wires
