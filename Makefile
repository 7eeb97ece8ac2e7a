# Corsift build: leaf cells from xschem, logic, benches, lane and sign-off.

PYTHON   := build/venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))
export HOME := $(if $(wildcard $(HOME)),$(HOME),/tmp)

.PHONY: all setup venv cells rtl lane budget test clean

all: cells rtl

setup: venv $(HOME)/.xschem

venv: build/venv/.done

build/venv/.done:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy matplotlib pytest
	touch $@

$(HOME)/.xschem:
	mkdir -p $@

# leaf cells: xschem leaves the top .subckt commented out
cells: $(CELLS)

build/cells/%.spice: cells/%.sch | $(HOME)/.xschem
	@mkdir -p build/cells
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+ /+ /' build/cells/$*.raw.spice > $@
	rm -f build/cells/$*.raw.spice

rtl:
	$(MAKE) -C rtl

lane: setup cells rtl
	$(PYTHON) benches/lane.py --corner tt --plot doc/eye_typical.png

budget: setup
	$(PYTHON) scripts/budget.py

test: setup cells rtl
	$(PYTHON) -m pytest -q tests
	signoff run signoff/lane.toml

clean:
	rm -rf build/cells build/rtl build/run build/signoff
