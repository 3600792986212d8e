PDK_ROOT ?= /opt/pdk
# Magic's rc file reads PDK_ROOT from the environment
export PDK_ROOT
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota bias strongarm guard guard_reference switches caps1 caps2
NETLISTS := $(CELLS:%=build/cells/%.spice)
LOGIC := build/logic/ishvane_cosim.so
CONFIG := signoff/ishvane.toml


.PHONY: transistor_spectrum agreement model cpu_table
.PHONY: all build deps sine startup ota_loop ota_gain comparator guard logic dc_mismatch integrator_mismatch crossings test pytest plots clean

all: build

build: $(NETLISTS) $(LOGIC) layout extracted

deps: build/.deps

build/.deps: requirements.txt
	mkdir -p build
	$(PYTHON) -m pip install --quiet -r requirements.txt
	touch $@

# xschem needs its folder in HOME, or some batch runs exit 1 with no netlist
build/cells/%.spice: cells/%.sch cells/%.sym
	mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o ../build/cells $*.sch
	test -s $@

# integrator 1 drawn in Magic, one GDS per leaf cell
.PHONY: layout layout_plot extracted
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(patsubst %,build/layout/%.gds,caps1 switches ota bias integrator1_core)

layout: $(LAYOUTS)

$(LAYOUTS) &: layout/integrator1.tcl
	rm -rf build/layout && mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/integrator1.tcl < /dev/null > magic.log 2>&1
	for gds in $(LAYOUTS); do test -s $$gds || { cat build/layout/magic.log; exit 1; }; done

# Magic's flat extraction of each drawn cell, its parallel fingers merged for the simulator;
# the schematic named second gives the port order
DRAWN := caps1 switches ota bias
EXTRACTED := $(DRAWN:%=build/extracted_merged/%.spice) build/extracted_merged/integrator1_core.spice

extracted: $(EXTRACTED)

define extract
	mkdir -p build/extracted_merged/$*
	cp build/layout/$*.gds build/extracted_merged/$*/
	cd build/extracted_merged/$* && CELL=$* $(EXTRACT_FLAGS) magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/extract.tcl < /dev/null > magic.log 2>&1
	test -s build/extracted_merged/$*/$*.magic.spice || { cat build/extracted_merged/$*/magic.log; exit 1; }
	$(PYTHON) -m ishvane.extraction $* build/extracted_merged/$*/$*.magic.spice $(word 2,$^) $@
endef

build/extracted_merged/%.spice: build/layout/%.gds build/cells/%.spice layout/extract.tcl ishvane/extraction.py
	$(extract)

build/extracted_merged/integrator1_core.spice: EXTRACT_FLAGS := FLATTEN=1
build/extracted_merged/integrator1_core.spice: build/extracted_merged/%.spice: build/layout/%.gds spice/integrator.spice layout/extract.tcl ishvane/extraction.py
	$(extract)

layout_plot: layout deps
	$(PYTHON) scripts/plot_layout.py build/layout doc/integrator1_layout.png

$(LOGIC): rtl/ishvane_logic.sv rtl/ishvane_cosim.v
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen +systemverilogext+sv ../../rtl/ishvane_logic.sv ../../rtl/ishvane_cosim.v > vlnggen.log 2>&1
	test -s $@ || (cat build/logic/vlnggen.log; exit 1)

sine startup ota_loop ota_gain comparator guard logic: build deps
	signoff sim $(CONFIG) $@ --corner tt

# the whole modulator with mismatch at 0 and +0.7 mV DC, eight fixed-seed samples each
dc_mismatch: build deps
	signoff sim benches/dc_mismatch.toml sine --corner tt_dc_zero,tt_dc_small -j 8 --out build/signoff/dc_mismatch

# both integrators' input offsets on eight fixed-seed mismatch samples, and the nominal run
integrator_mismatch: build deps
	signoff sim benches/integrator_mismatch.toml integrator --corner tt -j 2 --out build/signoff/integrator_mismatch

# each block's shortest bench where the ranges cross outside the signed-off corners
crossings: build deps
	signoff sim benches/crossings.toml ota_loop ota_gain comparator startup --corner ss_cold_low_rc,ff_hot_low_vdd,ff_cold_high_rc -j 4 --out build/signoff/crossings

# the CPU time that each bench printed, by corner, after both sign-off runs
test: build deps
	signoff run $(CONFIG)
	signoff run signoff/integrator1.toml
	$(CPU_TABLE)
	$(PYTHON) -m pytest -q tests

CPU_TABLE = $(PYTHON) scripts/cpu_table.py build/signoff/ishvane build/signoff/integrator1
cpu_table:
	$(CPU_TABLE)

pytest: deps
	$(PYTHON) -m pytest -q tests

SINE_RAW ?= build/signoff/ishvane.sim.sine/spec/sine/tt/sine.raw

plots: build deps
	$(PYTHON) scripts/plot_sine.py $(SINE_RAW) doc/sine_waveforms.png "sine bench at tt, extracted integrator 1"

# the transistors' output spectrum of the tt sine run
transistor_spectrum: sine
	$(PYTHON) scripts/plot_transistor_spectrum.py $(SINE_RAW) doc/transistor_spectrum.png "sine bench at tt, extracted integrator 1"

agreement model: build deps
	signoff sim $(CONFIG) $@ --corner tt

clean:
	rm -rf build

# model records outside CI; BLOCKS=path/blocks.json gives model_sweep and model_review a corner's blocks
.PHONY: model_sweep model_spectra model_review
MODEL_RUN := build/signoff/model

model_sweep: deps
	$(PYTHON) scripts/model_sweeps.py level $(if $(BLOCKS),--blocks $(BLOCKS)) doc/sndr_vs_level.png

model_spectra: build deps
	signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold -j 4 --out $(MODEL_RUN)
	$(PYTHON) scripts/model_sweeps.py spectra $(MODEL_RUN)/spec/model doc/model_spectrum.png

model_review: deps
	$(PYTHON) scripts/model_sweeps.py review $(if $(BLOCKS),--blocks $(BLOCKS))

# the logic's reset test in Icarus, and the logic through the stock OpenROAD flow
.PHONY: reset_test flow

reset_test:
	$(PYTHON) -m ishvane.reset_test

flow: build deps
	signoff sim $(CONFIG) flow --out build/signoff/sim_flow
