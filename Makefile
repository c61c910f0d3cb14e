PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := pixel iref_mirror conveyor subtractor trim_dac comparator
NETLISTS := $(patsubst %,build/netlist/%.spice,$(CELLS))
DRAWN := pixel iref_mirror conveyor subtractor
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON ?= python3
JOBS ?= 2
CROSSINGS := ss_0c_1v62_rc_low,ff_70c_1v62_rc_low,ff_0c_1v98_rc_low,ff_70c_1v98_rc_high,ss_70c_1v62_rc_low

.PHONY: all netlists gds plots column test clean frame-mismatch calibrate-30 crossings noise-terms scene-change logic flow model-records datasheet-plots

all: netlists gds spice/pixel_column.spice spice/pixel_column_lumped.spice build/rtl/column_ctrl.vvp build/rtl/row_decoder.vvp benches/fixtures/control.spice benches/fixtures/control4.spice benches/generated/column_dut.spice

netlists: $(NETLISTS) build/lumped/pixel_rows.spice

# xschem needs a private folder in HOME, and undo in memory for parallel runs
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*"; rm -f $@; exit 1; }

# DRAWN CELLS
gds: $(patsubst %,build/gds/%.gds,$(DRAWN))

plots: $(patsubst %,doc/plots/%_layout.png,$(DRAWN))

# Magic stays at its prompt after a script error, so stdin is closed and the GDS checked.
build/gds/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p build/gds
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/gds/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "error: $@ not written, see build/gds/$*.log"; exit 1; }

doc/plots/%_layout.png: build/gds/%.gds layout/plot.py
	@mkdir -p doc/plots
	$(PYTHON) layout/plot.py $*

spice/pixel_column.spice: spice/pixel_column.py
	$(PYTHON) spice/pixel_column.py > $@.tmp && mv $@.tmp $@

spice/pixel_column_lumped.spice: spice/pixel_column.py
	$(PYTHON) spice/pixel_column.py lumped > $@.tmp && mv $@.tmp $@

# OFF-PIXEL LOAD
# The rows that a bench never reads are one load made of the drawn pixel's devices and wiring,
# multiplied by the number of rows that it stands for.
build/extracted/pixel.spice: build/gds/pixel.gds build/netlist/pixel.spice
	signoff extract signoff/pixel.toml pixel

build/lumped/pixel_rows.spice: build/extracted/pixel.spice spice/pixel_rows.py
	@mkdir -p build/lumped
	$(PYTHON) spice/pixel_rows.py $< > $@.tmp && mv $@.tmp $@

build/rtl/column_ctrl.vvp: rtl/column_ctrl.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

build/rtl/row_decoder.vvp: benches/fixtures/row_decoder.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s row_decoder -o $@ $<

# the logic fixtures, with the sequencer synthesised to XSPICE gates by Yosys
benches/fixtures/control.spice: benches/fixtures/control.py benches/fixtures/logic_gates.py rtl/column_ctrl.sv
	$(PYTHON) $< control > $@.tmp && mv $@.tmp $@

# four-row frames for the calibrate bench
benches/fixtures/control4.spice: benches/fixtures/control.py benches/fixtures/logic_gates.py rtl/column_ctrl.sv
	$(PYTHON) $< control4 4 > $@.tmp && mv $@.tmp $@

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

# the nominal column at tt: calibration, reset pass, a 64-row frame and four rows of the next
column: all
	signoff sim signoff/column.toml frame --corner tt --samples 0

# ten mismatch samples of the frame at the hot corners
frame-mismatch: all
	@mkdir -p build
	signoff sim signoff/column.toml frame --corner ss_hot,ff_hot --samples 10 -j $(JOBS) \
	  --out build/frame-mismatch > build/frame-mismatch.log 2>&1; \
	  status=$$?; cat build/frame-mismatch.log; exit $$status

# thirty mismatch samples of the calibration at the slow-cold and fast-hot corners, on seeds apart
# from the ones that CI runs
SEED ?= 7001
calibrate-30: all
	@mkdir -p build
	signoff sim signoff/column.toml calibrate --corner ss_cold,ff_hot --samples 30 --seed $(SEED) -j $(JOBS) \
	  --out build/calibrate-30 > build/calibrate-30.log 2>&1; \
	  status=$$?; cat build/calibrate-30.log; exit $$status

# each block's shortest bench at the crossings of crossings/column.toml
crossings: all
	@mkdir -p build
	signoff sim crossings/column.toml transfer trim loop settle noise headroom calibrate --corner $(CROSSINGS) --samples 0 -j $(JOBS) \
	  --out build/crossings > build/crossings.log 2>&1; \
	  status=$$?; cat build/crossings.log; exit $$status

# the noise bench's terms by device and by budget line, on the schematic, for the design notes
CORNER ?= tt
noise-terms: all
	signoff sim signoff/column.toml noise --corner $(CORNER) --schematic --out build/noise-terms
	$(PYTHON) -m column_readout.noise_terms build/noise-terms/spec/noise/$(CORNER) --rows 16
	$(PYTHON) -m column_readout.noise_terms --budget build/noise-terms/spec/noise/$(CORNER)


# a row's error when 16 overexposed rows go dark between its reset and its read
scene-change: all
	@mkdir -p build
	signoff sim studies/column.toml scene --corner tt,ss_cold,ss_hot,ff_hot -j $(JOBS) \
	  --out build/scene-change > build/scene-change.log 2>&1; \
	  status=$$?; cat build/scene-change.log; exit $$status

# LOGIC AND FLOW
logic:
	$(PYTHON) -m verif.logic

flow:
	$(PYTHON) flow/run_flow.py

# MODEL
# the model bench at every corner, then the model's records from its parameters
MODEL_CORNERS := tt,ss_cold,ss_hot,ff_hot
model-records: all
	@mkdir -p build
	signoff sim signoff/column.toml model --corner $(MODEL_CORNERS) -j $(JOBS) \
	  --out build/model-records > build/model-records.log 2>&1; \
	  status=$$?; cat build/model-records.log; test $$status -eq 0
	$(PYTHON) -m column_readout.model build/model-records/spec/model/*/model_parameters.json

# DATASHEET
# plots from the spec folder of a signoff run of signoff/column.toml, and MODEL for another run's
# model bench folder (build/model-records/spec/model)
SPEC ?= build/signoff/column/spec
datasheet-plots: build/requirements.stamp
	$(PYTHON) doc/plot_datasheet.py $(SPEC) $(if $(MODEL),--model $(MODEL))
