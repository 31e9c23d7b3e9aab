PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CONTROLLER := build/elb_cosim.so
RTL := rtl/elb_table_pkg.sv rtl/elb_controller.sv
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: all build layout layout-png table test pytest signoff sim-% clean

all: build
	signoff sim signoff/elbion.toml convert --corner tt

build: $(CONTROLLER) layout

# Verilator's library, unlike Icarus, can be loaded again after an ngspice reset.
$(CONTROLLER): $(RTL) benches/elb_cosim.v
	rm -rf $@ build/elb_cosim_obj_dir && mkdir -p build
	cd build && ngspice vlnggen $(addprefix ../,$(RTL)) ../benches/elb_cosim.v > vlnggen.log 2>&1
	test -f $@ || { cat build/vlnggen.log; exit 1; }

# The front end is drawn afresh every time, so it always follows the schematic's sizes.
layout:
	$(KLAYOUT) -r layout/elb_frontend.py

layout-png: layout
	$(KLAYOUT) -r layout/elb_frontend_png.py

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

clean:
	rm -rf build spec
