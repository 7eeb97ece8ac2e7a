# Corsift build: leaf cells from xschem, logic, benches, lane and sign-off.

PYTHON   := build/venv/bin/python
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS    := $(patsubst cells/%.sch,build/cells/%.spice,$(wildcard cells/*.sch))
export HOME := $(if $(wildcard $(HOME)),$(HOME),/tmp)

.PHONY: all setup venv cells layout rtl model trace margin lane budget crossed deemphasis-map test clean

all: cells build/extracted/driver_side.spice rtl model

setup: venv $(HOME)/.xschem

venv: build/venv/.done

build/venv/.done:
	python3 -m venv build/venv
	build/venv/bin/pip install --quiet numpy matplotlib pytest
	touch $@

$(HOME)/.xschem:
	mkdir -p $@

# leaf cells: xschem leaves the top .subckt commented out
cells: $(CELLS) build/cells/driver_side.spice

build/cells/%.spice: cells/%.sch | $(HOME)/.xschem
	@mkdir -p build/cells
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e 's/^\*+ /+ /' build/cells/$*.raw.spice > $@
	rm -f build/cells/$*.raw.spice

# The drawn side's schematic is its SPICE level over the leaves without their
# estimated wire loads, since the drawn side carries its own wires.
build/cells/driver_side.spice: spice/driver_side.spice build/cells/driver_leg.spice build/cells/predriver.spice build/cells/esd_pad.spice
	(cat spice/driver_side.spice; grep -hv -e '^Cwire' -e '^\.end$$' $(filter build/%,$^)) > $@

# one driver side in Magic: its GDS for the sign-off, and with make layout a
# picture for the documents
layout: build/layout/driver_side.gds
	$(or $(PYTHON_EXE),python3) scripts/layout_png.py $< doc/driver_side_layout.png

build/layout/driver_side.gds: layout/driver_side.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/driver_side.tcl > magic.log 2>&1 || (tail -20 magic.log; exit 1)
	test -s $@

# The side's extraction for runs outside the sign-off (make trace, margin, lane
# and the logic bench's block runs at typical), from the sign-off's own match.
build/extracted/driver_side.spice: build/layout/driver_side.gds build/cells/driver_side.spice
	signoff extract signoff/driver_side.toml driver_side

rtl:
	$(MAKE) -C rtl

# slice model in Verilator, on its own and in the drift bench with the logic
model:
	$(MAKE) -C model

# training trace of the typical drift ramp, for the documents
trace: setup cells build/extracted/driver_side.spice model
	$(PYTHON) benches/model.py --corner tt --plot doc/training_trace.png

# margin scan of pad_p by the logic on the typical model, for the documents (by hand, not in CI)
margin: setup cells build/extracted/driver_side.spice model
	$(PYTHON) benches/model.py --corner tt --margin doc/margin_scan.png

lane: setup cells build/extracted/driver_side.spice rtl model
	$(PYTHON) benches/lane.py --corner tt --plot doc/eye_typical.png

budget: setup
	$(PYTHON) scripts/budget.py

# each block's bench at the crossed corners, outside CI (about 4 CPU hours, two runs at once)
crossed: setup cells build/extracted/driver_side.spice rtl model
	$(PYTHON) scripts/crossed_corners.py

# de-emphasis over the whole tap map at tt, to show which states the driver
# bench's cut keeps, outside CI (about 10 CPU minutes)
deemphasis-map: setup cells build/extracted/driver_side.spice
	$(PYTHON) scripts/deemphasis_map.py

# With the drawn side a lane run holds 5.1 GB and the model's pulse run 3.5 GB,
# so four runs at once keep three lanes and one more inside 24 GB; at six the
# machine ran out of memory and lost a lane.
test: setup cells build/extracted/driver_side.spice rtl model
	$(PYTHON) -m pytest -q tests
	signoff run -j 3 signoff/driver_side.toml
	signoff run -j 4 signoff/lane.toml

clean:
	rm -rf build/cells build/layout build/extracted build/rtl build/model build/run build/signoff
