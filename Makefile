PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CONTROLLER := build/elb_cosim.so
PRESET := build/elb_cosim_preset.so
LATE := build/elb_cosim_late.so
RTL := rtl/elb_table_pkg.sv rtl/elb_controller.sv
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

DEMO_LOG := build/signoff/demo.sim.demo/spec/demo/tt/run.log

.PHONY: all demo convert crossings build layout netlist layout-png table test pytest signoff sim-% plots clean

all: demo

# 300 nA calibrates the gain and 600 nA is read with it; each frame prints its count as it ends.
demo: build
	@rm -rf build/signoff/demo.sim.demo
	@echo "Converting 300 nA and 600 nA at typical, a few minutes of simulation"
	@signoff sim benches/demo.toml demo --corner tt > build/demo.out 2>&1 & sim=$$!; shown=0; \
	while kill -0 $$sim 2>/dev/null; do \
	  sleep 5; \
	  lines=$$(grep -sh '^count_' $(DEMO_LOG) | tail -n +$$((shown + 1))); \
	  if [ -n "$$lines" ]; then echo "$$lines"; shown=$$((shown + $$(echo "$$lines" | wc -l))); fi; \
	done; \
	wait $$sim; status=$$?; cat build/demo.out; exit $$status

convert: build
	signoff sim signoff/elbion.toml convert --corner tt

build: $(CONTROLLER) $(PRESET) $(LATE) netlist

# Each block's shortest bench at the crossings of the ranges, outside CI; writes doc/crossings.md.
crossings: build
	$(PYTHON) -m tools.crossings doc/crossings.md

# Verilator's library, unlike Icarus, can be loaded again after an ngspice reset.
$(CONTROLLER): $(RTL) benches/elb_cosim.v
	rm -rf $@ build/elb_cosim_obj_dir && mkdir -p build
	cd build && ngspice vlnggen $(addprefix ../,$(RTL)) ../benches/elb_cosim.v > vlnggen.log 2>&1
	test -f $@ || { cat build/vlnggen.log; exit 1; }

# The reference bench's own build, whose wrapper writes the controller's frame state. The .vlt file tells
# Verilator that those registers have a second driver, because ngspice takes a -W flag for its own.
$(PRESET): $(RTL) benches/elb_cosim_preset.vlt benches/elb_cosim_preset.v
	rm -rf $@ build/elb_cosim_preset_obj_dir && mkdir -p build
	cd build && ngspice vlnggen ../benches/elb_cosim_preset.vlt $(addprefix ../,$(RTL)) ../benches/elb_cosim_preset.v > vlnggen_preset.log 2>&1
	test -f $@ || { cat build/vlnggen_preset.log; exit 1; }

# The late-frame bench's build, which starts the frame before the step that TCODE selects.
$(LATE): $(RTL) benches/elb_cosim_preset.vlt benches/elb_cosim_late.v
	rm -rf $@ build/elb_cosim_late_obj_dir && mkdir -p build
	cd build && ngspice vlnggen ../benches/elb_cosim_preset.vlt $(addprefix ../,$(RTL)) ../benches/elb_cosim_late.v > vlnggen_late.log 2>&1
	test -f $@ || { cat build/vlnggen_late.log; exit 1; }

# The front end is drawn afresh every time, so it always follows the schematic's sizes. The kit's PCell library
# writes its preprocessed modules under one fixed name in the temporary folder, so every KLayout run gets its own:
# the planted faults build their layouts at once, and one build read a module that another had just removed.
layout:
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r layout/elb_frontend.py; status=$$?; rm -rf $$tmp; exit $$status

# Magic writes each gate finger as its own transistor, so the whole-channel runs take the extracted netlist with
# the fingers merged back, which has fewer compiled devices to evaluate at every iteration. The front end's own
# configuration extracts it, and the extraction fails where the layout does not match the schematic.
netlist: layout
	signoff extract signoff/frontend.toml elb_frontend
	$(PYTHON) -m tools.merge_fingers build/extracted/elb_frontend.spice build/extracted/elb_frontend_merged.spice

layout-png: layout
	$(KLAYOUT) -rd gds=build/layout/elb_frontend.gds -rd png=doc/elb_frontend_layout.png -rd layers=drawn \
	  -rd size=1100x760 -r layout/picture.py

rtl/elb_table_pkg.sv: tools/reference_table.py
	$(PYTHON) -m tools.reference_table $@

table: rtl/elb_table_pkg.sv

test: pytest signoff

pytest: build
	$(PYTHON) -m pytest -q tests

signoff: build
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

sim-%: build
	signoff sim signoff/elbion.toml $* --corner tt

# The stock OpenROAD flow on the controller, into build/flow/.
FLOW_GDS := build/flow/results/ihp-sg13g2/elb_controller/base/6_final.gds

.PHONY: flow flow-png

flow:
	$(PYTHON) -m tools.flow

$(FLOW_GDS):
	$(PYTHON) -m tools.flow

flow-png: $(FLOW_GDS)
	$(KLAYOUT) -rd gds=$(FLOW_GDS) -rd png=doc/elb_controller_routed.png -rd layers=routed -rd size=640x640 \
	  -r layout/picture.py

# The controller's testbench and reset test in Icarus. NETLIST=path runs them on a gate-level netlist.
.PHONY: logic
logic:
	$(PYTHON) -m tools.logic_bench $(if $(NETLIST),--netlist $(NETLIST))

# The datasheet's curves from a signoff run's outputs (RUNS=folders; by default the last `make signoff`).
RUNS ?= build/signoff/elbion
plots:
	$(PYTHON) -m tools.plots doc $(RUNS)

clean:
	rm -rf build spec
