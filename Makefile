# ----------------------------------------------------------------------------
# Makefile   Netlists, logic build, benches and tests of the Noocel channel
# ----------------------------------------------------------------------------

CELLS    := ota cmfb osa_network clockgen comparator cdac sample_select cm_network cm_bias
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG   := signoff/noocel.toml
PYTHON   ?= python3

NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists rtl convert test signoff pytest crossings cp-sweep linearity noise-transient \
        noise-transient-step noise-transient-sources clean

all: netlists rtl core-netlist layout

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

# The core's own run is short and mostly single-threaded, so it runs beside
# the channel's; its log follows the channel's.
signoff: all
	@mkdir -p build
	signoff run signoff/osa_core.toml >build/signoff-osa_core.log 2>&1 & core=$$!; \
	signoff run $(CONFIG); channel=$$?; \
	wait $$core; core_status=$$?; \
	cat build/signoff-osa_core.log; \
	test $$channel -eq 0 && test $$core_status -eq 0

pytest:
	$(PYTHON) -m pytest -q tests

# Block benches and +/-100 fF conversions at the crossings of the corners,
# outside CI
crossings: all
	crossings/run.sh clockgen ota_loop cmfb_loop startup crossing

# ----------------------------------------------------------------------------
# Model sweeps, outside CI
# ----------------------------------------------------------------------------
# Each keeps its table and plot under doc/; the run folder stays in build/.
SWEEPS := model/sweeps.toml
comma  := ,

# $(1) sweep and file name, $(2) plot kind, $(3) plot title
define model_sweep
	@mkdir -p build/sweeps
	signoff sim $(SWEEPS) $(1) --corner tt --out build/sweeps/$(1) -j 2 \
	    >build/sweeps/$(1).log 2>&1 || { cat build/sweeps/$(1).log; exit 1; }
	cat build/sweeps/$(1).log
	{ echo '# model_$(1).csv   written by make $(2), tt'; \
	  cat build/sweeps/$(1)/spec/$(1)/tt/$(1).csv; } >doc/model_$(1).csv
	$(PYTHON) model/plot.py $(2) doc/model_$(1).csv doc/model_$(1).png --title "$(3)"
endef

cp-sweep: all
	$(call model_sweep,cp_sweep,cp-sweep,Gain error and code against CP$(comma) tt (model and transistors))

linearity: all
	$(call model_sweep,linearity,linearity,Transfer and INL$(comma) tt (model))

# ----------------------------------------------------------------------------
# Transient noise of the held output, outside CI
# ----------------------------------------------------------------------------
NOISE := benches/noise_transient.toml

# The commit of the run, marked when the benches or circuits differ from it
RUN_COMMIT = $(shell git rev-parse --short HEAD)$(shell git diff --quiet HEAD -- benches cells spice Makefile || echo -modified)

# $(1) bench and file name
define noise_run
	@mkdir -p build/noise
	signoff sim $(NOISE) $(1) --corner tt --out build/noise/$(1) \
	    >build/noise/$(1).log 2>&1 || { cat build/noise/$(1).log; exit 1; }
	cat build/noise/$(1).log
	{ echo "# $(1).csv   written by make $(2) at commit $(RUN_COMMIT), tt, schematic core"; \
	  cat build/noise/$(1)/spec/$(1)/tt/noise_transient.csv; } >doc/$(1).csv
endef

noise-transient: all
	$(call noise_run,noise_transient,noise-transient)

# The step check at CP = 10 pF with the sources held for 5 ns, and each
# source alone at 10 pF
noise-transient-step: all
	$(call noise_run,noise_transient_half,noise-transient-step)

noise-transient-sources: all
	$(call noise_run,noise_transient_ota,noise-transient-sources)
	$(call noise_run,noise_transient_s1,noise-transient-sources)

test: all pytest signoff

clean:
	rm -rf build

# ----------------------------------------------------------------------------
# Front-end core: layout and the schematic that LVS compares
# ----------------------------------------------------------------------------
MAGICRC    := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

.PHONY: layout core-netlist layout-png

layout: build/layout/osa_core.gds

# Generated device cells are read back from their files, so stale ones go first.
build/layout/osa_core.gds: layout/osa_core.tcl
	@rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) \
	    ../../layout/osa_core.tcl >osa_core.log 2>&1 || { tail -20 osa_core.log; exit 1; }
	@test -s $@ || { tail -20 build/layout/osa_core.log; exit 1; }

core-netlist: build/core/osa_core.spice

build/core/osa_core.spice: layout/core_netlist.py spice/osa_core.spice \
    build/xschem/ota.spice build/xschem/cmfb.spice build/xschem/osa_network.spice
	@mkdir -p build/core
	$(PYTHON) layout/core_netlist.py -o $@ build/xschem/ota.spice \
	    build/xschem/cmfb.spice build/xschem/osa_network.spice spice/osa_core.spice

# The committed view of the layout
layout-png: build/layout/osa_core.gds
	$(PYTHON_EXE) layout/render_png.py build/layout/osa_core.gds doc/osa_core_layout.png \
	    --width 700 --height 1100

# ----------------------------------------------------------------------------
# Datasheet
# ----------------------------------------------------------------------------
RUN    ?= build/signoff
COMMIT ?=
DATE   ?=

.PHONY: datasheet

# Tables, plots and the README's results from the run in RUN; the commit and
# date of the run are read from git when not given.
datasheet:
	$(PYTHON) doc/datasheet.py $(RUN) $(if $(COMMIT),--commit $(COMMIT)) $(if $(DATE),--date $(DATE))
