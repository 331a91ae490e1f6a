CELLS := wavmir_core wavmir_nbank wavmir_psrc wavmir_filter_n wavmir_filter_p
DRAWN := wavmir_nbank wavmir_psrc wavmir_filter_n wavmir_filter_p
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlists model test layout layout-rules fingers signoff check sim plots crossings rcx sink-split model-record psrr core-spread clean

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

sim: setup netlists layout
	signoff sim signoff/wavmir.toml function --corner tt

# review and datasheet plots from the raw files of the last signoff run
plots: setup
	$(PYTHON) scripts/plot_waveforms.py doc/startup_enable.png doc/sink_iv.png doc/source_ripple.png

# the short benches at every process, temperature, supply and resistor crossing, about half an hour
crossings: setup netlists layout
	$(PYTHON) scripts/crossings.py

# LU.b and the wide-metal spacing rules on every drawn cell, measured apart from the kit's deck
layout-rules: setup layout
	@for cell in $(DRAWN); do \
	  test -f build/layout/$$cell.gds || { echo "build/layout/$$cell.gds does not exist, so the layout rules cannot be measured"; exit 1; }; \
	  echo "layout rules of $$cell"; $(PYTHON) scripts/layout_rules.py build/layout/$$cell.gds $$cell || exit 1; \
	done

# drawn cells from the kit's magic generators, with the EXTBlock that magic leaves off the rppd.
# each script runs in a folder of its own, so that no two share a generated device's .mag
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
MAGIC := PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile $(MAGICRC)
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/add_extblock.py
	rm -rf build/layout/$* $@
	@mkdir -p build/layout/$*
	cd build/layout/$* && $(MAGIC) ../../../layout/$*.tcl </dev/null >magic.log 2>&1 || { tail -5 magic.log; exit 1; }
	mv build/layout/$*/$*.gds $@
	klayout -zz -r layout/add_extblock.py -rd gds=$@ || { rm -f $@; exit 1; }

# both filter cells come from one script
FILTERS := wavmir_filter_n wavmir_filter_p
$(FILTERS:%=build/layout/%.gds) &: layout/wavmir_filters.tcl layout/draw.tcl layout/add_extblock.py
	rm -rf build/layout/wavmir_filters $(FILTERS:%=build/layout/%.gds)
	@mkdir -p build/layout/wavmir_filters
	cd build/layout/wavmir_filters && $(MAGIC) ../../../layout/wavmir_filters.tcl </dev/null >magic.log 2>&1 || { tail -5 magic.log; exit 1; }
	@for cell in $(FILTERS); do \
	  mv build/layout/wavmir_filters/$$cell.gds build/layout/$$cell.gds || exit 1; \
	  klayout -zz -r layout/add_extblock.py -rd gds=build/layout/$$cell.gds || { rm -f build/layout/$$cell.gds; exit 1; }; \
	done

# finger counts and resistor pieces of each extracted cell against the schematic, which LVS does not compare
fingers: setup netlists layout
	@for cell in $(DRAWN); do \
	  signoff extract signoff/$$cell.toml $$cell || exit 1; \
	  $(PYTHON) scripts/fingers.py build/extracted/$$cell.spice build/netlists/$$cell.spice || exit 1; \
	done

# the fitted model over supply and temperature at each corner, with transistor checks, written to doc/model_record.rst
model-record: setup netlists layout model
	$(PYTHON) scripts/model_record.py

# supply rejection of the sources and sinks from an ac run beside the ripple testbench, with the sources'
# coupling paths set apart, written to doc/psrr.rst and doc/psrr.png
psrr: setup netlists layout
	$(PYTHON) scripts/psrr.py

# core current spread over 200 mismatch samples of the core alone, written to doc/core_spread.rst
core-spread: setup netlists layout
	$(PYTHON) scripts/core_spread.py

# one resistance extraction of the bank and of the source mirror in their compliance testbenches, outside CI,
# written to doc/rc_extraction.rst
rcx: setup netlists layout
	$(PYTHON) scripts/rcx.py

# the sink row of the extracted bank split into output-conductance span, knee and reference offset, printed
sink-split: setup netlists layout
	$(PYTHON) scripts/sink_split.py

# pictures of the drawn cells for the documents
doc/%.png: build/layout/%.gds layout/snapshot.py
	klayout -zz -r layout/snapshot.py -rd gds=$< -rd png=$@

clean:
	rm -rf build
