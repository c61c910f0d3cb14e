PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel iref_mirror conveyor subtractor trim_dac comparator
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
PYTHON ?= python3

.PHONY: all netlists column test clean

all: netlists spice/pixel_column.spice build/rtl/column_ctrl.vvp build/rtl/row_decoder.vvp build/rtl/control.vvp build/rtl/control4.vvp benches/fixtures/control.spice benches/fixtures/control4.spice benches/generated/column_dut.spice

netlists: $(NETLISTS)

# xschem needs a private folder in HOME, and undo in memory for parallel runs
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

spice/pixel_column.spice: spice/pixel_column.py
	$(PYTHON) spice/pixel_column.py > $@.tmp && mv $@.tmp $@

build/rtl/column_ctrl.vvp: rtl/column_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/row_decoder.vvp: benches/fixtures/row_decoder.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s row_decoder -o $@ $<

build/rtl/control.vvp: rtl/column_ctrl.sv benches/fixtures/row_decoder.sv benches/fixtures/control_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s control_logic -o $@ $^

# four-row frames for the calibrate bench
build/rtl/control4.vvp: rtl/column_ctrl.sv benches/fixtures/row_decoder.sv benches/fixtures/control_logic.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s control_logic -P control_logic.ROWS=4 -o $@ $^

benches/fixtures/control.spice: benches/fixtures/control.py
	$(PYTHON) $< control '$$ROOT/build/rtl/control.vvp' > $@

benches/fixtures/control4.spice: benches/fixtures/control.py
	$(PYTHON) $< control4 '$$ROOT/build/rtl/control4.vvp' > $@

benches/generated/column_dut.spice: benches/generate.py
	$(PYTHON) $<

# the Python packages that the tests use, installed once per requirements list
build/requirements.stamp: requirements.txt
	@mkdir -p build
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: all build/requirements.stamp
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build

# the whole column at tt: calibration, reset pass and one frame
column: all
	signoff sim signoff/column.toml calibrate frame --corner tt
