# heist-tag build and benches
SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIG := signoff/heist_tag.toml
CORNERS := tt,ss_cold,ff_hot,sf_cold,fs_hot
CORNER ?= ss_cold
VDD ?= 1.62
T ?= -20
JOBS ?= $(shell nproc)
# A whole-circuit run holds about 3.6 GB, so at most five run at once on 24 GB.
WHOLE_JOBS ?= 5
# Huge pages for ngspice's heap where the kernel offers them on request, as in CI.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

COSIM := build/cosim/ht_cosim.so
GENERATED := netlist/ht_array.sp netlist/heist_tag_core.sp tests/cases/top_stimulus.sp tests/cases/top_expected.json tests/cases/top_powerup.sp

.PHONY: all cosim netlists layout extraction logic typ corners mc cal blocks crossings bridge-sweep model-check flow plots test clean

all: cosim netlists layout extraction logic

# LOGIC FOR CO-SIMULATION
# vlnggen names its library after the first .v file, and maps vector bits by the port order of
# Verilator's header, so that order is checked before the library is used.
$(COSIM): rtl/ht_ctrl.sv rtl/ht_cosim.sv scripts/check_cosim_ports.py
	rm -rf build/cosim && mkdir -p build/cosim
	cp rtl/ht_cosim.sv build/cosim/ht_cosim.v
	cd build/cosim && ngspice vlnggen -- -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL --top-module ht_cosim ht_cosim.v ../../rtl/ht_ctrl.sv > vlnggen.log 2>&1 \
	  || { tail -20 vlnggen.log; exit 1; }
	$(PYTHON) scripts/check_cosim_ports.py build/cosim/ht_cosim_obj_dir
	test -f $@

cosim: $(COSIM)

netlists:
	$(PYTHON) scripts/gen_netlists.py netlist
	$(PYTHON) scripts/make_stimulus.py tests/cases

# LAYOUT
# The GDS stays in build/; the picture is committed for the datasheet.
layout:
	mkdir -p build/layout
	$(PYTHON_EXE) layout/ht_array.py build/layout/ht_array.gds doc/img/ht_array.png

# The benches that include the array read its extraction with the capacitors under 0.01 fF moved to
# ground, which took 7 to 13 % off the top bench's CPU time at the five corners.
THIN_ARRAY := build/thin/ht_array.spice
extraction: netlists layout
	signoff extract signoff/ht_array.toml ht_array
	$(PYTHON) scripts/thin_extraction.py build/extracted/ht_array.spice $(THIN_ARRAY)

# ROUTED LOGIC
# The logic goes through the kit's flow once, in the build. The flow bench times and checks the
# routed result, and the flow and power benches both take the logic's power from it.
ROUTED := build/flow/orfs/results/sky130hd/ht_ctrl/base/6_final.odb
$(ROUTED): rtl/ht_ctrl.sv flow/config.mk flow/constraint.sdc flow/build.sh
	bash flow/build.sh build/flow/orfs

logic: $(ROUTED)

# WHOLE CIRCUIT
typ: all
	signoff sim $(CONFIG) top --corner tt -j $(JOBS)

corners: all
	signoff sim $(CONFIG) top --corner $(CORNERS) -j $(WHOLE_JOBS)

mc: all
	signoff sim $(CONFIG) yield --corner ss_cold --at vdd=$(VDD),temp=$(T) -j $(JOBS)

# top calibrates first and prints the held code and the sweep around it.
cal: all
	signoff sim $(CONFIG) top --corner $(CORNER) -j $(JOBS)

# MODEL AND LOGIC FLOW
model-check: all
	signoff sim $(CONFIG) model --corner tt -j 1

flow: logic
	signoff sim $(CONFIG) flow -j 1

# BLOCK BENCHES
blocks: all
	signoff sim $(CONFIG) blk_cell blk_fml blk_dline blk_sldrv blk_wrdrv --corner $(CORNERS) -j $(JOBS)

# Block benches at the crossings beyond the sign-off corners, run outside CI.
CROSSINGS := ss_cold_high_supply,ff_hot_low_supply,ss_cold_low_passives,ff_hot_high_passives
crossings: all
	signoff sim benches/crossings.toml blk_cell blk_fml blk_dline blk_sldrv blk_wrdrv --corner $(CROSSINGS) -j $(JOBS)

# The whole-circuit pattern with the logic's output delay from 1 ps to 1 ns, at the corners the design
# review names for the adjacent-row writes, run outside CI (nine runs, about 3 CPU-hours).
BRIDGE_CORNERS := ss_cold,ff_hot,fs_hot
BRIDGE_DELAYS := 1e-12,5e-10,1e-9
bridge-sweep: all
	signoff sim $(CONFIG) top --corner $(BRIDGE_CORNERS) --at bridge_delay=$(BRIDGE_DELAYS) -j $(WHOLE_JOBS) --out build/bridge

# DATASHEET PLOTS
# Drawn from the folder of the last whole sign-off run.
plots:
	$(PYTHON) scripts/plot_datasheet.py build/signoff/heist_tag doc/img

test: all
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
