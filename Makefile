PDK_ROOT ?= /opt/pdk
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota bias strongarm switches caps1 caps2
NETLISTS := $(CELLS:%=build/cells/%.spice)
LOGIC := build/logic/ishvane_cosim.so
CONFIG := signoff/ishvane.toml

.PHONY: all build deps sine startup ota_loop comparator test pytest plots clean

all: build

build: $(NETLISTS) $(LOGIC)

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

$(LOGIC): rtl/ishvane_logic.sv rtl/ishvane_cosim.v
	rm -rf build/logic && mkdir -p build/logic
	cd build/logic && ngspice vlnggen +systemverilogext+sv ../../rtl/ishvane_logic.sv ../../rtl/ishvane_cosim.v > vlnggen.log 2>&1
	test -s $@ || (cat build/logic/vlnggen.log; exit 1)

sine startup ota_loop comparator: build deps
	signoff sim $(CONFIG) $@ --corner tt

test: build deps
	signoff run $(CONFIG)
	$(PYTHON) -m pytest -q tests

pytest: deps
	$(PYTHON) -m pytest -q tests

plots: build deps
	$(PYTHON) scripts/plot_sine.py build/signoff/ishvane.sim.sine/spec/sine/tt/sine.raw doc/sine_waveforms.png

clean:
	rm -rf build
