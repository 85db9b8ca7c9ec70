PYTHON ?= python3
CONFIG := signoff/kouretainram.toml
CORNERS := tt,ss,ff,sf,fs
ONLY ?= snm

.PHONY: all build typ corners test clean

all: build

build: netlist/sequencer.spice bench/pattern.sp

netlist/sequencer.spice: rtl/sequencer.sv scripts/gen_sequencer.py
	$(PYTHON) scripts/gen_sequencer.py

bench/pattern.sp bench/access.sp bench/sleep.sp: scripts/gen_benches.py
	$(PYTHON) scripts/gen_benches.py

typ: build
	signoff sim $(CONFIG) pattern --corner tt

corners: build
ifeq ($(ONLY),snm)
	signoff sim $(CONFIG) snm --corner $(CORNERS) --at vdd=1.08 --at temp=100 --samples 200
else ifeq ($(ONLY),wm)
	signoff sim $(CONFIG) write_margin --corner $(CORNERS) --at vdd=1.08,1.32 --at temp=-20 --samples 200
else ifeq ($(ONLY),offset)
	signoff sim $(CONFIG) sa_offset --corner tt --samples 200
else
	$(error ONLY must be snm, wm or offset)
endif

test: build
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG) -j $(shell nproc)

clean:
	rm -rf build spec
