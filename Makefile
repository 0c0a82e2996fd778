IVERILOG ?= iverilog
VVP      ?= vvp
YOSYS    ?= yosys

# logic and d_cosim image
# the image's top gives the output registers' next values, split over two
# ports because the ivlng shim takes at most 32 bits per port, and the decks
# register them in XSPICE (rtl/cosim/column_control_dcosim.inc). It sits in
# rtl/cosim to keep it out of synthesis.
RTL_SRC   := $(sort $(wildcard rtl/*.sv))
COSIM_SRC := rtl/cosim/column_control_dcosim.sv
COSIM_TOP := column_control_dcosim

.PHONY: all rtl sizing test test-python test-rtl logic signoff plots datasheet crossings layout layout-plot model-transfer model-trim model-leakage

all: rtl sizing layout

# bench and real timing images, and the short frame of the model bench
MODEL_SRC  := rtl/model/column_model.sv rtl/model/column_model_frame.sv
MODEL_TINT := 184

rtl: build/rtl/column_control build/rtl/column_control_real build/rtl/column_control_model build/rtl/column_model_frame \
     build/rtl/column_model_frame_real

build/rtl/column_control: $(RTL_SRC) $(COSIM_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s $(COSIM_TOP) $(RTL_SRC) $(COSIM_SRC)

build/rtl/column_control_real: $(RTL_SRC) $(COSIM_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s $(COSIM_TOP) -P$(COSIM_TOP).TINT=33000 -P$(COSIM_TOP).MROW=10 $(RTL_SRC) $(COSIM_SRC)

# TINT/8 must exceed 22 cycles, so 184 is the shortest TINT the sequencer takes
build/rtl/column_control_model: $(RTL_SRC) $(COSIM_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s $(COSIM_TOP) -P$(COSIM_TOP).TINT=$(MODEL_TINT) $(RTL_SRC) $(COSIM_SRC)

build/rtl/column_model_frame: $(RTL_SRC) $(MODEL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s column_model_frame -Pcolumn_model_frame.TINT=$(MODEL_TINT) $(RTL_SRC) $(MODEL_SRC)

build/rtl/column_model_frame_real: $(RTL_SRC) $(MODEL_SRC)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -o $@ -s column_model_frame -Pcolumn_model_frame.TINT=33000 -Pcolumn_model_frame.MROW=10 $(RTL_SRC) $(MODEL_SRC)

# logic tests
test-rtl: rtl
	IVERILOG=$(IVERILOG) VVP=$(VVP) YOSYS=$(YOSYS) bash tests/rtl/run.sh

# closed-loop bench around the column model, and the reset test
logic:
	IVERILOG=$(IVERILOG) VVP=$(VVP) python3 benches/logic.py

# gm/id and delay tables
sizing:
	python3 sizing/sweep.py
	python3 sizing/size.py

# measurement and sizing tests
test-python: sizing rtl
	python3 -m pytest -q tests

test: test-python test-rtl

signoff: all
	signoff run signoff/column.toml && signoff run signoff/tile.toml

# frame plots of doc/, from a frame bench run (outside CI)
FRAME ?= build/signoff/column/spec/frame
plots:
	python3 -m pip install -q matplotlib
	python3 doc/plots.py $(FRAME)

# datasheet table and plots, from a sign-off run of both configurations (outside CI)
SIGNOFF_RUN ?= build/signoff/column
RUN ?= the last sign-off run
datasheet: rtl
	python3 -m pip install -q matplotlib
	@mkdir -p build/records
	for corner in tt slow fast; do \
	  python3 benches/model_records.py transfer $(SIGNOFF_RUN)/spec/model/$$corner > build/records/transfer_$$corner.txt || exit 1; \
	done
	python3 doc/datasheet.py $(SIGNOFF_RUN) '$(RUN)' tt=build/records/transfer_tt.txt \
	  slow=build/records/transfer_slow.txt fast=build/records/transfer_fast.txt

# block benches, trim and frame at the crossing corners (outside CI, about an hour on 8 cores)
CROSSINGS := sf,fs,slow_cold_high,fast_hot_low,vdd_high_vddh_low,vdd_low_vddh_high,ss_bcs,ff_wcs
CROSSING_BENCHES ?= dac column_blocks readout droop settle check_edge check_lift trim
JOBS ?= 8
crossings: all
	@mkdir -p build/crossings
	signoff sim crossings/column.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/blocks > build/crossings/blocks.log 2>&1; \
	blocks=$$?; \
	signoff sim crossings/column.toml frame --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings/frame > build/crossings/frame.log 2>&1; \
	frame=$$?; \
	grep -h "^row\|^Not" build/crossings/blocks.log build/crossings/frame.log; \
	test $$blocks -eq 0 -a $$frame -eq 0

# model records at real timing, with the parameters of one model bench run (outside CI)
MODEL_RUN ?= build/signoff/column/spec/model/tt
model-transfer: rtl
	python3 benches/model_records.py transfer $(MODEL_RUN)

model-trim: rtl
	python3 benches/model_records.py trim $(MODEL_RUN)

# the model at fast with the leakage bench's currents, both runs at fast and 70 C
LEAKAGE_RUN ?= build/signoff/column/spec/leakage/fast
model-leakage: rtl
	python3 benches/model_records.py leakage $(MODEL_RUN) --leakage $(LEAKAGE_RUN)

# pixel and two by two tile
layout:
	python3 -m pip install -q gdstk
	python3 layout/pixel_tile.py build/layout

# picture of the tile in doc/
layout-plot: layout
	python3 layout/plot_tile.py build/layout/pixel_tile.gds doc/pixel_tile.png
