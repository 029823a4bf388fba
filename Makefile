# crestrx: build and test everything from source.
#   make setup     install the pinned Python packages (requirements.txt) into the python3 on PATH
#   make cells     netlist every xschem leaf cell into build/cells/
#   make test      the project's own tests (runs make setup first)
#   make lane      the lane at the typical corner, through signoff
#   make lane-lp   the lane in low-power mode at the typical corner (bench lane_lp)
#   make lane-op   the lane's start (its operating point in partitions, then the whole lane held by
#                  it through 0.5 ns of transient): make lane-op CORNER=fast
#   make codes     the pulse run behind the lane's first codes
#   make eye       docs/plots/eye_tt.png from the last lane run
#   make logic     the logic: yosys synthesis check of rtl/, then its bench (signoff sim)
#   make model     the model's bench at one corner: make model CORNER=slow
#   make model-params  regenerate tests/cases/model_params_tt.json from the block benches
#   make memory-cost   the logic trained on the model with E_e's and E_o's memory set case by case
#                  (benches/model/memory_cost.py; no ngspice): make memory-cost MEMORY_PARAMS=FILE
#   make offset    the clocked offset bench, two mismatch samples at one corner: make offset CORNER=slow
#   make layout    the drawn dfe_half: build/layout/dfe_half.gds from layout/dfe_half.tcl (Magic),
#                  with the kit's KLayout PCells it places (layout/kit_cells.py)
#   make extract   its netlist for the benches: signoff's extraction, parallel fingers merged
#   make layout-plot  docs/plots/layout.png from the built GDS
#   make az-sweep  the clocked auto-zero of D_e over its trim range at one corner, no mismatch:
#                  make az-sweep CORNER=slow (tt, slow, fast or tt100)
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
SCH := $(wildcard cells/*.sch)
NETS := $(patsubst cells/%.sch,build/cells/%.spice,$(SCH))

.PHONY: layout layout-plot extract
.PHONY: all setup cells test lane lane-lp lane-op codes eye signoff clean logic logic-synth logic-sta model \
        model-params offset az-sweep memory-cost
all: cells

cells: $(NETS)

build/cells/%.spice: cells/%.sch tools/netlist.sh
	tools/netlist.sh $<

# pip's own output and exit status are kept: a failed install stops make here, loudly
setup:
	@command -v python3 >/dev/null || { echo "setup: no python3 on PATH" >&2; exit 1; }
	@python3 -m pip --version >/dev/null 2>&1 || { echo "setup: $$(command -v python3) has no pip: use a venv (python3 -m venv DIR, DIR/bin first on PATH)" >&2; exit 1; }
	PIP_ROOT_USER_ACTION=ignore python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	python3 -c 'import numpy, scipy, matplotlib, pytest, cocotb'

test: setup
	python3 -m pytest -q tests

# signoff prints nothing until the bench ends (about 55 minutes at tt on the PULSE clock in the clean-clone rehearsal of 2026-12-21, 8 cores; alone not measured); benches/lane/lane.py writes
# its progress (the simulated time, the minutes to go) to progress.log in its run folder
LANE_RUN := build/signoff/crestrx.sim.lane/spec/lane/tt
# the lane in low-power mode at tt (the lane_lp bench: the same script, --low-power; about 28
# minutes beside the lane's tt run, 2026-12-22); its progress as `make lane`'s
LANE_LP_RUN := build/signoff/crestrx.sim.lane_lp/spec/lane_lp/tt
lane-lp: cells
	@rm -f $(LANE_LP_RUN)/progress.log; \
	  signoff sim signoff/crestrx.toml lane_lp --corner tt & pid=$$!; \
	  tail --pid=$$pid -n +1 -F $(LANE_LP_RUN)/progress.log 2>/dev/null & \
	  wait $$pid

lane: cells
	@echo "lane: the lane bench at tt runs about 55 minutes under load; signoff prints nothing until it ends."
	@echo "lane: its progress, from $(LANE_RUN)/progress.log:"
	@rm -f $(LANE_RUN)/progress.log; \
	  signoff sim signoff/crestrx.toml lane --corner tt & pid=$$!; \
	  tail --pid=$$pid -n +1 -F $(LANE_RUN)/progress.log 2>/dev/null & \
	  wait $$pid

# the lane's start alone at one corner: its operating point in partitions (benches/lane/start.py,
# half a minute to two), then the whole lane held by it through its operating point and 0.5 ns of
# transient (about a minute): make lane-op CORNER=fast
CORNER ?= tt
lane-op: cells
	python3 benches/lane/lane.py --op-check $(CORNER)

# the model (docs/model.md): its bench at one corner, as CI's signoff run runs it at each
# (signoff/crestrx.toml, bench model): make model CORNER=fast
model: cells
	signoff sim signoff/crestrx.toml model --corner $(CORNER) --out build/signoff/model_$(CORNER)

# the slicers' clocked offset bench (docs/calibration.md) at one corner, samples 1 and 2 side by
# side (signoff refuses one sample alone), at 0 and 100 C and at the corner's own temperature
# (the offset_trimmed_slow row's runs); at slow at 100 C alone (OFFSET_AT: the bench's cal-gate
# waits have no slow 0 C figures, offset.py's cal_waits, and no row runs there).
# 97 to 168 CPU s a run in the rows' 30 runs (4 at once on an 8-vCPU machine, 2026-12-22;
# side by side the bench of commit d848d0e took 2.3 times as long: docs/calibration.md). At slow
# the bench has no fixed-cm ramp (no row reads it there), so this target reports offset_fixed_cm
# unmeasured there
OFFSET_AT = $(if $(filter slow,$(CORNER)),--at temp=100,)
offset: cells
	signoff sim signoff/crestrx.toml offset --corner $(CORNER) --samples 2 -j 2 $(OFFSET_AT) --out build/signoff/offset_$(CORNER)

# the clocked auto-zero of D_e over its trim range (docs/notes/calibration-clocked-kick.md): one
# ngspice run, about 24 CPU minutes; CORNER tt, slow, fast or tt100 (typical at 100 C)
az-sweep: cells
	python3 benches/offset/az_sweep.py --corner $(CORNER) --out build/runs/az_sweep-$(CORNER)

model-params: cells
	python3 -m model.blocks --corner tt --out tests/cases/model_params_tt.json

# what the error slicers' memory costs the training (docs/notes/error-slicer-memory.md): the model's
# pipeline without the block benches on a parameter set, as given and with E_e's and E_o's memory
# at each of MEMORIES (mV, threshold after a 1 minus after a 0; negative sticky); a training is
# Icarus and the plant, one process
MEMORY_PARAMS ?= tests/cases/model_params_tt.json
MEMORIES ?= -2.75,-5.5,2.75,0
MEMORY_OUT ?= build/runs/memory_cost
memory-cost:
	python3 benches/model/memory_cost.py --params $(MEMORY_PARAMS) --memories=$(MEMORIES) --out $(MEMORY_OUT)

# first peak-distortion estimate of the codes (docs/codes.md: the first cut's tap step), typical corner
codes: cells
	python3 benches/lane/pulse_codes.py tt 8 10 12 15

# the eye plot of the last `make lane` run
eye:
	python3 benches/lane/plot_eye.py $(LANE_RUN) docs/plots/eye_tt.png \
	  "schematic, typical corner: make lane (signoff sim signoff/crestrx.toml lane --corner tt)"

signoff: cells
	@echo "signoff: every bench of signoff/crestrx.toml (the lane's about 46 minutes under load); signoff prints nothing until the end."
	@echo "signoff: the lane bench's progress: find build/signoff -name progress.log"
	signoff run signoff/crestrx.toml

clean:
	rm -rf build

# the drawn dfe_half (layout/dfe_half.tcl, Magic in batch): the kit's HBTs and poly resistors are
# its KLayout PCells (layout/kit_cells.py: Magic's own npn generator fails the kit's DRC, and its
# resistors lack EXTBlock), read by Magic after `gds readonly true`
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/dfe_half.gds

build/layout/kit_cells.gds: layout/kit_cells.py
	@mkdir -p build/layout
	klayout -b -zz -r layout/kit_cells.py -rd out=$@ > build/layout/kit_cells.log 2>&1 || { cat build/layout/kit_cells.log; exit 1; }

build/layout/dfe_half.gds: layout/dfe_half.tcl build/layout/kit_cells.gds
	cd build/layout && $(MAGIC) ../../layout/dfe_half.tcl > dfe_half.log 2>&1 < /dev/null || { cat dfe_half.log; exit 1; }
	@grep -q '^dfe_half: wrote' build/layout/dfe_half.log || { cat build/layout/dfe_half.log; echo "layout: Magic wrote no dfe_half.gds" >&2; exit 1; }

# the netlist that the benches simulate: Magic's capacitance extraction of the drawn half
# (signoff extract) with its parallel MOS fingers merged (layout/merge_fingers.py)
extract: build/layout/dfe_half_pex.spice

build/layout/dfe_half_pex.spice: build/layout/dfe_half.gds layout/merge_fingers.py
	signoff extract -D pex= signoff/crestrx_dfe.toml dfe_half
	python3 layout/merge_fingers.py build/extracted/dfe_half.spice $@

layout-plot: build/layout/dfe_half.gds
	python3 layout/plot_layout.py build/layout/dfe_half.gds docs/plots/layout.png

# the logic on the kit's cells (rtl/sta/, docs/logic_timing.md): yosys synthesis of rtl/*.sv
# (rtl/sta/synth.tcl: the project's checks, check -assert and no latch; the kit's flip-flops,
# logic and tie cells under the typical Liberty), the cells, flip-flops and area; buffer trees
# for the high-fanout nets before placement (rtl/sta/buffer.tcl, OpenROAD); then the check that
# every bit of the lines into the lane comes straight from a flip-flop (rtl/sta/check_ports.py).
# About 15 s. Netlists and logs in build/runs/logic/
LOGIC_RUN := build/runs/logic
KIT_LIB := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/lib
logic-synth:
	@mkdir -p $(LOGIC_RUN)
	@rm -f $(LOGIC_RUN)/crestrx_ctrl.v $(LOGIC_RUN)/crestrx_ctrl_yosys.v $(LOGIC_RUN)/crestrx_ctrl_yosys.json
	@echo "logic-synth: yosys -c rtl/sta/synth.tcl (log $(LOGIC_RUN)/yosys.log)"
	@yosys -c rtl/sta/synth.tcl > $(LOGIC_RUN)/yosys.log 2>&1 || { tail -25 $(LOGIC_RUN)/yosys.log; \
	  echo "logic-synth: yosys failed (the log: $(LOGIC_RUN)/yosys.log)" >&2; exit 1; }
	@awk '/ cells$$/{c=$$1} /sg13g2_[a-z]*df/{ff+=$$1} /Chip area for module/{a=$$NF} \
	  END{printf "logic-synth: %d cells, %d flip-flops, %.0f um2 (typical Liberty)\n", c, ff, a}' \
	  $(LOGIC_RUN)/synth_stat.txt
	@echo "logic-synth: openroad -no_init -exit rtl/sta/buffer.tcl (log $(LOGIC_RUN)/buffer.log)"
	@openroad -no_init -exit rtl/sta/buffer.tcl > $(LOGIC_RUN)/buffer.log 2>&1 || { tail -25 $(LOGIC_RUN)/buffer.log; \
	  echo "logic-synth: buffering failed (the log: $(LOGIC_RUN)/buffer.log)" >&2; exit 1; }
	@grep -h -E 'RSZ-0038|^Design area' $(LOGIC_RUN)/buffer.log | sed 's/^/logic-synth: buffer trees: /'
	python3 rtl/sta/check_ports.py $(LOGIC_RUN)/crestrx_ctrl_yosys.json \
	  --liberty $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# the logic's static timing (docs/logic_timing.md): OpenSTA on make logic-synth's netlist at the
# kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with rtl/sta/crestrx_ctrl.sdc and
# the Liberty's 1k wire-load model; the worst setup and hold slack a corner, the derate, the
# worst paths and the clock edges of the clk312-to-clk156 crossing's checks; fails on a negative
# slack, an unconstrained endpoint or a check_setup warning, a stale or missing netlist. About 20 s
LOGIC_SRC := $(wildcard rtl/*.sv) rtl/sta/synth.tcl rtl/sta/buffer.tcl rtl/sta/crestrx_ctrl.sdc
logic-sta:
	@python3 rtl/sta/sta_report.py --netlist $(LOGIC_RUN)/crestrx_ctrl.v --sdc rtl/sta/crestrx_ctrl.sdc \
	  --corner slow=$(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib \
	  --corner fast=$(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib \
	  --wire-load 1k --out $(LOGIC_RUN) --newer-than $(LOGIC_SRC) \
	  --edges 'u_retime.pair_w* u_retime.pair_m*' 'u_retime.word* u_retime.mon2*' \
	  --edge-setup 3.2 --edge-hold -3.2 | tee $(LOGIC_RUN)/sta.txt; exit $${PIPESTATUS[0]}

# the logic (rtl/): synthesis in yosys must pass its checks with no latch; then the bench
# (rtl/bench/logic_bench.py: cocotb cases on the model's plant and the reset test)
logic: logic-synth
	signoff sim signoff/crestrx.toml logic --corner tt
