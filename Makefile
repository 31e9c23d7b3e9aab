PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CONTROLLER := build/elb_cosim.so
PRESET := build/elb_cosim_preset.so
RTL := rtl/elb_table_pkg.sv rtl/elb_controller.sv

.PHONY: all build table test pytest signoff sim-% clean

all: build
	signoff sim signoff/elbion.toml convert --corner tt

build: $(CONTROLLER) $(PRESET)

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
