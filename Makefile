CELLS := wavmir_core wavmir_nbank wavmir_psrc wavmir_filter
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlists model test layout layout-rules fingers signoff check sim plots crossings rcx model-record psrr core-spread clean

all: netlists model

setup: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem can exit 1 with no netlist where HOME has no .xschem folder
build/netlists/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym) xschem/xschemrc
	@mkdir -p build/netlists $(HOME)/.xschem
	rm -f $@
	$(XSCHEM) -o build/netlists $<
	@grep -qE '^\.subckt $* ' $@ || { echo "xschem wrote no .subckt $* to $@"; exit 1; }
	@! grep -n 'IS MISSING' $@

# behavioural model for ngspice; the compiled library is built, never committed
model: build/model/wavmir.osdi

build/model/wavmir.osdi: model/wavmir.va
	@mkdir -p build/model
	openvaf $< -o $@

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists layout model
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test layout-rules fingers signoff

sim: setup netlists
	signoff sim signoff/wavmir.toml function --corner tt

# review and datasheet plots from the raw files of the last signoff run
plots: setup
	$(PYTHON) scripts/plot_waveforms.py doc/startup_enable.png doc/sink_iv.png doc/source_ripple.png

# the short benches at every process, temperature, supply and resistor crossing, about half an hour
crossings: setup netlists layout
	$(PYTHON) scripts/crossings.py

# LU.b and the wide-metal spacing rules on the drawn bank, measured apart from the kit's deck
layout-rules: setup layout
	@test -f build/layout/wavmir_nbank.gds || { echo "build/layout/wavmir_nbank.gds does not exist, so the layout rules cannot be measured"; exit 1; }
	$(PYTHON) scripts/layout_rules.py build/layout/wavmir_nbank.gds wavmir_nbank

# wavmir_nbank from the kit's magic generators, with the EXTBlock that magic leaves off the rppd
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/wavmir_nbank.gds

build/layout/wavmir_nbank.gds: layout/wavmir_nbank.tcl layout/add_extblock.py
	@mkdir -p build/layout
	rm -f build/layout/*.mag $@
	cd build/layout && PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/wavmir_nbank.tcl </dev/null >magic.log 2>&1 || { tail -5 magic.log; exit 1; }
	klayout -zz -r layout/add_extblock.py -rd gds=$@ || { rm -f $@; exit 1; }

# finger counts of the extracted bank against the schematic's ng, which LVS does not compare
fingers: setup netlists layout
	signoff extract signoff/wavmir_nbank.toml
	$(PYTHON) scripts/fingers.py build/extracted/wavmir_nbank.spice build/netlists/wavmir_nbank.spice

# the fitted model over supply and temperature at each corner, with transistor checks, written to doc/model_record.rst
model-record: setup netlists layout model
	$(PYTHON) scripts/model_record.py

# supply rejection of the sources from an ac run beside the ripple testbench, written to doc/psrr.rst and doc/psrr.png
psrr: setup netlists layout
	$(PYTHON) scripts/psrr.py

# core current spread over 200 mismatch samples of the core alone, written to doc/core_spread.rst
core-spread: setup netlists layout
	$(PYTHON) scripts/core_spread.py

# one resistance extraction of the bank in its compliance testbench, outside CI, written to doc/rc_extraction.rst
rcx: setup netlists layout
	$(PYTHON) scripts/rcx.py

# picture of the drawn bank for the documents
doc/wavmir_nbank.png: build/layout/wavmir_nbank.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

clean:
	rm -rf build
