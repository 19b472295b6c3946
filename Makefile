# Vintre receive lane
SHELL := /bin/bash
PYTHON ?= build/venv/bin/python
CORNER ?= tt
CHANNEL ?= long

SCHEMATICS := $(wildcard cells/*.sch)
NETLISTS := $(SCHEMATICS:cells/%.sch=build/cells/%.spice)
SYMBOLS := $(wildcard cells/*.sym cells/sym/*.sym)

.PHONY: all netlist corners clean

all: netlist corners

netlist: $(NETLISTS)

build/cells/%.spice: cells/%.sch $(SYMBOLS) cells/xschemrc tools/netlist.py
	python3 tools/netlist.py $< $@

corners: build/corners/tt.spice

build/corners/tt.spice: signoff/vintre.limits.toml tools/corners.py
	python3 tools/corners.py build/corners

# one plain deck at one corner, e.g. make deck DECK=benches/blocks/x.sp CORNER=tt
deck: netlist corners
	python3 tools/run_deck.py $(DECK) --corner $(CORNER) --out build/runs/$(basename $(notdir $(DECK)))/$(CORNER)

clean:
	rm -rf build/cells build/corners build/runs
