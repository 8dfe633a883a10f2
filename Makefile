# zarquad
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/zarquad.toml
RTL_DIR ?= rtl

.PHONY: all deps plot-deps datasheet tools logic loop blocks tdc tdc-ramp crossings quadrature model model-bin layout-draw layout flow check tests test-meas test-rtl test-bench test-model signoff clean

all: tools logic

# install the headers the measurement tools need, once
deps:
	@test -f /usr/include/fftw3.h -a -d /usr/include/eigen3 || \
	  (apt-get update -qq && apt-get install -y -qq g++ libfftw3-dev libeigen3-dev)

# build measurement tools
tools: deps
	$(MAKE) -C meas

# compile logic for co-simulation
logic:
	bash scripts/build_logic.sh build/logic/zq_cosim.vvp

# run the closed loop at one corner
loop: tools logic model-bin
	$(PYTHON) benches/loop.py --corner $(CORNER)

# run the block rows' decks at one corner
blocks: tools model-bin
	$(PYTHON) benches/blocks.py --corner $(CORNER)

# run the TDC ramp at one corner
tdc: tools
	$(PYTHON) benches/tdc.py --corner $(CORNER)

# run the TDC ramp in 1,024 conversions at one corner, niced, and record its figures in runs/
tdc-ramp: tools
	nice -n 10 bash benches/tdc_transfer.sh --corner $(CORNER) --conversions 1024 \
	  --out build/tdc-ramp/$(CORNER) --record runs/tdc-ramp-$(CORNER).txt

# run each block's shortest bench at the corner crossings, niced, on the extracted fine stage, and record the
# verdicts in runs/
crossings: tools layout-draw
	signoff extract $(CONFIG) zq_tdc_fine
	nice -n 10 $(PYTHON) scripts/zqcrossings.py --record runs/crossings.txt

# build the event-driven model around the Verilated logic
model-bin: tools
	$(MAKE) -C model RTL_DIR=$(abspath $(RTL_DIR))

# run the decks the model reads at one corner, then its cold starts, band search and noise
model: tools model-bin
	$(PYTHON) benches/model.py --corner $(CORNER)

# run the quadrature deck at one corner
quadrature:
	$(PYTHON) scripts/zqspice.py benches/quadrature.sp --corner $(CORNER)

# install the plotting package that the datasheet's plots import
plot-deps:
	@$(PYTHON) -c "import matplotlib" 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

# datasheet and its plots from a sign-off output folder
RUN ?= build/signoff

datasheet: plot-deps model-bin
	$(PYTHON) scripts/plots.py --run $(RUN)
	$(PYTHON) scripts/datasheet.py --run $(RUN)

# take the logic through the kit's OpenROAD flow and time it at the slow and fast corners
flow:
	$(PYTHON) benches/flow.py

# draw the fine stage in batch Magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

build/layout/zq_tdc_fine.gds: layout/zq_tdc_fine.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/zq_tdc_fine.tcl \
	  </dev/null >magic.log 2>&1 || true
	@grep -E "^(tracks|devices|size):" build/layout/magic.log || true
	@test -s $@ || (tail -20 build/layout/magic.log; echo "no GDS written, see build/layout/magic.log"; exit 1)

layout-draw: build/layout/zq_tdc_fine.gds

# draw the fine stage, then check it and extract it
layout: layout-draw
	signoff run signoff/zq_tdc_fine.toml --only drc,lvs,pex

test-meas: tools
	$(MAKE) -C meas check
	$(PYTHON) tests/scripts/test_zqnoise.py
	$(PYTHON) tests/scripts/test_zqdivbuf.py
	$(PYTHON) tests/scripts/test_zqtdcmodel.py
	$(PYTHON) tests/scripts/test_zqbench.py
	$(PYTHON) tests/scripts/test_zqpower.py
	$(PYTHON) tests/scripts/test_noise_cell.py
	$(PYTHON) tests/scripts/test_fine.py
	$(PYTHON) tests/scripts/test_datasheet.py
	$(PYTHON) tests/scripts/test_zqcrossings.py
	$(PYTHON) tests/scripts/test_zqflow.py
	bash tests/noise/run.sh

test-rtl:
	bash tests/rtl/run.sh

test-bench: tools model-bin
	$(PYTHON) tests/bench/test_word_figures.py
	$(PYTHON) tests/bench/test_model_params.py
	$(PYTHON) tests/bench/test_gains.py

test-model: model-bin
	$(MAKE) -C model check RTL_DIR=$(abspath $(RTL_DIR))

# sign off every configuration, the short ones beside the models configuration
OTHER_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: tools logic model-bin layout-draw
	@bash scripts/signoff_all.sh $(CONFIG) $(OTHER_CONFIGS)

# With make -j the sign-off starts as soon as its tools are built, beside the tests
tests: test-meas test-rtl test-bench test-model

check: tests signoff

clean:
	rm -rf build
