# ----------------------------------------------------------------------------
# Makefile   Netlists, logic build, benches and tests of the Noocel channel
# ----------------------------------------------------------------------------

CELLS    := ota cmfb osa_network clockgen comparator cdac
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/noocel.toml
PYTHON   ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl convert test signoff pytest clean

all: netlists rtl

# ----------------------------------------------------------------------------
# xschem leaf netlists
# ----------------------------------------------------------------------------
netlists: $(NETLISTS)

# Each netlist gets a private undo store, so that parallel runs do not collide.
build/xschem/%.spice: cells/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

# ----------------------------------------------------------------------------
# SAR logic for d_cosim
# ----------------------------------------------------------------------------
rtl: build/rtl/sar_cosim.vvp

build/rtl/sar_cosim.vvp: rtl/sar_logic.sv rtl/sar_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ rtl/sar_logic.sv rtl/sar_cosim.sv

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
convert: all
	signoff sim $(CONFIG) one --corner tt

signoff: all
	signoff run $(CONFIG)

pytest:
	$(PYTHON) -m pytest -q tests

test: all pytest signoff

clean:
	rm -rf build
