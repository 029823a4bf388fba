# crestrx: build and test everything from source.
#   make cells     netlist every xschem leaf cell into build/cells/
#   make test      the project's own tests
#   make lane      the lane at the typical corner, through signoff
#   make codes     the pulse run behind the lane's first codes
#   make eye       docs/plots/eye_tt.png from the last lane run
SHELL := /bin/bash
export PDK := ihp-sg13g2
SCH := $(wildcard cells/*.sch)
NETS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: all cells test lane codes eye signoff clean
all: cells

cells: $(NETS)

build/cells/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $<

test:
	python3 -m pytest -q tests

lane: cells
	signoff sim signoff/crestrx.toml lane --corner tt

# first peak-distortion estimate of the codes (docs/codes.md), typical corner
codes: cells
	python3 benches/lane/pulse_codes.py tt 8 10 12 15

# the eye plot of the last `make lane` run
eye:
	python3 benches/lane/plot_eye.py build/signoff/crestrx.sim.lane/spec/lane/tt docs/plots/eye_tt.png \
	  "schematic, typical corner: make lane (signoff sim signoff/crestrx.toml lane --corner tt)"

signoff: cells
	signoff run signoff/crestrx.toml

clean:
	rm -rf build
