CELLS := wavmir_core wavmir_nbank wavmir_psrc wavmir_filter
NETLISTS := $(CELLS:%=build/netlists/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all setup netlists test signoff check sim plots clean

all: netlists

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

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup netlists
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done

check: test signoff

sim: setup netlists
	signoff sim signoff/wavmir.toml function --corner tt

# review plots from the raw files of the last signoff run
plots: setup
	$(PYTHON) scripts/plot_waveforms.py doc/startup_enable.png

clean:
	rm -rf build
