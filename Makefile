# zarquad
CORNER ?= tt
PYTHON ?= python3
CONFIG := signoff/zarquad.toml

.PHONY: all deps tools logic loop blocks quadrature check test-meas test-rtl signoff clean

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
loop: tools logic
	$(PYTHON) benches/loop.py --corner $(CORNER)

# run every block bench at one corner
blocks: tools logic
	$(PYTHON) benches/blocks.py --corner $(CORNER)

# run the quadrature deck at one corner
quadrature:
	$(PYTHON) scripts/zqspice.py benches/quadrature.sp --corner $(CORNER)

test-meas: deps
	$(MAKE) -C meas check
	$(PYTHON) tests/scripts/test_zqnoise.py

test-rtl:
	bash tests/rtl/run.sh

# sign off every configuration
signoff: tools logic
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

check: test-meas test-rtl signoff

clean:
	rm -rf build
