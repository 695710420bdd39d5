# pitsplit: builds from source what the benches need.
#   make          everything below
#   make cosim    build/cosim/pitsplit_ctrl_cosim.so: the controller for d_cosim (Verilator, vlnggen)
#   make netlist  build/logic/pitsplit_ctrl.spice: the controller synthesised onto sg13g2_stdcell
#   make layout   build/gds/CELL.gds: each drawn cell from its KLayout script (layout/CELL.py)
#   make pex      build/pex/CELL.spice: the project's own extraction of each drawn cell that holds an
#                 isolated p-well (layout/extract.py: Magic's devices and wiring, the kit's isolbox)
#   make flow     build/flow/: the controller through the kit's stock OpenROAD flow, routed, with
#                 its route violations and slack at the slow and fast Liberty (flow/run.py)
#   make test     the tests of the project's measurements (pytest, tests/)
#   make logic    the controller's bench and reset test in Icarus, RTL and netlist (benches/logic.py)
#   make crossings  each block's shortest bench at the crossings beyond the locked corners (not
#                 in CI): writes notes/crossings.md (scripts/crossings.sh)
#   make clean    removes what these targets built

PDK_ROOT    ?= /opt/pdk
NGSPICE     ?= ngspice
YOSYS       ?= yosys
PYTHON      ?= python3
KLAYOUT     ?= klayout
STDCELL     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
STDCELL_LIB := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
STDCELL_SP  := $(STDCELL)/spice/sg13g2_stdcell.spice

CTRL_RTL    := rtl/pitsplit_ctrl.sv
COSIM_RTL   := $(CTRL_RTL) rtl/pitsplit_ctrl_cosim.sv
COSIM_SO    := build/cosim/pitsplit_ctrl_cosim.so
COSIM_WORK  := build/cosim/vlnggen
LOGIC_DIR   := build/logic
NETLIST     := $(LOGIC_DIR)/pitsplit_ctrl.spice

.PHONY: all cosim netlist layout pex flow test logic crossings clean
all: cosim netlist layout pex

cosim: $(COSIM_SO)
netlist: $(NETLIST)

# vlnggen (ngspice's script) runs Verilator and g++ in the current folder. It names its output
# after a *.v source only, so with SystemVerilog sources it writes ".so" in its folder; the
# library is moved to its name here. vlnggen exits 0 on failure: the file's presence is checked.
$(COSIM_SO): $(COSIM_RTL)
	rm -rf $(COSIM_WORK) && mkdir -p $(COSIM_WORK)
	cd $(COSIM_WORK) && $(NGSPICE) vlnggen -- --top-module pitsplit_ctrl_cosim \
	    $(addprefix $(CURDIR)/,$(COSIM_RTL)) > vlnggen.log 2>&1
	@test -f $(COSIM_WORK)/.so || { tail -30 $(COSIM_WORK)/vlnggen.log; \
	    echo "vlnggen built no library (log: $(COSIM_WORK)/vlnggen.log)"; exit 1; }
	mv $(COSIM_WORK)/.so $@

# Yosys' abc needs a writable TMPDIR.
$(LOGIC_DIR)/pitsplit_ctrl.json: $(CTRL_RTL) scripts/synth_ctrl.tcl
	mkdir -p $(LOGIC_DIR)
	TMPDIR=/tmp LIB=$(STDCELL_LIB) OUT=$(LOGIC_DIR) $(YOSYS) -q -l $(LOGIC_DIR)/yosys.log \
	    -c scripts/synth_ctrl.tcl

$(NETLIST): $(LOGIC_DIR)/pitsplit_ctrl.json scripts/netlist_spice.py
	$(PYTHON) scripts/netlist_spice.py $< $(STDCELL_SP) $@

# ---- drawn cells (layout/: one KLayout script a cell, placing the kit's PCells) ----
# hsw_iso is the layout proof of one h-class switch in its own isolated p-well; its schematic is
# layout/hsw_iso.spice (a test cell, not a block of the product).
KLAYOUT_TECH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
DRAWN        := hsw_iso bsw_h_floor core
ISOLATED     := hsw_iso core
SCHEMATIC_hsw_iso := layout/hsw_iso.spice

layout: $(DRAWN:%=build/gds/%.gds)
pex: $(ISOLATED:%=build/pex/%.spice)

build/gds/%.gds: layout/%.py layout/draw.py
	mkdir -p build/gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/$*.py -rd out=$@
	@test -f $@ || { echo "layout/$*.py wrote no $@"; exit 1; }

.SECONDEXPANSION:
build/pex/%.spice: build/gds/%.gds $$(or $$(SCHEMATIC_$$*),cells/$$*.spice) layout/extract.py
	mkdir -p build/pex
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) layout/extract.py $* $< $(or $(SCHEMATIC_$*),cells/$*.spice) $@

# Three cores at most (NUM_CORES in flow/run.py).
flow:
	PDK_ROOT=$(PDK_ROOT) $(PYTHON) flow/run.py

test:
	$(PYTHON) -m pytest -q tests

# Each run synthesises the RTL as it stands into its own folder (signoff's runs do the same).
logic:
	rm -rf $(LOGIC_DIR)/bench $(LOGIC_DIR)/reset
	PDK_ROOT=$(PDK_ROOT) SIGNOFF_DIR=$(LOGIC_DIR)/bench $(PYTHON) benches/logic.py bench
	PDK_ROOT=$(PDK_ROOT) SIGNOFF_DIR=$(LOGIC_DIR)/reset $(PYTHON) benches/logic.py reset

crossings: all
	scripts/crossings.sh

clean:
	rm -rf build/cosim build/logic build/gds build/pex build/flow
