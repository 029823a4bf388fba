# crestrx: build and test everything from source.
#   make cells     netlist every xschem leaf cell into build/cells/
#   make test      the project's own tests
#   make lane      the lane at the typical corner, through signoff
SHELL := /bin/bash
export PDK := ihp-sg13g2
SCH := $(wildcard cells/*.sch)
NETS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: all cells test lane signoff clean
all: cells

cells: $(NETS)

build/cells/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $<

test:
	python3 -m pytest -q tests

lane: cells
	signoff sim signoff/crestrx.toml lane --corner tt

signoff: cells
	signoff run signoff/crestrx.toml

clean:
	rm -rf build
